DATA_DIR  := doc/data
MODEL_DIR ?= model/results
PLOT_DIR  := scripts/plots

.PHONY: datasheet-data datasheet-plots plot-tools

# Tables for the datasheet from a whole sign-off run, RUN holding portless_sram/ and sram_column/.
# NAME is written into every table, so that each figure names its run.
datasheet-data:
	@test -n "$(RUN)" -a -n "$(NAME)" || { echo "usage: make datasheet-data RUN=folder NAME=run name"; exit 2; }
	$(PYTHON) scripts/collect_runs.py $(RUN) --out $(DATA_DIR) --name $(NAME)

# Plots for the datasheet, not made in CI. The read access and copy-failure plots
# need the model's results and stop without them.
datasheet-plots: plot-tools
	$(PYTHON) $(PLOT_DIR)/timing.py
	$(PYTHON) $(PLOT_DIR)/levels.py --data $(DATA_DIR) $(if $(wildcard $(MODEL_DIR)/levels.csv),--model $(MODEL_DIR)/levels.csv)
	$(PYTHON) $(PLOT_DIR)/read_access.py --data $(DATA_DIR) --model $(MODEL_DIR)/access_vs_code.csv
	$(PYTHON) $(PLOT_DIR)/copy_failure.py --data $(DATA_DIR) --model $(MODEL_DIR)/copy_failure.csv

plot-tools:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install matplotlib
