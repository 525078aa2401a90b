# hq_vi: behaviour with V_C near vdd (open)

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described in the note "hq_vi: measured transfer and enable timing". That bench was run from a scratch folder and is not committed.

Above about vdd - 0.15 V the master PMOS runs out of drain-source voltage, vr can no longer follow V_C, and the amplifier drives pbias down to about 0.4 V. A copy of the master whose drain has more headroom, such as the ring supply, then carries several times its current at V_C = vdd - 0.35 V (the DC sweep shows 110 to 165 uA in an 8-unit copy at V_C = vdd - 0.1 V, against 62 to 74 uA at the window top for band 7).

Nothing in hq_vi limits this today. You should take the ring's highest frequency from a sweep of the converter and ring together up to V_C = vdd, because the prescaler must divide at that frequency. A clamp on the lowest pbias level is the likely fix if that frequency is out of the prescaler's reach.
