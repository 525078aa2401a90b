# hadal-quad

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
RUN := PATH=$(abspath $(VENV))/bin:$$PATH

.PHONY: all loop two-run compare supply-step test signoff pilot cases lock block layout extract area mismatch flow crossings clean

all: test

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# drawn ring, extracted with capacitance only, for the benches run by hand
EXTRACTED := build/extracted/hq_cco.spice
ON_RING := HQ_EXTRACTED=build/extracted

# whole closed loop on transistors at typical, N = 10, on the drawn ring, with the lock-transient plot
loop: $(VENV)/ready $(EXTRACTED)
	$(ON_RING) $(RUN) $(PY) benches/loop.py --full --corner tt --folder build/loop --plot doc/plots/lock_transient.png

# the sign-off bench by hand: settling run and short transistor runs in lock
two-run: $(VENV)/ready
	$(RUN) $(PY) benches/loop.py --corner $(CORNER) --folder build/tworun/$(CORNER)

# model against the whole transistor loop at N = 8 and 12, typical, on the drawn ring
compare: $(VENV)/ready $(EXTRACTED)
	$(ON_RING) $(RUN) $(PY) benches/loop.py --full --corner tt --folder build/loop/compare --divide 8 --divide 12 --no-power

# 100 ns of the whole deck on the drawn ring, for its point count and CPU time
pilot: $(VENV)/ready $(EXTRACTED)
	$(ON_RING) $(RUN) $(PY) benches/loop.py --corner tt --folder build/pilot --pilot

# 50 mV supply drop in lock, N = 10, on the drawn ring, from a start that the bench finds in lock at the
# corner: make supply-step for tt, make supply-step CORNER=ss_hot for ss_hot, each with its own plot
# SUPPLY_OPTIONS=--measure-only measures the last run again without simulating it
SUPPLY_OPTIONS ?=
SUPPLY_PLOT = doc/plots/supply_step$(if $(filter-out tt,$(CORNER)),_$(CORNER)).png
supply-step: $(VENV)/ready $(EXTRACTED)
	$(ON_RING) $(RUN) $(PY) benches/supply.py --corner $(CORNER) --folder build/supply/$(CORNER) --plot $(SUPPLY_PLOT) $(SUPPLY_OPTIONS)

# one block deck by hand: make block DECK=hq_vi CORNER=ss_hot
DECK ?= hq_vi
CORNER ?= tt
block: $(VENV)/ready
	$(RUN) $(PY) benches/block.py $(DECK) --corner $(CORNER)

# block benches and the fitted model at the crossings of the ranges, on the extracted ring; writes
# doc/crossings.md, and its progress to build/crossings/progress.log
CROSSINGS_CORES ?= 3
crossings: $(VENV)/ready $(EXTRACTED)
	$(RUN) $(PY) benches/crossings.py --cores $(CROSSINGS_CORES) --command "make crossings CROSSINGS_CORES=$(CROSSINGS_CORES)"

# measurement tests
test: $(VENV)/ready
	$(RUN) $(PY) -m pytest -v tests

# drawn ring, written to build/layout/hq_cco.gds; the script's output, with the cell size, is kept beside it
PDK_ROOT ?= /opt/pdk
layout:
	@mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/hq_cco.py > build/layout/hq_cco.log; \
	  status=$$?; cat build/layout/hq_cco.log; exit $$status

$(EXTRACTED): layout/hq_cco.py circuits/hq_cco.sp signoff/hadal_quad_ring.toml
	$(MAKE) layout
	$(RUN) signoff extract signoff/hadal_quad_ring.toml --to build/extracted --out build/extract -j 1

extract: $(EXTRACTED)

# area of the drawn ring and estimates of the other blocks from their schematics
area: $(VENV)/ready layout
	$(PY) hq/area.py --layout build/layout/hq_cco.log

# spread of the quadrature bench's mismatch samples in a sign-off run folder; RUN_NAME goes in the plot's title
RUN_FOLDER ?= build/signoff/hadal_quad
RUN_NAME ?= $(RUN_FOLDER)
mismatch: $(VENV)/ready
	$(PY) hq/mismatch.py $(RUN_FOLDER)/spec/quadrature --plot doc/plots/mismatch.png \
	  --title "Quadrature bench at tt, 20 mismatch samples, extracted ring, run $(RUN_NAME)"

# every configuration, whole; five jobs at once, whose simulator runs share the machine's cores by due time
# (hq/cores.py), so the loop's third corner starts once a model corner is done (doc/notes/loop-pilot-cpu.md).
# The main configuration runs in front; the others, a minute or two each, run beside it and print their logs
# after it.
SIGNOFF_JOBS ?= 5
MAIN_CONFIG := signoff/hadal_quad.toml
OTHER_CONFIGS := $(filter-out $(MAIN_CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
# Every sign-off run starts with an empty store of ngspice results (hq/runcache.py), so that a deck that two
# benches, or a fault and the clean run, simulate alike is simulated once in that run.
SPICE_CACHE := $(abspath build/spice_cache)
signoff: $(VENV)/ready layout
	@mkdir -p build/signoff
	@rm -rf $(SPICE_CACHE)
	@export HQ_SPICE_CACHE=$(SPICE_CACHE); pids=""; \
	for config in $(OTHER_CONFIGS); do \
	  $(RUN) signoff run -j $(SIGNOFF_JOBS) $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	echo "signoff run $(MAIN_CONFIG)"; \
	$(RUN) signoff run -j $(SIGNOFF_JOBS) $(MAIN_CONFIG); status=$$?; \
	for config in $(OTHER_CONFIGS); do \
	  set -- $$pids; wait $$1 || status=1; shift; pids="$$*"; \
	  echo "signoff run $$config"; cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# control logic through the kit's OpenROAD flow on two threads, as the sign-off bench runs it
flow: $(VENV)/ready
	$(RUN) $(PY) benches/flow.py --folder build/flow/bench

# waveform cases of the measurement tests
cases: $(VENV)/ready
	$(PY) tests/cases/make_cases.py

# copy of the locked limits, taken by hand and never in CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
