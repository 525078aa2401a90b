# hq_counter: modulus control stuck high

## What was seen

In the first divider run, two of the five swallow codes gave the wrong N, because mc stayed high for S = 2 and 3.

## Cause

One NMOS in the decode stack had its gate on a net left over from an earlier renaming, which nothing drove, so the pull-down for those codes never conducted.

## Fix

The gate was moved to the flop output it was meant to read. The deck `benches/blocks/hq_divider.sp` steps N through 8 to 12 in every run, and every run in "hq_divider: measured division" shows all five values.
