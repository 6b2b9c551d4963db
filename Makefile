# Appian-Stack: tests, sign-off and design runs

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
BENCH ?= function
CORNER ?= tt

.PHONY: test pytest signoff pending sim step-compare clean

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF OPEN or PASS is the only green
signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# one bench at one corner while designing
sim:
	signoff sim signoff/appian.toml $(BENCH) --corner $(CORNER)

# step length against five times as long, at tt and at both rails' maximum; rewrites the record
step-compare:
	mkdir -p build
	signoff sim signoff/appian.toml power --corner tt --samples 0 --at hold_cycles=300,1500 -j 2 --out build/step_compare > build/step_compare.txt
	{ echo "# Written by make step-compare from the netlists of its commit."; cat build/step_compare.txt; } > doc/step_compare.txt
	cat doc/step_compare.txt

clean:
	rm -rf build
