.PHONY: model_sweep

# the model bench at every corner, then the model's 1024-level sweep; the record goes to doc/
model_sweep: all
	$(PYTHON) scripts/model_sweep.py
