# Control logic: the DTC gain near an integer N

The note "DTC gain calibration at near-integer channels" shows in the model alone that the sign-LMS on the residue's top bit and bb drifts wherever the residue moves slowly, because the loop follows the error that a wrong gain makes along the slow ramp. The logic with the model showed the same.

## Run on the logic as it was

`hq.cosim.frac_run` at tt, N = 10 + 1/256, with the behavioural DTC of the corner (`hq.frac.dtc_for`), on the RTL with the counter timing of the note "Control logic: where hq_counter takes the modulus in the fractional-N mode" and a single fast gear (128 gain units for 512 updates, then 16): the gain fell from its reset value (0.81 of the right one) to 0.12 of it within 60 us, with 163 ps rms of error between fb and the delayed reference and 84 % of bb samples at 1.

## Fix

Where F lies within 2^13 of an integer (F below 2^13, or from 2^16 - 2^13 up), a calibration start runs the accumulator on F + 2^13 (or F - 2^13). The residue then steps by at least an eighth of a VCO period each reference period, far above the loop's bandwidth, and the sign-LMS converges as it does at 8.5. After 320 updates there the logic takes F and scales the gain by the ratio of the two N_frac, 1 + 2^13 / (2^16 N) near N and 1 - 2^13 / (2^16 (N + 1)) near N + 1, from a table of five constants. The gain then holds, since the residue at F carries too little information. The loop follows the step of 1/(8 N) in frequency within about 2 us, so STATUS.locked and the gates wait 128 reference periods more. The rules are in the document "Control logic" (section "Fractional-N mode").

The first form of the fix kept one fast gear of 256 gain units for 256 updates and then the fine gear. On the logic bench (`build/venv/bin/python benches/logic.py --folder build/helperA/logic_all`, commit c476f7e without its three gears) the case frac_gain_from_150_n10.0039, a DTC step of 25.5 ps that puts the reset gain at 1.5 times the right one, held 0.9797 of the right gain and failed the 2 % limit: the fast gear's step of one code is 1.3 % of a right gain of 75 codes, and 64 fine updates did not always take that out. A middle gear of 64 units from update 128 to 256 fixed it (0.9915, settled 14.38 us after reset release).

## After the fix

The logic bench at commit c476f7e (`build/venv/bin/python benches/logic.py --folder build/helperA/logic_frac --only frac_`, RTL with the model) gave, at N = 10 + 1/256, lock 16.29 to 17.35 us after reset release and the gain 0.992 to 0.993 of the right one at the three corners, with 3.7 to 6.7 ps rms of error between fb and the delayed reference. `hq.cosim.frac_run` on the same logic gave a spur of -51.9, -56.9 and -44.8 dBc at that channel at tt, ss_hot and ff_cold (`hq.fractional.spur` over 2048 cycles recorded once the gain had settled).
