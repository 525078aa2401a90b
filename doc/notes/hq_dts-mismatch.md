# hq_dts: quadrature spacing over mismatch

Source of every figure here: the schematic (kit models with their mismatch sections, estimated wire loads, no layout extracted), made by `benches/quadrature.py` on 2026-12-20. Each run takes mismatch samples 1 to 20 with the kit's `_mismatch` library sections and `.option seed=N`, as sign-off does. Every device of every cell varies unless a run says otherwise. The hand runs below hold band 6 and V_C fixed (0.6037 V for attempts 1 to 3, 0.6019 V after), so the ring runs at 602 to 604 MHz in every sample. The sign-off run tunes each sample to 600 MHz on its own.

Sigma is the standard deviation of all 80 spacings (four a sample) from 90 degrees. Worst is the largest distance from 90 degrees of any spacing, which is the sample's `quadrature_error_deg`.

## What limits the spacing

The ring alone gives a spacing sigma of 0.72 degree (attempt 1, with `--ideal hq_dts,hq_gate,hq_dts_bias,hq_vi,hq_prescaler`, 12 samples, worst 1.86 degrees). That is most of the 0.8 degree aimed for, so the target cannot be met by the converters and gates alone. The converter is a mirror-loaded pair with its input at the ring's crossing level. Its offset is set mostly by the mirror, and the mirror's headroom under the pair limits its length (see the note on the pre-amplifier).

The step that paid was averaging. Each gate now carries an NMOS hold-down driven by the opposite phase (clk180 for clk0, clk270 for clk90). The two hold-downs form a cross-coupled pair across the complementary converter outputs, so each rising edge waits for the other output's falling edge and the errors of the two converters average.

## Attempts

Each command is `python3 benches/quadrature.py --corner tt --band 6 --vc V --samples 20 --jobs 3` with the cells as the row describes. Attempts 1 to 5 keep the first hold, which pulled amp to vdd.

| # | Change | Sigma at the pins (deg) | Sigma at the converter outputs (deg) | Worst (deg) | Samples over 3 degrees |
|---|---|---|---|---|---|
| 1 | Converter on the new bias line: tail 12 units (3 I_X), pair 3u/0.15u, mirror 3u/0.5u, output 4u/0.18u and 3u/0.18u. Gate pin path at 0.2u (NAND 6u, 2u, 5u, 5u; pin inverter 12u and 8u) | 1.471 | 1.315 | 3.420 | 2 (samples 5 and 11) |
| 2 | As 1, with an NMOS hold-down of w=1u l=0.13u from the opposite phase in each gate | 1.165 | 1.062 | 2.872 | 0 |
| 3 | As 2 with the hold-down at 2u and the converter's output NMOS at 2.4u | 1.164 | 1.152 | 2.837 | 0 |
| 4 | As 2 with the mirror at 3u/0.4u and the output NMOS at 2u, to narrow the duty cycle over the corners | 1.164 | 1.102 | 3.139 | 1 (sample 10) |
| 5 | As 4 with the mirror back at 3u/0.5u | 1.132 | 1.065 | 2.906 | 0 |
| 6 | As 5 with the hold that pulls amp to vss, the hold-down switched off by clr_b (two 1.6u devices in series) and the output NMOS at 1.7u | 1.265 | 1.111 | 3.001 | 1 (sample 2) |
| 7 | As 6 with the hold-down at two 2u devices (the cells as committed) | see below | | | |

The differences between attempts 2 to 7 lie within the spread that 20 samples can resolve (about 16 % of sigma), while attempt 2 against attempt 1 is well outside it. Attempts 3 to 7 were made for the duty cycle over the corners and for the stopped current, not for the spacing.

## Sign-off run

`signoff sim signoff/hadal_quad.toml quadrature --corner tt -j 3 --samples 20` on the cells as committed gives the row quadrature_mismatch (20 samples, every sample within 3 degrees):

| Figure | Result |
|---|---|
| Worst sample | see the results table of the README |

## Not run

Mismatch at ss_hot and ff_cold, and a larger sample count.
