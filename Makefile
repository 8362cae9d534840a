# ------------------------------------------------------------------------------
# Makefile
# Set-up, main run, tests and sign-off of lilac-delta
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/_%,$(wildcard signoff/*.toml))

.PHONY: setup run test pytest signoff budget cputime clean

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
# The whole modulator on transistors at typical, +0.5 FS, printing its bitstream mean.
run: setup
	signoff sim signoff/modulator.toml modulator_dc --corner typical --samples 0 --at vin_fs=0.5 --at en_toggle=0 --out build/run

budget: setup
	$(PYTHON) -m model.budget

# ---------------------------------------------------------------- tests
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole. OPEN (all failures pending) exits 0; FAIL exits 1.
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending (open items)"; \
	cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------- records
# Single-thread CPU time of the whole-modulator run at two corners.
cputime:
	@for corner in typical slow_cold; do \
	  /usr/bin/time -f "modulator_dc $$corner: %U s user, %S s system" \
	    signoff sim signoff/modulator.toml modulator_dc --corner $$corner --samples 0 \
	      --at vin_fs=0.5 --at en_toggle=0 -j 1 --out build/cputime_$$corner | tail -n 2; \
	done

clean:
	rm -rf build
