IVERILOG ?= iverilog
VVP      ?= vvp

RTL_SOURCES   := rtl/trim_search.sv
COSIM_DIR     := build/cosim
RTL_DIR       := build/rtl
REPLICA_TABLE ?= model/results/replica_pass.mem

LOGIC_STANDINS := tests/cases/logic_standin_mixed.mem tests/cases/logic_standin_edges.mem
LOGIC_GARBLED  := tests/cases/logic_garbled_short.mem tests/cases/logic_garbled_seven_digits.mem \
                  tests/cases/logic_garbled_digit_two.mem tests/cases/logic_garbled_six_rows.mem \
                  tests/cases/logic_garbled_one_field.mem \
                  tests/cases/logic_garbled_comment_below.mem tests/cases/logic_missing.mem

.PHONY: cosim test-rtl test-reset test-logic test-logic-cases FORCE

# Icarus image loaded by d_cosim (simulation="ivlng")
cosim: $(COSIM_DIR)/trim_search.vvp

$(COSIM_DIR)/trim_search.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# Testbench images are rebuilt on every call, so that an image copied along
# with a patched tree is never the one that runs
$(RTL_DIR)/%.vvp: tests/%.sv tests/trim_search_tb.svh $(RTL_SOURCES) FORCE
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -I tests -o $@ tests/$*.sv $(RTL_SOURCES)

FORCE:

# BENCH LOGIC
# Prints failures, worst_cycles and reset_unknowns. Failed checks are figures,
# so the run stops non-zero only when a testbench or its table cannot be run.
test-logic: $(RTL_DIR)/trim_search_tb.vvp $(RTL_DIR)/trim_search_reset_tb.vvp
	$(VVP) -n $(RTL_DIR)/trim_search_tb.vvp +table=$(REPLICA_TABLE)
	$(VVP) -n $(RTL_DIR)/trim_search_reset_tb.vvp

# RTL TESTS
test-rtl: test-logic-cases test-reset

# Known answers on the stand-in tables, and a refusal of every garbled one
test-logic-cases: $(RTL_DIR)/trim_search_tb.vvp
	@for table in $(LOGIC_STANDINS); do \
	    $(VVP) -n $< +table=$$table +strict > $(RTL_DIR)/standin.log \
	        || { cat $(RTL_DIR)/standin.log; exit 1; }; \
	    grep '^corner' $(RTL_DIR)/standin.log | diff $${table%.mem}.expected - \
	        || { echo "$$table: settled codes differ from $${table%.mem}.expected"; exit 1; }; \
	    echo "$$table: $$(grep -E '^(failures|worst_cycles) =' $(RTL_DIR)/standin.log | tr '\n' ' ')"; \
	done
	@for table in $(LOGIC_GARBLED); do \
	    if $(VVP) -n $< +table=$$table > $(RTL_DIR)/garbled.log 2>&1; then \
	        echo "$$table: read as a table"; exit 1; \
	    fi; \
	    expected=$$(sed -n 's/^\/\/ .*expect "\(.*\)"$$/\1/p' $$table 2>/dev/null); \
	    grep -qF "$${expected:-cannot be opened}" $(RTL_DIR)/garbled.log \
	        || { cat $(RTL_DIR)/garbled.log; exit 1; }; \
	    echo "$$table: refused ($${expected:-cannot be opened})"; \
	done

# Prints reset_unknowns, and stops non-zero on any unknown output
test-reset: $(RTL_DIR)/trim_search_reset_tb.vvp
	$(VVP) -n $< +strict
