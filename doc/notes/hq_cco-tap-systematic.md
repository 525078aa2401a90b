# hq_cco: systematic tap spacing of the drawn ring

The first drawn ring put its quadrature clocks 0.43 to 0.47 degree off 90 without mismatch at the three corners, against about 0.02 degree on its schematic, and that offset added to every mismatch sample. The cause is the coupling between neighbouring tracks of its tap bus. The taps were side by side in the order p1, n1, p2, n2, p3, n3, p4, n4, so that every n tap but n4 lay next to the p tap of the following stage, 135 degrees away, and nothing lay on the mirrored side. The redrawn ring puts a vss shield on both sides of every tap, and its error is 0.014 to 0.022 degree at the three corners on the extracted layout.

## How the figures were made

Every figure below comes from the bench `benches/tap_trace.py`, or from the steps that it runs one after another: the tap-load reader `layout/tap_loads.py` and the quadrature bench `benches/quadrature.py`. The bench writes each changed netlist, runs the quadrature bench on it at a held band and V_C, with HQ_EXTRACTED pointing at that netlist, and reads the ring's own tap spacings from the bench's waveform. It prints one table row a netlist:

    python3 benches/tap_trace.py --corner tt --band 6 --vc 0.6262 --netlist NETLIST --tree TREE --variant extracted --variant ground_135

The variants are the netlist as extracted, every coupling between taps moved to vss (`ground_all`), only the couplings 135 or 180 degrees apart moved (`ground_135`, `ground_180`), and the two splits of the first ring's 135 degree couplings (`end_loads`, `ground_135_switched`), each listed below with its tap_loads.py options. `--tree` names the project tree whose quadrature bench and cells are run, the bench's own tree by default.

The first ring is that of commit 16f1de7. To make its figures again, check that commit out beside the project, extract its ring there and point the bench at both:

    git worktree add ../ring1 16f1de7
    (cd ../ring1 && make extract)
    python3 benches/tap_trace.py --corner tt --band 6 --vc 0.6262 --netlist ../ring1/build/extracted/hq_cco.spice --tree ../ring1

The trace was first run by hand with those steps on 2026-12-22 between 23:05 and 23:36 UTC. The bench then made the tt rows "as extracted" and "--ground 135" again on 2026-12-23 in that way, on commit 16f1de7's tree, and gave every spacing and error of the table below to the last digit, with the ring at 602.65 MHz.

The tap loads come from the reader applied to each extracted netlist:

    python3 layout/tap_loads.py NETLIST

It sums the netlist's Cw elements by tap and by the phase distance d to the other tap (tap k of stage s at 45 s degrees, the n taps 180 degrees from their p taps). The switched load counts a coupling as the coupling times 1 - cos(d), the charge that the tap must really move, and a supply as the whole coupling. The quadrature load counts it as the coupling times sin(d). That part of a neighbour's current is 90 degrees off the tap's own swing, so it moves the tap's edges instead of only slowing them. A neighbour that lags the tap gives a positive quadrature load.

The changed netlists are written by the same reader, for example

    python3 layout/tap_loads.py build/extracted/hq_cco.spice --ground 135 --output build/trace/ground135

which moves every coupling between taps 135 degrees apart to vss on both of its taps. `--load TAP=FF` adds a capacitor from a tap to vss. The runs hold the band and V_C of the first ring's sign-off runs (band 6 at 0.6262 V at tt, band 7 at 0.6927 V at ss_hot, band 4 at 0.6266 V at ff_cold). Because the band and V_C are held, a changed netlist runs at another frequency (583 to 631 MHz in the table below), and its spacings were not tuned back to 600 MHz. The spacings of the ring's own taps (the crossings of p1 - n1, p3 - n3, n1 - p1 and n3 - p3, which drive the converters of 0, 90, 180 and 270 degrees) come from the bench's waveform with

    python3 layout/tap_loads.py --waveform RUN/dts/dts.txt --vdd 1.2

## Loads of the first ring

| Tap | Wiring (fF) | To supplies (fF) | To taps 135 degrees away (fF) | To taps 180 degrees away (fF) | Switched load (fF) | Quadrature load (fF) |
|---|---|---|---|---|---|---|
| p1 | 15.08 | 8.42 | 0.58 | 4.15 | 18.52 | +0.12 |
| p2 | 15.08 | 5.42 | 3.56 | 4.16 | 20.62 | +2.23 |
| p3 | 15.10 | 5.37 | 3.57 | 4.17 | 20.64 | +2.24 |
| p4 | 15.09 | 5.39 | 3.57 | 4.15 | 20.62 | +1.99 |
| n1 | 15.08 | 5.43 | 3.54 | 4.15 | 20.60 | -2.21 |
| n2 | 15.09 | 5.37 | 3.57 | 4.16 | 20.63 | -2.23 |
| n3 | 15.11 | 5.57 | 3.42 | 4.17 | 20.57 | -2.13 |
| n4 | 15.06 | 8.60 | 0.41 | 4.15 | 18.39 | -0.01 |

The total wiring is the same on every tap within 0.05 fF, and so are the couplings 45 degrees away (1.57 to 1.63 fF, from the Metal3 columns of each stage next to each other) and 90 degrees away (0.34 to 0.37 fF), the drain area (4.65 um²), drain perimeter (28.72 um) and gate area (4.10 um²). Only the couplings of about 3.3 fF between neighbouring tracks 135 degrees apart differ. The inner taps carry 2.2 fF more switched load than the end taps p1 and n4. Their quadrature loads are +2.2 fF on p2, p3 and p4, whose neighbour n1, n2 or n3 lags them by 135 degrees, and -2.2 fF on n1, n2 and n3, whose neighbour p2, p3 or p4 leads them by 135 degrees. That moves the p taps' edges against the n taps' edges, which changes the high time of each differential pair and with it the spacing from the 0 to the 180 degree clock.

## Trace on the first ring

Quadrature bench at tt, band 6, V_C = 0.6262 V, no mismatch:

| Netlist | Ring (MHz) | Spacings at the pins (deg) | quadrature_error_deg | Ring taps' spacings (deg) | Ring taps' error (deg) |
|---|---|---|---|---|---|
| as extracted | 602.66 | 89.884, 90.429, 89.806, 89.881 | 0.4290 | 89.876, 90.360, 89.865, 89.899 | 0.3598 |
| every coupling between taps moved to vss (`--ground 45 --ground 90 --ground 135 --ground 180`) | 626.89 | 90.021, 89.993, 90.017, 89.969 | 0.0314 | 89.995, 90.017, 90.012, 89.977 | 0.0234 |
| couplings 135 degrees apart moved to vss (`--ground 135`) | 594.93 | 90.024, 89.988, 90.026, 89.961 | 0.0395 | 89.999, 90.011, 90.019, 89.972 | 0.0280 |
| couplings 180 degrees apart moved to vss (`--ground 180`) | 630.62 | 89.866, 90.453, 89.796, 89.885 | 0.4535 | 89.862, 90.372, 89.851, 89.915 | 0.3718 |
| end taps loaded to the inner taps' switched load (`end_loads`: `--load p1=2.2 --load n4=2.2`) | 599.14 | 89.673, 90.967, 89.336, 90.024 | 0.9671 | 89.749, 90.873, 89.435, 89.943 | 0.8730 |
| couplings 135 degrees apart moved to vss with their switched share added (`ground_135_switched`: `--ground 135 --load p1=0.41 --load p2=2.52 --load p3=2.52 --load p4=2.52 --load n1=2.50 --load n2=2.52 --load n3=2.42 --load n4=0.29`) | 583.12 | 90.242, 89.468, 90.485, 89.805 | 0.5319 | 90.145, 89.509, 90.447, 89.899 | 0.4912 |
| schematic (`python3 benches/quadrature.py --corner tt --band 6 --vc 0.6262`) | 618.97 | 90.018, 89.982, 90.009, 89.991 | 0.0185 | 90.000, 90.000, 90.006, 89.994 | 0.0063 |

The first run gives the sign-off figure again to the last digit. The ring's own taps already carry 0.36 degree of the 0.43, so the converters and gates add little to it.

Moving only the eight couplings 135 degrees apart to vss removes the error (0.0395 degree), and moving only the four couplings 180 degrees apart leaves it (0.4535 degree). Every other coupling between taps, from the Metal3 columns that cross the bus, the columns' own neighbours and the drain bars, together moves the error by about 0.01 degree more (0.0314 against 0.0395).

The last two changed netlists split the 135 degree couplings into their two parts. With the end taps loaded to the inner taps' switched load, and the quadrature loads kept, the error grows to 0.97 degree. With the quadrature loads removed, and the end taps left 2.2 fF lighter, it is 0.53 degree with the opposite sign on every spacing. In the drawn ring the two parts partly cancel. So the lighter end taps are one part of the cause, and loading them to match would have doubled the error. Every tap needs the same neighbours on both sides.

The stage crossing at stage 1 is in the schematic too, which gives 0.0185 degree.

The same two netlists at the other corners:

| Corner, band, V_C | Netlist | Ring (MHz) | Spacings at the pins (deg) | quadrature_error_deg | Ring taps' error (deg) |
|---|---|---|---|---|---|
| ss_hot, 7, 0.6927 V | as extracted | 601.71 | 89.804, 90.465, 89.849, 89.882 | 0.4652 | 0.3576 |
| | `--ground 135` | 593.78 | 90.011, 89.992, 90.032, 89.966 | 0.0345 | 0.0208 |
| ff_cold, 4, 0.6266 V | as extracted | 601.68 | 89.931, 90.435, 89.799, 89.836 | 0.4346 | 0.3597 |
| | `--ground 135` | 594.17 | 90.032, 89.984, 90.026, 89.958 | 0.0419 | 0.0293 |

## Fix

The tap bus of the redrawn ring (see "hq_cco: drawn layout") holds 17 tracks, with a vss shield below and above every tap, and a vss column on Metal3 between every two stages and outside both end stages. Every tap thus has a shield on both sides, and the outer Metal3 columns of every stage, including those of stage 1 and stage 4, have a vss column 1.5 um outside them. This is the first drawing of the new bus that was extracted and measured. No other drawing was needed.

The loads of the redrawn ring (`python3 layout/tap_loads.py build/extracted/hq_cco.spice`, netlist from `make extract`) are 22.47 to 22.57 fF switched and -0.03 to +0.05 fF quadrature on the eight taps, against 18.39 to 20.64 fF and -2.23 to +2.24 fF on the first ring. The full table is in "hq_cco: drawn layout".

The quadrature bench on the redrawn ring, with its own band search (`HQ_EXTRACTED=build/extracted python3 benches/quadrature.py --corner CORNER --folder build/runs/quad_CORNER`), and on its schematic, without HQ_EXTRACTED, on the layout and cells of commit e29ce0b on 2026-12-22 (before the converters took their present sizes):

| Corner | Ring | Band, V_C | Ring (MHz) | Spacings at the pins (deg) | quadrature_error_deg | Ring taps' error (deg) |
|---|---|---|---|---|---|---|
| tt | extracted | 5, 0.5928 V | 602.08 | 89.998, 90.013, 90.008, 89.982 | 0.0185 | 0.0201 |
| tt | schematic | 6, 0.6314 V | 601.70 | 90.008, 89.990, 90.016, 89.985 | 0.0163 | 0.0074 |
| ss_hot | extracted | 7, 0.5834 V | 602.08 | 89.991, 90.019, 90.013, 89.978 | 0.0217 | 0.0188 |
| ss_hot | schematic | 7, 0.6864 V | 598.32 | 90.004, 89.995, 90.021, 89.979 | 0.0212 | 0.0021 |
| ff_cold | extracted | 2, 0.6415 V | 602.23 | 89.997, 90.014, 90.002, 89.987 | 0.0143 | 0.0204 |
| ff_cold | schematic | 4, 0.6398 V | 601.44 | 90.007, 89.989, 90.011, 89.993 | 0.0111 | 0.0067 |

Every extracted figure lies under the 0.15 degree aimed for, within 0.004 degree of the schematic at the pins. As a check that nothing in the tap wiring is left, every coupling between taps of the redrawn ring was moved to vss (`ground_all`) and the bench run at tt, band 5, V_C = 0.5928 V: 0.0181 degree (610.32 MHz), against 0.0185 degree as extracted.

The same runs give these other figures, on the doubled converters of both rings:

| Corner | Ring | phase_power_uw | tail_margin_mv | duty_error_pct |
|---|---|---|---|---|
| tt | extracted | 3021 | -108 | 1.3992 |
| tt | schematic | 3177 | -117 | 1.1504 |
| ss_hot | extracted | 2602 | -177 | 1.0636 |
| ss_hot | schematic | 2718 | -184 | 1.4787 |
| ff_cold | extracted | 3638 | 9 | 2.6576 |
| ff_cold | schematic | 3802 | -4 | 2.5810 |

The duty error at ff_cold exceeds the 2 % of the duty stretch row without mismatch on the schematic as well as on the drawn ring, so it is not set by the ring's layout.

## On the present cells

The trace on the present ring and converters (commit 053d4a5, the layout and cells of run CI-103ded4), extracted, at the band and V_C that the quadrature bench picks at tt, made on 2026-12-23 with

    python3 benches/tap_trace.py --corner tt --band 5 --vc 0.5995

| Netlist | Ring (MHz) | Spacings at the pins (deg) | quadrature_error_deg | Ring taps' spacings (deg) | Ring taps' error (deg) |
|---|---|---|---|---|---|
| as extracted (`extracted`) | 598.98 | 90.000, 90.009, 89.998, 89.993 | 0.0090 | 89.987, 90.023, 90.001, 89.990 | 0.0227 |
| every coupling between taps moved to vss (`ground_all`) | 606.74 | 90.001, 90.011, 89.992, 89.996 | 0.0112 | 89.990, 90.021, 90.000, 89.990 | 0.0205 |
| couplings 135 degrees apart moved to vss (`ground_135`) | 598.34 | 90.002, 90.006, 89.999, 89.993 | 0.0069 | 89.990, 90.019, 90.001, 89.990 | 0.0192 |
| couplings 180 degrees apart moved to vss (`ground_180`) | 604.16 | 90.001, 90.010, 89.998, 89.991 | 0.0097 | 89.987, 90.022, 90.001, 89.990 | 0.0225 |

No coupling between taps moves the error by more than 0.003 degree at the pins, so nothing of the first ring's cause is left in the tap bus. The sign-off bench, with its own tuning to 600 MHz, gives 0.0103 degree at tt in run CI-103ded4.
