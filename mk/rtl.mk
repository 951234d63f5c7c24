IVERILOG ?= iverilog
VVP      ?= vvp

RTL_SOURCES := rtl/trim_search.sv
COSIM_DIR   := build/cosim
RTL_DIR     := build/rtl

.PHONY: cosim test-rtl test-reset

# Icarus image loaded by d_cosim (simulation="ivlng")
cosim: $(COSIM_DIR)/trim_search.vvp

$(COSIM_DIR)/trim_search.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(RTL_DIR)/trim_search_tb.vvp: tests/trim_search_tb.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(RTL_DIR)/trim_search_reset_tb.vvp: tests/trim_search_reset_tb.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

test-rtl: $(RTL_DIR)/trim_search_tb.vvp test-reset
	$(VVP) -n $<

# Prints reset_unknowns, and stops non-zero on any unknown output
test-reset: $(RTL_DIR)/trim_search_reset_tb.vvp
	$(VVP) -n $<
