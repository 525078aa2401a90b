# hq_cco: device length and mirror headroom

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described in the note "hq_cco: f-I curve, headroom and start-up". That bench was run from a scratch folder and is not committed.

## What was seen

With every ring device at 0.26 um (twice the minimum), the latch at half strength and eight loads of an early, lighter hq_dts, 600 MHz at ss_hot needed V(vr) of 0.92 to 0.96 V (main NMOS 2 and 4 um wide). That leaves 0.18 to 0.22 V across the mirror at vdd = 1.14 V, against the 0.25 V it needs to stay in saturation. A latch at 0.3 brought V(vr) down to 0.86 V, but a latch that weak holds the common-mode state (see the note on that state).

Shortening the PMOS devices to 0.13 um brought V(vr) at the same point down to 0.74 V. A mismatch run (typical, ten seeds, ring devices only) then gave a quadrature spacing sigma of 0.74 degrees, of which the main PMOS devices alone gave 0.59 degrees, the main NMOS devices 0.38 degrees and each latch half about 0.11 degrees.

## Cause

The PMOS devices carry the rising edges from a source at V(vr), so their drive sets the supply the ring needs at a given frequency. At 0.13 um the 2 nm length mismatch of the PMOS model is 1.5 % of the drive current.

## Fix

The main NMOS devices stay at 0.26 um. The main PMOS devices are 0.15 um and the latch PMOS devices 0.13 um. At ss_hot 600 MHz this gives V(vr) = 0.79 V, so 0.35 V across the mirror. The ring's own share of the spacing sigma was measured at 0.50 degrees with 0.18 um main PMOS devices and 0.74 degrees with 0.13 um. The 0.15 um case was not run on its own.
