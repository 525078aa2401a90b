# hadal-quad

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
RUN := PATH=$(abspath $(VENV))/bin:$$PATH

.PHONY: all loop compare test signoff pilot cases lock block clean

all: test

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# closed loop at typical, N = 10, with the lock-transient plot
loop: $(VENV)/ready
	$(RUN) $(PY) benches/loop.py --corner tt --folder build/loop --plot doc/plots/lock_transient.png

# model against transistors at N = 8 and 12, typical
compare: $(VENV)/ready
	$(RUN) $(PY) benches/loop.py --corner tt --folder build/loop/compare --divide 8 --divide 12 --no-power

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

# every configuration, whole
signoff: $(VENV)/ready
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  $(RUN) signoff run $$config || exit 1; \
	done

# waveform cases of the measurement tests
cases: $(VENV)/ready
	$(PY) tests/cases/make_cases.py

# copy of the locked limits, taken by hand and never in CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
