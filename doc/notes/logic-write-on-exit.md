# Control logic: a write on the last cycle of the bias wait or the close was lost

A DIV write that landed on the last cycle of the start-up bias wait, or on the last cycle of the close that starts a recalibration, changed DIV but not the divider. In lock at N = 10, CTRL = 0x03 and then DIV = 12 three reference cycles later left the loop locked at N = 10, with DIV reading 12 and err clear.

## Run on the logic as it was

The logic bench's cases for this fault were written first and run on the unchanged RTL with `signoff sim signoff/hadal_quad.toml logic` on 2026-12-21 (15:14 UTC): `failures = 9` of 102 cases. The three that belong here failed with these lines:

| Case | Lines that failed |
|---|---|
| div_at_bias_end_+0 | div 2 for N = 12; 0 count windows at N = 12 (lock at N = 10, 10.06 us after reset release) |
| recal_then_div_3 | div 2 for N = 12; 0 count windows at N = 12 (lock at N = 10, 7.90 us after the first write) |
| div_then_div_3 | div 4 for N = 8; 0 count windows at N = 8 (lock at N = 12, 7.24 us after the first write) |

The other cases of the same steps (div_at_bias_end_-2 to +2, recal_then_div_1 to 6, div_then_div_1 to 6) passed, because their second write lands before or after that cycle.

## Cause

The exit of BIAS and CLOSE loads div from the divide register and clears recal_request. A write on that cycle updates divide and sets recal_request on the same clock edge, but the exit reads the old divide, and its clear comes later in the block than the register port's set, so the request is lost. CTRL.band_override written on that cycle was lost the same way.

## Fix

The register port decodes one recalibration request for every write that starts one (`recal_write`: a new valid N, or CTRL with recal set). The exit now loads recal_request from it in place of clearing it. A write on the exit cycle therefore keeps its request, SETTLE passes it to CLOSE, and the calibration runs once more with the new N or override, three reference cycles later. The rule is in the document "Control logic" (section "Registers").

After the fix the same command on 2026-12-21 (15:24 UTC) gave `failures = 0` of 102 cases, with div_at_bias_end_+0 locking at N = 12 10.82 us after reset release, recal_then_div_3 at N = 12 7.32 us after the first write, and div_then_div_3 at N = 8 7.92 us after it. The cases are in the logic bench (`benches/logic.py`, scenarios `bias_exit_write` and `second_write`). The bench places the second write with a timed register access (`hq.cosim.Harness.write` with `cycles`).
