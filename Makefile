# hadal-quad

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
RUN := PATH=$(abspath $(VENV))/bin:$$PATH

.PHONY: all loop two-run compare test signoff pilot cases lock block layout crossings clean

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

# block benches and the fitted model at the crossings of the ranges, on the extracted ring; writes
# doc/crossings.md, and its progress to build/crossings/progress.log
CROSSINGS_CORES ?= 3
crossings: $(VENV)/ready layout
	$(RUN) signoff extract signoff/hadal_quad_ring.toml --to build/extracted --out build/signoff/crossings_extract -j 1
	$(RUN) $(PY) benches/crossings.py --cores $(CROSSINGS_CORES) --command "make crossings CROSSINGS_CORES=$(CROSSINGS_CORES)"

# measurement tests
test: $(VENV)/ready
	$(RUN) $(PY) -m pytest -v tests

# drawn ring, written to build/layout/hq_cco.gds
PDK_ROOT ?= /opt/pdk
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/hq_cco.py

# every configuration, whole; five jobs at once, whose simulator runs share the machine's cores by due time
# (hq/cores.py), so the loop's third corner starts once a model corner is done (doc/notes/loop-pilot-cpu.md)
SIGNOFF_JOBS ?= 5
signoff: $(VENV)/ready layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  $(RUN) signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

# waveform cases of the measurement tests
cases: $(VENV)/ready
	$(PY) tests/cases/make_cases.py

# copy of the locked limits, taken by hand and never in CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
