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

from hq import cores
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
CTRL, DIV, BAND, STATUS = 0, 1, 2, 3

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

    outputs = ["band", "div", "bias_en", "vc_force", "pump_en", "gate_en"]
    internals = ["locked", "cal_fail", "ref_lost", "lock_lost", "err", "state", "trip"]

    def __init__(self, dut, parameters, divide=10, offset=0.0, jitter=0.0, seed=1):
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
        await self.drive(rst_n=0, fb=0, dn=0, we=0, addr=STATUS, wdata=0, ref_clk=0)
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
                        self._apply(self.loop.reference_rise())
                    else:
                        self.missing.append((data, self.settled_vc()))
                    following = data + PERIOD
                    if following < self.stop_at or following in self.dropped:
                        self._schedule_cycle(following)
                    else:
                        self.chain = False
                elif kind == "rtl_rise":
                    if self._reference_present(data):
                        dut.ref_clk.value = 1
                        self.clocked = True
                elif self._reference_present(data):
                    dut.ref_clk.value = 0
                    self._port_edge()
                    self.clocked = True

            # RTL outputs back into the model, after a clock edge only
            if self.clocked:
                await ReadOnly()
                self._sample()
                self.clocked = False
            for watcher in list(self.watchers):
                if watcher(self):
                    self.watchers.remove(watcher)
            if self.time >= until - 1e-15 or (stop is not None and stop(self)):
                return self.time

    def _apply(self, events):
        for when, signal, level in events:
            if signal == "fb":
                self.dut.fb.value = level
                self.clocked = True
                if level:
                    self.fb_rises.append(when)
                    if len(self.fb_rises) > 64:
                        del self.fb_rises[:32]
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
                if value <= 4:
                    inputs["divide"] = 8 + value
            elif name != "gate_en":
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


SCENARIOS = {"cold_start": run_cold_start}
