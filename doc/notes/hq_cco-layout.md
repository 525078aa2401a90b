# hq_cco: drawn layout

The ring is drawn by the klayout.db script `layout/hq_cco.py`, which places the kit's PCells and draws every wire as a rectangle on the kit's layers. You build the GDS from the project's root with

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/hq_cco.py

(or `make layout`), which writes `build/layout/hq_cco.gds` with the top cell hq_cco. The GDS is never committed. `klayout -zz -r layout/plot.py` then redraws `doc/plots/hq_cco_layout.png` from it.

![hq_cco layout](../plots/hq_cco_layout.png)

## Floorplan

The cell is 67.94 um by 21.20 um. The decoupling capacitor XCdec (cap_cmim, 20 um by 20 um) is placed on the left. The ring sits to its right in four rows, from the bottom up:

1. the vss strap with one ptap1 under each stage,
2. the NMOS row of the four stages,
3. the PMOS row of the four stages in one NWell on vr, with the vr strap and one ntap1 per stage above it,
4. the source XMsrc in its own NWell on vdd, tied by a row of ntap1 above its gate bar.

The four stages are placed side by side in one orientation, stage 1 on the left, at a pitch of 9.88 um. Each stage has four columns, which hold XMpp over XMnp, XMlpp over XMlnp, XMlpn over XMlnn and XMpn over XMnn. The right half of a stage mirrors the left half. Every finger is 2.5 um wide, so that both rows have one height.

| Device | Fingers | Length (um) |
|---|---|---|
| XMpp, XMpn | 4 | 0.15 |
| XMlpp, XMlpn | 2 | 0.13 |
| XMnp, XMnn | 2 | 0.26 |
| XMlnp, XMlnn | 1 | 0.26 |
| XMsrc (m = 82) | 41 fingers of 4 um | 0.5 |

The gate bars of both rows face a channel between the rows, where four Metal1 columns join the PMOS and NMOS gates of each column. The drains are collected on Metal2 bars, op on the left half and on on the right. Two Metal2 lines in the channel cross the latch. Four Metal3 columns per stage (ip, op, on, in), all 6.9 um long, drop onto a bus of eight Metal4 tracks that runs over both rows to the tap pins on the right edge. The tracks are 0.24 um wide at a pitch of 0.944 um, and a vss shield runs one pitch outside each end of the bus.

The source is drawn as one row of ceil(m/2) fingers of about twice the unit width, so that its total width follows the schematic's m. Its drains run down on Metal1 into the vr strap, and its sources go up through Via1 to a Metal2 sheet on vdd. The capacitor's top plate reaches vr through a stack from TopMetal1 to Metal1 at the left end of the vr strap. The bottom plate reaches the vss strap through a stack from Metal5.

## Ports

| Port | Layer | Side |
|---|---|---|
| pbias | Metal1 | left |
| vdd | Metal2 | left |
| vss | Metal1 (strap with Metal2 above it) | left |
| p1, n1, p2, n2, p3, n3, p4, n4 | Metal4, one track each, p1 lowest | right |

Every port is labelled on its pin layer in the top cell.

## Matching

Each stage sees the same neighbours. A copy of XMpn and XMnn is placed left of stage 1, and a copy of XMpp and XMnp right of stage 4, at the spacing that the stages keep between each other. These dummies have every terminal on vr or vss, so LVS drops them as shorted dummies. They stay in the extracted netlist as devices tied to the supply. Every stage has its own tap pair at its centre, and the same eight tracks pass over it.

The eight taps have the same wiring. Every tap net holds one drain column, one gate column and one full-length track, and the shields give the outer tracks the same neighbour spacing as the inner ones.

## Supplies

The vss strap is 1.4 um of Metal1 with 1.0 um of Metal2 above it, and the vr strap is 1.59 um of Metal1 with 1.19 um of Metal2, both joined by two rows of Via1 every micron. The Metal2 part keeps 0.4 um further from the rows than the Metal1 part, because at the same edge it loaded every tap through the drain bars. The vss feed runs at full strap width under the capacitor to the left edge.

## Results

Sign-off of the drawn ring comes from `signoff run signoff/hadal_quad_ring.toml --only drc,lvs,pex,faults`, run on 2026-12-21 with the layout as committed.

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck (signoff runs no density or antenna rules here) |
| lvs | 34 devices and 11 ports match |
| pex | 141.0 fF of wiring (hq_cco.wiring_fF), capacitance only |
| faults | layout_swapped_taps caught by lvs:hq_cco |
| area | 1440.3 um² (hq_cco.area_um2) |

The netlist comes from `signoff extract signoff/hadal_quad_ring.toml hq_cco`, which writes `build/extracted/hq_cco.spice`. The wiring per net below is the sum of the Cw elements on each net of that netlist, so a coupling counts on both of its nets.

| Net | Wiring (fF) |
|---|---|
| each of p1 to n4 | 15.06 to 15.11 |
| pbias | 30.5 |
| vdd | 40.4 |
| vr | 49.3 |
| vss | 41.0 |

The ring bench (band 7, V_C = vdd - 0.35 V) was run on the extracted layout with `signoff sim signoff/hadal_quad_ring.toml ring --corner CORNER`, and on the schematic with `python3 benches/ring.py --corner CORNER` without HQ_EXTRACTED, both on 2026-12-21. The row range_high_drawn asks for at least 600 MHz.

| Corner | Schematic (MHz) | Extracted layout (MHz) | Ratio |
|---|---|---|---|
| tt | 828.31 | 811.58 | 0.980 |
| ss_hot | 669.84 | 657.08 | 0.981 |
| ff_cold | 1006.33 | 986.34 | 0.980 |

Since the layout is drawn, `circuits/hq_cco.sp` no longer carries the estimated wire load on vr.

## Changes of the schematic

The script reads XMsrc's w, l and m from `circuits/hq_cco.sp` and redraws the source row to match. It stops with an error when a stage device or XCdec no longer has the size that it draws, because those are laid out by hand. The source row was checked by running the script and `signoff run signoff/hadal_quad_ring.toml --only drc,lvs` in a copy of the project with m set to 60, 81 and 100, and each passed both.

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
