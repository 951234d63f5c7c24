MODEL_WORK ?= build/model

.PHONY: model-sweep model-results

# Block simulations at the five corners, two at a time, then the model over both levels
model-sweep: layout
	$(PYTHON) -m model.sweep --work $(MODEL_WORK) --results model/results

# The results again from the block simulations already in $(MODEL_WORK)
model-results:
	$(PYTHON) -m model.sweep --work $(MODEL_WORK) --results model/results --reuse
