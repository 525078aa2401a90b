# hadal-quad

hadal-quad is a quadrature clock generator for the PHY of a wide stacked-memory interface, in IHP SG13G2 1.2 V CMOS. It multiplies a 50 MHz reference by an integer N from 8 to 12 and delivers four matched phases (0, 90, 180 and 270 degrees) at 400 to 600 MHz.

The loop is a current-controlled PLL built around a self-biased V-I converter. The converter turns the loop-filter voltage V_C into I_X = V_C / R_b, with R_b set by a 3-bit band code, and mirrors of I_X set both the charge-pump current (I_CP = 3/8 I_X) and the ring current. The crossover is then eta (I_CP / I_X)(R_LP / R_b) F_REF, so the bandwidth follows the reference whatever N is. R_LP is built from the same rppd segments as R_b and switched with the same band code.

```
                  +------------------- pbias (mirrors of I_X) --------------------+
                  |                                                                |
                  v                                                                |
ref --> hq_pfd --up/dn--> hq_cp --I_CP--> V_C --> hq_vi (R_b, R_LP) --pbias--> hq_cco (4 stages)
          ^                                |                                       | p1/n1 .. p4/n4
          |                              hq_lf                                     v
          |                    (C_main, C_ripple, force)                hq_phase_gen (8 hq_dts, 4 hq_gate)
          |                                                                 |              |
          +-------------------- fb --- hq_divider <-------- divclk ---------+              +--> clk0, clk90,
                              (hq_prescaler, hq_counter)                                        clk180, clk270
```

## Results

Every figure below names the run that made it and whether it comes from the schematic, the model or an extracted layout. Rows not yet met, and parts not yet built, are listed in `signoff/pending`.

Closed loop on transistors, N = 10, reference 2 ns late at the start, figures over the last ten reference cycles of a 1.5 us run. Source: schematic (every leaf cell on kit transistors and passives, estimated wire loads, no layout extracted). Run: `python3 benches/loop.py --corner CORNER` on 2026-12-20, the sign-off bench `loop` run by hand on the cells of this release; `signoff run signoff/hadal_quad.toml` makes the same figures again in CI and writes them to `build/signoff/hadal_quad/report.json`.

| Figure | Limit | tt (1.2 V, 27 C) | ss_hot (1.14 V, 125 C) | ff_cold (1.26 V, -40 C) |
|---|---|---|---|---|
| Settled phase error, largest of the last ten cycles (rows lock_typical, lock_corners) | 100 ps at most | 10.2 ps | 22.0 ps | 30.3 ps |
| Output over reference frequency (rows ratio_typical, ratio_corners) | 9.99 to 10.01 | 10.00040 | 10.00031 | 10.00023 |
| Band and V_C chosen for 500 MHz by the bench's tuning runs | | band 3, 0.6025 V | band 6, 0.5601 V | band 0, 0.6224 V |
| CPU time of the 1.5 us loop run | | 1138 s | 881 s | 1315 s |

![Lock transient at tt](doc/plots/lock_transient.png)

The plot is the tt run of the table (schematic). Tuning range and band overlap, loop bandwidth, cold start, jitter, spur, model agreement, power, quadrature, the output gate, the control logic and its flow are not measured yet: each is a row of `signoff/pending`, so this release is SIGNOFF OPEN, not signed off.

## Set-up

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default), Python 3.11 and the sign-off command `signoff`. The sign-off judges every row of the specification at the typical, slow-hot and fast-cold corners. Only its last line `SIGNOFF PASS` means the design is signed off; `SIGNOFF OPEN` means that what failed is on the pending list.

Two commands cover the normal work. Each makes its own Python environment under `build/` first.

| Command | What it does |
|---|---|
| `make loop` | Runs the closed loop on transistors at typical with N = 10, prints its figures and writes `doc/plots/lock_transient.png` (about 20 to 25 minutes) |
| `make test` | Runs the measurement tests |

`make signoff` runs `signoff run` on each configuration in `signoff/`, and `make pilot` times 100 ns of the whole deck. `make lock` copies the locked limits from `../shared/lock` and is never run in CI.

## Ports of hq_core

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.2 V +/- 5 % |
| ref | in | 50 MHz CMOS reference |
| band0 to band2 | in | band code, band 7 is the fastest |
| div0 to div2 | in | S = N - 8, from 0 to 4 |
| bias_en | in | converter on; low closes the gates, then stops the ring and discharges V_C |
| vc_force0, vc_force1 | in | 0 releases V_C; 1, 2 and 3 tie the filter to V_mid, 0.35 V or vdd - 0.35 V |
| pump_en | in | low steers both pump currents to the replica node and holds the PFD cleared |
| gate_en | in | enable of the output gates |
| clk0, clk90, clk180, clk270 | out | quadrature clocks, 100 fF load each |
| fb | out | divider output |
| dn | out | the PFD's down pulse |

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit for each block; hq_divider, hq_phase_gen and hq_core only connect leaves |
| `benches/` | `loop.py` (the sign-off bench `loop`), `swap.py` and `behavioural/` (the stepping-stone loop) |
| `hq/` | measurements, deck writing and ngspice runs |
| `tests/` | measurement tests; `tests/cases/` holds their waveform files and the script that writes them |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, control-logic rules, design notes and plots |
