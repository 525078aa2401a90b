"""Small PNG plots for the datasheet"""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

from hq.spice import ring_netlist  # noqa: E402


def lock_transient(figures, corner, run, path, model=None, label=None):
    """V_C and the phase error at each reference edge through a loop run, with the model's beside it."""
    waves = figures["waves"]
    reference, record = figures["reference"], figures["record"]

    ring = "extracted ring" if "extracted" in ring_netlist(corner)[1] else "schematic ring"
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(waves["time"] * 1e6, waves["v(xcore.vc)"], linewidth=0.8)
    top.set_ylabel("V_C (V)")
    top.set_title(
        f"Closed loop on transistors ({ring}), {corner.name}, N = {run.divide}, band {run.preset.band}\n"
        f"run: {label or f'benches/loop.py --corner {corner.name}'}",
        fontsize=9,
    )
    bottom.plot(reference * 1e6, record * 1e12, marker=".", linewidth=0.8, label="transistors")
    if model is not None:
        bottom.plot(reference * 1e6, model * 1e12, linewidth=0.8, label="model")
        bottom.legend(fontsize=8)
    bottom.axhline(0, color="grey", linewidth=0.5)
    _phase_axes(figure, top, bottom, path)


def supply_step(waves, reference, record, figures, step, band, path, title):
    """Supply, V_C and the phase error through a supply step, with the recovery band around the final level."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    time = waves["time"] * 1e6
    top.plot(time, waves["v(vdd_core)"], color="tab:red", linewidth=0.8)
    top.set_ylabel("vdd (V)", color="tab:red")
    right = top.twinx()
    right.plot(time, waves["v(xcore.vc)"], linewidth=0.8)
    right.set_ylabel("V_C (V)", color="tab:blue")
    top.set_title(title, fontsize=8)

    # phase error at each reference edge, the level before the step, the band and the step's marks
    bottom.plot(reference * 1e6, record * 1e12, marker=".", linewidth=0.8)
    bottom.axhline(figures["level"] * 1e12, color="grey", linewidth=0.6, linestyle=":")
    final = figures["final"] * 1e12
    bottom.axhspan(final - band * 1e12, final + band * 1e12, color="tab:green", alpha=0.2)
    marks = [step] if figures["recovery"] is None else [step, step + figures["recovery"]]
    for mark in marks:
        bottom.axvline(mark * 1e6, color="grey", linewidth=0.6, linestyle="--")
    _phase_axes(figure, top, bottom, path)


def _phase_axes(figure, top, bottom, path):
    """Label the phase-error axis and the time axis, grid both panels and write the PNG."""
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
