# hq_cco: one wide finger in the schematic

When the ring was doubled, its schematic gave every stage device twice the width as one finger (XMpp and XMpn w=20u, XMnp and XMnn w=10u), while the layout draws the same devices as fingers of 5 um. The kit's PSP model does not treat a single 20 um PMOS finger as four fingers of 5 um, so the schematic ring ran about 20 % slower than the drawn one, and every schematic figure of the doubled ring before the fix (band 6 at 578.5 MHz at V_C = 0.6 V at tt, and the schematic results of the first change made with the 6.5 mW budget) describes a ring that is not drawn.

The deck `benches/blocks/hq_cco_fingers.sp` holds each kind of device at one bias point, as one finger and as the drawn fingers, and prints their drain currents. You run it with `python3 benches/block.py hq_cco_fingers --corner CORNER`. The stage devices sit at full gate drive with their drains at mid-swing (0.36 V) and the ring supply at 0.73 V, and the mirror units at pbias = 0.676 V with their drains at the ring supply. Run on 2026-12-23:

| Device | tt (uA) | ss_hot (uA) | ff_cold (uA) |
|---|---|---|---|
| PMOS w=20u l=0.15u as one finger | 317.5 | 266.4 | 435.3 |
| the same with ng=4, as drawn (and as four devices of 5 um) | 503.2 | 418.0 | 682.0 |
| NMOS w=10u l=0.26u as one finger | 877.3 | 614.1 | 1210.1 |
| the same with ng=2, as drawn | 798.9 | 562.3 | 1103.0 |
| four mirror units w=2u l=0.5u | 19.60 | 10.11 | 49.21 |
| one finger w=8u l=0.5u, the same width | 18.32 | 9.52 | 45.62 |

The PMOS current per micron of one finger stays within 2 % from 4 to 12 um and then falls, by 8 % at 16 um and by 36 % at 20 um, at tt with l=0.15u. Past about 12 um the single finger is outside what the model describes well, so every PMOS of the project at l=0.15u that is wider than that is written with its finger count. The NMOS current per micron grows with the finger width by about 10 % from 4 to 10 um, and the mirror unit by 7 % from 2 to 8 um, which are the narrow-width effects of the kit and are real.

## Fix

Every stage device of hq_cco gives its drawn finger count as ng (XMpp and XMpn ng=4, XMlpp, XMlpn, XMnp and XMnn ng=2), and the layout script stops when the schematic's ng differs from the fingers it draws. LVS in the drawn ring's configuration (`signoff run signoff/hadal_quad_ring.toml --only drc,lvs`) matches with ng in the schematic. With the fix the schematic ring at tt runs band 4 at 609.8 MHz at V_C = 0.6 V, where it ran band 6 at 578.5 MHz before (`python3 benches/quadrature.py --corner tt`), and the extracted ring runs a few percent slower than the schematic, as the first drawn ring did.

The ring's source is drawn as 41 fingers of 8 um, while its schematic and the converter's master use units of 2 um. The last two rows show that such a source copies the master about 6 to 7 % short at every corner.

## Mirror unit

The ring's source and the converter's master now share the drawn unit, a PMOS finger of w=8u l=0.5u: XMsrc is 41 of them, drawn one a finger, and the master XMm 20 of them, so the ring copies the master at 41 to 20, as it did at 164 to 80 in units of 2 um. The probes of the converter deck (`benches/blocks/hq_vi.sp`, which reads I_X as 20 probe currents) and of the noise deck (`benches/blocks/hq_cco_noise.sp`) are one such unit, and so are the converter's own copies of I_X for its PMOS tail (four units), its NMOS tail (one) and its ceiling (one), and the phase generator's tail line (two). The pump keeps its sources of 2 um units (three of them), because three quarters of the 8 um unit cannot be drawn as whole fingers. Its current is then a few percent above three eightieths of I_X, and the fitted model takes the pump current from its own deck at each corner.
