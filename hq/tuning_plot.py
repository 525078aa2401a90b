#!/usr/bin/env python3
"""Tuning curves of the ring, extracted against schematic"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hq import measure, tuning  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]


def by_band(rows):
    bands = {}
    for band, vc, frequency in sorted(rows):
        bands.setdefault(band, []).append((vc, frequency))
    return bands


def plot_curves(extracted, schematic, path, title):
    """One panel a corner: every band's frequency against V_C, extracted solid and schematic dashed."""
    figure, axes = plt.subplots(1, len(extracted), figsize=(3.0 * len(extracted), 3.3), sharey=True)
    axes = [axes] if len(extracted) == 1 else list(axes)
    colours = plt.get_cmap("viridis")
    for axis, (corner, record) in zip(axes, extracted.items()):
        for band, points in by_band(record["rows"]).items():
            colour = colours(band / 7)
            axis.plot(*zip(*points), color=colour, linewidth=1.0, marker=".", label=f"band {band}")
            if corner in schematic:
                reference = by_band(schematic[corner]["rows"]).get(band)
                if reference:
                    axis.plot(*zip(*reference), color=colour, linewidth=0.7, linestyle="--")
        for limit in (400e6, 600e6):
            axis.axhline(limit, color="grey", linewidth=0.5)
        axis.set_title(f"{corner} ({record['vdd']} V, {record.get('temp', '?')} C)", fontsize=9)
        axis.set_xlabel("V_C (V)")
        axis.grid(True, linewidth=0.3)
        axis.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value / 1e6:.0f}"))
    axes[0].set_ylabel("ring frequency (MHz)")
    axes[-1].legend(fontsize=6, loc="upper left")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)


def ratio_table(extracted, schematic):
    """Markdown rows of each band at both window ends: schematic, extracted and their ratio."""
    lines = [
        "| Corner | Band | Schematic, low end (MHz) | Extracted, low end (MHz) | Ratio | Schematic, top end (MHz) | Extracted, top end (MHz) | Ratio |",
        "|---|---|---|---|---|---|---|---|",
    ]
    summary = []
    for corner, record in extracted.items():
        if corner not in schematic:
            raise measure.MeasureError(f"no schematic run at {corner} to compare with")
        ratios = tuning.frequency_ratios(schematic[corner]["rows"], record["rows"])
        found = by_band(record["rows"])
        reference = by_band(schematic[corner]["rows"])
        for band in sorted(found):
            low_found, high_found = found[band][0][1], found[band][-1][1]
            low_reference, high_reference = reference[band][0][1], reference[band][-1][1]
            lines.append(f"| {corner} | {band} | {low_reference / 1e6:.1f} | {low_found / 1e6:.1f} | {low_found / low_reference:.3f} "
                         f"| {high_reference / 1e6:.1f} | {high_found / 1e6:.1f} | {high_found / high_reference:.3f} |")
        values = [ratio for _, _, ratio in ratios]
        summary.append(f"{corner}: ratio {min(values):.3f} to {max(values):.3f} over {len(values)} points")
    return lines, summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", nargs="+", required=True, metavar="CURVES", help="curves.json of the extracted ring, one a corner")
    parser.add_argument("--schematic", nargs="*", default=[], metavar="CURVES", help="curves.json of the schematic, one a corner")
    parser.add_argument("--output", default="doc/plots/tuning.png", help="PNG to write")
    parser.add_argument("--title", help="plot title (default names the bench and the dates of its runs)")
    arguments = parser.parse_args()

    # read both sets, one record a corner
    def records(paths):
        found = {}
        for path in paths:
            record = tuning.load_curves(path)
            if record["corner"] in found:
                raise measure.MeasureError(f"two runs at {record['corner']}")
            found[record["corner"]] = record
            print(f"{record['corner']}: {len(record['rows'])} points from {record['ring']} ({path})")
        return {corner: found[corner] for corner in CORNERS + sorted(set(found) - set(CORNERS)) if corner in found}

    extracted, schematic = records(arguments.extracted), records(arguments.schematic)

    # compare, then plot
    if schematic:
        lines, summary = ratio_table(extracted, schematic)
        print("\n".join(lines))
        print("\n".join(summary))
    dates = sorted({str(record.get("date", "undated")) for record in [*extracted.values(), *schematic.values()]})
    title = arguments.title or f"Ring frequency, extracted layout (solid) and schematic (dashed), benches/tuning.py runs of {', '.join(dates)}"
    plot_curves(extracted, schematic, arguments.output, title)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, ValueError) as error:
        print(f"tuning plot failed: {error}", file=sys.stderr)
        sys.exit(1)
