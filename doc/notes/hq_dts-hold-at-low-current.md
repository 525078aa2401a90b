# hq_dts: hold that stopped the divider clock at low I_X

Source of every figure here: the schematic (kit models, estimated wire loads, no layout extracted), from the block deck `benches/blocks/hq_cco.sp` (converter, ring, phase generator and divider as hq_core connects them), run on 2026-12-20 with `python3 benches/block.py hq_cco --corner CORNER --param band=B --param vc=V --param settle=40n --param window=W --param step=50p`. The deck prints the divider clock's frequency over four periods after the settling time.

## What was seen

After the converter tails moved onto the bias line from I_X, the divider clock stayed static at the bottom of the tuning range while the ring still ran (ring supply 0.47 V at ff_cold, band 0, V_C = 0.1 V). The loop starts from V_C = 0 at every corner, so with that hold it could not start.

## Cause

Each converter sensed its own tail current to decide whether the bias was off. A half tail unit (I_X/8) pulled a hold node up against a fixed pull-down of about 1 uA, and the hold node's inverse pulled the amp node to vss. At the bottom of band 0 the tail current per converter falls to 5.4 uA at ss_hot and 11.7 uA at ff_cold, so I_X/8 lost to the fixed pull-down and the hold clamped a running converter. The tail currents are the replica figure of `python3 benches/block.py hq_dts --corner CORNER --param band=0 --param vc=0 --param settle=60n --param stop=330n --param tmax=50p --param wave=0`.

## Fix

The hold no longer compares currents. Two NMOS devices (w=0.15u l=8u) with their gates on tbias pull ref and amp towards vss. While the converter runs, tbias sits 0.3 to 0.4 V below vdd and each device carries 0.7 to 2.4 uA, which is under a fifth of the lowest tail. The devices are matched on ref and amp, so their current cancels in the mirror. While clr_b is low, hq_dts_bias pulls tbias to vdd and the devices hold amp at vss, so the output rests high.

The first version used l=20u. Its gate area on tbias raised the phase generator supply at 600 MHz from 1743 to 1769 uA at tt (`python3 benches/quadrature.py --corner tt --band 6 --vc 0.6019`, deck line), over the 2.1 mW budget. At l=8u the same run gives 1747 uA.

## Check

| Corner | Band, V_C | Window | Divider clock before (MHz) | Divider clock after (MHz) |
|---|---|---|---|---|
| ff_cold | 0, 0.1 V | 60n | static | 109.5 |
| ff_cold | 0, 0 V | 150n | not run | 48.6 |
| tt | 0, 0 V | 150n | not run | 35.0 |
| ss_hot | 0, 0 V | 200n | static (no rising edge in a 60n window) | 26.8 |

At band 6 and V_C = 0.6 V at tt, where I_X is the same before and after, the ring runs at 600.15 MHz with the old hold and at 600.31 MHz with the new one.
