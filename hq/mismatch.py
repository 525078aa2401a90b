#!/usr/bin/env python3
"""Quadrature and duty cycle over the mismatch samples of a sign-off run"""

import argparse
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq.measure import MeasureError  # noqa: E402

SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
NUMBER = r"[-+]?\d+(?:\.\d+)?"
PINS = re.compile(rf"^clock pins: spacings ({NUMBER}(?:, {NUMBER}){{3}}) deg, duty ({NUMBER}(?:, {NUMBER}){{3}}) %$", re.M)
FIGURE = re.compile(rf"^(quadrature_error_deg|duty_error_pct) = ({NUMBER})$", re.M)
SAMPLE = re.compile(r"mismatch sample (\d+),")

SPACINGS = ["clk0 to clk90", "clk90 to clk180", "clk180 to clk270", "clk270 to clk0"]
PINS_NAMES = ["clk0", "clk90", "clk180", "clk270"]

LIMIT_DEG = 3.0
DUTY_BAND = (48.0, 52.0)
# the bench prints spacings to 0.001 degree and its figure to 0.0001
ROUNDING_DEG = 0.002


def read_sample(path):
    """Spacings (deg) and duty cycles (%) of the four clock pins, and the figures the bench printed."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no command.log")
    text = path.read_text(errors="replace")

    # one line of pin figures and one of each printed figure
    pins = PINS.findall(text)
    if len(pins) != 1:
        raise MeasureError(f"{path}: {len(pins)} lines of clock pin figures, need 1")
    spacings = [float(value) for value in pins[0][0].split(", ")]
    duties = [float(value) for value in pins[0][1].split(", ")]
    figures = dict(FIGURE.findall(text))
    for name in ("quadrature_error_deg", "duty_error_pct"):
        if name not in figures:
            raise MeasureError(f"{path}: no {name} line")
    sample = SAMPLE.findall(text)
    if len(sample) != 1:
        raise MeasureError(f"{path}: the bench names no single mismatch sample")

    # the spacings must give the figure the bench printed, or the line was misread
    error = max(abs(value - 90.0) for value in spacings)
    if abs(error - float(figures["quadrature_error_deg"])) > ROUNDING_DEG:
        raise MeasureError(f"{path}: spacings give {error:.4f} deg, the bench printed {figures['quadrature_error_deg']}")
    if abs(sum(spacings) - 360.0) > 4 * ROUNDING_DEG:
        raise MeasureError(f"{path}: spacings add up to {sum(spacings):.3f} deg")
    return {
        "sample": int(sample[0]),
        "spacings": spacings,
        "duties": duties,
        "quadrature_error_deg": float(figures["quadrature_error_deg"]),
        "duty_error_pct": float(figures["duty_error_pct"]),
    }


def read_samples(folder, corner="tt", count=None):
    """Every CORNER_sample_K job of a bench folder, in order of K; count, when given, must be met."""
    folder = Path(folder)
    found = []
    for place in sorted(folder.iterdir()) if folder.is_dir() else []:
        match = SAMPLE_FOLDER.match(place.name)
        if match and match.group(1) == corner:
            record = read_sample(place / "command.log")
            if record["sample"] != int(match.group(2)):
                raise MeasureError(f"{place}: the log names sample {record['sample']}")
            found.append(record)
    if not found:
        raise MeasureError(f"{folder}: no {corner}_sample_K job")
    found.sort(key=lambda record: record["sample"])
    if count is not None and [record["sample"] for record in found] != list(range(1, count + 1)):
        raise MeasureError(f"{folder}: samples {[record['sample'] for record in found]}, need 1 to {count}")
    return found


def statistics_of(records):
    """Mean, sigma and worst of the spacings and duty cycles over every pin of every sample."""
    spacings = [(value, record["sample"]) for record in records for value in record["spacings"]]
    duties = [(value, record["sample"]) for record in records for value in record["duties"]]
    worst_spacing = max(spacings, key=lambda item: abs(item[0] - 90.0))
    worst_duty = max(duties, key=lambda item: abs(item[0] - 50.0))
    return {
        "samples": len(records),
        "spacing_mean": statistics.fmean(value for value, _ in spacings),
        "spacing_sigma": statistics.stdev(value for value, _ in spacings),
        "spacing_worst": worst_spacing[0],
        "spacing_worst_sample": worst_spacing[1],
        "spacing_over": sum(record["quadrature_error_deg"] > LIMIT_DEG for record in records),
        "duty_mean": statistics.fmean(value for value, _ in duties),
        "duty_sigma": statistics.stdev(value for value, _ in duties),
        "duty_worst": worst_duty[0],
        "duty_worst_sample": worst_duty[1],
        "duty_outside": sum(not DUTY_BAND[0] <= value <= DUTY_BAND[1] for value, _ in duties),
    }


def by_position(records, key):
    """Mean, sigma and worst of each of the four positions (spacing or pin) over the samples."""
    rows = []
    for index in range(4):
        values = [(record[key][index], record["sample"]) for record in records]
        centre = 90.0 if key == "spacings" else 50.0
        worst = max(values, key=lambda item: abs(item[0] - centre))
        rows.append({
            "mean": statistics.fmean(value for value, _ in values),
            "sigma": statistics.stdev(value for value, _ in values),
            "worst": worst[0],
            "worst_sample": worst[1],
        })
    return rows


def plot(records, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spacings = [[record["spacings"][index] for record in records] for index in range(4)]
    duties = [[record["duties"][index] for record in records] for index in range(4)]
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:purple"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 2.8))

    # spacings against the 3 degree limit, stacked by spacing
    left.hist(spacings, bins=24, range=(85.0, 95.0), stacked=True, color=colours, label=SPACINGS)
    for edge in (90.0 - LIMIT_DEG, 90.0 + LIMIT_DEG):
        left.axvline(edge, color="tab:red", linewidth=1.0)
    left.set_xlabel("spacing (deg)")
    left.set_ylabel("count")
    left.set_title(f"{4 * len(records)} spacings, limit 90 +/- {LIMIT_DEG:.0f} deg", fontsize=8)
    left.legend(fontsize=6, loc="upper left")

    # duty cycles against the stretch band, stacked by pin
    right.hist(duties, bins=24, range=(46.0, 54.0), stacked=True, color=colours, label=PINS_NAMES)
    right.axvspan(*DUTY_BAND, color="tab:orange", alpha=0.15)
    for edge in DUTY_BAND:
        right.axvline(edge, color="tab:orange", linewidth=1.0)
    right.set_xlabel("duty cycle (%)")
    right.set_ylabel("count")
    right.set_title(f"{4 * len(records)} duty cycles, stretch band 48 to 52 %", fontsize=8)
    right.legend(fontsize=6, loc="upper left")

    for axis in (left, right):
        axis.yaxis.get_major_locator().set_params(integer=True)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the quadrature bench's folder of a sign-off run, such as build/signoff/hadal_quad/spec/quadrature")
    parser.add_argument("--corner", default="tt", help="corner of the samples")
    parser.add_argument("--samples", type=int, default=20, help="samples the run must hold, 1 to this")
    parser.add_argument("--plot", help="PNG of both histograms")
    parser.add_argument("--title", help="plot title (default names the folder)")
    arguments = parser.parse_args()

    # read every sample, then the spread over every pin
    records = read_samples(arguments.folder, arguments.corner, arguments.samples)
    for record in records:
        print(f"sample {record['sample']}: spacings {', '.join(f'{value:.3f}' for value in record['spacings'])} deg, "
              f"duty {', '.join(f'{value:.3f}' for value in record['duties'])} %")
    found = statistics_of(records)
    print(f"spacing over {4 * found['samples']} spacings: mean {found['spacing_mean']:.3f} deg, "
          f"sigma {found['spacing_sigma']:.3f} deg, worst {found['spacing_worst']:.3f} deg (sample "
          f"{found['spacing_worst_sample']}), {found['spacing_over']} samples over {LIMIT_DEG:.0f} deg")
    print(f"duty over {4 * found['samples']} pins: mean {found['duty_mean']:.3f} %, sigma {found['duty_sigma']:.3f} %, "
          f"worst {found['duty_worst']:.3f} % (sample {found['duty_worst_sample']}), "
          f"{found['duty_outside']} outside 48 to 52 %")

    # each spacing and each pin on its own
    for name, key, unit, labels in (("spacing", "spacings", "deg", SPACINGS), ("duty", "duties", "%", PINS_NAMES)):
        for label, row in zip(labels, by_position(records, key)):
            print(f"{name} {label}: mean {row['mean']:.3f} {unit}, sigma {row['sigma']:.3f} {unit}, "
                  f"worst {row['worst']:.3f} {unit} (sample {row['worst_sample']})")

    # plot both
    if arguments.plot:
        plot(records, arguments.plot, arguments.title or f"Mismatch samples of {arguments.folder}")
        print(f"wrote {arguments.plot}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"mismatch figures failed: {error}", file=sys.stderr)
        sys.exit(1)
