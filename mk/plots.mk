RUN ?= build/signoff/fatramp

.PHONY: plots

# drawn from the bench results of one whole run that reads SIGNOFF PASS; the layout picture comes from layout_png
plots:
	$(PYTHON) scripts/plots.py $(RUN)
