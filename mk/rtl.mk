IVERILOG ?= iverilog
VVP      ?= vvp

RTL_SOURCES := rtl/trim_search.sv
COSIM_DIR   := build/cosim
RTL_DIR     := build/rtl

.PHONY: cosim test-rtl

# Icarus image loaded by d_cosim (simulation="ivlng")
cosim: $(COSIM_DIR)/trim_search.vvp

$(COSIM_DIR)/trim_search.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(RTL_DIR)/trim_search_tb.vvp: tests/trim_search_tb.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

test-rtl: $(RTL_DIR)/trim_search_tb.vvp
	$(VVP) -n $<
