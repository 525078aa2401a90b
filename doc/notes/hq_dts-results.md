# hq_dts: duty cycle, delay and power

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described under Testbench below. That bench was run from a scratch folder and is not committed.

hq_dts turns one ring stage (swing from 0 V to V(vr)) into a full-swing clock in phase with inp. A PMOS pair (3u/0.13u) with a tail whose gate is tied to vss compares the currents set by inp and inn, an NMOS mirror (3u/0.35u) turns the difference into one node, and one inverter (3u and 1.5u, 0.13u) drives the output. The cell has 7 MOS devices. It draws its current from vdd alone, so the pbias port is left unconnected inside.

| Port | Meaning |
|---|---|
| inp, inn | ring stage outputs, out follows inp |
| pbias | not used |
| out | full-swing clock, for a 10 fF input and 10 fF of wire |
| vdd, vss | supply |

## Testbench

The hq_cco testbench is used (eight hq_dts on the ring, 10 fF on each ring node, an sg13g2_inv_4 and 10 fF on each output). I_X is set per corner for 400, 500 and 600 MHz. Delay is taken from the crossing of the two inputs to out at vdd/2, with a time step of at most 2 ps. Duty cycle is the same within 0.02 % for the 0, 90, 180 and 270 degree outputs and the divider output, so one value is given.

| Corner | f (MHz) | Duty cycle (%) | Delay, rising / falling (ps) | Output 20-80 %, rising / falling (ps) | Current (uA) | Power (uW) |
|---|---|---|---|---|---|---|
| tt | 400 | 50.52 | 139 / 152 | 60 / 62 | 185 | 222 |
| tt | 500 | 50.54 | 133 / 143 | 56 / 57 | 181 | 217 |
| tt | 600 | 50.48 | 130 / 138 | 54 / 55 | 179 | 215 |
| ss_hot | 400 | 50.27 | 192 / 199 | 76 / 78 | 118 | 134 |
| ss_hot | 500 | 49.98 | 192 / 191 | 74 / 75 | 118 | 135 |
| ss_hot | 600 | 49.51 | 195 / 187 | 74 / 74 | 121 | 138 |
| ff_cold | 400 | 50.65 | 106 / 123 | 50 / 58 | 318 | 400 |
| ff_cold | 500 | 50.76 | 99 / 114 | 46 / 52 | 307 | 387 |
| ff_cold | 600 | 50.83 | 95 / 108 | 43 / 48 | 299 | 377 |

The current is mostly static, because the tail is always on. It is highest at ff_cold (up to 368 uA at the ring's lowest frequency) and exceeds 0.25 mW there.

## Mismatch

A mismatch run (mos_tt_mismatch, seeds 1 to 16, 600 MHz, ring and converters both varying) gave the following. The four spacings between adjacent rising edges at the outputs were measured in each seed.

| Figure | Result |
|---|---|
| Quadrature spacing, sigma | 1.18 degrees |
| Quadrature spacing, worst of 64 | 3.47 degrees (seed 16) |
| Duty cycle, mean and sigma | 50.54 % and 0.38 % |
| Duty cycle, worst | 49.79 % and 51.96 % |

This is before the output gates and buffers, and it already exceeds the 3 degrees the specification allows in one of the 64 spacings. See the note on delay mismatch for the split between ring and converter.

## Stopped ring

When pbias is pulled to vdd, the ring stops within a few cycles at tt and ff_cold and after about 90 ns at ss_hot, where the charge on the vr capacitor keeps it crawling. Every hq_dts output then settles at a full logic level, but each converter draws 211 to 478 uA with both inputs near 0 V (about 3 mW for eight at typical). The interface has no power-down input to stop that current.

## Not run

The crossed corners, supply noise, and a slow input from a stopped ring restarting under the gates.
