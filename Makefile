# ===========================================================================
# Makefile                       build, benches and checks of Plurell
# ===========================================================================
#   make setup                 install every apt and pip package the project uses
#   make test                  what CI runs: pytest beside `signoff run` on every configuration in signoff/
#   make loop                  the closed transistor loop at typical, printing its figures
#   make bench BENCH=dco CORNER=tt   any bench at any corner (signoff sim)
#   make sweeps                the longer sweeps outside CI (recorded in doc/sweeps.rst)
#   make crossings             each block's shortest bench at the corners' crossings (doc/crossings.rst)
#   make gear-study            both gears' gains in the DCO's own noise, model (doc/jitter.rst)
#   make gear-hold-study       laws for a self-holding tracking gear, model (doc/jitter.rst)

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= dco
CORNER ?= tt
APT_PACKAGES := make rsync

.PHONY: setup test pytest signoff loop bench lock clean loop-swaps phase-noise-plot crossings gear-study gear-hold-study

setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $(APT_PACKAGES)
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# pytest runs beside signoff, so that its two CPU-minutes overlap the benches; its log is printed when both end.
test:
	@mkdir -p build; rm -f build/pytest.log
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & pid=$$!; \
	  rc=0; $(MAKE) --no-print-directory signoff || rc=$$?; \
	  prc=0; wait $$pid || prc=$$?; \
	  echo "== pytest (run beside signoff)"; cat build/pytest.log; \
	  [ $$prc -eq 0 ] || { echo "pytest failed"; exit $$prc; }; exit $$rc

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== signoff/pending"; cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; rc=0; signoff run $$c || rc=$$?; \
	  $(PYTHON) -m plurell.run_times build/signoff/$$(basename $$c .toml) || echo "run times not read"; \
	  [ $$rc -eq 0 ] || exit $$rc; done

loop:
	signoff sim signoff/plurell.toml loop --corner tt

bench:
	signoff sim signoff/plurell.toml $(BENCH) --corner $(CORNER)

# Copy of the locked limits (the project never edits them).
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# The closure on behavioural stand-ins, then one group at a time on transistors (results: doc/loop_swaps.rst).
loop-swaps:
	for b in loop_standin_all loop_standin_dco_divider loop_standin_dco loop; do \
	  echo "== $$b"; signoff sim signoff/plurell.toml $$b --corner tt; done

# Phase-noise plot from a jitter bench run folder (RUN=build/signoff/plurell.sim.jitter/spec/jitter/tt).
RUN ?= build/signoff/plurell.sim.jitter/spec/jitter/tt
phase-noise-plot:
	$(PYTHON) doc/phase_noise.py $(RUN) doc/phase_noise_tt.png "jitter bench, signoff sim at tt, commit $$(git rev-parse --short HEAD)"

# ---- crossings -----------------------------------------------------------------
# Each block's shortest bench at the four crossings of crossings/plurell-crossings.toml, one run
# at a time and at the nominal sample only; each run's log and folder land in build/crossings/. CROSS_BENCHES picks blocks.
# Each log ends with the run's CPU seconds (ngspice's and the tool's).
CROSS_CONFIG   := crossings/plurell-crossings.toml
CROSS_CORNERS  ?= ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSS_BENCHES  ?= bias dac opamp ring ring_supply buffer dcc divider refbuf detector

crossings: export TIMEFORMAT = cpu_s %3U user %3S system
crossings:
	@mkdir -p build/crossings
	@for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do \
	  echo "== $$b at $$c"; \
	  { time signoff sim $(CROSS_CONFIG) $$b --corner $$c -j 1 --samples 0 --out build/crossings/$$b-$$c > build/crossings/$$b-$$c.log 2>&1; } 2>> build/crossings/$$b-$$c.log; \
	  grep "^row" build/crossings/$$b-$$c.log || echo "   no row printed: see build/crossings/$$b-$$c.log"; \
	  tail -n 1 build/crossings/$$b-$$c.log; \
	done; done

# ---- gear gains ----------------------------------------------------------------
# Two model processes of one thread each, about 22 CPU-minutes; the tables land in build/gear_study.txt.
gear-study:
	@mkdir -p build
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/gear_study.py | tee build/gear_study.txt

gear-hold-study:
	@mkdir -p build
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/gear_hold_study.py | tee build/gear_hold_study.txt
