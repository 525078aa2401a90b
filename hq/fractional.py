"""Fractional-N mode in the phase-domain model"""

import math

import numpy as np

from hq import frac, model, noise

PERIOD = 1.0 / model.REFERENCE_FREQUENCY
MINIMUM_CYCLES = 256
RECORD_KEYS = ("ref_times", "ring_cycles", "codes", "moduli", "bb")

# a reference edge may sit this far from its place on the 50 MHz grid
GRID_TOLERANCE = 0.01 * PERIOD

# moduli and codes whose alignment the residue's error is searched over
ALIGNMENT_LAGS = range(-6, 7)


class FractionalError(Exception):
    """A record or a run that cannot give the figure asked for."""


# records

def check_record(record, divide, fraction, minimum=MINIMUM_CYCLES):
    """The record's arrays, checked; raises FractionalError on a short, unequal or garbled record."""
    if not isinstance(record, dict):
        raise FractionalError("the record is not a mapping")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise FractionalError(f"the record lacks {', '.join(missing)}")
    if divide not in range(8, 13) or not 0 <= fraction < frac.MODULUS:
        raise FractionalError(f"N = {divide!r}, F = {fraction!r} is not a channel of the mode")
    arrays = {}
    for key in RECORD_KEYS:
        try:
            values = np.asarray(record[key], dtype=float)
        except (TypeError, ValueError):
            raise FractionalError(f"{key} holds a value that is not a number") from None
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise FractionalError(f"{key} must be a flat list of finite numbers")
        arrays[key] = values
    lengths = {key: values.size for key, values in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise FractionalError(f"the record's lists differ in length: {lengths}")
    count = lengths["ref_times"]
    if count < minimum:
        raise FractionalError(f"{count} reference cycles, need {minimum} or more")

    # reference edges on the 50 MHz grid, one a cycle
    spacing = np.diff(arrays["ref_times"])
    if np.any(np.abs(spacing - PERIOD) > GRID_TOLERANCE):
        raise FractionalError("reference edges are not one reference period apart")

    # the ring gains N_frac cycles a reference period, give or take one
    steps = np.diff(arrays["ring_cycles"])
    if np.any(np.abs(steps - frac.ratio(divide, fraction)) > 1.5):
        raise FractionalError("ring_cycles does not advance by about N_frac a reference period")

    codes, moduli, bb = arrays["codes"], arrays["moduli"], arrays["bb"]
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > frac.CODE_MAX):
        raise FractionalError(f"codes must be whole numbers from 0 to {frac.CODE_MAX}")
    if np.any((moduli != divide) & (moduli != divide + 1)):
        raise FractionalError(f"moduli must be {divide} or {divide + 1}")
    if np.any((bb != 0) & (bb != 1)):
        raise FractionalError("bb must be 0 or 1")
    return arrays


def cycle_index(ref_times):
    """Reference cycle of each edge, counted from the first."""
    return np.round((ref_times - ref_times[0]) / PERIOD)


def pattern_period(fraction):
    """Reference cycles after which the accumulator repeats without dither."""
    if not 0 < fraction < frac.MODULUS:
        raise FractionalError(f"F = {fraction!r} has no fractional pattern")
    return frac.MODULUS // math.gcd(int(fraction), frac.MODULUS)


def offset_frequency(fraction, reference_frequency=model.REFERENCE_FREQUENCY):
    """Fractional offset F F_REF / 2^16, folded into 0 to F_REF / 2."""
    offset = (fraction / frac.MODULUS) % 1.0
    return min(offset, 1.0 - offset) * reference_frequency


# spur and ratio

def phase_error(arrays, divide, fraction):
    """Ring phase (rad) at the true reference edges against a carrier at N_frac F_REF, mean removed."""
    index = cycle_index(arrays["ref_times"])
    cycles = arrays["ring_cycles"] - arrays["ring_cycles"][0] - index * frac.ratio(divide, fraction)
    return 2 * math.pi * (cycles - np.mean(cycles))


def spur(record, divide, fraction):
    """Largest tone at the fractional offset or its harmonics up to F_REF / 2, in dBc.

    The phase is taken over the longest stretch from the record's start that holds a whole number of
    the accumulator's patterns. A phase tone of amplitude A rad gives sidebands of A / 2 each.
    Returns a dict: dbc, frequency (Hz), harmonic and periods (patterns in the stretch).
    """
    arrays = check_record(record, divide, fraction)
    period = pattern_period(fraction)
    periods = arrays["ref_times"].size // period
    if periods < 2:
        raise FractionalError(f"the record holds {arrays['ref_times'].size} cycles, "
                              f"fewer than two patterns of {period}")
    length = periods * period
    trimmed = {key: values[:length] for key, values in arrays.items()}
    phase = phase_error(trimmed, divide, fraction)
    spectrum = np.fft.rfft(phase)

    # the offset's bin, folded at F_REF / 2, and its harmonics up to F_REF / 2
    first = fraction * periods * period // frac.MODULUS % length
    first = min(first, length - first)
    found = []
    for harmonic in range(1, length // (2 * first) + 1):
        where = harmonic * first
        scale = 1.0 if 2 * where == length else 2.0
        found.append((scale * abs(spectrum[where]) / length, where, harmonic))
    amplitude, where, harmonic = max(found)
    return {
        "dbc": 20 * math.log10(max(amplitude / 2, 1e-30)),
        "frequency": where * model.REFERENCE_FREQUENCY / length,
        "harmonic": harmonic,
        "periods": periods,
    }


def ratio_error(record, divide, fraction):
    """|least-squares slope of ring_cycles against reference cycle - N_frac|."""
    arrays = check_record(record, divide, fraction)
    index = cycle_index(arrays["ref_times"])
    slope = np.polyfit(index, arrays["ring_cycles"] - arrays["ring_cycles"][0], 1)[0]
    return abs(slope - frac.ratio(divide, fraction))


# residue after cancellation

def ideal_delay(moduli, divide, fraction, vco_period):
    """Delay (s) that cancels the divider's quantisation at each edge, from the moduli, up to a constant."""
    loaded = np.concatenate(([0.0], np.cumsum(moduli)[:-1]))
    return vco_period * (loaded - np.arange(moduli.size) * frac.ratio(divide, fraction))


def residue_error(record, dtc, divide, fraction):
    """DTC delay of each code less the ideal delay of its residue (s), mean removed, without the jitter.

    The ideal delay comes from the running sum of the moduli. Codes and moduli are aligned at the
    lag of ALIGNMENT_LAGS that leaves the least rms error, because a record may list each modulus at
    the cycle that picks it or at the cycle that loads it. The error is given for codes[6:-6].
    """
    arrays = check_record(record, divide, fraction)
    vco_period = PERIOD / frac.ratio(divide, fraction)
    delays = np.array([dtc.delay(int(code)) for code in arrays["codes"]])
    ideal = ideal_delay(arrays["moduli"], divide, fraction, vco_period)
    margin = max(abs(lag) for lag in ALIGNMENT_LAGS)
    count = delays.size
    best = None
    for lag in ALIGNMENT_LAGS:
        error = delays[margin:count - margin] - ideal[margin + lag:count - margin + lag]
        error = error - np.mean(error)
        rms = float(np.sqrt(np.mean(error ** 2)))
        if best is None or rms < best[0]:
            best = (rms, error)
    return best[1]


# noise through the loop

def closed_loop(parameters, divide, fraction):
    """Sampled loop at the band and V_C that the search picks for N_frac."""
    n_frac = frac.ratio(divide, fraction)
    band = model.search_band(parameters, n_frac)
    point = model.operating_point(parameters, band, n_frac)
    return model.SampledLoop(parameters, band, point.vc)


def transfer(loop, frequency):
    """|T(f)|^2 from the reference edge's time to the output's time."""
    return np.array([abs(loop.closed_loop(value)) ** 2 for value in np.atleast_1d(frequency)])


def sequence_share(sequence, loop, carrier, band=noise.BAND):
    """Output jitter (s) of a time error at the PFD's reference input, once a reference period.

    The one-sided density of the sequence's periodogram goes through |T(f)|^2, bin by bin, over the
    bins inside band. Returns (jitter in s, bin frequencies, L(f) in 1/Hz at the output).
    """
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1 or sequence.size < MINIMUM_CYCLES or not np.all(np.isfinite(sequence)):
        raise FractionalError(f"a time error sequence of {MINIMUM_CYCLES} finite values or more is needed")
    count = sequence.size
    spectrum = np.fft.rfft(sequence - np.mean(sequence))
    frequency = np.arange(spectrum.size) * loop.reference_frequency / count
    density = 2 * np.abs(spectrum) ** 2 / (count * loop.reference_frequency)
    if count % 2 == 0:
        density[-1] /= 2
    inside = (frequency >= band[0]) & (frequency <= band[1] * (1 + 1e-9))
    frequency, density = frequency[inside], density[inside]
    output = density * transfer(loop, frequency)
    variance = float(np.sum(output) * loop.reference_frequency / count)
    ssb = output * (2 * math.pi * carrier) ** 2 / 2
    return math.sqrt(variance), frequency, ssb


def white_share(variance, loop, carrier, band=noise.BAND, points=400):
    """Output jitter (s) of a white time error of this variance at the reference input; also (grid, L(f))."""
    if not variance >= 0:
        raise FractionalError(f"variance {variance!r} is negative")
    grid = np.geomspace(band[0], band[1], points)
    density = 2 * variance / loop.reference_frequency * transfer(loop, grid)
    ssb = density * (2 * math.pi * carrier) ** 2 / 2
    if variance == 0:
        return 0.0, grid, ssb
    return math.sqrt(noise.power_law_integral(grid, density, *band)), grid, ssb


def dtc_variance(codes, dtc):
    """Mean variance (s^2) of the DTC's white jitter over the codes used."""
    codes = np.asarray(codes, dtype=float) / frac.CODE_MAX
    return float(np.mean(dtc.jitter_zero ** 2 * (1.0 - codes) + dtc.jitter ** 2 * codes))


# the model's own run of the mode

class HeldAccumulator(frac.Accumulator):
    """The logic's accumulator with the gain held and F taken at once, for studies of the DTC."""

    def __init__(self, divide, fraction, gain, seed=frac.DITHER_SEED):
        super().__init__(divide, fraction, seed=seed, gain=int(gain))

    def start(self, divide, fraction):
        super().start(divide, fraction)
        self.learning = False
        self.input = fraction

    def update(self, bb=0, adapt=False, idle=False):
        return super().update(bb, adapt=False, idle=idle)


def model_run(parameters, divide, fraction, dtc, record_cycles=2048, settle_cycles=500, seed=1, gain=None,
              adapt=True, cancel=True):
    """The model loop at N + F / 2^16 with the accumulator and the DTC, started at its lock point.

    The accumulator (hq.frac.Accumulator, as the logic has it) updates at each reference fall and
    calibrates its gain from the first cycle. With adapt off, HeldAccumulator holds the gain and takes
    F at once. The logic presents each modulus at the next reference rise and the counter takes it at
    fb's fall, for the fb period after that. With cancel off the DTC stays at code 0, so the PFD sees
    the residue. The record starts after settle_cycles and has the keys of a cosimulation record, each
    modulus at the cycle that presents it, plus the gain of each cycle.
    """
    n_frac = frac.ratio(divide, fraction)
    band = model.search_band(parameters, n_frac)
    point = model.operating_point(parameters, band, n_frac)
    start = frac.GAIN_RESET if gain is None else gain
    accumulator = frac.Accumulator(divide, fraction, gain=start) if adapt else HeldAccumulator(divide, fraction, start)
    random = np.random.default_rng(seed)

    # start with fb half a ring cycle ahead of the first reference edge
    first = 0.5 / point.frequency
    loop = model.Loop(parameters, divide=divide, band=band, vc=point.vc, phase=divide - 0.5)
    completed = 0.0
    code = frac.IDLE_CODE
    computed = presented = divide
    names = RECORD_KEYS + ("gains",)
    record = {name: [] for name in names}

    def advance(until):
        """Move event by event, so that the counter takes the modulus at the very fb fall."""
        nonlocal completed
        while True:
            target = min(loop.next_event(), until)
            period = loop.divide

            # an event within the loop's tolerance after the target comes with it
            for _, signal, level in loop.advance(target):
                if signal == "fb" and level == 1:
                    completed += period
                elif signal == "fb":
                    loop.set_inputs(divide=presented)
            if target >= until:
                return

    for cycle in range(settle_cycles + record_cycles):
        edge = first + cycle * PERIOD

        # true edge, where the logic presents the last modulus, then the PFD's edge through the DTC
        advance(edge)
        phase = completed + loop.phase
        presented = computed
        applied = code if cancel else frac.IDLE_CODE
        advance(edge + dtc.delay(applied, random))
        bb = loop.fb
        loop.reference_rise()

        # update at the reference fall
        advance(edge + PERIOD / 2)
        code, computed = accumulator.update(bb, adapt=adapt)
        if cycle >= settle_cycles:
            for name, value in zip(names, (edge, phase, applied, presented, bb, accumulator.gain)):
                record[name].append(value)
    record["gain"] = accumulator.gain
    record["band"] = band
    record["vc"] = point.vc
    return record


# the choice of architecture, in the linear model

def accumulator_moduli(divide, fraction, cycles):
    """Moduli of the first-order accumulator with its dither, as the logic picks them at F."""
    accumulator = HeldAccumulator(divide, fraction, 0)
    return np.array([accumulator.update()[1] for _ in range(cycles)], dtype=float)


def mash_moduli(divide, fraction, cycles):
    """Moduli of a MASH 1-1-1 on 16 bits with an LSB dither into its first stage, N - 3 to N + 4."""
    state = frac.DITHER_SEED
    first = second = third = 0
    history = [0, 0]
    third_history = [0, 0]
    moduli = []
    for _ in range(cycles):
        bit = 0
        if fraction:
            bit, state = frac.dither_step(state)
        first += fraction + bit
        carry1, first = divmod(first, frac.MODULUS)
        second += first
        carry2, second = divmod(second, frac.MODULUS)
        third += second
        carry3, third = divmod(third, frac.MODULUS)
        step = carry1 + carry2 - history[-1] + carry3 - 2 * third_history[-1] + third_history[-2]
        history.append(carry2)
        third_history.append(carry3)
        moduli.append(divide + step)
    return np.array(moduli, dtype=float)


def compare(parameters, dtc, divide, fraction, record, cycles=8192):
    """Jitter (s) at the output, 10 kHz to 25 MHz and below the loop's bandwidth, of each way of making N_frac.

    accumulator: the first-order accumulator's residue uncancelled at the PFD. mash: a MASH 1-1-1
    with no DTC, in the linear model only, because its moduli (N - 3 to N + 4) leave the divider's
    8 to 12. chosen: the accumulator with the DTC, from the residue after cancellation in record
    and the DTC's white jitter.
    """
    loop = closed_loop(parameters, divide, fraction)
    n_frac = frac.ratio(divide, fraction)
    carrier = n_frac * model.REFERENCE_FREQUENCY
    vco_period = PERIOD / n_frac
    inside = (noise.BAND[0], loop.bandwidth())
    sequences = {
        "accumulator": ideal_delay(accumulator_moduli(divide, fraction, cycles), divide, fraction, vco_period),
        "mash": ideal_delay(mash_moduli(divide, fraction, cycles), divide, fraction, vco_period),
        "residue": residue_error(record, dtc, divide, fraction),
    }
    figures = {}
    spectra = {}
    for name, sequence in sequences.items():
        figures[name], frequency, ssb = sequence_share(sequence, loop, carrier)
        figures[f"{name}_in_band"] = sequence_share(sequence, loop, carrier, inside)[0]
        spectra[name] = (frequency, ssb)
    variance = dtc_variance(record["codes"], dtc)
    figures["dtc_jitter"], grid, ssb = white_share(variance, loop, carrier)
    spectra["dtc_jitter"] = (grid, ssb)
    figures["chosen"] = math.hypot(figures["residue"], figures["dtc_jitter"])
    figures["bandwidth"] = loop.bandwidth()
    return figures, spectra


def plot(integer, figures, spectra, path, label):
    """Phase noise of the mode at the output: the integer estimate's total and the mode's own sources."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def level(values):
        return 10 * np.log10(np.maximum(values, 1e-30))

    figure, axis = plt.subplots(figsize=(6, 3.8))
    for name, text, style in (("accumulator", "accumulator alone, no DTC", ":"), ("mash", "MASH 1-1-1, no DTC (linear only)", "--")):
        frequency, ssb = spectra[name]
        axis.semilogx(frequency, level(ssb), style, color="grey", linewidth=0.6, alpha=0.6,
                      label=f"{text} ({figures[name] * 1e12:.0f} ps)")
    axis.semilogx(integer.frequency, level(integer.total() / 2), color="tab:blue", linewidth=1.0,
                  label=f"integer sources ({integer.figures['jitter_ps']:.2f} ps)")
    frequency, ssb = spectra["residue"]
    axis.semilogx(frequency, level(ssb), color="tab:red", linewidth=0.8,
                  label=f"residue after cancellation ({figures['residue'] * 1e12:.2f} ps)")
    frequency, ssb = spectra["dtc_jitter"]
    axis.semilogx(frequency, level(ssb), color="tab:green", linewidth=1.0,
                  label=f"DTC jitter ({figures['dtc_jitter'] * 1e12:.2f} ps)")
    total = math.sqrt(integer.figures["jitter_ps"] ** 2 + (figures["chosen"] * 1e12) ** 2)
    axis.plot([], [], " ", label=f"mode in all: {total:.2f} ps")
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-180, -60)
    axis.set_title(f"Fractional-N phase noise estimate, {label}", fontsize=6.5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
