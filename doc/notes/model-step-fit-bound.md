# Model agreement: bound of the step fit

The agreement of the model with the transistor loop rests on a second-order fit of each phase-step record (loop figures note). A record holds fb minus ref at every reference edge, so it is sampled at 50 MHz. `hq.measure.fit_step_record` fits a type-II step response with a natural frequency, a damping, a step and a static offset to it, with a frequency step of given size (model frequency step note), and `hq.measure.model_agreement` takes the closed-loop -3 dB frequency of each fit. The records of this note give no frequency step. Every caller goes through that one function: `model_agreement` itself, the loop bench's comparison (`benches/loop.py`, which `make compare` runs at N = 8 and 12) and the model bench's `--compare` and its fit of the model's record from lock (`benches/model.py`).

The fit holds its natural frequency below an eighth of the sample rate, which is 6.25 MHz at the 50 MHz reference and a quarter of the highest frequency that the samples can show. The loop's -3 dB bandwidth is 2.5 to 5 MHz by specification, and a second-order loop of 5 MHz has its natural frequency under 3 MHz at any damping above 0.5, so the bound leaves the loop a factor of two. The start points of the fit lie between 1/64 and 1/2 of the bound. A fit that ends at the bound, or whose bandwidth lies above half the sample rate (a heavily damped fit with a fast real pole), raises MeasureError, and the figures that depend on it are then not printed.

## Cause

Sampled at the reference edges, a lightly damped ringing near a multiple of 50 MHz reads as a slow oscillation. Where a record still drifts at its end, such a ringing can fit it with a smaller residual than the loop's own response. The fit had no bound on its natural frequency, and its start points ran from 1 to 32 cycles over the record (up to 33 MHz on a 1 us record), so the solver could reach those minima.

The review of the drawn ring (Design review of the architecture, section Review of the drawn ring, finding D20) found this on the whole core on transistors with the drawn ring at tt, from the 2 ns step at N = 8 and 12, over 1.0 us. The fit gave a natural frequency near 200 MHz with a damping of 0.009, and `model_agreement` would have read a bandwidth difference of 99 % where the largest per-edge difference was 4.3 %. That transistor run was not repeated for this note.

The same happens on the model's own records. The test records below are `hq.loop.model_record` with `tests/cases/parameters_tt.json`, from the 2 ns step at the band and V_C that the band search picks (band 0 at N = 8, band 6 at N = 12), with a linear drift added over the last edges. The settled record is the same run over 100 edges, which ends within 4 ps of lock.

| Record | Fit as of commit 5fa5cbb | Bounded fit |
|---|---|---|
| N = 8, 50 edges, +40 ps over the last 15 | 546.490 MHz (natural 351.71 MHz, damping 0.0050, rms 29.0 ps) | 3.025 MHz (damping 1.20, rms 42.9 ps) |
| N = 8, 48 edges, +100 ps over the last 20 | 2.990 MHz | 2.990 MHz |
| N = 8, 50 edges, -40 ps over the last 15 | 3.031 MHz | 3.031 MHz |
| N = 8, settled record | 3.029 MHz | 3.029 MHz |
| N = 12, 50 edges, +40 ps over the last 15 | 3.250 MHz | 3.250 MHz |
| N = 12, 48 edges, +100 ps over the last 20 | 857.415 MHz (natural 551.82 MHz, damping 0.0033, rms 30.6 ps) | 3.243 MHz (damping 1.16, rms 37.0 ps) |
| N = 12, 50 edges, -40 ps over the last 15 | 3.241 MHz | 3.241 MHz |
| N = 12, settled record | 3.243 MHz | 3.243 MHz |

Compared with the model's own first 48 edges, the drifting N = 12 record gave a bandwidth part of 99.62 % before the bound and 0.12 % after it, with an edge part of 5.00 % in both. The figures come from the model only. They were printed on 2026-12-21 by the step-fit tests (`build/venv/bin/python -m pytest -s tests/test_loop_figures.py -k "drift or limit or aliased"`), run once on this fit and once with `hq/measure.py` of commit 5fa5cbb in its place, where 5 of the 9 tests fail.

On records where the old fit found the loop, the bounded fit gives the same figures to within a few parts per million, well below the digits that the benches print. Only the figures of records that the old fit read as an aliased ringing change.

## Tests

The known-answer tests in `tests/test_loop_figures.py` cover the bound:

- each drifting record above, at N = 8 and 12, must fit within 2 % of the settled record's bandwidth with a natural frequency under 3 MHz,
- the aliased ringing (351.7 MHz, damping 0.005) must fit the first drifting N = 8 record with a smaller residual than the bounded fit, which shows that the record is one that the bound is needed for,
- a record whose step flips sign at every edge, and one whose step is gone by the second edge, must raise MeasureError,
- the agreement of the drifting N = 12 record with the model's own must read its 5 % edge part, not a bandwidth part.

The earlier tests of the fit and of `model_agreement` still pass, including records 1.3 times apart failing and 1.1 times apart passing.
