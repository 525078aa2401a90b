"""Parameter file of the phase-domain loop model"""

import bisect
import json
import math
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

BANDS = 8
WINDOW_MARGIN = 0.35


class ParameterError(ValueError):
    """A parameter file or set that the model cannot use."""


@dataclass
class Parameters:
    """One corner's fitted loop. Voltages in V, currents in A, frequencies in Hz, times in s."""

    corner: str
    vdd: float
    vc: list
    frequency: list
    pump_up: list
    pump_down: list
    r_lp: list
    c_main: float
    c_ripple: float
    converter_pole: float
    reset_pulse: float
    force_levels: list
    force_resistance: float
    stop_delay: float
    discharge_time: float
    generated_by: str = ""
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        self.check()

    def check(self):
        """Raise ParameterError unless every field has a usable value."""
        def number(name, value, positive=True):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} is not a finite number: {value!r}")
            if positive and value <= 0:
                raise ParameterError(f"{name} must be positive, not {value!r}")
            return float(value)

        def vector(name, values, length, positive=True):
            if not isinstance(values, (list, tuple)) or len(values) != length:
                raise ParameterError(f"{name} must be a list of {length} numbers")
            return [number(f"{name}[{index}]", value, positive) for index, value in enumerate(values)]

        def table(name, rows, positive=True):
            if not isinstance(rows, (list, tuple)) or len(rows) != BANDS:
                raise ParameterError(f"{name} must hold one row for each of the {BANDS} bands")
            found = [vector(f"{name}[{band}]", row, len(self.vc), positive) for band, row in enumerate(rows)]
            if any(value < 0 for row in found for value in row):
                raise ParameterError(f"{name} holds a negative value")
            return found

        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner must be a name")
        self.vdd = number("vdd", self.vdd)
        if not isinstance(self.vc, (list, tuple)) or len(self.vc) < 2:
            raise ParameterError("vc must be a grid of two voltages or more")
        self.vc = vector("vc", self.vc, len(self.vc), positive=False)
        if any(high <= low for low, high in zip(self.vc, self.vc[1:])):
            raise ParameterError("vc must increase")
        self.frequency = table("frequency", self.frequency)
        self.pump_up = table("pump_up", self.pump_up, positive=False)
        self.pump_down = table("pump_down", self.pump_down, positive=False)
        self.r_lp = vector("r_lp", self.r_lp, BANDS)
        for name in ["c_main", "c_ripple", "converter_pole", "reset_pulse", "force_resistance", "stop_delay", "discharge_time"]:
            setattr(self, name, number(name, getattr(self, name)))
        self.force_levels = vector("force_levels", self.force_levels, 3)
        if not isinstance(self.sources, dict):
            raise ParameterError("sources must be a mapping")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: no such parameter file")
        try:
            data = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise ParameterError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path}: not a JSON object")
        names = {item.name for item in fields(cls)}
        unknown = sorted(set(data) - names)
        if unknown:
            raise ParameterError(f"{path}: unknown fields {', '.join(unknown)}")
        missing = sorted(item.name for item in fields(cls) if item.name not in data and item.name not in ("generated_by", "sources"))
        if missing:
            raise ParameterError(f"{path}: missing fields {', '.join(missing)}")
        try:
            return cls(**data)
        except ParameterError as error:
            raise ParameterError(f"{path}: {error}") from None

    def save(self, path):
        data = asdict(self)
        data = {"generated_by": data.pop("generated_by"), **data}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    def scaled(self, factor):
        """A copy with every ring frequency times factor."""
        return replace(self, frequency=[[value * factor for value in row] for row in self.frequency], sources=dict(self.sources))

    # tables at a voltage, linear between grid points and held flat beyond the ends
    def _lookup(self, table, band, vc):
        grid = self.vc
        if vc <= grid[0]:
            return table[band][0], 0.0
        if vc >= grid[-1]:
            return table[band][-1], 0.0
        index = bisect.bisect_right(grid, vc) - 1
        row = table[band]
        slope = (row[index + 1] - row[index]) / (grid[index + 1] - grid[index])
        return row[index] + slope * (vc - grid[index]), slope

    def ring_frequency(self, band, vc):
        return self._lookup(self.frequency, band, vc)[0]

    def ring_gain(self, band, vc):
        """Slope of the f-V_C table (Hz/V) in the segment holding vc."""
        return self._lookup(self.frequency, band, vc)[1]

    def up_current(self, band, vc):
        return self._lookup(self.pump_up, band, vc)[0]

    def down_current(self, band, vc):
        return self._lookup(self.pump_down, band, vc)[0]

    def window(self):
        """Usable V_C window, 0.35 V to vdd - 0.35 V."""
        return WINDOW_MARGIN, self.vdd - WINDOW_MARGIN
