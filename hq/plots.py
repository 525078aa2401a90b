"""Small PNG plots for the datasheet"""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def lock_transient(figures, corner, preset, path):
    """V_C and the phase error at each reference edge through a loop run."""
    waves = figures["waves"]
    reference, feedback = figures["reference"], figures["feedback"]
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        errors.append((nearest - edge) * 1e12)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(waves["time"] * 1e6, waves["v(xcore.vc)"], linewidth=0.8)
    top.set_ylabel("V_C (V)")
    top.set_title(
        f"Closed loop on transistors (schematic), {corner.name}, N = 10, band {preset.band}\n"
        "made by benches/loop.py",
        fontsize=9,
    )
    bottom.plot(reference * 1e6, errors, marker=".", linewidth=0.8)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
