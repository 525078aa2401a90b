# hadal-quad

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
RUN := PATH=$(abspath $(VENV))/bin:$$PATH

.PHONY: all loop two-run compare test signoff pilot cases lock block layout flow clean

all: test

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# whole closed loop on transistors at typical, N = 10, with the lock-transient plot
loop: $(VENV)/ready
	$(RUN) $(PY) benches/loop.py --full --corner tt --folder build/loop --plot doc/plots/lock_transient.png

# the sign-off bench by hand: settling run and short transistor runs in lock
two-run: $(VENV)/ready
	$(RUN) $(PY) benches/loop.py --corner $(CORNER) --folder build/tworun/$(CORNER)

# model against the whole transistor loop at N = 8 and 12, typical
compare: $(VENV)/ready
	$(RUN) $(PY) benches/loop.py --full --corner tt --folder build/loop/compare --divide 8 --divide 12 --no-power

# 100 ns of the whole deck, for its point count and CPU time
pilot: $(VENV)/ready
	$(RUN) $(PY) benches/loop.py --corner tt --folder build/pilot --pilot

# one block deck by hand: make block DECK=hq_vi CORNER=ss_hot
DECK ?= hq_vi
CORNER ?= tt
block: $(VENV)/ready
	$(RUN) $(PY) benches/block.py $(DECK) --corner $(CORNER)

# measurement tests
test: $(VENV)/ready
	$(RUN) $(PY) -m pytest -v tests

# drawn ring, written to build/layout/hq_cco.gds
PDK_ROOT ?= /opt/pdk
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/hq_cco.py

# every configuration, whole; five jobs at once, whose simulator runs share the machine's cores by due time
# (hq/cores.py), so the loop's third corner starts once a model corner is done (doc/notes/loop-pilot-cpu.md).
# The main configuration runs in front; the others, a minute or two each, run beside it and print their logs
# after it.
SIGNOFF_JOBS ?= 5
MAIN_CONFIG := signoff/hadal_quad.toml
OTHER_CONFIGS := $(filter-out $(MAIN_CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
signoff: $(VENV)/ready layout
	@mkdir -p build/signoff
	@pids=""; \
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
