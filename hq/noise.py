"""Jitter estimate from impulse sensitivity, device noise and the loop"""

import math
import re
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hq import cores, measure, model, spice

ISF_DECK = spice.BLOCKS / "hq_cco_isf.sp"
NOISE_DECK = spice.BLOCKS / "hq_cco_noise.sp"

# integration band and output frequency of the jitter row
BAND = (10e3, 25e6)
DIVIDE = 12

# kick trains of the impulse sensitivity run, in the order the deck fires them
TRAINS = ("output", "supply", "bias")
KICKS = 20
SPACING = 5
SETTLE_PERIODS = 3
CHARGE = 2e-15
STEPS = 200
DECK_SETTLE = 40e-9
CLEAN_PERIODS = 4
# CPU seconds for each nanosecond of the kick deck at 200 steps a cycle, by which its runs are ranked for a
# core (hq.cores): 570 s for the 577 ns of the three trains at tt
ISF_CPU_PER_NS = 1.0

# bias points along the cycle, k * 9/64 of a period, so that the eight ring outputs, each a
# multiple of 1/8 period apart, sample every device at distinct phases
BIAS_POINTS = 8
BIAS_STEP = 9 / 64

RING_NETS = ("p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4")
RING_PORTS = ("pbias",) + RING_NETS + ("vr", "vdd", "vss")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NOISE_SWEEP = "dec 5 1e3 1e10"
WHITE_FROM = 1e9
SOURCE_OUTPUTS = ("converter_out", "own_out", "pump_noise", "lp_out")
WORKERS = 2

# parts of the converter's noise, by hq_vi instance; the rest of hq_vi is counted with the amplifier's tails
PARTS_TABLE = "noise_parts.raw"
CONVERTER = "xvi"
PROBE = "xmprobe"
CONVERTER_PARTS = {
    "master": ("xmm",),
    "r_b": ("xrb0", "xrb1", "xrb2", "xrbs", "xmb0", "xmb1", "xmb2"),
    "amplifier_inputs": ("xmp1", "xmp2", "xmn1", "xmn2", "xrp1", "xrp2", "xrn1", "xrn2"),
    "amplifier_mirrors": ("xmn3", "xmn4", "xmn5", "xmn6", "xmp3", "xmp4"),
}

BOLTZMANN = 1.380649e-23


class NoiseError(Exception):
    """A noise run or table that cannot give the figure asked for."""


# integration

def power_law_integral(frequency, density, low, high):
    """Integral of a density over low to high, each segment taken as a power law between its points.

    A segment with a zero end is taken as a straight line.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("frequency and density must be equal arrays of two points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise NoiseError("frequency or density holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequency must be positive and increasing")
    if np.any(density < 0):
        raise NoiseError("density must not be negative")
    if not 0 < low < high:
        raise NoiseError(f"band {low} to {high} Hz is empty")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the spectrum spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"not the band {low:.4g} to {high:.4g} Hz")

    def value_at(point):
        index = int(np.clip(np.searchsorted(frequency, point), 1, frequency.size - 1))
        f1, f2, y1, y2 = frequency[index - 1], frequency[index], density[index - 1], density[index]
        if y1 > 0 and y2 > 0:
            return y1 * (y2 / y1) ** (math.log(point / f1) / math.log(f2 / f1))
        return y1 + (y2 - y1) * (point - f1) / (f2 - f1)

    # cut the grid at the band edges
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([value_at(low)], density[inside], [value_at(high)]))

    total = 0.0
    for f1, f2, y1, y2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        ratio = f2 / f1
        if y1 <= 0 or y2 <= 0:
            total += 0.5 * (y1 + y2) * (f2 - f1)
            continue
        slope = math.log(y2 / y1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += y1 * f1 * math.log(ratio)
        else:
            total += y1 * f1 * (ratio ** (slope + 1) - 1) / (slope + 1)
    return total


def jitter(frequency, ssb, carrier, band=BAND):
    """RMS jitter (s) of a single-sideband phase noise L(f) in 1/Hz: sqrt(2 * integral of L) / (2 pi f0)."""
    if not carrier > 0:
        raise NoiseError(f"carrier frequency {carrier!r} is not positive")
    return math.sqrt(2 * power_law_integral(frequency, ssb, *band)) / (2 * math.pi * carrier)


# impulse sensitivity

def _edge_index(edges, origin, half_period):
    return np.round((edges - origin) / half_period).astype(int)


def kick_shifts(rising, falling, kicks, spacing, settle, period):
    """Lasting time shift of the ring's edges after each kick, and the kick's phase.

    rising and falling are the crossings of the differential ring signal, kicks the kick centres,
    spacing the time from one kick to the next and period a guess good to a few percent. For each
    kick the settled edges before it (from spacing - settle ahead of it) and after it (from settle
    on) are fitted with one line, a step between rising and falling edges, and a step at the kick.
    Returns (phase in cycles after a rising edge, shift in s with later edges positive, period).
    """
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0:
        raise NoiseError("no kicks")
    if not settle < spacing:
        raise NoiseError(f"settling time {settle:.3g} s is not shorter than the kick spacing {spacing:.3g} s")
    if rising.size < 4:
        raise NoiseError(f"{rising.size} rising ring edges, too few to time any kick")
    for name, edges in (("rising", rising), ("falling", falling)):
        if edges.size and (np.any(np.diff(edges) <= 0) or not np.all(np.isfinite(edges))):
            raise NoiseError(f"{name} edges do not increase")
    edges = np.concatenate((rising, falling))
    flags = np.concatenate((np.zeros(rising.size), np.ones(falling.size)))

    phases, shifts, periods = [], [], []
    for kick in kicks:
        before = (edges >= kick - (spacing - settle)) & (edges < kick)
        after = (edges >= kick + settle) & (edges < kick + spacing)
        if np.count_nonzero(before & (flags == 0)) < 2 or np.count_nonzero(after & (flags == 0)) < 2:
            raise NoiseError(f"kick at {kick * 1e9:.3f} ns: fewer than two rising edges on one side of it")
        chosen = before | after
        times, flag, late = edges[chosen], flags[chosen], after[chosen].astype(float)

        # count half periods from the first rising edge before the kick
        first = times[(flag == 0) & (late == 0)].min()
        half = period / 2
        index = _edge_index(times, first, half)
        if np.any(index[flag == 0] % 2) or np.any(index[flag == 1] % 2 == 0):
            raise NoiseError(f"kick at {kick * 1e9:.3f} ns: edges do not alternate at the guessed period")

        columns = [np.ones_like(times), index.astype(float), late]
        if np.any(flag == 1):
            columns.append(flag)
        matrix = np.column_stack(columns)
        solution, _, rank, _ = np.linalg.lstsq(matrix, times, rcond=None)
        if rank < matrix.shape[1]:
            raise NoiseError(f"kick at {kick * 1e9:.3f} ns: edges around it cannot be fitted")
        origin, half_fit, step = solution[:3]
        cycle = 2 * half_fit
        if not 0.5 * period < cycle < 2 * period:
            raise NoiseError(f"kick at {kick * 1e9:.3f} ns: fitted period {cycle:.4g} s is far from {period:.4g} s")
        phases.append(((kick - origin) / cycle) % 1.0)
        shifts.append(step)
        periods.append(cycle)
    return np.array(phases), np.array(shifts), float(np.mean(periods))


@dataclass
class Sensitivity:
    """Phase shift per charge (rad/C) against phase in cycles, for one kind of node."""

    node: str
    phases: np.ndarray
    values: np.ndarray
    frequency: float

    def __post_init__(self):
        order = np.argsort(self.phases)
        self.phases = np.asarray(self.phases, dtype=float)[order]
        self.values = np.asarray(self.values, dtype=float)[order]
        if self.phases.size < 4 or np.any(self.phases < 0) or np.any(self.phases >= 1):
            raise NoiseError(f"{self.node}: needs four phases or more in [0, 1)")
        if self.phases.shape != self.values.shape or not np.all(np.isfinite(self.values)):
            raise NoiseError(f"{self.node}: sensitivities must be finite, one for each phase")

    def at(self, phase):
        """Periodic linear interpolation at any phase (cycles)."""
        phase = np.mod(np.asarray(phase, dtype=float), 1.0)
        grid = np.concatenate((self.phases - 1, self.phases, self.phases + 1))
        values = np.tile(self.values, 3)
        return np.interp(phase, grid, values)

    def _fine(self):
        return self.at(np.arange(1024) / 1024)

    def dc(self):
        return float(np.mean(self._fine()))

    def rms(self):
        return float(np.sqrt(np.mean(self._fine() ** 2)))


def harmonic(phases, values, order=1):
    """Amplitude and phase (rad) of one harmonic, A cos(2 pi order x + theta), by least squares."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * order + 1:
        raise NoiseError(f"needs {2 * order + 1} samples or more for harmonic {order}")
    columns = [np.ones_like(phases)]
    for n in range(1, order + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    cosine, sine = solution[2 * order - 1], solution[2 * order]
    return float(math.hypot(cosine, sine)), float(math.atan2(-sine, cosine))


def sensitivity_from_kicks(node, rising, falling, kicks, spacing, settle, period, charge):
    if not charge > 0:
        raise NoiseError(f"{node}: kick charge {charge!r} is not positive")
    phases, shifts, cycle = kick_shifts(rising, falling, kicks, spacing, settle, period)
    values = -2 * math.pi * shifts / (cycle * charge)
    return Sensitivity(node, phases, values, 1 / cycle)


# noise tables

def read_spectrum(path):
    """A wrdata noise spectrum: frequency and density in units per sqrt(Hz); returns (f, density squared)."""
    try:
        table = measure.read_wrdata(path, ["onoise_spectrum"], scale="frequency")
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None
    frequency, density = table["frequency"], table["onoise_spectrum"]
    if frequency.size < 10:
        raise NoiseError(f"{path}: {frequency.size} rows, too few for a spectrum")
    if np.any(density <= 0):
        raise NoiseError(f"{path}: densities must be positive")
    return frequency, density ** 2


def white_level(frequency, density):
    """Flat part of a spectrum, the least density at WHITE_FROM and above."""
    high = density[frequency >= WHITE_FROM]
    if high.size < 2:
        raise NoiseError(f"the spectrum ends at {frequency[-1]:.3g} Hz, below {WHITE_FROM:.3g} Hz")
    return float(np.min(high))


def on_grid(frequency, density, grid):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def read_raw(path):
    """An ASCII ngspice raw file of one real plot, as a dict of arrays keyed by vector name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        name, _, value = line.partition(":")
        header[name.strip()] = value.strip()
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: not an ASCII raw file with its variable and point counts") from None
    if header.get("Flags") != "real" or values - start != count + 1:
        raise NoiseError(f"{path}: expected {count} real vectors")

    # names may hold spaces, so the variable lines split at tabs
    names = []
    for line in lines[start:start + count]:
        fields = line.strip("\t").split("\t")
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise NoiseError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(fields[1])
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != points * (count + 1):
        raise NoiseError(f"{path}: {len(numbers)} fields, expected {points * (count + 1)} for {points} points")
    try:
        data = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if np.any(data[:, 0] != np.arange(points)) or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: points out of order or not finite")
    return {name: data[:, index + 1] for index, name in enumerate(names)}


def instance(vector):
    """Instance path of a noise vector, such as xvi.xmm for onoise_n.xvi.xmm.nsg13_lv_pmos."""
    name = vector.removeprefix("onoise_")
    if name.startswith("n."):
        return name[2:].rpartition(".")[0]
    return name


def device_noise(table, output="onoise_spectrum"):
    """Power density of each device's share of one output, keyed by instance path; returns (frequency, shares).

    A device's total is the vector whose name begins every one of its generators' names, so a
    vector that begins another vector's name and is not itself a generator of a shorter one.
    The shares must add up to the output's own density.
    """
    if "frequency" not in table or output not in table:
        raise NoiseError(f"the noise table lacks frequency or {output}")
    names = [name for name in table if name.startswith("onoise_") and name != output]
    totals = [name for name in names if any(other.startswith(name + "_") for other in names)]
    totals = [name for name in totals if not any(name.startswith(other + "_") for other in totals if other != name)]
    shares = {}
    for name in totals:
        shares[instance(name)] = shares.get(instance(name), 0.0) + table[name] ** 2
    total = table[output] ** 2
    added = sum(shares.values())
    if not shares or np.any(np.abs(added - total) > 1e-3 * total):
        raise NoiseError(f"the {len(shares)} device shares do not add up to {output}")
    return table["frequency"], shares


def converter_parts(shares):
    """Shares of converter_out by part of hq_vi, without the probe's own noise."""
    parts = {name: 0.0 for name in CONVERTER_PARTS}
    parts["amplifier_tails_and_rest"] = 0.0
    parts["outside"] = 0.0
    found = set()
    for path, share in shares.items():
        if path == PROBE:
            found.add(path)
            continue
        owner, _, device = path.partition(".")
        part = "outside"
        if owner == CONVERTER:
            part = next((name for name, devices in CONVERTER_PARTS.items() if device in devices), "amplifier_tails_and_rest")
            found.add(device)
        parts[part] = parts[part] + share
    missing = [device for devices in CONVERTER_PARTS.values() for device in devices if device not in found]
    if PROBE not in found or missing:
        raise NoiseError(f"no noise share for {', '.join(missing + ([PROBE] if PROBE not in found else []))}")
    return parts


# ring netlist

@dataclass
class Device:
    name: str
    nets: tuple
    model: str
    parameters: str


def flatten(subcircuits, name, nets=None, prefix=""):
    """MOS devices of a cell with its hierarchy resolved; nets maps the cell's ports to outer nets."""
    if name not in subcircuits:
        raise NoiseError(f"no subcircuit {name} in the ring netlist")
    ports = subcircuits[name].ports
    nets = dict(nets or {port: port for port in ports})
    devices = []
    for line in subcircuits[name].body:
        fields = line.split()
        if fields[0][0] not in "xm":
            continue
        plain = [item for item in fields[1:] if "=" not in item]
        parameters = " ".join(item for item in fields[1:] if "=" in item)
        if not plain:
            continue
        cell, terminals = plain[-1], plain[:-1]
        mapped = [nets.get(net, net if net == "0" else f"{prefix}{net}") for net in terminals]
        if cell in subcircuits:
            inner_ports = subcircuits[cell].ports
            if len(inner_ports) != len(terminals):
                raise NoiseError(f"{fields[0]} connects {len(terminals)} nets to {cell}, which has {len(inner_ports)} ports")
            devices += flatten(subcircuits, cell, dict(zip(inner_ports, mapped)), f"{prefix}{fields[0]}_")
        elif cell in MOS_MODELS:
            if len(mapped) != 4:
                raise NoiseError(f"{fields[0]}: a MOS device needs four nets, not {len(mapped)}")
            devices.append(Device(f"{prefix}{fields[0]}", tuple(mapped), cell, parameters))
    return devices


def _size(parameters, name):
    match = re.search(rf"(?:^|\s){name}=(\S+)", parameters)
    return match.group(1) if match else ""


def group_devices(devices):
    """Parallel devices (fingers) as one representative and a count; devices that short their drain to source are left out.

    Fingers share nets, model, width and length, with drain and source in either order, and differ
    at most in junction areas, which carry no channel noise.
    """
    groups = {}
    for device in devices:
        drain, gate, source, bulk = device.nets
        if drain == source:
            continue
        key = (tuple(sorted((drain, source))), gate, bulk, device.model,
               _size(device.parameters, "w"), _size(device.parameters, "l"), _size(device.parameters, "m"))
        if key in groups:
            groups[key][1] += 1
        else:
            groups[key] = [device, 1]
    return [(device, count) for device, count in groups.values()]


def ring_devices(path):
    """MOS devices of hq_cco, with its ports named as in the schematic whatever the netlist calls them."""
    subcircuits = spice.read_subcircuits(Path(path).read_text())
    if "hq_cco" not in subcircuits:
        raise NoiseError(f"{path}: no subcircuit hq_cco")
    ports = subcircuits["hq_cco"].ports
    if len(ports) != len(RING_PORTS):
        raise NoiseError(f"{path}: hq_cco has {len(ports)} ports, not {len(RING_PORTS)}")
    devices = flatten(subcircuits, "hq_cco", dict(zip(ports, RING_PORTS)))
    if not devices:
        raise NoiseError(f"{path}: hq_cco holds no MOS device")
    return devices


# runs

@dataclass
class Trains:
    """Kick timing of one run of the impulse sensitivity deck."""

    frequency: float
    kicks: int = KICKS
    spacing: int = SPACING
    charge: float = CHARGE
    steps: int = STEPS
    # the one train that the run fires, or None for all three one after another
    only: str = None

    @property
    def period(self):
        return 1 / self.frequency

    @property
    def repeat(self):
        return self.spacing * self.period + self.period / self.kicks

    def start(self, train):
        first = DECK_SETTLE + CLEAN_PERIODS * self.period
        if self.only is not None:
            if train != self.only:
                raise NoiseError(f"the run fires the {self.only} train, not the {train} train")
            return first
        return first + TRAINS.index(train) * (self.kicks * self.repeat + self.spacing * self.period)

    def alone(self, train):
        """The same timing for a run that fires one train."""
        return Trains(self.frequency, self.kicks, self.spacing, self.charge, self.steps, train)

    def centres(self, train, edge=5e-12, width=10e-12):
        return self.start(train) + edge + width / 2 + self.repeat * np.arange(self.kicks)

    def deck_parameters(self, band, vc):
        return {"band": band, "vc": f"{vc:.6g}", "frequency": f"{self.frequency:.8g}", "kicks": self.kicks,
                "spacing": self.spacing, "charge": f"{self.charge:.4g}", "steps": self.steps,
                "settle": f"{DECK_SETTLE:.4g}", "clean": CLEAN_PERIODS,
                "train": 0 if self.only is None else TRAINS.index(self.only) + 1}


WAVES = [f"v({net})" for net in RING_NETS] + ["v(vr)", "v(pbias)"]


def ring_frequency(corner, folder, band, vc, guess, steps=STEPS // 2):
    """Ring frequency in the kick deck with no charge, so that the kick trains can walk once through a cycle."""
    quiet = Trains(guess, kicks=1, spacing=2, charge=0.0, steps=steps)
    _, cpu = spice.run_block(ISF_DECK, folder, corner, quiet.deck_parameters(band, vc))
    waves = measure.read_wrdata(Path(folder) / "isf.txt", ["v(p1)", "v(n1)"])
    rising = measure.rising_edges(waves["time"], waves["v(p1)"] - waves["v(n1)"], 0.0, 0.1 * corner.vdd)
    rising = rising[rising >= DECK_SETTLE]
    if rising.size < 6:
        raise NoiseError(f"{rising.size} ring edges after {DECK_SETTLE * 1e9:.0f} ns in the frequency run, need 6")
    return (rising.size - 1) / (rising[-1] - rising[0]), cpu


def run_train(corner, folder, band, vc, trains, train):
    """Kick run of one train; returns its node sensitivity, the waves, the ring current, rising edges and CPU."""
    alone = trains.alone(train)
    stop = alone.start(train) + alone.kicks * alone.repeat + alone.spacing * alone.period
    with cores.expect(stop * 1e9 * ISF_CPU_PER_NS):
        text, cpu = spice.run_block(ISF_DECK, folder, corner, alone.deck_parameters(band, vc))
    found = spice.values(text, "isf")
    if len(found) != 1 or "ring_ua" not in found[0] or not found[0]["ring_ua"] > 0:
        raise NoiseError(f"impulse sensitivity run of the {train} train gave no ring current: {found}")
    waves = measure.read_wrdata(Path(folder) / "isf.txt", WAVES)
    difference = waves["v(p1)"] - waves["v(n1)"]
    hysteresis = 0.1 * corner.vdd
    rising = measure.rising_edges(waves["time"], difference, 0.0, hysteresis)
    falling = measure.falling_edges(waves["time"], difference, 0.0, hysteresis)
    sensitivity = sensitivity_from_kicks(train, rising, falling, alone.centres(train), alone.repeat,
                                         SETTLE_PERIODS * alone.period, alone.period, alone.charge)
    return sensitivity, waves, found[0]["ring_ua"] * 1e-6, rising, cpu


def run_isf(corner, folder, band, vc, trains, log=print):
    """Kick runs, one a train side by side, each from the same start; returns the node sensitivities, and the
    waves, ring current and rising edges of the output train's run, whose clean cycles come before its kicks."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=len(TRAINS)) as pool:
        runs = {train: pool.submit(run_train, corner, folder / train, band, vc, trains, train) for train in TRAINS}
        results = {train: item.result() for train, item in runs.items()}
    sensitivities = {train: result[0] for train, result in results.items()}
    _, waves, ring_current, rising, _ = results[TRAINS[0]]
    cpu = sum(result[4] for result in results.values())
    currents = ", ".join(f"{result[2] * 1e6:.1f}" for result in results.values())
    log(f"  kick runs: {cpu:.0f} s CPU, one a train, ring current {currents} uA in the clean cycles of each")
    return sensitivities, waves, ring_current, rising, cpu


def bias_points(waves, rising, start, stop, count=BIAS_POINTS, step=BIAS_STEP):
    """Node voltages at count phases of the last whole cycle in start to stop, and the cycle."""
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size < 2:
        raise NoiseError(f"no whole ring cycle between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    first, period = inside[-2], inside[-1] - inside[-2]
    phases = (step * np.arange(count)) % 1.0
    times = first + phases * period
    points = []
    for time in times:
        point = {name[2:-1]: float(np.interp(time, waves["time"], waves[name])) for name in WAVES}
        points.append(point)
    return phases, points, period


def node_delays(waves, rising, start, stop, period):
    """Delay of each ring output behind p1 in cycles, from mid-swing rising crossings."""
    delays = {}
    window = (waves["time"] >= start) & (waves["time"] <= stop)
    time = waves["time"][window]
    reference = rising[(rising >= start) & (rising <= stop)]
    if reference.size < 2:
        raise NoiseError("too few rising edges in the clean window")
    for net in RING_NETS:
        value = waves[f"v({net})"][window]
        level = 0.5 * (value.max() + value.min())
        edges = measure.rising_edges(time, value, level, 0.1 * (value.max() - value.min()))
        if edges.size < 1:
            raise NoiseError(f"{net} does not switch in the clean window")
        delays[net] = float(((edges[-1] - reference[-1]) / period) % 1.0)
    base = delays["p1"]
    return {net: (value - base) % 1.0 for net, value in delays.items()}


def device_deck(devices, point, index):
    """Each ring device at one bias point, its nets on sources and its first terminal through a meter."""
    lines = [f"* hq_cco devices at bias point {index}", ".include corner.spice", "",
             "Vdd vdd 0 {vdd}", "Vin in 0 0 ac 1", "Rin in 0 1k", ""]
    known = dict(point)
    for net, value in point.items():
        lines.append(f"Vbias_{net} bias_{net} 0 {value:.6f}")
    outputs = []
    for number, device in enumerate(devices):
        nodes = []
        for net in device.nets:
            if net in ("0", "vss"):
                nodes.append("0")
            elif net == "vdd":
                nodes.append("vdd")
            elif net in known:
                nodes.append(f"bias_{net}")
            else:
                raise NoiseError(f"{device.name} connects to {net}, which has no bias in the kick run")
        lines += [f"XMd{number} meter{number} {' '.join(nodes[1:])} {device.model} {device.parameters}",
                  f"Vmeter{number} meter{number} {nodes[0]} 0",
                  f"Hout{number} out{number} 0 Vmeter{number} 1"]
        outputs.append(f"out{number}")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for output in outputs:
        lines += [f"noise v({output}) vin {NOISE_SWEEP}", "setplot previous",
                  f"wrdata noise_{output}.txt onoise_spectrum", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n", outputs


def run_sources(corner, folder, band, vc, vr, parts=False):
    """Converter, own probe, pump and R_LP spectra from the committed noise deck.

    With parts, the converter's spectrum is also split by part of hq_vi (converter_parts).
    """
    folder = Path(folder)
    for stale in [*folder.glob("noise_*.txt"), folder / PARTS_TABLE]:
        stale.unlink(missing_ok=True)
    settings = {"band": band, "vc": f"{vc:.6g}", "vr": f"{vr:.6g}", "parts": int(parts)}
    text, cpu = spice.run_block(NOISE_DECK, folder, corner, settings)
    found = spice.values(text, "noisebias")
    if len(found) != 1 or not all(key in found[0] for key in ("probe_ua", "own_ua", "pbias")):
        raise NoiseError(f"noise run gave no bias line: {found}")
    bias = found[0]
    if not bias["probe_ua"] > 0 or abs(bias["own_ua"] / bias["probe_ua"] - 1) > 0.01:
        raise NoiseError(f"the two I_X probes disagree: {bias}")
    spectra = {name: read_spectrum(folder / f"noise_{name}.txt") for name in SOURCE_OUTPUTS}
    if parts:
        frequency, shares = device_noise(read_raw(folder / PARTS_TABLE))
        spectra["converter_parts"] = (frequency, converter_parts(shares))
    return spectra, bias, cpu


def run_devices(corner, folder, devices, point, index):
    folder = spice.write_includes(corner, folder)
    for stale in folder.glob("noise_*.txt"):
        stale.unlink()
    deck, outputs = device_deck(devices, point, index)
    _, cpu = spice.run((f"devices{index}.sp", deck), folder)
    return [read_spectrum(folder / f"noise_{output}.txt") for output in outputs], cpu


def run_noise(corner, folder, band, vc, vr, devices, points, log=print, parts=False):
    """Noise spectra of the sources at the static point and of every ring device at every bias point.

    Returns the spectra keyed by source name and by (bias point, device number), the bias line and CPU seconds.
    """
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sources = pool.submit(run_sources, corner, folder / "sources", band, vc, vr, parts)
        jobs = [pool.submit(run_devices, corner, folder / f"point{index}", devices, point, index)
                for index, point in enumerate(points)]
        spectra, bias, cpu = sources.result()
        for index, job in enumerate(jobs):
            found, more = job.result()
            cpu += more
            for number, spectrum in enumerate(found):
                spectra[(index, number)] = spectrum
    log(f"  noise runs: {cpu:.0f} s CPU, {len(devices)} device spectra at each of {len(points)} bias points, "
        f"I_X probe {bias['probe_ua']:.3f} uA")
    return spectra, bias, cpu


# loop

@dataclass
class LoopShape:
    """Linear loop about a lock point: the sampled model's loop gain, with continuous paths into it."""

    parameters: model.Parameters
    band: int
    vc: float
    divide: int = DIVIDE
    reference_frequency: float = model.REFERENCE_FREQUENCY

    def __post_init__(self):
        p = self.parameters
        self.pump = min(p.up_current(self.band, self.vc), p.down_current(self.band, self.vc))
        self.gain = p.ring_gain(self.band, self.vc)
        if not self.pump > 0 or not self.gain > 0:
            raise NoiseError(f"band {self.band} at {self.vc:.3f} V has no pump current or ring gain")
        self.resistance = p.r_lp[self.band]
        self.sampled = model.SampledLoop(p, self.band, self.vc, self.reference_frequency)

    def open_loop(self, frequency):
        """Loop gain of the sampled model, defined up to half the reference."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        if np.any(frequency > self.reference_frequency / 2 * (1 + 1e-9)):
            raise NoiseError("the sampled loop gain is defined up to half the reference frequency")
        return np.array([self.sampled.open_loop(value) for value in frequency])

    def _paths(self, frequency):
        p = self.parameters
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        ripple = 1 / (s * p.c_ripple)
        branch = self.resistance + 1 / (s * p.c_main)
        impedance = ripple * branch / (ripple + branch)
        ring = 2 * math.pi * self.gain / (s * (1 + s / (2 * math.pi * p.converter_pole)))
        return ripple, branch, impedance, ring, 1 + self.open_loop(frequency)

    def ring_transfer(self, frequency):
        """Output phase over the free-running ring's phase."""
        return 1 / self._paths(frequency)[4]

    def current_transfer(self, frequency):
        """Output phase (rad) per ampere of noise current into V_C."""
        _, _, impedance, ring, loop = self._paths(frequency)
        return impedance * ring / loop

    def resistor_transfer(self, frequency):
        """Output phase (rad) per volt of noise in series with R_LP."""
        ripple, branch, _, ring, loop = self._paths(frequency)
        return ripple / (ripple + branch) * ring / loop

    def bandwidth(self):
        """Closed-loop -3 dB frequency of |G / (1 + G)| on a grid."""
        grid = np.geomspace(1e5, self.reference_frequency / 2, 2000)
        gain = self.open_loop(grid)
        closed = np.abs(gain / (1 + gain))
        below = np.nonzero(closed < 1 / math.sqrt(2))[0]
        if below.size == 0 or below[0] == 0:
            raise NoiseError("the loop has no -3 dB point below half the reference")
        return float(grid[below[0]])


# estimate

@dataclass
class Estimate:
    frequency: np.ndarray
    free: dict = field(default_factory=dict)
    output: dict = field(default_factory=dict)
    parts_ps: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)

    def total(self):
        return sum(self.output.values())


def ring_parts(groups, spectra, sensitivities, phases, delays, grid):
    """Free-running phase noise (rad^2/Hz, one-sided) of the ring devices, by group and kind.

    groups holds (device, count) pairs, the count of identical fingers that the device stands for.
    """
    output_node = sensitivities["output"]
    supply = sensitivities["supply"]

    def node_sensitivity(net, phase):
        if net in ("0", "vss", "vdd"):
            return np.zeros_like(phase)
        if net == "vr":
            return supply.at(phase)
        if net in delays:
            return output_node.at(phase - delays[net])
        raise NoiseError(f"no sensitivity for net {net}")

    parts = {"ring_stage_thermal": 0.0, "ring_stage_flicker": 0.0, "ring_source_thermal": 0.0, "ring_source_flicker": 0.0}
    omega = 2 * math.pi * grid
    for number, (device, count) in enumerate(groups):
        drain, source = device.nets[0], device.nets[2]
        weight = node_sensitivity(drain, phases) - node_sensitivity(source, phases)
        white, flicker = [], []
        for index in range(len(phases)):
            frequency, density = spectra[(index, number)]
            level = white_level(frequency, density)
            white.append(level)
            flicker.append(np.maximum(on_grid(frequency, density, grid) - level, 0.0))
        white, flicker = np.array(white), np.array(flicker)
        group = "ring_source" if "pbias" in device.nets else "ring_stage"
        parts[f"{group}_thermal"] = parts[f"{group}_thermal"] + count * np.mean(weight ** 2 * white) / omega ** 2
        coherent = np.mean(weight[:, None] * np.sqrt(flicker), axis=0)
        parts[f"{group}_flicker"] = parts[f"{group}_flicker"] + count * coherent ** 2 / omega ** 2
    return parts


def converter_phase(sensitivities, density, ring_current, bias, grid):
    """Free-running phase noise (rad^2/Hz) from current noise (A^2/Hz) in one master unit.

    The noise is scaled from the unit to the ring source and goes through the mean sensitivity of vr.
    """
    scale = (ring_current / (bias["probe_ua"] * 1e-6)) ** 2
    return sensitivities["supply"].dc() ** 2 * density * scale / (2 * math.pi * grid) ** 2


def estimate(parameters, sensitivities, spectra, groups, phases, delays, ring_current, bias,
             band, vc, divide=DIVIDE):
    """Phase noise at the output by source, and the jitter part of each, from a kick run and a noise run."""
    grid = np.geomspace(BAND[0], BAND[1], 400)
    free = ring_parts(groups, spectra, sensitivities, phases, delays, grid)

    # the converter's noise without the probe's own
    probe_f, probe = spectra["converter_out"]
    own_f, own = spectra["own_out"]
    converter = np.maximum(on_grid(probe_f, probe, grid) - on_grid(own_f, own, grid), 0.0)
    free["converter"] = converter_phase(sensitivities, converter, ring_current, bias, grid)

    # weight the pump by its overlap, the flat part by the duty and the flicker part by its square
    loop = LoopShape(parameters, band, vc, divide)
    duty = parameters.reset_pulse * model.REFERENCE_FREQUENCY
    pump_f, pump = spectra["pump_noise"]
    pump_white = white_level(pump_f, pump)
    pump_low = np.maximum(on_grid(pump_f, pump, grid) - pump_white, 0.0)
    pump_current = duty * pump_white + duty ** 2 * pump_low

    # turn R_LP into a voltage in series with C_main
    lp_f, lp = spectra["lp_out"]
    resistor_voltage = on_grid(lp_f, lp, grid) * loop.resistance ** 2

    output = {name: value * np.abs(loop.ring_transfer(grid)) ** 2 for name, value in free.items()}
    output["pump"] = pump_current * np.abs(loop.current_transfer(grid)) ** 2
    output["r_lp"] = resistor_voltage * np.abs(loop.resistor_transfer(grid)) ** 2

    carrier = divide * model.REFERENCE_FREQUENCY
    result = Estimate(grid, free=free, output=output)
    for name, value in output.items():
        result.parts_ps[name] = jitter(grid, value / 2, carrier) * 1e12
    result.figures = {
        "jitter_ps": jitter(grid, result.total() / 2, carrier) * 1e12,
        "loop_bandwidth_mhz": loop.bandwidth() / 1e6,
        "pump_duty": duty,
        "resistor_white_nv": math.sqrt(white_level(lp_f, lp)) * loop.resistance * 1e9,
        "resistor_expected_nv": math.sqrt(4 * BOLTZMANN * 300 * loop.resistance) * 1e9,
    }
    return result


def gamma_table(sensitivities, ring_current, frequency):
    """Gamma rms and dc of each node kind, with q_max the ring's supply charge in one cycle over its eight outputs."""
    q_max = ring_current / (len(RING_NETS) * frequency)
    return q_max, {name: (item.rms() * q_max, item.dc() * q_max) for name, item in sensitivities.items()}


@dataclass
class RingRuns:
    """What the kick run and the noise runs gave at one band and V_C."""

    band: int
    vc: float
    source: str
    groups: list
    sensitivities: dict
    phases: np.ndarray
    delays: dict
    ring_current: float
    period: float
    q_max: float
    gammas: dict
    spectra: dict
    bias: dict
    cpu: float
    started: float


def ring_runs(corner, folder, band, vc, guess, divide=DIVIDE, log=print, charge=CHARGE, parts=False):
    """Kick run and noise runs at one band and V_C, guess being the ring frequency that the fit gives there.

    With parts, the converter's noise is also split by part of hq_vi (converter_split).
    """
    started = clock.time()
    folder = Path(folder)
    netlist, source = spice.ring_netlist(corner)
    devices = ring_devices(netlist)
    groups = group_devices(devices)
    log(f"jitter estimate at {corner.name}, N {divide}, band {band}, V_C {vc:.4f} V, ring from {source}, "
        f"{len(devices)} ring devices in {len(groups)} groups")

    # time the ring in the kick deck, then kick it
    frequency, frequency_cpu = ring_frequency(corner, folder / "frequency", band, vc, guess)
    log(f"  ring in the kick deck: {frequency / 1e6:.2f} MHz ({frequency_cpu:.0f} s CPU), kicks of {charge * 1e15:.2f} fC")
    trains = Trains(frequency, charge=charge)
    sensitivities, waves, ring_current, rising, isf_cpu = run_isf(corner, folder / "isf", band, vc, trains, log)
    isf_cpu += frequency_cpu
    clean = (DECK_SETTLE, trains.start(TRAINS[0]))
    phases, points, period = bias_points(waves, rising, *clean)
    delays = node_delays(waves, rising, *clean, period)
    vr = float(np.mean([point["vr"] for point in points]))
    q_max, gammas = gamma_table(sensitivities, ring_current, 1 / period)
    for name, (rms, dc) in gammas.items():
        log(f"  {name} node: Gamma_rms {rms:.4f}, Gamma_dc {dc:.4f} ({sensitivities[name].values.size} kicks)")

    # run device noise at the bias points
    spectra, bias, noise_cpu = run_noise(corner, folder / "noise", band, vc, vr, [device for device, _ in groups], points,
                                         log, parts)
    return RingRuns(band, vc, source, groups, sensitivities, phases, delays, ring_current, period, q_max, gammas,
                    spectra, bias, isf_cpu + noise_cpu, started)


def finish(parameters, runs, divide=DIVIDE):
    """The jitter estimate from the ring's runs and the fitted loop."""
    result = estimate(parameters, runs.sensitivities, runs.spectra, runs.groups, runs.phases, runs.delays,
                      runs.ring_current, runs.bias, runs.band, runs.vc, divide)
    result.figures.update({
        "band": runs.band, "vc": runs.vc, "ring_frequency_mhz": 1e-6 / runs.period,
        "ring_current_ua": runs.ring_current * 1e6, "q_max_fc": runs.q_max * 1e15, "cpu_s": runs.cpu,
        "wall_s": clock.time() - runs.started, "source": runs.source,
    })
    for name, (rms, dc) in runs.gammas.items():
        result.figures[f"gamma_rms_{name}"] = rms
        result.figures[f"gamma_dc_{name}"] = dc
    return result


def converter_split(parameters, runs, divide=DIVIDE):
    """Jitter (ps) of each part of the converter's share, each alone through the converter's own path.

    The parts add as squares to the converter's share, up to the probe's bias and the grid.
    """
    if "converter_parts" not in runs.spectra:
        raise NoiseError("the noise runs were made without the converter's parts")
    frequency, parts = runs.spectra["converter_parts"]
    grid = np.geomspace(BAND[0], BAND[1], 400)
    transfer = np.abs(LoopShape(parameters, runs.band, runs.vc, divide).ring_transfer(grid)) ** 2
    carrier = divide * model.REFERENCE_FREQUENCY
    split = {}
    for name, share in parts.items():
        density = on_grid(frequency, np.maximum(share, 1e-60), grid)
        phase = converter_phase(runs.sensitivities, density, runs.ring_current, runs.bias, grid)
        split[name] = jitter(grid, phase * transfer / 2, carrier) * 1e12
    return split


def run(parameters, corner, folder, divide=DIVIDE, log=print, charge=CHARGE):
    """Kick run and noise run at the band and V_C the search picks, and the jitter estimate."""
    band = model.search_band(parameters, divide)
    vc = model.operating_point(parameters, band, divide).vc
    runs = ring_runs(corner, folder, band, vc, parameters.ring_frequency(band, vc), divide, log, charge)
    return finish(parameters, runs, divide)


def plot(result, path, label):
    """Phase noise at the output by source and in total, labelled as an estimate."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.8))
    for name, value in sorted(result.output.items(), key=lambda item: -result.parts_ps[item[0]]):
        if result.parts_ps[name] < 1e-3:
            continue
        axis.semilogx(result.frequency, 10 * np.log10(np.maximum(value / 2, 1e-30)), linewidth=0.9,
                      label=f"{name.replace('_', ' ')} ({result.parts_ps[name]:.2f} ps)")
    axis.semilogx(result.frequency, 10 * np.log10(result.total() / 2), color="black", linewidth=1.6,
                  label=f"total ({result.figures['jitter_ps']:.2f} ps)")
    axis.set_xlabel("offset from 600 MHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise estimate, {label}", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6.5, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
