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

Every figure below names the run that made it and says whether it comes from the schematic, the model or an extracted layout. No layout is drawn yet, so the schematic figures use every leaf cell on kit transistors and passives with estimated wire loads. `signoff run signoff/hadal_quad.toml` makes every figure again and writes them to `build/signoff/hadal_quad/report.json`. Rows not yet met, and parts not yet built, are listed in `signoff/pending`, so this release is SIGNOFF OPEN and not signed off.

### Tuning

Converter and ring with their real loads, every band at both ends of the V_C window (0.35 V and vdd - 0.35 V). Source: schematic. Runs: `signoff sim signoff/hadal_quad.toml tuning --corner CORNER` on 2026-12-21 (sign-off bench `tuning`).

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Lowest frequency, band 0 at 0.35 V (row range_low) | 400 MHz at most | 277.86 MHz | 251.05 MHz | 313.21 MHz |
| Highest frequency, band 7 at vdd - 0.35 V (row range_high) | 600 MHz at least | 828.32 MHz | 669.84 MHz | 1006.3 MHz |
| Least overlap of adjacent bands across 400 to 600 MHz (row band_overlap) | 10 % at least | 90.8 % | 89.6 % | 91.7 % |
| Ring ceiling, band 7 with V_C at vdd | | 1103.2 MHz | 892.6 MHz | 1353.5 MHz |
| Divide error at the ceiling (project row divide_ceiling) | 0 counts | 0 | 0 | 0 |

### Loop bandwidth and cold start

The phase-domain model (`hq/model.py`), fitted at each corner to the block decks under `benches/blocks/`. The bandwidth is the closed-loop -3 dB frequency of the sampled loop at the band and V_C that the band search picks. The lock time is the worst cold start of hq_ctrl in Icarus with the fitted model closing the loop, at N = 8, 10 and 12. Source: model. Runs: `signoff sim signoff/hadal_quad.toml model --corner tt,ss_hot,ff_cold` on 2026-12-21 (sign-off bench `model`).

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Bandwidth at N = 8, 400 MHz (row bandwidth_n8) | 2.5 to 5 MHz | 3.474 MHz (band 0) | 3.338 MHz (band 2) | 3.632 MHz (band 0) |
| Bandwidth at N = 12, 600 MHz (row bandwidth_n12) | 2.5 to 5 MHz | 3.518 MHz (band 6) | 3.520 MHz (band 7) | 3.595 MHz (band 3) |
| Phase margin at N = 8 and 12 | | 64.9 and 65.3 deg | 64.3 and 65.0 deg | 65.5 and 65.5 deg |
| Bandwidth over every band that reaches 400 or 600 MHz | | 3.375 to 3.713 MHz | 3.239 to 3.790 MHz | 3.479 to 3.795 MHz |
| Cold start, worst of N = 8, 10 and 12 (row cold_start) | 20 us at most | 9.06 us | 8.46 us | 9.04 us |

### Closed loop on transistors

The whole core at N = 10, started from the band and V_C tuned for 500 MHz with the reference 2 ns late, figures over the last ten reference cycles of a 1.5 us run. The model agreement starts the fitted model from the same band, V_C, phase step and ring frequency. The power comes from a 0.5 us run at N = 12 started in lock, with the 100 fF clock loads and without the control logic. Source: schematic, and the model for the comparison. Run: the sign-off bench `loop` in `signoff run signoff/hadal_quad.toml`, run by `.ci/run` on a clean clone on 2026-12-21 from 01:25.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Settled phase error, largest of the last ten cycles (rows lock_typical, lock_corners) | 100 ps at most | 23.24 ps | 27.35 ps | 39.23 ps |
| Output over reference frequency (rows ratio_typical, ratio_corners) | 9.99 to 10.01 | 10.00010 | 10.00010 | 10.00019 |
| Reference spur on clk0 (row spur) | -32 dBc at most | -73.9 dBc | -80.8 dBc | -73.0 dBc |
| Model against transistors, larger of the bandwidth and edge parts (row model_agreement) | 20 % at most | 3.65 % | 5.77 % | 4.90 % |
| Supply power at N = 12, 600 MHz (row power) | 10 mW at most | 3.087 mW | | |
| CPU time of the 1.5 us loop run | | 1879 s | 1765 s | 2023 s |

`make compare` repeats the model comparison at tt with N = 8 and 12 and gave 6.53 % and 6.09 % (note "Loop bench: figures on transistors"). The 20 ps time step can leave the settled phase error up to about 20 ps low and the spur a few dB either way (note "Loop deck: time step and the accuracy of its figures").

![Lock transient at tt](doc/plots/lock_transient.png)

The plot is the tt run of `make loop` started 2026-12-20 23:37 (schematic).

### Quadrature and output gates

Ring, converter and phase generator at 600 MHz, measured at the clk pins with 100 fF each. Source: schematic. Runs: `signoff sim signoff/hadal_quad.toml quadrature --corner CORNER`, the same with `--samples 20` at tt, and `signoff sim signoff/hadal_quad.toml gate --corner CORNER`, on 2026-12-20 and 2026-12-21.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Worst spacing off 90 degrees (row quadrature_corners) | 3 deg at most | 0.023 deg | 0.014 deg | 0.028 deg |
| Worst duty error at the pins | | 0.08 % | 2.34 % | 1.44 % |
| Phase generator power at 600 MHz | | 2099 uW | 1804 uW | 2503 uW |
| Worst spacing over 20 mismatch samples (row quadrature_mismatch) | 3 deg at most | 3.127 deg (sample 4), not met | | |
| Spacing sigma over 20 mismatch samples | | 1.105 deg | | |
| Worst duty error over 20 mismatch samples (row duty_stretch, gates nothing) | 2 % at most | 1.108 % | | |
| Shortest high or low phase while the gates switch (row gate_phase) | 45 % at least | 48.87 % | 47.40 % | 48.17 % |
| Gate bench cases that broke their rule (R5, R6, reference stop) | | 0 | 0 | 0 |
| Phase generator supply with bias_en low | | 0.030 uA | 0.193 uA | 0.060 uA |

The mismatch row misses by one sample of twenty. The attempts and the share of each device group are in the note "hq_dts: quadrature spacing over mismatch".

### Control logic

hq_ctrl (`rtl/`) in Icarus under cocotb, with the phase-domain model closing the loop and the committed parameter sets of the three corners (`tests/cases/parameters_CORNER.json`). Source: RTL and model. Run: `signoff sim signoff/hadal_quad.toml logic` on 2026-12-21 (sign-off bench `logic`).

| Figure | Limit | Result |
|---|---|---|
| Failed cases (row logic_bench) | 0 | 0 |
| Cases run (row logic_cases) | 6 at least | 49 |
| Outputs X or Z after reset, every register starting unknown (row logic_reset) | 0 | 0 |
| Held V_C step, reference stopped in lock, worst case | 30 mV at most | 10.5 mV |
| Held V_C step, reference stopped in acquisition, worst case | 100 mV at most | 60.5 mV |

## Set-up

The project needs ngspice 45, Icarus Verilog (iverilog and vvp), the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default), Python 3.11 and the sign-off command `signoff`. The Python packages, cocotb among them, are pinned in `requirements.txt`. The sign-off judges every row of the specification at the typical, slow-hot and fast-cold corners. Only its last line `SIGNOFF PASS` means the design is signed off; `SIGNOFF OPEN` means that what failed is on the pending list.

Two commands cover the normal work. Each makes its own Python environment under `build/` first.

| Command | What it does |
|---|---|
| `make loop` | Runs the closed loop on transistors at typical with N = 10, prints its figures and writes `doc/plots/lock_transient.png` (about 30 minutes) |
| `make compare` | Compares the model with the transistor loop at typical with N = 8 and 12 |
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
| `rtl/` | the control logic hq_ctrl in SystemVerilog, with its synchronisers and fb monitor; its rules, ports and registers are in the document "Control logic" |
| `benches/` | the sign-off benches `tuning`, `model`, `loop`, `quadrature`, `gate` and `logic`; `blocks/` holds one plain ngspice deck a block, which `make block DECK=hq_vi CORNER=ss_hot` runs by hand |
| `hq/` | deck writing and ngspice runs, measurements, the phase-domain model and its fit, the cocotb co-simulation |
| `tests/` | measurement and model tests; `tests/cases/` holds their inputs and the scripts that write them, `tests/logic/` the logic bench's cases, `tests/faults/` the planted faults that sign-off applies to a copy |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | design review, control-logic rules, design notes and plots |
