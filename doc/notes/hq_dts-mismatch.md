# hq_dts: delay mismatch

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described in the note "hq_dts: duty cycle, delay and power". That bench was run from a scratch folder and is not committed.

## What was seen

The first version of the present pre-amplifier (1 um wide devices at 0.13 um, two inverters) had a delay sigma of 7.2 ps in a mismatch run (typical, 12 seeds, ring held at nominal), which is 2.0 degrees of quadrature spacing sigma at 525 MHz. Runs with mismatch in one group of devices at a time gave 4.6 ps (rising) and 8.1 ps (falling) for the mirror, 3.3 and 2.1 ps for the inverters, and 2.9 and 2.3 ps for the input pair.

## Cause

The mirror and the input pair set the offset that the input crossing must overcome. Their node moves slowly (the delay was about 180 ps), so the offset and any difference in drive current both turn into time. The ring's differential slope at the crossing is about 5 mV/ps.

## Fix

The devices were enlarged within the ring's load budget (input pair 3u/0.13u, mirror 3u/0.35u) and the second inverter was dropped, which cut the delay to 130 ps at typical. With the converters varying alone (12 seeds, 600 MHz) the spacing sigma is now 0.79 degrees, and with the ring varying as well it is 1.18 degrees (16 seeds). The ring's main PMOS devices give most of the rest (see the note on device length).

Larger devices help only slowly. A 4u/0.4u mirror gave 0.76 degrees and pushed the duty cycle to 51.1 % at ff_cold. A 4u input pair gave 0.70 degrees but slowed the ring from 600 to 576 MHz at the same current. A mirror at 0.4u to 1u length in the two-inverter version moved the duty cycle at ss_hot to 53 to 64 %. The quadrature spacing row therefore stays at risk with this converter, and more margin must come from a different pre-amplifier or from more ring current.
