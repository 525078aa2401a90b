# Logic bench: the check of bands_short_locked when every band above is short

bands_short_locked clips the band in use and every band above it at 0.98 of the target, and must end in cal_fail. Its check also asked that the neighbour band above had been acquired, or counted at its far end, before cal_fail. The document "Control logic" (section "Verification") asks for cal_fail once band 7 has been acquired or counted at its far end.

In the fractional-N mode at N = 11.75 with the tt set (case frac_bands_short_locked, `build/venv/bin/python benches/logic.py --only bands_short` at commit fa1f0f0 with the cases added, RTL with the model), band 4 was in use. After its lock failure the search ended on band 7, every band from 4 up counting short, and the far-end count of band 7 set cal_fail 12.08 us after the clip, as the rules of "Lock failure" give. Band 5, the neighbour, was never acquired, so the case failed on `band 5 never tried before cal_fail`. In integer mode the search after band 5's failure had ended on band 6, so the narrower check held.

## Fix

The check now takes the far-end count of the end band on the side of the miss (band 7 for a short band, band 0 for a fast one) as well as a try of the neighbour, which is the rule of the document. The stimulus is unchanged. After the change all four bands_short cases pass in the whole logic bench (`build/venv/bin/python benches/logic.py --folder build/helperA/logic`, commit cddd765): the integer ones as before, with band 6 tried, and frac_bands_short_locked with band 7 counted at its far end.
