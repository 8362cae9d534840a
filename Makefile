# ------------------------------------------------------------------------------
# Makefile
# Set-up, main run, tests and sign-off of lilac-delta
# ------------------------------------------------------------------------------

PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
RUN_MINUTES := 7
STOP_JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml signoff/_%,$(wildcard signoff/*.toml))

.PHONY: setup run test pytest signoff budget cputime stoptest crossings sweep loopfit loopfit-doc gds layout plot symmetry clean

# ---------------------------------------------------------------- set-up
# pydsm builds from source against Debian's libopenblas-dev (cblas.h), so the
# system packages are installed first where they are missing.
SYSTEM_PACKAGES := make time libopenblas-dev

setup:
	@missing=$$(for package in $(SYSTEM_PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then \
	  echo "installing" $$missing; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing >/dev/null; \
	fi
	$(PYTHON) -m pip install -q -r requirements.txt

# ---------------------------------------------------------------- main run
# The whole modulator on transistors at typical, +0.5 FS, printing its bitstream mean,
# its error and the supply current.
run: setup layout
	@echo "Whole modulator on transistors at typical, +0.5 FS: 85 CLK cycles from a supply ramp,"
	@echo "one ngspice run on one core, about $(RUN_MINUTES) minutes on an 8-core machine."
	@signoff sim signoff/modulator.toml modulator_dc --corner typical --samples 0 --at vin_fs=0.5 \
	  --at en_toggle=0 -j 1 --out build/run; status=$$?; folder=$$(echo build/run/spec/modulator_dc/typical_*); \
	sed -n 's/^mean_fs = \(.*\)/bitstream mean:  \1 FS/p; s/^error_fs = \(.*\)/mean error:      \1 FS/p' \
	  $$folder/post.log | sort; \
	sed -n 's/^idd_ua *= *\([^ ]*\).*/supply current:  \1 uA/p' $$folder/run.log; \
	exit $$status

budget: setup
	$(PYTHON) -m model.budget

# ---------------------------------------------------------------- layout
# The first integrator is drawn by script; no GDS is committed. The whole-modulator
# benches simulate the drawn leaves from Magic's extraction with the fingers of each
# device merged, which keeps their count of model evaluations that of the schematic.
DRAWN := svma1 int1_sc

gds:
	$(PYTHON_EXE) layout/int1.py

layout: gds
	signoff extract layout/drawn.toml $(DRAWN) --out build/extract --to build/magic
	@for cell in $(DRAWN); do \
	  $(PYTHON) layout/merge_fingers.py build/magic/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

plot: gds
	$(PYTHON_EXE) layout/plot.py

# Differential balance of the drawn int1 from its own extraction. The record names
# the commit of the layout sources, and is written even where an aim is missed;
# the exit status says so.
SYMMETRY_RECORD ?= doc/symmetry.rst
SYMMETRY_TITLE  ?= Symmetry of the drawn first integrator

symmetry: gds
	signoff extract signoff/int1.toml int1 --out build/symmetry/extract --to build/symmetry
	@commit=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD -- layout cells || commit="$$commit with uncommitted changes"; \
	$(PYTHON) layout/symmetry.py build/symmetry/int1.spice --commit "$$commit" \
	  --title "$(SYMMETRY_TITLE)" --rst $(SYMMETRY_RECORD)

# ---------------------------------------------------------------- tests
test: setup pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole. OPEN (all failures pending) exits 0; FAIL exits 1.
# The configurations run side by side, since the drawn integrator's few runs would
# otherwise leave most cores idle, and their logs are printed in turn.
signoff:
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for config in $(CONFIGS); do \
	  set -- $$pids; pid=$$1; shift; pids="$$*"; \
	  wait $$pid || status=1; \
	  echo "== signoff run $$config"; \
	  cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending (open items)"; \
	cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------- records
# Single-thread CPU time of the whole-modulator run at the four corners, one after another.
cputime: layout
	@for corner in typical slow_cold slow_hot fast_hot; do \
	  /usr/bin/time -f "modulator_dc $$corner: %U s user, %S s system" \
	    signoff sim signoff/modulator.toml modulator_dc --corner $$corner --samples 0 \
	      --at vin_fs=0.5 --at en_toggle=0 -j 1 --out build/cputime_$$corner | tail -n 2; \
	done

# ---------------------------------------------------------------- stop test
# The whole modulator over many cycles at the four corners and five inputs, outside
# CI, with the decision check of every run. Each run records STOP_CYCLES decisions.
STOP_CYCLES ?= 300
STOP_INPUTS := -0.8,-0.5,0,0.5,0.8

stoptest: setup layout
	@mkdir -p build/stoptest
	signoff sim signoff/modulator.toml modulator_dc --corner typical,slow_cold,slow_hot,fast_hot --samples 0 \
	  --at vin_fs=$(STOP_INPUTS) --at en_toggle=0 --at cycles=$(STOP_CYCLES) -j $(STOP_JOBS) \
	  --out build/stoptest/runs 2>&1 | tee build/stoptest/summary.txt

# ---------------------------------------------------------------- model sweep
# SNDR and SFDR of the model against tone level, outside CI, with the parameters
# that the model bench characterises at one corner. The table and plot are copied
# to doc/ even where a level fails, and the exit status says so.
SWEEP_CORNER ?= slow_hot

sweep: setup layout
	signoff sim signoff/modulator.toml model --corner $(SWEEP_CORNER) --samples 0 --out build/sweep
	@$(PYTHON) model/sweep.py build/sweep/spec/model/$(SWEEP_CORNER)/params.json --out build/sweep/records; \
	status=$$?; cp build/sweep/records/sndr_sweep.rst build/sweep/records/sndr_sweep.png doc/ || status=1; \
	exit $$status

# ---------------------------------------------------------------- loop fit
# The whole modulator with a -3 dBFS tone for 900 cycles at one corner, outside CI,
# the model's characterisation at that corner, and the least-squares fit of both
# integrators' updates against the model (build/loopfit/CORNER/loopfit.rst). The
# sine run takes about an hour of CPU on one thread. loopfit-doc writes the
# datasheet's tables from the corners already run.
CORNER ?= slow_hot
LOOPFIT_CORNERS ?= slow_hot typical
LOOPFIT := build/loopfit/$(CORNER)

loopfit: setup layout
	@mkdir -p $(LOOPFIT)
	git describe --always --dirty > $(LOOPFIT)/commit
	signoff sim loopfit/loopfit.toml modulator_sine --corner $(CORNER) --samples 0 -j 1 --out $(LOOPFIT)/transistors
	signoff sim signoff/modulator.toml model --corner $(CORNER) --samples 0 -j 1 --out $(LOOPFIT)/model
	$(PYTHON) benches/loopfit.py compare $(LOOPFIT)/transistors/spec/modulator_sine/$(CORNER) \
	  $(LOOPFIT)/model/spec/model/$(CORNER)/params.json --corner $(CORNER) \
	  --commit "$$(cat $(LOOPFIT)/commit)" --out $(LOOPFIT)

loopfit-doc:
	$(PYTHON) benches/loopfit.py table $(foreach corner,$(LOOPFIT_CORNERS),build/loopfit/$(corner)/loopfit.json) \
	  --out doc/loopfit.rst

# ---------------------------------------------------------------- crossings
# Each block's shortest bench once at the crossings that the ranges allow, outside
# CI. Every run's output, failures too, lands in build/crossings/.
CROSSING_BENCHES := svma1_gain svma1_peak svma1_loop int1_settle svma2_peak svma2_loop ffsum comparator_offset clkgen
CROSSINGS := fast_hot:temp=-20 fast_hot:vdd=1.08 slow_hot:vdd=1.32 \
             fast_mos_slow_passives:- slow_mos_fast_passives:-

crossings: setup layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for crossing in $(CROSSINGS); do \
	  echo "$$bench $${crossing%%:*} $${crossing#*:}"; done; done | \
	xargs -P 4 -L 1 sh -c 'tag=$$0_$$1_$$(echo $$2 | tr = _); \
	  signoff sim crossings/crossings.toml $$0 --corner $$1 --samples 0 $$(test "$$2" = - || echo --at $$2) \
	    --out build/crossings/$$tag > build/crossings/$$tag.txt 2>&1; \
	  echo "== $$0 $$1 $$2 (exit $$?)"; grep -E "^row|not measured|error" build/crossings/$$tag.txt' \
	| tee build/crossings/summary.txt

clean:
	rm -rf build
