# Control logic: the relock's probe missed a fast band in the fractional-N mode

The probe of a relock after a fast-path trip (note "Control logic: a fast band read as a lost reference") tells a band that runs fast from a missing reference edge: a fast band leaves fb more than half a period ahead, so dn is still high at fb's fall within cycles 4 to 23 of the relock. In the fractional-N mode it did not trip.

## Run on the logic as it was

The D23 band cases were run in the mode at N = 11 + 0xC000 / 2^16 (11.75, ss_hot set for band_fast_locked) and 8 + 0x4000 / 2^16 (8.25, tt set for band_fast_bottom), with the corner's behavioural DTC, by `build/venv/bin/python benches/logic.py --folder build/helperA/logic_frac --only frac_` on the RTL of commit fa1f0f0 with the cases added (RTL with the model).

| Case | What happened |
|---|---|
| frac_band_fast_locked_1.005 | band 7 tripped 16 times in 60 us, every 3.7 us from 1.80 us after the step, each followed by a relock whose probe passed, ref_lost set, no search |
| frac_band_fast_bottom_1.005 | band 0 the same from 1.96 us, no cal_fail |
| frac_band_fast_locked, frac_band_fast_bottom | the second trip came and the search followed, but ref_lost was set as well |

## Cause

The probe relies on the PFD seeing fb first once the pump turns on, so that it reads fb's lead over a whole period. The pump turns on at a rising edge of ref_clk. In integer mode the model's reference reaches the PFD at that same instant, while pump_en is still low, so the PFD takes fb as its first edge. In the mode the reference reaches the PFD through the DTC, up to one VCO period later, after pump_en has risen, so the PFD takes the reference first and reads a fast band's lead of more than half a period as a lag. The loop then let fb gain for about 100 periods before the fast path tripped, long after the probe had closed.

## Fix

The DTC holds IDLE_CODE whenever the pump is off, and so at the edge on which it turns on, which reaches the PFD as in integer mode. The code applies from the next edge on. After the fix the same command at commit c476f7e gave `failures = 0` of 31 cases in the mode: band_fast_locked and its 1.005 variant locked in band 6 8.84 and 9.48 us after the step, band_fast_bottom and its variant ended in cal_fail after 6.54 and 8.00 us, all four with lock_lost set and ref_lost clear.

Note that the probe still depends on the order of the two edges at the PFD after the enable, in both modes. In the circuit the reference reaches the PFD through the DTC's own delay at IDLE_CODE, while pump_en follows the clock edge after a flop's delay. If the DTC's delay at code 0 is longer than that of pump_en, the PFD takes the reference first there too. The model's DTC has no delay at code 0, so no case shows this. The DTC's delay at IDLE_CODE must stay below the delay from ref_clk to pump_en at the PFD, or pump_en must be retimed, once hq_dtc is designed.
