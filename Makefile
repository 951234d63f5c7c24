CONFIG ?= signoff/portless_sram.toml
BENCH  ?= macro
CORNER ?= tt_1v80_25c
PYTHON ?= python3

.PHONY: all generate sim signoff test test-python pending

all: cosim

include mk/*.mk

# Regenerate the typed-out netlists and benches
generate:
	$(PYTHON) scripts/gen_sram_column.py
	$(PYTHON) scripts/gen_row_blocks.py
	$(PYTHON) scripts/gen_portless_sram.py
	$(PYTHON) scripts/gen_macro_bench.py
	$(PYTHON) scripts/gen_reads_bench.py
	$(PYTHON) scripts/gen_decode_bench.py

# One bench at one corner, while designing
sim: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The whole sign-off; only a last line of SIGNOFF PASS is signed off
signoff: cosim
	signoff run $(CONFIG)

test-python:
	$(PYTHON) -m pytest -q tests

test: test-python test-rtl

pending:
	@cat signoff/pending
