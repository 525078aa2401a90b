# hq_vi: amplifier output range and the current floor

## What was seen

The first amplifier was two five-transistor stages (a PMOS pair and an NMOS pair) with their outputs tied at pbias. I_X could not fall below about 12 uA for V_C under 0.3 V, and vr sat 40 mV above V_C at the bottom of the window.

## Cause

The output device of the PMOS stage cannot pull pbias above its own tail node, which sits one source-gate voltage above V_C. Near V_C = 0 that node is near 0.8 V, while pbias must reach about 0.85 V for a current of 1 to 2 uA. The stage sank current instead of sourcing it, so the start-up leg did not set the floor.

## Fix

The PMOS pair drives two NMOS diodes. One is mirrored straight onto pbias (XMn4, sink) and the other is folded into the PMOS load mirror of the NMOS pair (XMn6 into XMp3, source), so both pairs reach pbias through mirrors that swing to the rails.

## Check

The figures below come from the schematic (kit models, estimated wire loads, no layout extracted) through the deck `benches/blocks/hq_vi.sp` with every pbias load in place, `python3 benches/block.py hq_vi --corner CORNER --param band=B --param vc=V`, run on 2026-12-20.

| Corner | I_X at V_C = 0, band 0 (uA) | I_X at V_C = 0, band 7 (uA) |
|---|---|---|
| tt | 1.32 | 1.37 |
| ss_hot | 0.86 | 0.91 |
| ff_cold | 1.92 | 1.98 |

The start-up leg sets this floor, so I_CP never reaches zero.
