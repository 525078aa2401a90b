# hq_cco: drawn layout

The ring is drawn by the klayout.db script `layout/hq_cco.py`, which places the kit's PCells and draws every wire as a rectangle on the kit's layers. You build the GDS from the project's root with

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/hq_cco.py

(or `make layout`), which writes `build/layout/hq_cco.gds` with the top cell hq_cco. The GDS is never committed. `klayout -zz -r layout/plot.py` then redraws `doc/plots/hq_cco_layout.png` from it.

![hq_cco layout](../plots/hq_cco_layout.png)

## Floorplan

The cell is 89.14 um by 28.89 um. The two decoupling capacitors of XCdec (cap_cmim, 20 um by 20 um each, m = 2) are placed side by side on the left, with their Metal5 bottom plates abutting. The ring sits to their right in four rows, from the bottom up:

1. the vss strap with one ptap1 under each stage,
2. the NMOS row of the four stages,
3. the PMOS row of the four stages in one NWell on vr, with the vr strap and one ntap1 per stage above it,
4. the source XMsrc in its own NWell on vdd, tied by a row of ntap1 above its gate bar.

The four stages are placed side by side in one orientation, stage 1 on the left, at a pitch of 9.88 um. Each stage has four columns, which hold XMpp over XMnp, XMlpp over XMlnp, XMlpn over XMlnn and XMpn over XMnn. The right half of a stage mirrors the left half. Every stage finger is 5 um wide, so that both rows have one height.

| Device | Fingers | Finger width (um) | Length (um) |
|---|---|---|---|
| XMpp, XMpn (w = 20 um) | 4 | 5 | 0.15 |
| XMlpp, XMlpn (w = 10 um) | 2 | 5 | 0.13 |
| XMnp, XMnn (w = 10 um) | 2 | 5 | 0.26 |
| XMlnp, XMlnn (w = 5 um) | 1 | 5 | 0.26 |
| XMsrc (w = 8 um, m = 41) | 41 | 8 | 0.5 |

The finger counts are those of the first ring, whose devices were half as wide. The extracted netlist holds one device a finger, and every run of the whole core costs CPU time in proportion to its device count, so the wider devices were drawn with wider fingers and not with more of them. The extracted ring has 127 devices, one more than the first ring (the second capacitor).

The gate bars of both rows face a 2.31 um channel between the rows, where four Metal1 columns join the PMOS and NMOS gates of each column. The drains are collected on Metal2 bars, op on the left half and on on the right. Two Metal2 lines in the channel cross the latch. Four Metal3 columns per stage (ip, op, on, in), all 11.91 um long, drop onto the tap bus on Metal4, which runs over both rows to the tap pins on the right edge.

The source is drawn as one row of m fingers, one a unit of the schematic's w and l, which is also the unit of the converter's master (note "hq_cco: one wide finger in the schematic"). The script reads w, l and m from `circuits/hq_cco.sp`. Its drains run down on Metal1 into the vr strap, and its sources go up through Via1 to a Metal2 sheet on vdd, which is fed from the left edge by a 2.3 um strip. The capacitors' top plates are joined on TopMetal1 and reach vr through a stack from TopMetal1 to Metal1 at the left end of the vr strap. The bottom plates reach the vss strap through a stack from Metal5.

## Tap bus

The bus holds 17 Metal4 tracks, 0.24 um wide at a pitch of 0.726 um. From the bottom up they are vss, p1, vss, n1, vss, p2, vss, n2, vss, p3, vss, n3, vss, p4, vss, n4, vss, so every tap runs between two vss shields. The lowest and highest shields lie over the NMOS and PMOS drain bars. A vss column on Metal3 runs in the gap between each pair of stages and outside both end stages, tied by Via3 to every shield that it crosses. The outer columns of a stage (ip and in) thus have a vss column 1.5 um away on their outer side, as the op and on columns have ip and in 1.5 um away on theirs. The left shield column drops to the vss strap through a stack.

The first ring had eight tracks side by side with a shield outside each end. Its taps next to each other were 135 degrees apart on one side only, which made the ring's p taps run early against its n taps by about 0.43 degree at the pins ("hq_cco: systematic tap spacing of the drawn ring").

The loads of each tap come from `python3 layout/tap_loads.py build/extracted/hq_cco.spice`, which sums the Cw elements of the extracted netlist by tap. The switched load counts a coupling to a tap d degrees away as the coupling times 1 - cos(d), and a supply as the whole coupling. The quadrature load counts it as the coupling times sin(d).

| Tap | Wiring (fF) | To supplies (fF) | To taps 45, 90, 135, 180 degrees away (fF) | Switched load (fF) | Quadrature load (fF) | Drain area (um²) | Drain perimeter (um) | Gate area (um²) |
|---|---|---|---|---|---|---|---|---|
| p1 | 22.38 | 18.00 | 2.20, 0.31, 0.42, 1.45 | 22.57 | +0.04 | 9.30 | 53.72 | 8.20 |
| n1 | 22.32 | 17.95 | 2.20, 0.30, 0.43, 1.45 | 22.52 | -0.03 | 9.30 | 53.72 | 8.20 |
| p2 | 22.29 | 17.90 | 2.21, 0.30, 0.44, 1.45 | 22.48 | +0.05 | 9.30 | 53.72 | 8.20 |
| n2 | 22.31 | 17.91 | 2.21, 0.30, 0.43, 1.45 | 22.50 | -0.03 | 9.30 | 53.72 | 8.20 |
| p3 | 22.31 | 17.88 | 2.23, 0.31, 0.44, 1.46 | 22.50 | +0.03 | 9.30 | 53.72 | 8.20 |
| n3 | 22.28 | 17.91 | 2.21, 0.30, 0.41, 1.46 | 22.47 | -0.02 | 9.30 | 53.72 | 8.20 |
| p4 | 22.33 | 17.92 | 2.22, 0.30, 0.45, 1.45 | 22.54 | -0.03 | 9.30 | 53.72 | 8.20 |
| n4 | 22.35 | 18.02 | 2.20, 0.30, 0.38, 1.45 | 22.52 | -0.01 | 9.30 | 53.72 | 8.20 |

The switched loads lie within 0.10 fF of each other, and no quadrature load exceeds 0.05 fF.

## Ports

| Port | Layer | Side |
|---|---|---|
| pbias | Metal1 | left |
| vdd | Metal2 | left |
| vss | Metal1 (strap with Metal2 above it) | left |
| p1, n1, p2, n2, p3, n3, p4, n4 | Metal4, one track each, p1 lowest | right |

Every port is labelled on its pin layer in the top cell.

## Matching

Each stage sees the same neighbours. A copy of XMpn and XMnn is placed left of stage 1, and a copy of XMpp and XMnp right of stage 4, at the spacing that the stages keep between each other. These dummies have every terminal on vr or vss, so LVS drops them as shorted dummies. They stay in the extracted netlist as devices tied to the supply. Every stage has its own tap pair at its centre, and the same tracks pass over it.

The eight taps have the same wiring. Every tap net holds one drain column, one gate column and one full-length track between two shields.

## Supplies

The vss strap is 1.4 um of Metal1 with 1.0 um of Metal2 above it, and the vr strap is 1.59 um of Metal1 with 1.19 um of Metal2, both joined by two rows of Via1 every micron. The Metal2 part keeps 0.4 um further from the rows than the Metal1 part, because at the same edge it loaded every tap through the drain bars. The vss feed runs at full strap width under the capacitors to the left edge.

## Results

Sign-off of the drawn ring comes from `signoff run signoff/hadal_quad_ring.toml`, run on 2026-12-22 at 23:31 UTC with the layout as committed. It ended with SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck (signoff runs no density or antenna rules here) |
| lvs | 34 devices and 11 ports match |
| pex | 250.1 fF of wiring (hq_cco.wiring_fF), capacitance only |
| range_high_drawn | met at every corner, least 738.56 MHz at ss_hot |
| faults | layout_swapped_taps caught by lvs:hq_cco |
| area | 2575.3 um² (hq_cco.area_um2) |

The netlist comes from `signoff extract signoff/hadal_quad_ring.toml hq_cco`, which writes `build/extracted/hq_cco.spice`. The wiring per net below is the sum of the Cw elements on each net of that netlist, so a coupling counts on both of its nets.

| Net | Wiring (fF) |
|---|---|
| each of p1 to n4 | 22.28 to 22.38 |
| pbias | 47.5 |
| vdd | 66.3 |
| vr | 82.5 |
| vss | 125.4 |

The ring bench (band 7, V_C = vdd - 0.35 V) was run on the extracted layout by the sign-off run above, and by hand with `HQ_EXTRACTED=build/extracted python3 benches/ring.py --corner CORNER`, which gave the same figures. The schematic figures come from `python3 benches/ring.py --corner CORNER` without HQ_EXTRACTED. All were run on 2026-12-22. The row range_high_drawn asks for at least 600 MHz.

| Corner | Schematic (MHz) | Extracted layout (MHz) | Ratio |
|---|---|---|---|
| tt | 809.11 | 906.58 | 1.120 |
| ss_hot | 657.85 | 738.56 | 1.123 |
| ff_cold | 978.57 | 1094.21 | 1.118 |

Note that the drawn ring now runs 12 % faster than its schematic, where the first ring ran 2 % slower. The schematic's devices take the kit's junction areas of a single finger (as = ad = w times 0.34 um when left at 0), while the drawn fingers share their drains. Each tap carries 9.30 um² of drain area and 53.72 um of drain perimeter in the extracted netlist, on 45 um of drain width, where the single-finger formula gives w times 0.34 um of area and 2 (w + 0.34 um) of perimeter for each device. With the devices twice as wide, that saving now outweighs the 22 fF of wiring on each tap. This explanation has not been separated by a run of its own.

Since the layout is drawn, `circuits/hq_cco.sp` carries no estimated wire load on vr.

## Changes of the schematic

The script reads XMsrc's w, l and m from `circuits/hq_cco.sp` and redraws the source row to match. It stops with an error when a stage device or XCdec no longer has the size and count that it draws, because those are laid out by hand. Since the source is drawn one unit a finger, a change of m changes the number of fingers and a change of w their width. The earlier form of the row, about four 2 um units a finger, was checked by running the script and `signoff run signoff/hadal_quad_ring.toml --only drc,lvs` in copies of the project with m set to 120, 161 and 200, and each passed both on 2026-12-22. With one unit a finger, the row as committed (m=41 of 8 um) passed both on 2026-12-23.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| pSD.b between the stage PMOS devices | each PCell brings its own pSD, and neighbours 0.6 um apart left gaps under 0.31 um | one pSD rectangle over the whole PMOS row |
| M2.d on the gate column stacks | a 0.3 um square Metal2 landing is under the 0.144 um² minimum area | the landing is 0.5 um wide |
| V1.b on the source well taps | four Via1 cuts on an ntap1 at 0.4 um pitch | 0.5 um pitch |
| LVS, pbias with no gate | the pbias line stopped short of the source's gate bar | the line runs to the first gate |
| wiring on the taps | the first bus packed its shields between the drain bars, which left a tighter track pitch | shields moved one pitch outside the columns, which opened the pitch to 0.944 um |
| NBL.a at the source well taps | the deck reported nBuLay under 1 um wide at the two taps placed flush with the ends of the source row (cause not traced, the middle taps passed) | the taps start 1.5 um inside the row ends |
| LU.a with m = 100 | with taps only at the row ends, the middle of a 44 um source row was over 20 um from a well tie | a row of taps along the top, at most 10 um apart |
| a failed build exited 0 | KLayout ends a script that raises SystemExit with exit code 0 and no message | the script raises RuntimeError, which exits 1 with the message |
| 0.43 degree of systematic quadrature error | taps next to each other on the first bus coupled 135 degrees apart on one side only | a vss shield on both sides of every tap ("hq_cco: systematic tap spacing of the drawn ring") |
| V1.b at the shield stack | the stack of the left shield column sat 0.3 um from the first Via1 of the vss strap | the strap's vias start at x = 0.5 um |
| V3.a on the shield tracks | with 17 tracks the pitch is no multiple of 5 nm, and the snapped Via3 cuts were no longer 0.19 um wide | every track centre is put on the 5 nm grid before its vias are drawn |
