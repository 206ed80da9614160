SHELL := bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all setup test signoff pending clean crossed

all: rtl synth

setup:
	scripts/setup.sh

-include $(wildcard mk/*.mk)

test: setup all
	$(PYTHON) -m pytest -q tests

signoff: setup all
	status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  signoff run $$config || status=1; \
	done; $(MAKE) --no-print-directory pending; \
	for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "ngspice CPU time of $$config:"; $(PYTHON) scripts/bench_cpu.py build/signoff/$$(basename $$config .toml) || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build

# each block's shortest bench at the crossed corners, outside CI; the record goes to doc/
crossed: all
	$(PYTHON) scripts/crossed_corners.py
