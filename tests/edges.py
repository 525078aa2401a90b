"""Edge trains of the measurement tests"""

from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"
REFERENCE = 20e-9
VDD = 1.2


def edge_train(period, delay, count):
    """count edges period apart, the first at delay."""
    return delay + period * np.arange(count)


def reference_edges(count=40, delay=3e-9):
    return edge_train(REFERENCE, delay, count)
