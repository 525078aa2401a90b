"""Edge, frequency and phase-error measurements"""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or an edge list that cannot give the figure asked for."""


def read_wrdata(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale (time, or frequency for a noise table), which must increase.
    Lines starting with # ahead of the header are passed over. Returns a dict of numpy arrays
    keyed by the scale and each requested name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    while lines and lines[0].startswith("#"):
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")

    # header row names the columns
    header = lines[0].split()
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: first line is not a column header starting with '{scale}'")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    # every data row has one number per column
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {scale} does not increase")
    columns = {scale: data[:, 0]}
    for name in names:
        columns[name] = data[:, header.index(name)]
    return columns


def rising_edges(time, value, level, hysteresis=0.1):
    """Times where value rises through level, linearly interpolated.

    An edge counts only after the signal has been below level - hysteresis,
    so ringing near the threshold gives one edge, not several.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    low = level - hysteresis
    edges = []
    armed = bool(value[0] < low)
    for index in range(1, time.size):
        if value[index] < low:
            armed = True
        if armed and value[index - 1] < level <= value[index]:
            fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(edges)


def falling_edges(time, value, level, hysteresis=0.1):
    """Times where value falls through level (mirror of rising_edges)."""
    return rising_edges(time, -np.asarray(value, dtype=float), -level, hysteresis)


def mean_period(edges):
    """Average period of an edge list, from its first and last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("a period needs two edges or more")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def last_cycles(reference, cycles):
    """The window spanning the last `cycles` reference periods."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < cycles + 1:
        raise MeasureError(f"need {cycles + 1} reference edges, found {reference.size}")
    return reference[-cycles - 1], reference[-1]


def frequency_ratio(output, reference, cycles=10):
    """Output over reference frequency over the last `cycles` reference periods."""
    start, stop = last_cycles(reference, cycles)
    output = np.asarray(output, dtype=float)
    inside = output[(output >= start) & (output <= stop)]
    if inside.size < 2:
        raise MeasureError("fewer than two output edges in the window")
    reference_period = (stop - start) / cycles
    return reference_period / mean_period(inside)


def phase_errors(reference, feedback, cycles=10):
    """Feedback minus reference edge time at each of the last `cycles` reference edges.

    Each reference edge is paired with the nearest feedback edge, which must lie
    within half a reference period; positive means feedback is late.
    """
    start, stop = last_cycles(reference, cycles)
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if feedback.size == 0:
        raise MeasureError("no feedback edges")
    half_period = (stop - start) / cycles / 2
    errors = []
    for edge in reference[-cycles:]:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) > half_period:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {edge:.4g} s")
        errors.append(nearest - edge)
    return np.array(errors)


def lock_error(reference, feedback, cycles=10):
    """Largest magnitude of the phase error over the last `cycles` reference edges."""
    return float(np.max(np.abs(phase_errors(reference, feedback, cycles))))


def phase_record(reference, feedback):
    """Feedback minus reference edge time at every reference edge, nearest fb edge within half a period."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2:
        raise MeasureError("a phase record needs two reference edges or more")
    if feedback.size == 0:
        raise MeasureError("no feedback edges")
    half_period = mean_period(reference) / 2
    nearest = feedback[np.argmin(np.abs(feedback[None, :] - reference[:, None]), axis=1)]
    errors = nearest - reference
    missing = np.flatnonzero(np.abs(errors) > half_period)
    if missing.size:
        raise MeasureError(f"no feedback edge within half a period of the reference edge at {reference[missing[0]]:.4g} s")
    return errors


# spectrum of a sampled waveform

def _segments(time, value, start, stop):
    """The piecewise-linear waveform cut to [start, stop], with time counted from start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    if not stop > start:
        raise MeasureError("empty window")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    cut_time = np.concatenate([[start], time[inside], [stop]]) - start
    cut_value = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return cut_time, cut_value


def _transform(time, value, omega):
    """Exact integral of value * exp(-j omega t) over a piecewise-linear waveform."""
    step = np.diff(time)
    slope = np.diff(value) / step
    turn = np.exp(-1j * omega * time)
    ends = 1j * (value[-1] * turn[-1] - value[0] * turn[0]) / omega
    # exp(-j w t1) - exp(-j w t0), written so short segments keep their precision
    change = -2j * np.sin(omega * step / 2) * np.exp(-1j * omega * (time[:-1] + step / 2))
    return ends + np.sum(slope * change) / omega**2


def windowed_amplitude(time, value, frequency, start, stop):
    """Amplitude of the tone at frequency in value over [start, stop], through a Hann window.

    A sine of amplitude A centred on a bin of the window reads exactly A.
    """
    cut_time, cut_value = _segments(time, value, start, stop)
    span = stop - start
    omega, shift = 2 * np.pi * frequency, 2 * np.pi / span
    total = 0.5 * _transform(cut_time, cut_value, omega)
    total -= 0.25 * _transform(cut_time, cut_value, omega - shift)
    total -= 0.25 * _transform(cut_time, cut_value, omega + shift)
    return float(np.abs(total) * 4 / span)


def reference_spur(time, clock, reference, divide, cycles, level, hysteresis=0.1):
    """Reference spurs of a clock locked at divide times the reference, in dBc.

    The window is the last `cycles` reference periods, so both spurs and the carrier sit
    on bins of the window. Returns the larger spur and each sideband.
    """
    start, stop = last_cycles(reference, cycles)
    reference_frequency = cycles / (stop - start)
    carrier_frequency = divide * reference_frequency

    # the clock must run at divide times the reference over the window
    edges = rising_edges(time, clock, level, hysteresis)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasureError("fewer than two clock edges in the spur window")
    ratio = 1 / mean_period(inside) / reference_frequency
    if abs(ratio / divide - 1) > 1e-3:
        raise MeasureError(f"clock runs at {ratio:.4f} times the reference, not {divide}")

    carrier = windowed_amplitude(time, clock, carrier_frequency, start, stop)
    lower = windowed_amplitude(time, clock, carrier_frequency - reference_frequency, start, stop)
    upper = windowed_amplitude(time, clock, carrier_frequency + reference_frequency, start, stop)
    floor = 1e-15 * carrier
    lower_dbc = 20 * np.log10(max(lower, floor) / carrier)
    upper_dbc = 20 * np.log10(max(upper, floor) / carrier)
    return {
        "spur_dbc": float(max(lower_dbc, upper_dbc)),
        "lower_dbc": float(lower_dbc),
        "upper_dbc": float(upper_dbc),
        "carrier": carrier,
        "start": start,
        "stop": stop,
    }


def window_average(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    cut_time, cut_value = _segments(time, value, start, stop)
    return float(np.sum(np.diff(cut_time) * (cut_value[1:] + cut_value[:-1])) / 2 / (stop - start))


# second-order fit of a phase-step record

def step_error(time, natural, damping):
    """Phase error of a second-order type-II loop after a unit phase step (1 at t = 0)."""
    time = np.asarray(time, dtype=float)
    if damping <= 1:
        ringing = natural * np.sqrt(1 - damping**2)
        # sin(w t) / w, continuous through critical damping
        sine_over = time * np.sinc(ringing * time / np.pi)
        return np.exp(-damping * natural * time) * (np.cos(ringing * time) - damping * natural * sine_over)

    # overdamped: two real poles, kept apart to avoid cosh overflow
    spread = natural * np.sqrt(damping**2 - 1)
    slow = np.exp(-natural / (damping + np.sqrt(damping**2 - 1)) * time)
    fast = np.exp(-(damping * natural + spread) * time)
    return (slow + fast) / 2 - damping * natural * (slow - fast) / (2 * spread)


def frequency_step_error(time, natural, damping):
    """Phase error of a second-order type-II loop after a unit frequency step (slope 1 at t = 0)."""
    time = np.asarray(time, dtype=float)
    if damping <= 1:
        ringing = natural * np.sqrt(1 - damping**2)
        return np.exp(-damping * natural * time) * time * np.sinc(ringing * time / np.pi)

    # overdamped: the difference of the two poles' terms taken with expm1, continuous into critical damping
    spread = natural * np.sqrt(damping**2 - 1)
    slow = np.exp(-natural / (damping + np.sqrt(damping**2 - 1)) * time)
    return -slow * np.expm1(-2 * spread * time) / (2 * spread)


def start_slope(frequency, divide, period):
    """Slope of fb minus ref, in seconds per second, that a ring at `frequency` gives before the loop acts."""
    return divide / (frequency * period) - 1


def closed_loop_bandwidth(natural, damping):
    """-3 dB frequency in Hz of (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2)."""
    spread = 1 + 2 * damping**2
    return natural * np.sqrt(spread + np.sqrt(spread**2 + 1)) / (2 * np.pi)


# The fitted natural frequency is held below an eighth of the sample rate (6.25 MHz at the 50 MHz
# reference), because near half the sample rate a lightly damped ringing aliases into a slow one that can
# fit a drifting record better than the real response. A loop of at most 5 MHz bandwidth has its natural
# frequency under 3 MHz at any damping above 0.5, so the bound leaves it a factor of two.
NATURAL_SHARE = 1 / 8


def fit_step_record(time, errors, frequency_step=0.0):
    """Second-order fit of a phase-error record after a phase step, sampled at equal intervals.

    Fits natural frequency, damping, step size and a static offset, and returns them
    with the closed-loop -3 dB bandwidth in Hz and the rms residual in seconds. The record's
    frequency step at its first edge is given, not fitted, as the slope that it gives the
    error (start_slope). The natural frequency is held below NATURAL_SHARE of the sample rate.
    A fit that ends at that limit, or whose bandwidth lies above half the sample rate, raises
    MeasureError.
    """
    from scipy.optimize import least_squares

    time = np.asarray(time, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if time.shape != errors.shape or time.size < 8:
        raise MeasureError("a step fit needs equal time and error arrays of eight points or more")
    if not np.all(np.isfinite(errors)) or np.any(np.diff(time) <= 0):
        raise MeasureError("a step record needs finite errors at increasing times")
    time = time - time[0]
    scale = np.max(np.abs(errors))
    if scale == 0:
        raise MeasureError("the record holds no step")
    rate = (time.size - 1) / time[-1]
    limit = 2 * np.pi * NATURAL_SHARE * rate

    # The frequency step is held because a fitted one trades against the first edges, where the pump's
    # pulses and the pole of C_ripple shape the record as no second-order loop does, and against any
    # drift at the record's end.
    def residual(unknowns):
        natural, damping = np.exp(unknowns[0]), np.exp(unknowns[1])
        drift = frequency_step / scale * frequency_step_error(time, natural, damping)
        return (unknowns[3] + unknowns[2] * step_error(time, natural, damping) + drift) - errors / scale

    # start from a grid below the limit, since a ringing and an overdamped fit are separate minima
    bounds = ([-np.inf] * 4, [np.log(limit)] + [np.inf] * 3)
    best = None
    for share in (1 / 64, 1 / 32, 1 / 16, 1 / 8, 1 / 4, 1 / 2):
        for damping in (0.4, 0.7, 1.0, 1.5, 2.5):
            guess = [np.log(share * limit), np.log(damping), errors[0] / scale, errors[-1] / scale]
            result = least_squares(residual, guess, bounds=bounds, method="trf", max_nfev=2000)
            if best is None or result.cost < best.cost:
                best = result
    natural, damping = float(np.exp(best.x[0])), float(np.exp(best.x[1]))
    if natural > 0.99 * limit:
        raise MeasureError(f"the step fit ends at its natural frequency limit of {limit / (2 * np.pi) / 1e6:.2f} MHz "
                           f"(damping {damping:.3g}), which no loop sampled at this rate can show")

    # refuse a fast real pole beyond half the sample rate, which heavy damping allows under the limit
    bandwidth = float(closed_loop_bandwidth(natural, damping))
    if bandwidth > rate / 2:
        raise MeasureError(f"the step fit gives a bandwidth of {bandwidth / 1e6:.4g} MHz (damping {damping:.3g}), "
                           f"above half the sample rate")
    return {
        "natural": natural,
        "damping": damping,
        "step": float(best.x[2] * scale),
        "frequency_step": float(frequency_step),
        "offset": float(best.x[3] * scale),
        "bandwidth_hz": bandwidth,
        "rms_s": float(np.sqrt(np.mean(best.fun**2)) * scale),
    }


def model_agreement(period, transistors, model, frequency_steps=(0.0, 0.0)):
    """Agreement of two phase-step records taken at the same reference edges.

    frequency_steps holds each record's start slope (start_slope), transistors first, for its step fit.
    Returns the bandwidth difference in percent of the transistors', the largest
    difference at any edge in percent of the initial step, and the larger of the two.
    """
    transistors = np.asarray(transistors, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistors.shape != model.shape:
        raise MeasureError(f"records of {transistors.size} and {model.size} edges cannot be compared")
    step = abs(transistors[0])
    if step == 0:
        raise MeasureError("the transistor record starts with no phase error")
    time = period * np.arange(transistors.size)
    fit_transistors = fit_step_record(time, transistors, frequency_steps[0])
    fit_model = fit_step_record(time, model, frequency_steps[1])
    bandwidth_pct = abs(fit_model["bandwidth_hz"] - fit_transistors["bandwidth_hz"]) / fit_transistors["bandwidth_hz"] * 100
    edge_pct = float(np.max(np.abs(model - transistors)) / step * 100)
    return {
        "bandwidth_transistors_hz": fit_transistors["bandwidth_hz"],
        "bandwidth_model_hz": fit_model["bandwidth_hz"],
        "damping_transistors": fit_transistors["damping"],
        "damping_model": fit_model["damping"],
        "bandwidth_pct": float(bandwidth_pct),
        "edge_pct": edge_pct,
        "model_error_pct": float(max(bandwidth_pct, edge_pct)),
    }


# count and correction of a short run in lock

def cycle_counts(output, reference, cycles=10):
    """Output edges in each of the last `cycles` reference periods.

    Each window is moved by at most half an output period so that its ends fall midway between
    output edges, because an output edge that sits on a reference edge would otherwise be counted
    in either period by a few fs of phase.
    """
    start, stop = last_cycles(reference, cycles)
    reference = np.asarray(reference, dtype=float)[-cycles - 1:]
    output = np.asarray(output, dtype=float)
    inside = output[(output >= start) & (output <= stop)]
    if inside.size < 2:
        raise MeasureError("fewer than two output edges in the counting window")
    period = mean_period(inside)

    # shift every boundary to half an output period from the output edge nearest the first one
    offset = output[np.argmin(np.abs(output - start))] - start
    shift = offset - period / 2 if offset >= 0 else offset + period / 2
    if output[0] > start + shift + period or output[-1] < stop + shift - period:
        raise MeasureError("the output edges stop short of the counting window")
    bounds = reference + shift
    return np.array([np.count_nonzero((output >= low) & (output < high)) for low, high in zip(bounds, bounds[1:])])


def count_error(counts, divide):
    """Sum over the periods of the distance of each count from divide."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasureError("no periods counted")
    return int(np.sum(np.abs(counts - divide)))


def correction_sign(runs):
    """Sign of the loop's correction from two runs started at different phase errors.

    runs holds two (initial error, mean V_C) pairs, the error as fb minus ref. A run whose fb starts
    later must end with the higher mean V_C, because a late fb asks for a faster ring. Returns 1 for
    that and -1 for the wrong sign.
    """
    if len(runs) != 2:
        raise MeasureError(f"a correction sign needs two runs, got {len(runs)}")
    (first_error, first_level), (second_error, second_level) = runs
    values = np.array([first_error, first_level, second_error, second_level], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a run gave a phase error or V_C that is not finite")
    if first_error == second_error:
        raise MeasureError("both runs started with the same phase error")
    if first_level == second_level:
        raise MeasureError("both runs ended at the same V_C, so the correction is undecided")
    return 1 if (second_level - first_level) * (second_error - first_error) > 0 else -1
