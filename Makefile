# Appian-Stack: tests, sign-off and design runs

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
BENCH ?= function
CORNER ?= tt

.PHONY: test pytest signoff release pending sim step-compare clean

# the commit of a run, with the inputs that differ from it, for the records that name it
RUN_INPUTS := spice benches measure signoff layout model tests/faults
RUN_COMMIT = changed=$$(git status --porcelain -- $(RUN_INPUTS) | awk '{print $$NF}' | paste -sd ' ' - | sed 's/ /, /g'); \
	echo "$$(git rev-parse --short HEAD)$${changed:+, with uncommitted changes to $$changed}"

test: pytest layout signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole and side by side; SIGNOFF OPEN or PASS is the only green
# Each run writes to build/NAME.signoff.txt, and the outputs are printed in the order of CONFIGS,
# each once its run and the ones before it have ended.
# signoff empties build/signoff/NAME at every run, so the commit behind it goes beside it in
# build/NAME.signoff.commit, written just before the run starts. make plots reads it.
signoff:
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		$(RUN_COMMIT) > build/$$name.signoff.commit; \
		signoff run $$config > build/$$name.signoff.txt 2>&1 & echo $$! > build/$$name.signoff.pid; \
	done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		wait $$(cat build/$$name.signoff.pid) || status=1; \
		echo "== signoff run $$config"; \
		cat build/$$name.signoff.txt; \
	done; \
	exit $$status

# the release bars on every configuration, one after the other, stopping at the first that fails
# Each run's commit goes to build/NAME.signoff.commit first, as in make signoff.
release: layout
	@set -e; mkdir -p build; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		$(RUN_COMMIT) > build/$$name.signoff.commit; \
		echo "== signoff run $$config --release"; \
		signoff run $$config --release; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# one bench at one corner while designing
sim:
	signoff sim signoff/appian.toml $(BENCH) --corner $(CORNER)

# The power and powerdown benches as they stand, against the lengths that they had before and
# against 1500-cycle steps; rewrites doc/step_compare.txt with the commit of its run in the head.
# The stress rows run at 1.98 V.
# --corner runs every row at corners that it does not bind, where it can miss and make signoff
# sim exit with 1. The runs go on, and the record keeps each block's exit status.
# Other work can change the tree during the runs, so its state is compared before and after.
STEP_CORNERS := tt,ss_hot,ss_cold,ff_cold
STEP_SWEEP_BEFORE := --at lead_cycles=300
STEP_BEFORE := $(STEP_SWEEP_BEFORE) --at stress_cycles=1000
STEP_LONG := --at lead_cycles=1500 --at hold_cycles=1500 --at stress_cycles=1000
STEP_RAILS := --at vdd=1.98 --at vddl=1.32
STEP_INPUTS := spice benches measure 'signoff/*.toml' layout
STEP_STATE = { git ls-files -s -- $(STEP_INPUTS); git diff HEAD -- $(STEP_INPUTS); git ls-files -o --exclude-standard -- $(STEP_INPUTS) | xargs -r cat; } | cksum

step-compare:
	mkdir -p build
	rm -rf build/step_compare build/step_compare.txt build/step_compare.commit build/step_compare.state build/step_compare.drift
	@$(RUN_COMMIT) > build/step_compare.commit; \
	$(STEP_STATE) > build/step_compare.state
	@compare() { \
		name=$$1; shift; \
		echo "== $$name: signoff sim signoff/appian.toml $$* --samples 0 -j 3" >> build/step_compare.txt; \
		/usr/bin/time -f "== $$name took %U s of CPU and %e s of wall time" -a -o build/step_compare.txt \
			signoff sim signoff/appian.toml "$$@" --samples 0 -j 3 --out build/step_compare/$$name >> build/step_compare.txt; \
		echo >> build/step_compare.txt; \
	}; \
	compare power power --corner $(STEP_CORNERS); \
	compare power_before power --corner $(STEP_CORNERS) $(STEP_BEFORE); \
	compare power_long power --corner tt $(STEP_LONG); \
	compare powerdown powerdown --corner ff_hot $(STEP_RAILS); \
	compare powerdown_before powerdown --corner ff_hot $(STEP_RAILS) $(STEP_SWEEP_BEFORE)
	@$(STEP_STATE) | cmp -s - build/step_compare.state || echo changed > build/step_compare.drift; \
	{ \
		echo "# Written by make step-compare from commit $$(cat build/step_compare.commit)."; \
		echo; \
		echo "Each block is one signoff sim of the power or powerdown bench, pa_stack extracted, without"; \
		echo "mismatch. power and powerdown run as the benches stand: the steps from -30 to -10 dBm last 60"; \
		echo "cycles and the others 300, the sweep ends with the step where the gain has fallen 1 dB, and"; \
		echo "the stress run lasts 600 cycles. The _before blocks set the lengths that the benches had before"; \
		echo "(300 cycles for every step, 1000 for the stress run), and power_long holds every step for"; \
		echo "1500 cycles. Both keep the halts and end the sweep early, as the benches now do, so the"; \
		echo "_before blocks take less CPU time than the earlier benches did. The CPU time of a block is"; \
		echo "that of all its runs, and ff_cold runs twice in the power blocks because its own rails are"; \
		echo "those of the stress row. --corner replaces the corners of every row, so rows such as"; \
		echo "total_power are judged here at corners that they do not bind."; \
		[ ! -s build/step_compare.drift ] || { echo; echo "The design changed while the runs went on, so the blocks may not all be of one design."; }; \
		echo; \
		cat build/step_compare.txt; \
	} > doc/step_compare.txt
	cat doc/step_compare.txt
	@test ! -s build/step_compare.drift || { echo "the design changed during the runs; run make step-compare again" >&2; exit 1; }

# each block's shortest bench at the range crossings in crossings/appian.toml; rewrites the record
# One signoff sim per corner, so that every row line is the verdict at that crossing alone.
CROSSING_BENCHES := sparam loop startup function
# signoff/pending is left out of the inputs because it changes no simulation
CROSSING_INPUTS := spice benches measure 'signoff/*.toml' crossings layout
# Other work can change the tree while the runs go on, so its state is compared before and after.
CROSSING_STATE = { git ls-files -s -- $(CROSSING_INPUTS); git diff HEAD -- $(CROSSING_INPUTS); git ls-files -o --exclude-standard -- $(CROSSING_INPUTS) | xargs -r cat; } | cksum
CROSSING_CORNERS = $(shell sed -n '/^\[\[corner\]\]/,/^name/s/^name = "\(.*\)"$$/\1/p' crossings/appian.toml)

.PHONY: crossings
crossings: layout
	@test -n "$(CROSSING_CORNERS)" || { echo "crossings/appian.toml names no corner" >&2; exit 1; }
	@rm -rf build/crossings && mkdir -p build/crossings && : > build/crossings/failed
	@date +%s > build/crossings/start; git rev-parse --short HEAD > build/crossings/commit; $(CROSSING_STATE) > build/crossings/state; \
	git status --porcelain -- $(CROSSING_INPUTS) | awk '{print $$NF}' | paste -sd ' ' - | sed 's/ /, /g' > build/crossings/changed
	@for corner in $(CROSSING_CORNERS); do \
		echo "== signoff sim crossings/appian.toml $(CROSSING_BENCHES) --corner $$corner"; \
		signoff sim crossings/appian.toml $(CROSSING_BENCHES) --corner $$corner -j 2 --out build/crossings/$$corner > build/crossings/$$corner.txt 2>&1; \
		code=$$?; \
		echo "signoff sim exited with $$code" >> build/crossings/$$corner.txt; \
		cat build/crossings/$$corner.txt; \
		[ $$code -eq 0 ] || echo $$corner >> build/crossings/failed; \
	done
	@$(CROSSING_STATE) | cmp -s - build/crossings/state || echo changed > build/crossings/drift; \
	changed=$$(cat build/crossings/changed); \
	failed=$$(paste -sd ' ' build/crossings/failed | sed 's/ /, /g'); \
	seconds=$$(( $$(date +%s) - $$(cat build/crossings/start) )); \
	{ \
		echo "# Written by make crossings from commit $$(cat build/crossings/commit)$${changed:+, with uncommitted changes to $$changed}."; \
		echo; \
		echo "Each block's shortest testbench was run with signoff sim at the range crossings of"; \
		echo "crossings/appian.toml, one corner at a time and without mismatch. The sparam bench covers"; \
		echo "pa_stack's gain and stability, loop covers pa_driver's feedback loop, startup covers pa_bias,"; \
		echo "pa_ladder and the bench current, and function covers the whole amplifier at the stated drive."; \
		echo "The power and powerdown benches were not run. The last line that signoff prints for each"; \
		echo "corner names the netlists it simulated."; \
		echo; \
		echo "A corner's name gives the transistors (ss, ff), the res, cap and hbt case (bcs, wcs), the"; \
		echo "rails and the temperature. Low rails are vdd 1.62 V with vddl 1.08 V, high rails are 1.98 V"; \
		echo "with 1.32 V, hot is 85 C and cold is -40 C."; \
		echo; \
		echo "Each row line is signoff's verdict against signoff/appian.limits.toml at that crossing."; \
		echo "function_typical has the figure and limit of function but binds only at tt. It is judged"; \
		echo "here too because --corner replaces the corners of every row."; \
		echo; \
		echo "Crossings with a failed run or a missed row: $${failed:-none}."; \
		[ ! -s build/crossings/drift ] || echo "The design changed while the runs went on, so the crossings may not all be of one design."; \
		echo "The runs took $$seconds s of wall time with signoff sim -j 2."; \
		for corner in $(CROSSING_CORNERS); do echo; echo "== $$corner"; cat build/crossings/$$corner.txt; done; \
	} > build/crossings.txt
	@mv build/crossings.txt doc/crossings.txt
	@echo "doc/crossings.txt written"
	@test ! -s build/crossings/drift || { echo "the design changed during the runs; run make crossings again" >&2; exit 1; }
	@test ! -s build/crossings/failed || { echo "a run failed or a row missed at: $$(paste -sd ' ' build/crossings/failed)" >&2; exit 1; }

# the power bench at the slow corners over mismatch, two seeds side by side; adds its section to
# doc/mismatch.txt
MISMATCH_SEEDS := 0 1
MISMATCH_JOBS ?= 4

.PHONY: mismatch
mismatch: layout
	rm -rf build/mismatch && mkdir -p build/mismatch
	@$(RUN_COMMIT) > build/mismatch/commit
	@for seed in $(MISMATCH_SEEDS); do \
		signoff sim signoff/appian.toml power --corner ss_cold,ss_hot --at vdd=1.62 --at vddl=1.08 \
			--samples 10 --seed $$seed -j $(MISMATCH_JOBS) --out build/mismatch/seed_$$seed \
			> build/mismatch/seed_$$seed.txt 2>&1 & \
	done; wait
	$(PYTHON) measure/mismatch.py --record doc/mismatch.txt --commit "$$(cat build/mismatch/commit)" \
		$(foreach seed,$(MISMATCH_SEEDS),build/mismatch/seed_$(seed):$(seed))

# stacked core from the kit's Magic generators, then its picture; the GDS stays in build/
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png
layout:
	mkdir -p build
	rm -f build/pa_stack.gds build/pa_stack_extracted.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pa_stack.tcl < /dev/null > build/pa_stack_magic.log 2>&1
	@test -s build/pa_stack.gds -a -s build/pa_stack_extracted.spice || { echo "layout/pa_stack.tcl stopped early; see build/pa_stack_magic.log" >&2; exit 1; }

layout-png: layout
	$(PYTHON_EXE) layout/png.py

# datasheet curves, doc/characteristics.rst and doc/model_agreement.rst from the last sign-off
# run of appian, named by the commit that make signoff or make release wrote beside it
.PHONY: plots
plots:
	$(PYTHON) doc/plots/make_plots.py build/signoff/appian

clean:
	rm -rf build
