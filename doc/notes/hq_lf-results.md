# hq_lf: forcing and discharge

Source of every figure here: the schematic (ngspice runs of the SPICE netlists in circuits/ with the kit's models and estimated wire loads, no layout extracted), made by the benches this note describes. Those benches were run from a scratch folder and are not committed.

C_main is 30 units and C_ripple one unit of a 21 um square cap_cmim (663 fF), so the ratio is exact by construction. A two-bit decoder closes one pass gate from vint to vmid (code 1), vlo (code 2) or vhi (code 3). While bias_dly is low both vint and vc are pulled to vss.

The testbench runs hq_vi (which holds R_LP and the divider), hq_cp with pump_en low and hq_lf together, with vc_force and bias_en driven through 1 kOhm with 100 ps edges. vint starts discharged.

| Corner | vmid, from 0 V | vlo, from vmid | vhi, from vlo | Drift over 500 ns released | Discharge after bias_en falls |
|---|---|---|---|---|---|
| tt | 477 ns | 312 ns | 387 ns | under 0.02 mV | 0 V within 150 ns |
| ss_hot | 593 ns | 392 ns | 493 ns | under 0.1 mV | 0.4 mV at 150 ns |
| ff_cold | 371 ns | 248 ns | 299 ns | under 0.02 mV | 0 V within 150 ns |

The times are to within 5 mV of the level. vint ends within 0.4 mV of each level. Note that the first force to vmid takes up to 0.6 us at ss_hot, longer than the 0.5 us given to it in the cold start budget (hadal-quad architecture, Budgets). A stiffer divider would shorten it at the cost of more current.

## Not run

The crossed corners and the force with the pump enabled.
