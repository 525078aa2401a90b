"""Loop parameters typed in from the block notes, for work on the logic before a fit exists"""

import numpy as np

from hq.model import Parameters

# hq_cco results note, tt column: I_X (uA) against ring frequency (MHz)
RING_CURRENT = [5, 10, 15, 20, 30, 40, 50, 60, 70]
RING_FREQUENCY = {
    "tt": [123.2, 218.3, 299.4, 371.7, 499.0, 610.3, 710.3, 801.5, 885.5],
    "ss_hot": [124.6, 214.1, 289.1, 355.3, 470.2, 569.1, 656.0, 732.0, 796.6],
    "ff_cold": [127.2, 228.2, 315.0, 392.6, 529.9, 650.7, 759.9, 860.4, 953.7],
}

# hq_vi results note: R_b of bands 0 and 7 (kOhm), offset of vr over V_C (V), floor current (A)
CONVERTER = {
    "tt": (24.94, 13.81, 0.019, 1.3e-6),
    "ss_hot": (27.93, 15.54, 0.021, 0.9e-6),
    "ff_cold": (22.28, 12.31, 0.016, 1.9e-6),
}

# hq_vi and hq_lf results notes: force levels V_mid, low, high (V) and time to V_mid from 0 V (s)
FORCE = {
    "tt": ([0.6002, 0.3505, 0.8504], 477e-9),
    "ss_hot": ([0.5685, 0.3326, 0.8063], 593e-9),
    "ff_cold": ([0.6314, 0.3685, 0.8944], 371e-9),
}

# hq_pfd results note: reset pulse at zero lead (s)
RESET_PULSE = {"tt": 214e-12, "ss_hot": 272e-12, "ff_cold": 167e-12}
VDD = {"tt": 1.2, "ss_hot": 1.14, "ff_cold": 1.26}

C_MAIN = 30 * 663e-15
C_RIPPLE = 663e-15
PUMP_SHARE = 3 / 8
R_LP_BAND3 = 20e3


def development_parameters(corner="tt"):
    """A Parameters set built from the block notes' tables at one corner."""
    r_band0, r_band7, offset, floor = CONVERTER[corner]
    levels, force_time = FORCE[corner]
    vc = [round(0.05 * index, 2) for index in range(int(round(VDD[corner] / 0.05)) + 1)]
    resistance = [r_band7 + (7 - band) * (r_band0 - r_band7) / 7 for band in range(8)]

    frequency, pump = [], []
    for band in range(8):
        current = np.maximum(np.array(vc) + offset, 0.0) / (resistance[band] * 1e3) + floor
        ring = np.interp(current * 1e6, [0.0] + RING_CURRENT, [0.0] + RING_FREQUENCY[corner], right=np.nan)
        slope = (RING_FREQUENCY[corner][-1] - RING_FREQUENCY[corner][-2]) / (RING_CURRENT[-1] - RING_CURRENT[-2])
        beyond = RING_FREQUENCY[corner][-1] + slope * (current * 1e6 - RING_CURRENT[-1])
        ring = np.where(np.isnan(ring), beyond, ring)
        frequency.append([float(value) * 1e6 for value in ring])
        pump.append([float(value) * PUMP_SHARE for value in current])

    # settle to within 5 mV of V_mid from 0 V in the measured time
    tau = force_time / np.log(levels[0] / 0.005)
    return Parameters(
        corner=corner,
        vdd=VDD[corner],
        vc=vc,
        frequency=frequency,
        pump_up=pump,
        pump_down=[list(row) for row in pump],
        r_lp=[R_LP_BAND3 * value / resistance[3] for value in resistance],
        c_main=C_MAIN,
        c_ripple=C_RIPPLE,
        converter_pole=70e6,
        reset_pulse=RESET_PULSE[corner],
        force_levels=levels,
        force_resistance=float(tau / (C_MAIN + C_RIPPLE)),
        stop_delay=55e-9,
        discharge_time=30e-9,
        generated_by="tests/logic/development.py",
    )
