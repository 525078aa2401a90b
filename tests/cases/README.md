# Measurement test cases

The waveform files here are generated: `make_cases.py` writes them (`make cases`), and they are committed with it so the tests run without it.

| File | What it is |
|---|---|
| `edges_known.txt` | ref at 50 MHz, fb 30 ps late, out at 500 MHz (ten times ref), all with 100 ps linear edges, 250 ns long, in the column layout of ngspice `wrdata` with a header row |
| `edges_truncated.txt` | the same file cut in the middle of a row |
| `edges_garbled.txt` | the same file with one field of row 40 replaced by text that is not a number |
| `spur_known.txt` | v(ref) at 50 MHz and v(clk0) at 500 MHz with 30 ps edges, every clk0 edge moved by 1 ps times the sine of the reference phase, 520 ns long, so its reference spurs sit at -56.08 dBc |
| `spur_truncated.txt` | the same file cut in the middle of a row two thirds of the way through |
| `lock_known.txt` | a short run in lock as the loop bench writes it: v(xcore.refd) at 50 MHz, v(fb) off each reference edge by the errors listed in `make_cases.py` (50 ps early at the first edge, and at most 30 ps off at the next ten), v(clk0) at exactly ten times the reference and v(xcore.vc) flat at 0.6 V, 228 ns long |
| `lock_truncated.txt` | the same file cut in the middle of a row four fifths of the way through |
| `quadrature_sample.txt` | the log of one mismatch sample as the quadrature bench prints it (`command.log` of a sign-off job), written by hand with round figures: spacings 89.5, 92.0, 88.25 and 90.25 deg and duty cycles 50.5, 49.0, 50.25 and 50.0 % at the pins, so 2.0 deg and 1.0 % |

The waveform files carry no comment line, as an ngspice `wrdata` file has none, so they say here that they are generated. The reader passes over lines that start with # ahead of the column header, which the noise tables of `make_noise_cases.py` begin with.

The flow report excerpts are written by hand in the format of the OpenROAD flow's reports and logs, and each says so in its first line, which the readers pass over because it lies outside the section or table they read.

| File | What it is |
|---|---|
| `flow_finish_known.txt` | sections of `6_finish.rpt` with a worst setup slack of 0.81 ns; the flow's report has no hold line |
| `flow_finish_unparsed.txt` | the worst slack section with `INF` in place of the setup slack, a line that must fail |
| `flow_corner_slack_known.txt` | the flow script's `6_corner_slack.rpt`, with a section a corner: setup 0.8123 and hold 0.2761 ns at slow, setup 3.4410 and hold -0.0040 ns at fast |
| `flow_corner_slack_no_hold.txt` | the same report with the fast corner's hold line missing |
| `flow_route_known.txt` | a `5_2_route.log` whose three iterations leave 41, 3 and 0 violations, then complete |
| `flow_route_unfinished.txt` | a route log that stops after its first iteration |
| `flow_report_known.txt` | the cell type report of `6_report.log`, 1566 cells and 17656.35 um² in all, of which 402 fill cells and 1520.35 um² |
| `flow_report_unparsed.txt` | a cell type report with one row that has lost its area |
