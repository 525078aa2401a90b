"""hq_ctrl in Icarus under cocotb, with the phase-domain loop around it"""

import copy
import heapq
import itertools
import json
import math
import os
import random
import sys
import threading
import time as clock
from pathlib import Path

import numpy as np

from hq import cores, frac
from hq.model import REFERENCE_FREQUENCY, Loop, Parameters

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = [RTL / name for name in ("hq_sync.sv", "hq_reset_sync.sv", "hq_fb_monitor.sv", "hq_ctrl.sv")]
CASES = ROOT / "tests" / "logic"
TEST_MODULE = "logic_cases"
TOP = "hq_ctrl"

PERIOD = 1.0 / REFERENCE_FREQUENCY
PICOSECOND = 1e-12
RESET_TIME = 100e-9
LOCK_LIMIT = 40e-6
PROGRESS_MARK = "| "

# register map
CTRL, DIV, BAND, STATUS, FRAC0, FRAC1, DTC_GAIN = 0, 1, 2, 3, 4, 5, 6
CTRL_ENABLE, CTRL_RECAL, CTRL_OVERRIDE, CTRL_FRAC = 0x01, 0x02, 0x04, 0x08

# DTC gain settled: within this share of the right gain to the end of the run
SETTLED_SHARE = 0.02
FRAC_LIMIT = 60e-6

# sequencer states, in the order of the RTL's enum
STATES = ["OFF", "BIAS", "SETTLE", "WINDOW", "RESULT", "ACQUIRE", "LOCKED", "CLOSE", "REF_WAIT", "FAILED"]


class CosimError(Exception):
    """The build or the simulation failed, or a run ended without its result."""


class NoLock(CosimError):
    """The simulation ran to its end without STATUS.locked."""


# host side: build and run

def build(folder):
    """Compile the RTL for Icarus in folder/sim_build; returns the cocotb runner."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(
            sources=SOURCES,
            hdl_toplevel=TOP,
            build_dir=folder / "sim_build",
            timescale=("1ps", "1ps"),
            always=True,
            log_file=folder / "build.log",
        )
    except (Exception, SystemExit) as error:
        raise CosimError(f"Icarus build of {TOP} failed ({error}), see {folder / 'build.log'}") from None
    if not (folder / "sim_build" / "sim.vvp").is_file():
        raise CosimError(f"Icarus wrote no simulation file, see {folder / 'build.log'}")
    return runner


def _follow(path, finished, log):
    """Echo the progress lines of a running simulation."""
    position = 0
    while True:
        done = finished.is_set()
        if path.exists():
            with path.open() as stream:
                stream.seek(position)
                for line in stream.readlines():
                    if line.startswith(PROGRESS_MARK):
                        log(line[len(PROGRESS_MARK):].rstrip())
                position = stream.tell()
        if done:
            return
        clock.sleep(0.2)


def simulate(runner, test_module, folder, environment, log=print):
    """Run one cocotb test module on a built runner; its progress lines go to log."""
    folder = Path(folder).resolve()
    sim_log = folder / f"{test_module}.log"
    if sim_log.exists():
        sim_log.unlink()

    # the runner hands sys.path on to the simulator's Python
    for path in (str(ROOT), str(CASES)):
        if path not in sys.path:
            sys.path.insert(0, path)
    finished = threading.Event()
    follower = threading.Thread(target=_follow, args=(sim_log, finished, log), daemon=True)
    follower.start()
    failure = None
    try:
        with cores.core():
            results = runner.test(
                test_module=test_module,
                hdl_toplevel=TOP,
                test_dir=folder,
                extra_env=environment,
                log_file=sim_log,
                seed=1,
                results_xml=str(folder / f"{test_module}.xml"),
            )
    except (Exception, SystemExit) as error:
        failure = error
    finally:
        finished.set()
        follower.join()
    if failure is not None:
        raise CosimError(f"the simulation failed ({failure}), see {sim_log}")
    from cocotb_tools.runner import get_results

    try:
        tests, failed = get_results(results)
    except RuntimeError as error:
        raise CosimError(f"no test results ({error}), see {sim_log}") from None
    if tests == 0 or failed:
        raise CosimError(f"{failed} of {tests} cocotb tests failed, see {sim_log}")


def run_cases(cases, folder, log=print, runner=None):
    """Run a list of cases in one simulation; returns one result dict per case."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = runner or build(folder)
    case_file = folder / "cases.json"
    result_file = folder / "results.json"
    case_file.write_text(json.dumps(cases, indent=1) + "\n")
    if result_file.exists():
        result_file.unlink()
    environment = {"HQ_CASES": str(case_file), "HQ_RESULTS": str(result_file)}
    for name in ("HQ_TRACES", "HQ_PROFILE"):
        if os.environ.get(name):
            environment[name] = os.environ[name]
    simulate(runner, TEST_MODULE, folder, environment, log)
    if not result_file.is_file():
        raise CosimError(f"the simulation wrote no results in {folder}")
    results = json.loads(result_file.read_text())
    if len(results) != len(cases):
        raise CosimError(f"{len(results)} results for {len(cases)} cases in {folder}")
    return results


def _parameter_file(parameters, folder):
    if isinstance(parameters, Parameters):
        path = Path(folder).resolve() / f"parameters_{parameters.corner}.json"
        parameters.save(path)
        return str(path)
    path = Path(parameters).resolve()
    Parameters.load(path)
    return str(path)


def cold_start(parameters, divide, folder, log=print):
    """Time from reset release to STATUS.locked (s), with the reference running throughout."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    case = {"name": f"cold_start_n{divide}", "scenario": "cold_start",
            "parameters": _parameter_file(parameters, folder), "divide": divide}
    result = run_cases([case], folder, log)[0]
    if result.get("error"):
        raise CosimError(f"cold start at N = {divide}: {result['error']}")
    lock_time = result.get("lock_time")
    if lock_time is None or not math.isfinite(lock_time) or lock_time > LOCK_LIMIT:
        raise NoLock(f"cold start at N = {divide} did not lock within {LOCK_LIMIT * 1e6:.0f} us")
    return lock_time


def dtc_fields(dtc):
    return {"step": dtc.step, "bow_steps": dtc.bow_steps, "gain_error": dtc.gain_error, "jitter": dtc.jitter,
            "offset": dtc.offset, "delays": dtc.delays, "jitter_zero": dtc.jitter_zero}


def frac_run(parameters, divide, fraction, folder, dtc, record_cycles=2048, log=print, seed=1):
    """Cold start in the fractional-N mode at N + F / 2^16, then a record of record_cycles reference cycles
    once STATUS.locked is set and the DTC gain is within its share of the right one in its fine gear.

    The model's reference edge reaches the PFD through dtc at the RTL's code, with its jitter from a numpy
    Generator seeded with seed. Returns lock_time and settle_time (s from reset release, settle_time None
    if the gain never settled), gain (the final gain word), the right gain, and for each recorded cycle
    ref_times (true reference rise, s), ring_cycles (the ring's total phase in cycles at that time),
    codes, delays (s), bb, moduli (N + carry that the logic presented from that edge), gains, and
    pfd_errors (fb rise less the delayed reference edge nearest it, s).
    """
    frac.Accumulator.check(divide, fraction)
    if record_cycles < 1:
        raise ValueError("the record needs at least one cycle")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    case = {"name": f"frac_n{divide}_f{fraction}", "scenario": "frac_record",
            "parameters": _parameter_file(parameters, folder), "divide": divide, "fraction": fraction,
            "dtc": dtc_fields(dtc), "record_cycles": record_cycles, "seed": seed}
    result = run_cases([case], folder, log)[0]
    if result.get("error"):
        raise CosimError(f"fractional-N run at N = {frac.ratio(divide, fraction):.5f}: {result['error']}")
    if result.get("lock_time") is None:
        raise NoLock(f"fractional-N run at N = {frac.ratio(divide, fraction):.5f} did not lock within "
                     f"{FRAC_LIMIT * 1e6:.0f} us")
    if len(result.get("ref_times", [])) != record_cycles:
        raise CosimError(f"fractional-N run at N = {frac.ratio(divide, fraction):.5f} recorded "
                         f"{len(result.get('ref_times', []))} of {record_cycles} cycles")
    return result


def settle_time(times, gains, right, share=SETTLED_SHARE):
    """First time from which every gain to the end lies within share of right; None if the last does not."""
    if not len(times) or len(times) != len(gains):
        raise ValueError("settle_time needs one gain for each time")
    outside = [index for index, gain in enumerate(gains) if abs(gain / right - 1.0) > share]
    if not outside:
        return times[0]
    if outside[-1] == len(gains) - 1:
        return None
    return times[outside[-1] + 1]


# figures taken from the model

def held_voltage(parameters, vc, vint):
    """V_C once the ripple and main capacitors have shared their charge (V)."""
    total = parameters.c_main + parameters.c_ripple
    return (parameters.c_main * vint + parameters.c_ripple * vc) / total


def mean_period(rises, default=PERIOD):
    """Mean spacing of the last four rising edges, or default with fewer than two."""
    rises = rises[-4:]
    if len(rises) < 2:
        return default
    return (rises[-1] - rises[0]) / (len(rises) - 1)


# simulator side: the loop around the RTL

def progress(text):
    print(PROGRESS_MARK + text, flush=True)


class Harness:
    """Closes the phase-domain loop around hq_ctrl.

    The model's reference edges are the true reference. The RTL's ref_clk follows each one
    after offset plus a seeded Gaussian jitter, and falls half a period later.
    """

    outputs = ["band", "div", "bias_en", "vc_force", "pump_en", "gate_en", "dtc"]
    internals = ["locked", "ready", "cal_fail", "ref_lost", "lock_lost", "err", "state", "trip"]

    def __init__(self, dut, parameters, divide=10, offset=0.0, jitter=0.0, seed=1, dtc=None, dtc_seed=1):
        from cocotb.simtime import get_sim_time

        self.dut = dut
        self._now_steps = lambda: get_sim_time("step")
        if isinstance(parameters, (str, Path)):
            parameters = Parameters.load(parameters)
        # the loop's own copy, so that a case can change its tables
        self.parameters = copy.deepcopy(parameters)
        # model time runs from 0 at the start of the case, while the simulator's time goes on
        self.origin = self._now_steps()
        self.time = 0.0
        self.loop = Loop(self.parameters, divide=divide, band=0, vc=0.0)
        self.loop.set_inputs(bias_en=0, pump_en=0, vc_force=0)
        self.offset = offset
        self.jitter = jitter
        self.random = random.Random(seed)
        self.queue = []
        self.order = itertools.count()
        self.stop_at = math.inf
        self.dropped = set()
        self.chain = False
        self.port = []
        self.port_busy = None
        self.port_age = math.inf
        self.values = {}
        self.history = []
        self.fb_rises = []
        self.missing = []
        self.watchers = []
        self.released = None
        self.deferred = []
        self.clocked = True
        self.handles = {name: getattr(dut, name) for name in self.outputs + self.internals if name != "trip"}
        self.handles["trip"] = dut.monitor.trip

        # DTC on the model's reference path, and hq_counter's swallow count taken at fb's fall
        self.dtc = dtc
        self.dtc_random = np.random.default_rng(dtc_seed)
        self.bb_source = None
        self.swallow = divide - 8
        self.completed = 0.0
        self.period = self.loop.divide
        self.last_fb_rise = -math.inf
        self.waiting_fb = []

        # per-cycle records and hooks after the clock edges
        self.recording = False
        self.records = []
        self.by_cycle = {}
        self.rise_hooks = []
        self.fall_hooks = []
        self.edges = []

    # reference
    def start_reference(self, at):
        self.chain = True
        self._schedule_cycle(at)

    def _schedule_cycle(self, at):
        delay = self.offset + (self.random.gauss(0.0, self.jitter) if self.jitter else 0.0)
        self._push(at, "model_rise", at)
        self._push(at + delay, "rtl_rise", at)
        self._push(at + delay + PERIOD / 2, "rtl_fall", at)

    def _reference_present(self, cycle):
        return cycle < self.stop_at and cycle not in self.dropped

    def stop_reference(self, at):
        """No reference edge at or after this time until resume_reference."""
        self.stop_at = at

    def resume_reference(self, at):
        """Restart the reference with a rising edge at this time."""
        self.stop_at = math.inf
        self.chain = True
        self._schedule_cycle(at)

    def skip_reference_edge(self, cycle):
        self.dropped.add(cycle)

    def next_reference(self):
        """Model time of the next reference edge that is already scheduled."""
        times = [item[3] for item in self.queue if item[2] == "model_rise"]
        return min(times) if times else math.inf

    # register port, driven on falling edges of ref_clk
    def write(self, address, value, cycles=None):
        """Queue a write; with cycles, it is taken that many reference cycles after the access before it."""
        if cycles is not None and cycles < 1:
            raise ValueError("a timed write comes at least one cycle after the access before it")
        self.port.append(("write", address, value, None, cycles))

    def read(self, address, callback):
        self.port.append(("read", address, None, callback, None))

    def _port_edge(self):
        dut = self.dut
        self.port_age += 1
        timed = self.port[0][4] if self.port else None
        if self.port_busy is not None:
            kind, address, value, callback, _ = self.port_busy
            if kind == "read":
                callback(int(dut.rdata.value))
            dut.we.value = 0
            dut.addr.value = STATUS
            self.port_busy = None

            # a timed access may follow on the very next cycle
            if timed is None or self.port_age < timed:
                return
        if self.port:
            if timed is not None and self.port_age < timed:
                return
            self.port_busy = self.port.pop(0)
            self.port_age = 0
            kind, address, value, callback, _ = self.port_busy
            dut.addr.value = address
            if kind == "write":
                dut.wdata.value = value & 0xFF
                dut.we.value = 1

    # scheduling
    def _push(self, at, kind, data=None):
        heapq.heappush(self.queue, (at, next(self.order), kind, data))

    def watch(self, function):
        """Call function(harness) after every step, until it returns True."""
        self.watchers.append(function)

    # runs
    async def _leave_read_only(self):
        from cocotb.triggers import Timer

        await Timer(1, unit="step")
        self._apply(self.deferred)
        self.deferred = []

    async def drive(self, **levels):
        """Write input pins now and read the outputs they change."""
        from cocotb.triggers import ReadOnly

        await self._leave_read_only()
        for name, level in levels.items():
            getattr(self.dut, name).value = level
            self._record(name, level)
        await ReadOnly()
        self._sample()

    async def reset(self, length=RESET_TIME):
        """Hold rst_n low with the reference running, then release it."""
        if not self.chain:
            self.start_reference(self.time + PERIOD)
        await self.drive(rst_n=0, fb=0, dn=0, bb=0, we=0, addr=STATUS, wdata=0, ref_clk=0)
        await self.run(self.time + length)
        await self.drive(rst_n=1)
        self.released = self.time

        # the register port takes writes once the reset synchroniser has released
        await self.run(self.time + 3 * PERIOD)

    async def run(self, until, stop=None):
        """Advance to a model time, or until stop(harness) is true; returns the time reached."""
        from cocotb.triggers import ReadOnly, Timer

        dut = self.dut
        while True:
            upcoming = self.queue[0][0] if self.queue else math.inf
            target = min(upcoming, self.loop.next_event(), until)
            target = max(target, self.time)
            if self.deferred:
                target = self.time
            steps = max(self.origin + int(round(target / PICOSECOND)), self._now_steps() + 1)
            await Timer(steps - self._now_steps(), unit="step")
            self.time = target

            # writes that fell due while the signals were read
            self._apply(self.deferred)
            self.deferred = []

            # model events up to now
            self._apply(self.loop.advance(target))

            # reference edges and register port
            while self.queue and self.queue[0][0] <= target + 1e-15:
                _, _, kind, data = heapq.heappop(self.queue)
                if kind == "model_rise":
                    if self._reference_present(data):
                        self._true_edge(data)
                    else:
                        self.missing.append((data, self.settled_vc()))
                    following = data + PERIOD
                    if following < self.stop_at or following in self.dropped:
                        self._schedule_cycle(following)
                    else:
                        self.chain = False
                elif kind == "pfd_rise":
                    if self._reference_present(data):
                        self._pfd_edge(data)
                elif kind == "rtl_rise":
                    if self._reference_present(data):
                        dut.ref_clk.value = 1
                        self.clocked = True
                        self.edges.append(("rise", data))
                elif self._reference_present(data):
                    dut.ref_clk.value = 0
                    self._port_edge()
                    self.clocked = True
                    self.edges.append(("fall", data))

            # RTL outputs back into the model, after a clock edge only
            if self.clocked:
                await ReadOnly()
                self._sample()
                self.clocked = False
                for edge, cycle in self.edges:
                    for hook in self.rise_hooks if edge == "rise" else self.fall_hooks:
                        hook(self, cycle)
                self.edges = []
            for watcher in list(self.watchers):
                if watcher(self):
                    self.watchers.remove(watcher)
            if self.time >= until - 1e-15 or (stop is not None and stop(self)):
                return self.time

    def _true_edge(self, cycle):
        """A true reference edge: to the PFD at once, or through the DTC at the code the RTL holds."""
        if self.recording:
            entry = {"ref_time": cycle, "ring_cycles": self.ring_cycles()}
            self.records.append(entry)
            self.by_cycle[cycle] = entry
        if self.dtc is None:
            self._apply(self.loop.reference_rise())
            return
        code = self.values.get("dtc")
        code = frac.IDLE_CODE if code is None else code
        delay = self.dtc.delay(code, self.dtc_random)
        entry = self.by_cycle.get(cycle)
        if entry is not None:
            entry.update(code=code, delay=delay)
        self._push(cycle + delay, "pfd_rise", cycle)

    def _pfd_edge(self, cycle):
        """The delayed reference edge at the PFD, and bb: fb's level at it."""
        bb = self.loop.fb if self.bb_source is None else self.bb_source(self, cycle)
        self._apply(self.loop.reference_rise())
        self.dut.bb.value = bb
        entry = self.by_cycle.get(cycle)
        if entry is not None:
            entry.update(bb=int(bb), pfd_time=self.time)
            if self.time - self.last_fb_rise < PERIOD / 2:
                entry["fb_time"] = self.last_fb_rise
            else:
                self.waiting_fb.append(entry)

    def ring_cycles(self):
        """The ring's total phase in cycles since the case began, continuous."""
        return self.completed + self.loop.phase

    def _apply(self, events):
        for when, signal, level in events:
            if signal == "fb":
                self.dut.fb.value = level
                self.clocked = True
                if level:
                    self.fb_rises.append(when)
                    if len(self.fb_rises) > 64:
                        del self.fb_rises[:32]
                    self.completed += self.period
                    self.period = self.loop.divide
                    self.last_fb_rise = when
                    for entry in self.waiting_fb:
                        entry["fb_time"] = when
                    self.waiting_fb = []
                else:
                    # hq_counter takes S while pclk is high after fb falls, and runs the next fb period on it
                    self.loop.set_inputs(divide=8 + min(self.swallow, 4))
            elif signal == "dn":
                self.dut.dn.value = level

    def _read(self, name):
        value = self.handles[name].value
        return int(value) if value.is_resolvable else None

    def _record(self, name, value):
        self.history.append((self.time, name, value, self.settled_vc()))

    def _sample(self):
        changes = {}
        for name in self.outputs + self.internals:
            value = self._read(name)
            if value != self.values.get(name, "start"):
                self.values[name] = value
                self._record(name, value)
                if name in self.outputs and value is not None:
                    changes[name] = value
        if not changes:
            return
        inputs = {}
        for name, value in changes.items():
            if name == "div":
                self.swallow = value
            elif name not in ("gate_en", "dtc"):
                inputs[name] = value
        if inputs:
            # the signals are read-only here, so the model's answer is written a step later
            self.deferred += self.loop.set_inputs(**inputs)

    # figures
    def settled_vc(self):
        return held_voltage(self.parameters, self.loop.vc, self.loop.vint)

    def value(self, name):
        return self.values.get(name)

    def changes(self, name, since=-math.inf):
        """(time, value, settled V_C) of every change of a signal since a time."""
        return [(when, value, vc) for when, signal, value, vc in self.history if signal == name and when >= since]

    def fb_period(self):
        return mean_period(self.fb_rises)

    def dump(self, path):
        """Write the recorded changes as text, one per line."""
        with open(path, "w") as stream:
            for when, name, value, vc in self.history:
                stream.write(f"{when * 1e9:12.3f} ns  {name:9s} {value!s:5s} vc {vc:.4f}\n")

    def state_name(self):
        state = self.values.get("state")
        return STATES[state] if state is not None and state < len(STATES) else str(state)


async def run_cold_start(dut, case):
    """Reset, write N and run until lock; the case result holds lock_time in seconds."""
    harness = Harness(dut, case["parameters"], divide=case["divide"])
    await harness.reset()
    harness.write(DIV, case["divide"])
    await harness.run(harness.released + LOCK_LIMIT, stop=lambda h: h.value("locked") == 1)
    locked = harness.value("locked") == 1
    lock_time = harness.time - harness.released if locked else None
    return {"lock_time": lock_time, "band": harness.value("band"), "vc": harness.settled_vc()}


def write_channel(harness, divide, fraction):
    """Queue N, F and CTRL with frac_en set."""
    harness.write(DIV, divide)
    harness.write(FRAC0, fraction & 0xFF)
    harness.write(FRAC1, fraction >> 8)
    harness.write(CTRL, CTRL_ENABLE | CTRL_FRAC)


def track_gain(harness):
    """Note the DTC gain word at every reference rise; returns the (time, gain) list it fills."""
    gains = []

    def note(h, cycle):
        value = h.dut.gain.value
        if value.is_resolvable:
            gains.append((h.time, int(value)))

    harness.rise_hooks.append(note)
    return gains


def frac_settle(harness, gains, right):
    """settle_time from reset release over the gains noted so far, or None."""
    if not gains:
        return None
    times, words = zip(*gains)
    settled = settle_time(times, words, right)
    return None if settled is None else settled - harness.released


def note_moduli(harness, cycle):
    entry = harness.by_cycle.get(cycle)
    if entry is not None:
        entry["modulus"] = 8 + harness.values["div"]
        entry["gain"] = int(harness.dut.gain.value)


async def run_frac_record(dut, case):
    """Cold start in the mode, then record_cycles reference cycles once the gain is within its share."""
    divide, fraction = case["divide"], case["fraction"]
    dtc = frac.Dtc(**case["dtc"])
    right = dtc.right_gain(PERIOD / frac.ratio(divide, fraction))
    harness = Harness(dut, case["parameters"], divide=divide, dtc=dtc, dtc_seed=case.get("seed", 1))
    gains = track_gain(harness)
    harness.rise_hooks.append(note_moduli)
    await harness.reset()
    write_channel(harness, divide, fraction)

    # lock, then the gain within its share
    await harness.run(harness.released + FRAC_LIMIT, stop=lambda h: h.value("ready") == 1)
    if harness.value("ready") != 1:
        return {"lock_time": None}
    lock_time = harness.time - harness.released
    progress(f"locked after {lock_time * 1e6:.2f} us at N = {frac.ratio(divide, fraction):.5f}")
    # The record waits for the fine gear as well, because each step of the gain moves the delayed reference's
    # mean and the ring's phase follows it.
    def near(h):
        if not gains or abs(gains[-1][1] / right - 1.0) > SETTLED_SHARE:
            return False
        return int(h.dut.updates.value) >= frac.MIDDLE_UPDATES or not frac.moves_fast(int(h.dut.accumulator_input.value))

    await harness.run(harness.released + FRAC_LIMIT, stop=near)
    progress(f"gain {gains[-1][1] / right:.4f} of the right one after {(harness.time - harness.released) * 1e6:.2f} us")

    # record, then one more period so that the last cycle gets its fb edge and modulus
    harness.recording = True
    cycles = case["record_cycles"]
    await harness.run(harness.time + FRAC_LIMIT * 100, stop=lambda h: len(h.records) >= cycles)
    harness.recording = False
    await harness.run(harness.time + 2 * PERIOD)
    records = harness.records[:cycles]
    missing = [entry["ref_time"] for entry in records
               if not {"code", "bb", "fb_time", "modulus"} <= set(entry)]
    if missing:
        raise CosimError(f"{len(missing)} recorded cycles lack a field, the first at {missing[0] * 1e6:.3f} us")
    result = {
        "lock_time": lock_time,
        "settle_time": frac_settle(harness, gains, right),
        "gain": gains[-1][1],
        "right_gain": right,
        "locked_at_end": harness.value("ready"),
        "lock_lost": harness.value("lock_lost"),
        "ref_times": [entry["ref_time"] for entry in records],
        "ring_cycles": [entry["ring_cycles"] for entry in records],
        "codes": [entry["code"] for entry in records],
        "delays": [entry["delay"] for entry in records],
        "bb": [entry["bb"] for entry in records],
        "moduli": [entry["modulus"] for entry in records],
        "gains": [entry["gain"] for entry in records],
        "pfd_errors": [entry["fb_time"] - entry["pfd_time"] for entry in records],
    }
    return result


SCENARIOS = {"cold_start": run_cold_start, "frac_record": run_frac_record}
