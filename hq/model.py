"""Phase-domain loop model"""

import cmath
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from hq.parameters import BANDS, ParameterError, Parameters  # noqa: F401, the benches import them from here

REFERENCE_FREQUENCY = 50e6


class ModelError(Exception):
    """The model cannot give the figure asked for."""


# exp(x) - 1 over x, and (exp(x) - 1 - x) over x squared, with their series near 0
def _phi1(x):
    if abs(x) < 1e-5:
        return 1.0 + x / 2.0 + x * x / 6.0
    return math.expm1(x) / x


def _phi2(x):
    if abs(x) < 1e-3:
        return 0.5 + x / 6.0 + x * x / 24.0
    return (math.expm1(x) - x) / (x * x)


class _Mode:
    """Filter and converter as a linear system ds/dt = A s + b, s = (vc, vint, vx), in its eigenbasis."""

    def __init__(self, parameters, band, force, discharge):
        c_main, c_ripple = parameters.c_main, parameters.c_ripple
        conductance = 1.0 / parameters.r_lp[band]
        pole = 2 * math.pi * parameters.converter_pole
        force_conductance = 1.0 / parameters.force_resistance if force else 0.0
        leak = 1.0 / parameters.discharge_time if discharge else 0.0
        self.force_input = force_conductance * parameters.force_levels[force - 1] / c_main if force else 0.0
        self.c_ripple = c_ripple
        matrix = np.array([
            [-conductance / c_ripple - leak, conductance / c_ripple, 0.0],
            [conductance / c_main, -conductance / c_main - force_conductance / c_main - leak, 0.0],
            [pole, 0.0, -pole],
        ])
        self.matrix = matrix.tolist()
        values, vectors = np.linalg.eig(matrix)

        # Nudge the converter pole off a filter eigenvalue, where the eigenbasis would be defective.
        spread = np.abs(values[:, None] - values[None, :]) + np.eye(3) * 1e30
        if np.min(spread) < 1e-6 * np.max(np.abs(values)):
            matrix[2, 0] = matrix[2, 0] * 1.001
            matrix[2, 2] = matrix[2, 2] * 1.001
            values, vectors = np.linalg.eig(matrix)
        if np.max(np.abs(np.imag(values))) > 1e-9 * np.max(np.abs(values)):
            raise ModelError("filter eigenvalues are not real")
        self.values = np.real(values).tolist()
        self.vectors = np.real(vectors).tolist()
        self.inverse = np.linalg.inv(np.real(vectors)).tolist()

    def rates(self, state, current):
        (a00, a01, _), (a10, a11, _), (a20, _, a22) = self.matrix
        vc, vint, vx = state
        return (a00 * vc + a01 * vint + current / self.c_ripple,
                a10 * vc + a11 * vint + self.force_input,
                a20 * vc + a22 * vx)

    def start(self, state, current):
        """Modal coordinates of a state and of the input."""
        (i00, i01, i02), (i10, i11, i12), (i20, i21, i22) = self.inverse
        vc, vint, vx = state
        drive, force = current / self.c_ripple, self.force_input
        modal = (i00 * vc + i01 * vint + i02 * vx, i10 * vc + i11 * vint + i12 * vx, i20 * vc + i21 * vint + i22 * vx)
        forcing = (i00 * drive + i01 * force, i10 * drive + i11 * force, i20 * drive + i21 * force)
        return modal, forcing

    def at(self, modal, forcing, elapsed):
        """State after elapsed seconds, and the integral of vx over them."""
        moved, integral = [], []
        for value, start, drive in zip(self.values, modal, forcing):
            x = value * elapsed
            one = _phi1(x) * elapsed
            moved.append(math.exp(x) * start + one * drive)
            integral.append(one * start + _phi2(x) * elapsed * elapsed * drive)
        (v00, v01, v02), (v10, v11, v12), (v20, v21, v22) = self.vectors
        m0, m1, m2 = moved
        state = (v00 * m0 + v01 * m1 + v02 * m2, v10 * m0 + v11 * m1 + v12 * m2, v20 * m0 + v21 * m1 + v22 * m2)
        area = v20 * integral[0] + v21 * integral[1] + v22 * integral[2]
        return state, area


class Loop:
    """Event-driven phase-domain loop.

    Inputs start with the converter on, the pump enabled and V_C released. The ring's phase
    counts ring cycles since fb last rose: fb rises when it reaches divide and falls at half of
    it. A new divide loads at the next fb rising edge, as the counter loads at terminal count.
    bias_en low stops the ring and starts the discharge of V_C after the converter's
    turn-off delay; bias_en high restarts the ring at once. Events within tolerance (1 fs)
    after a time handed to advance() are taken at that call, to absorb rounding.
    """

    tolerance = 1e-15
    horizon = 1e-3
    pump_step = 10e-3
    quiet_step = 20e-3

    def __init__(self, parameters, divide=10, band=0, vc=0.0, vint=None, phase=None, time=0.0):
        if isinstance(parameters, (str, Path)):
            parameters = Parameters.load(parameters)
        self.parameters = parameters
        self._check_divide(divide)
        self._check_band(band)
        self.time = float(time)
        self.band = band
        self.divide = divide
        self._next_divide = divide
        self.vc = float(vc)
        self.vint = float(vc if vint is None else vint)
        self.vx = float(vc)
        self.phase = divide / 2 if phase is None else float(phase)
        if not 0 <= self.phase < divide:
            raise ValueError(f"phase must lie in [0, {divide}) ring cycles")
        self.fb = 1 if self.phase < divide / 2 else 0
        self.up = 0
        self.dn = 0
        self.pump_en = 1
        self.vc_force = 0
        self.bias_en = 1
        self.running = True
        self._stop_at = math.inf
        self._reset_at = math.inf
        self._modes = {}
        self._prediction = None

    # inputs
    @staticmethod
    def _check_divide(divide):
        if divide not in range(8, 13):
            raise ValueError(f"divide must be 8 to 12, not {divide!r}")

    @staticmethod
    def _check_band(band):
        if band not in range(BANDS):
            raise ValueError(f"band must be 0 to {BANDS - 1}, not {band!r}")

    def set_inputs(self, **changes):
        """Apply input changes at loop.time and return the events they cause at once."""
        levels = {"pump_en": (0, 1), "bias_en": (0, 1), "vc_force": (0, 1, 2, 3)}
        for name, value in changes.items():
            if name == "band":
                self._check_band(value)
            elif name == "divide":
                self._check_divide(value)
            elif name in levels:
                if value not in levels[name]:
                    raise ValueError(f"{name} cannot be {value!r}")
            else:
                raise ValueError(f"no input named {name}")
        self._prediction = None
        events = []
        if "band" in changes:
            self.band = changes["band"]
        if "divide" in changes:
            self._next_divide = changes["divide"]
        if "vc_force" in changes:
            self.vc_force = changes["vc_force"]
        if "bias_en" in changes and changes["bias_en"] != self.bias_en:
            self.bias_en = changes["bias_en"]
            if self.bias_en:
                self.running = True
                self._stop_at = math.inf
            elif self.running:
                self._stop_at = self.time + self.parameters.stop_delay
        if "pump_en" in changes and changes["pump_en"] != self.pump_en:
            self.pump_en = changes["pump_en"]
            if not self.pump_en:
                events += self._clear()
        return events

    def reference_rise(self):
        """A rising reference edge at loop.time; returns the events it causes at once."""
        self._prediction = None
        return self._pfd_edge("up")

    # PFD, three states with a reset delay; an edge during the reset pulse is lost
    def _pfd_edge(self, output):
        if not self.pump_en or self._reset_at < math.inf or getattr(self, output):
            return []
        setattr(self, output, 1)
        if self.up and self.dn:
            self._reset_at = self.time + self.parameters.reset_pulse
        return [(self.time, output, 1)]

    def _clear(self):
        events = [(self.time, name, 0) for name in ("up", "dn") if getattr(self, name)]
        self.up = self.dn = 0
        self._reset_at = math.inf
        return events

    # events
    def next_event(self):
        """Time of the next fb, up or dn change with the inputs held, or math.inf."""
        if self._prediction is None:
            saved = self._state()
            events = self._run(math.inf)
            time = events[0][0] if events else math.inf
            self._prediction = (time, self._state(), events)
            self._restore(saved)
        return self._prediction[0]

    def advance(self, until):
        """Move to until and return every event on the way."""
        if until < self.time - self.tolerance:
            raise ValueError(f"cannot go back from {self.time:.6g} s to {until:.6g} s")
        events = []
        while self.next_event() <= until + self.tolerance:
            _, state, found = self._prediction
            self._restore(state)
            self._prediction = None
            events += found
        if until > self.time:
            self._run(until)
            self._prediction = None
        return events

    def frequency(self):
        """Ring frequency now (Hz)."""
        return self.parameters.ring_frequency(self.band, self.vx) if self.running else 0.0

    def _state(self):
        return (self.time, self.vc, self.vint, self.vx, self.phase, self.fb, self.up, self.dn,
                self.divide, self.running, self._stop_at, self._reset_at)

    def _restore(self, state):
        (self.time, self.vc, self.vint, self.vx, self.phase, self.fb, self.up, self.dn,
         self.divide, self.running, self._stop_at, self._reset_at) = state

    def _mode(self):
        force = self.vc_force if self.running else 0
        key = (self.band, force, not self.running)
        if key not in self._modes:
            self._modes[key] = _Mode(self.parameters, self.band, force, not self.running)
        return self._modes[key]

    def _pump_current(self, vx):
        if not (self.running and self.pump_en) or self.up == self.dn:
            return 0.0

        # A source can't drive vc past its own rail.
        if self.up:
            return self.parameters.up_current(self.band, vx) if self.vc < self.parameters.vdd else 0.0
        return -self.parameters.down_current(self.band, vx) if self.vc > 0.0 else 0.0

    def _clamp(self, state):
        """Filter and converter state held within the rails."""
        vdd = self.parameters.vdd
        return [min(max(value, 0.0), vdd) for value in state]

    def _step_length(self, mode, state, current, limit):
        """Step that keeps the change of vx within its allowance; also vx's slope and curvature."""
        rates = mode.rates(state, current)
        pole = 2 * math.pi * self.parameters.converter_pole
        speed = rates[2]
        bend = pole * (rates[0] - rates[2])
        allowed = self.pump_step if current else self.quiet_step

        # largest h with |speed| h + |bend| h^2 / 2 within the allowed change
        if bend:
            step = (-abs(speed) + math.sqrt(speed * speed + 2 * abs(bend) * allowed)) / abs(bend)
        elif speed:
            step = allowed / abs(speed)
        else:
            step = math.inf
        return min(step, limit), speed, bend

    def _run(self, limit):
        """Integrate until the first event, returning the events at that time, or until limit."""
        start = self.time
        parameters = self.parameters
        while True:
            if not self.running and self._reset_at == math.inf and self._stop_at == math.inf and limit == math.inf:
                return []
            if self.time - start > self.horizon and limit == math.inf:
                return []
            brk = min(self._reset_at, self._stop_at, limit)
            mode = self._mode()
            state = [self.vc, self.vint, self.vx]
            current = self._pump_current(self.vx)
            target = self.divide / 2 if self.fb else self.divide
            base = parameters.ring_frequency(self.band, self.vx) if self.running else 0.0

            # Cap a quiet step near twice the time to the next fb edge, so that it stays finite.
            longest = brk - self.time
            if base > 0:
                longest = min(longest, 2 * (target - self.phase) / base + 1e-12)
            step, speed, bend = self._step_length(mode, state, current, longest)
            step = min(step, self.horizon)

            # take the pump current at vx halfway through the step
            if current:
                current = self._pump_current(self.vx + 0.5 * step * speed + 0.125 * step * step * bend)
            modal, forcing = mode.start(state, current)
            moved, area = mode.at(modal, forcing, step)

            # ring phase over the step, with f linear in vx about its start value
            if base > 0:
                gain = parameters.ring_gain(self.band, self.vx)
                gained = base * step + gain * (area - self.vx * step)
            else:
                gain = gained = 0.0
            if base > 0 and self.phase + gained >= target:
                step = self._crossing(mode, modal, forcing, base, gain, target - self.phase, step)
                moved, _ = mode.at(modal, forcing, step)
                self.vc, self.vint, self.vx = self._clamp(moved)
                self.time += step
                self.phase = target
                return self._feedback_edge()

            self.vc, self.vint, self.vx = self._clamp(moved)
            self.phase += gained
            self.time += step
            if self.time >= brk - 1e-18:
                self.time = brk
                events = []
                if self._stop_at <= self.time:
                    self._stop_at = math.inf
                    self.running = False
                if self._reset_at <= self.time:
                    events = self._clear()
                if events or self.time >= limit:
                    return events

    def _crossing(self, mode, modal, forcing, base, gain, needed, step):
        """Time within the step at which the ring has gained `needed` cycles."""
        low, high = 0.0, step
        guess = min(max(needed / base, 0.0), step) if base > 0 else step / 2
        vx0 = self.vx
        for _ in range(40):
            state, area = mode.at(modal, forcing, guess)
            error = base * guess + gain * (area - vx0 * guess) - needed
            if error > 0:
                high = guess
            else:
                low = guess
            slope = base + gain * (state[2] - vx0)
            following = guess - error / slope if slope > 0 else (low + high) / 2
            if not low <= following <= high:
                following = (low + high) / 2
            if abs(following - guess) < 1e-16 or high - low < 1e-16:
                return following
            guess = following
        return guess

    def _feedback_edge(self):
        if self.fb:
            self.fb = 0
            return [(self.time, "fb", 0)]
        self.fb = 1
        self.phase = 0.0
        self.divide = self._next_divide
        return [(self.time, "fb", 1)] + self._pfd_edge("dn")


# sampled form of the linear loop
@dataclass
class OperatingPoint:
    band: int
    vc: float
    frequency: float
    divide: int


def search_band(parameters, divide, reference_frequency=REFERENCE_FREQUENCY):
    """Band whose frequency at V_mid is nearest divide times the reference, as the band search counts it."""
    vmid = parameters.force_levels[0]
    target = divide * reference_frequency
    return min(range(BANDS), key=lambda band: abs(parameters.ring_frequency(band, vmid) - target))


def reaching_bands(parameters, divide, reference_frequency=REFERENCE_FREQUENCY):
    """Bands that reach divide times the reference inside the V_C window."""
    low, high = parameters.window()
    target = divide * reference_frequency
    return [band for band in range(BANDS)
            if parameters.ring_frequency(band, low) <= target <= parameters.ring_frequency(band, high)]


def operating_point(parameters, band, divide, reference_frequency=REFERENCE_FREQUENCY):
    """V_C at which the band runs at divide times the reference, searched from V_mid outwards."""
    target = divide * reference_frequency
    grid = parameters.vc
    row = parameters.frequency[band]
    vmid = parameters.force_levels[0]

    # walk the monotonic stretch of the table around V_mid
    centre = int(np.searchsorted(grid, vmid))
    low = centre
    while low > 0 and row[low - 1] < row[low]:
        low -= 1
    high = min(centre, len(grid) - 1)
    while high < len(grid) - 1 and row[high + 1] > row[high]:
        high += 1
    if not row[low] <= target <= row[high]:
        raise ModelError(f"band {band} does not reach {target / 1e6:.1f} MHz "
                         f"({row[low] / 1e6:.1f} to {row[high] / 1e6:.1f} MHz)")
    vc = float(np.interp(target, row[low:high + 1], grid[low:high + 1]))
    return OperatingPoint(band, vc, target, divide)


class SampledLoop:
    """Linear loop about an operating point, sampled at the reference edges.

    The PFD turns each edge's phase error into one charge packet of the weaker pump current,
    which is the small-signal gain about the static offset. The packet acts from the next fb
    edge on, which is the sampling delay. Phases are in seconds of time.
    """

    def __init__(self, parameters, band, vc, reference_frequency=REFERENCE_FREQUENCY):
        self.parameters = parameters
        self.band = band
        self.vc = vc
        self.period = 1.0 / reference_frequency
        self.reference_frequency = reference_frequency
        frequency = parameters.ring_frequency(band, vc)
        self.ring_gain = parameters.ring_gain(band, vc)
        if frequency <= 0 or self.ring_gain <= 0:
            raise ModelError(f"band {band} has no positive gain at {vc:.3f} V")
        self.pump = min(parameters.up_current(band, vc), parameters.down_current(band, vc))
        resistance = parameters.r_lp[band]
        c_main, c_ripple = parameters.c_main, parameters.c_ripple
        pole = 2 * math.pi * parameters.converter_pole
        matrix = np.array([
            [-1 / (resistance * c_ripple), 1 / (resistance * c_ripple), 0, 0],
            [1 / (resistance * c_main), -1 / (resistance * c_main), 0, 0],
            [pole, 0, -pole, 0],
            [0, 0, self.ring_gain / frequency, 0],
        ])
        self.transition = expm(matrix * self.period)
        self.charge = np.array([self.pump / c_ripple, 0, 0, 0])
        self.output = np.array([0, 0, 0, 1.0])
        closed = self.transition @ (np.eye(4) - np.outer(self.charge, self.output))
        radius = max(abs(np.linalg.eigvals(closed)))
        if radius >= 1:
            raise ModelError(f"the sampled loop is unstable (pole radius {radius:.4f})")

    def open_loop(self, frequency):
        z = cmath.exp(2j * math.pi * frequency * self.period)
        kicked = self.transition @ self.charge
        return complex(self.output @ np.linalg.solve(z * np.eye(4) - self.transition, kicked))

    def closed_loop(self, frequency):
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def _grid(self):
        return np.geomspace(1e3, 0.4999 * self.reference_frequency, 800)

    def bandwidth(self):
        """Closed-loop -3 dB frequency (Hz): the first fall of |T| through 1/sqrt(2)."""
        grid = self._grid()
        level = 1 / math.sqrt(2)
        magnitude = np.array([abs(self.closed_loop(f)) for f in grid])
        if magnitude[0] < level:
            raise ModelError("the closed loop is below -3 dB at the lowest frequency")
        below = np.nonzero(magnitude < level)[0]
        if below.size == 0:
            raise ModelError("the closed loop stays above -3 dB up to half the reference")
        index = below[0]
        return brentq(lambda f: abs(self.closed_loop(f)) - level, grid[index - 1], grid[index], xtol=1.0)

    def crossover(self):
        """Frequency (Hz) at which the open-loop gain falls through 1."""
        grid = self._grid()
        magnitude = np.array([abs(self.open_loop(f)) for f in grid])
        below = np.nonzero(magnitude < 1)[0]
        if magnitude[0] < 1 or below.size == 0:
            raise ModelError("the open-loop gain does not cross 1 below half the reference")
        index = below[0]
        return brentq(lambda f: abs(self.open_loop(f)) - 1, grid[index - 1], grid[index], xtol=1.0)

    def phase_margin(self):
        """180 degrees plus the open-loop phase at the crossover, unwrapped from low frequency."""
        crossover = self.crossover()
        grid = np.append(self._grid(), crossover)
        grid = np.sort(grid[grid <= crossover])
        phase = np.unwrap([cmath.phase(self.open_loop(f)) for f in grid])
        return 180 + math.degrees(phase[-1])


def loop_figures(parameters, band, divide, reference_frequency=REFERENCE_FREQUENCY):
    """Operating point, closed-loop bandwidth, crossover and phase margin of one band at one N."""
    point = operating_point(parameters, band, divide, reference_frequency)
    loop = SampledLoop(parameters, band, point.vc, reference_frequency)
    return {
        "band": band,
        "vc": point.vc,
        "bandwidth": loop.bandwidth(),
        "crossover": loop.crossover(),
        "phase_margin": loop.phase_margin(),
    }
