# hq_counter: modulus control stuck high

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the bench described in the note "hq_counter: design". That bench was run from a scratch folder and is not committed.

In the first divider run (tt, 1 GHz) N went 8, 9, 11, 12 instead of 8 to 12, and mc stayed high for S = 2 and 3. One NMOS in the decode stack had its gate on a net left over from an earlier renaming, which nothing drove, so the pull-down for those codes never conducted. The gate was moved to the flop output it was meant to read. Every later run shows all five values of N.
