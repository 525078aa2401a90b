# hq_cp: replica node, DN reference and steering switches

The pump steers each current either into vc or into vrep, which a unity-gain buffer holds at V_C. UP and DN must match within 5 % over the V_C window (0.35 V to vdd - 0.35 V), so both the switches and vrep must keep the current sources' drains near V_C.

## What was seen

In the first DC runs at both ends of the window and at V_mid, UP and DN differed by far more than 5 %, and vrep sagged several hundred millivolts below V_C while UP was held on. That cut is not kept in the repository, so its figures are not given here.

## Cause

- The replica buffer was biased with I_X/4 per tail, less than the DN current that it must supply while UP is on, so vrep collapsed. The DN regulator referred to vrep, so the DN reference followed the error.
- The steering switches were single devices. At V_C = 0.85 V the NMOS switch has only 0.35 V of gate drive and at 0.35 V the PMOS switch has the same, so the UP source or the DN sink lost drain voltage.
- With a 4u/1u DN mirror, nd sat near 0.45 V, where the NMOS pair of the regulator has no room to pull its output down at V_C = 0.85 V, so dq sat below V_C.

## Fix

The buffer tails were raised to I_X each, the regulator refers to vc, all four steering switches are pass gates, and the DN mirror is 1u/1u, which raises its overdrive and puts nd near 0.7 V.

The deck `benches/blocks/hq_cp.sp` (schematic, kit models, estimated wire loads, no layout extracted), run on 2026-12-20 with `python3 benches/block.py hq_cp --corner CORNER`, gives these figures in band 3. The offset is vrep minus V_C with one input held high.

| Corner | V_C (V) | Mismatch | vrep offset, UP held (mV) | vrep offset, DN held (mV) |
|---|---|---|---|---|
| tt | 0.35 / 0.60 / 0.85 | +0.34 / +1.25 / -0.40 % | -28.8 / -39.2 / -80.1 | +53.5 / +30.6 / +33.8 |
| ss_hot | 0.35 / 0.57 / 0.79 | +0.77 / +1.83 / +0.17 % | -33.5 / -47.7 / -88.6 | +56.0 / +34.9 / +35.2 |
| ff_cold | 0.35 / 0.63 / 0.91 | +0.04 / +0.62 / -1.51 % | -21.0 / -32.4 / -72.0 | +50.6 / +28.9 / +32.5 |

The mismatch stays within 1.9 %. vrep still sits up to 89 mV below V_C while the buffer supplies the whole DN reference current, at the top of the window at ss_hot. That offset is shared onto vc when the switches change over, so it adds to the net charge of an equal pulse pair in the results note.
