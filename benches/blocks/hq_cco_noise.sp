* hq_cco noise sources: converter, pump and R_LP at the loop's static point
.include corner.spice
.include cells.spice

.param band=6 vc=0.6 vr=0.73 parts=0
.include params.spice
.csparam parts={parts}

* supply, V_C and static inputs behind 1 kOhm
Vdd vdd 0 {vdd}
Vvc vc 0 {vc} ac 1
Vb0 b0_src 0 {vdd*(band-2*floor(band/2))}
Vb1 b1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2_src 0 {vdd*floor(band/4)}
Vbias_en bias_en_src 0 {vdd}
Vhigh high_src 0 {vdd}
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rbias_en bias_en_src bias_en 1k
Rup high_src up 1k
Rdn high_src dn 1k
Rpump_en high_src pump_en 1k

* converter with R_LP held at V_C on both ends
* lpb sits on a noiseless source, so the current in Vlpa is the noise of R_LP and its band switches alone.
Xvi vc b0 b1 b2 bias_en pbias vmid vlo vhi bias_dly lpa lpb vdd 0 hq_vi
Vlpa lpa vc 0
Vlpb lpb 0 {vc}

* pump with UP and DN both on, as through the reset pulse, its output held at V_C
Xcp up dn pump_en pump_out pbias vdd 0 hq_cp
Vpump pump_out vc 0

* converter tail line on pbias
Xbias pbias bias_dly tbias vdd 0 hq_dts_bias

* I_X probes with their drains at the ring supply level
* XMprobe reads the converter's noise on pbias through one master unit. XMown is the same unit on a
* noiseless gate source set to pbias by the control section, which gives the unit's own noise.
XMprobe probe pbias vdd vdd sg13_lv_pmos w=8u l=0.5u m=1 $ one unit of the master, as the ring source
Vprobe probe probe_src 0
Vprobe_src probe_src 0 {vr}
XMown own own_gate vdd vdd sg13_lv_pmos w=8u l=0.5u m=1 $ as XMprobe
Vown own_gate 0 {vdd/2}
Vown_meter own own_src 0
Vown_src own_src 0 {vr}

* meters as voltages
Hconverter converter_out 0 Vprobe 1
Hown own_out 0 Vown_meter 1
Hpump pump_noise 0 Vpump 1
Hlp lp_out 0 Vlpa 1

* wire estimates between blocks
Cw_vc vc 0 10f
Cw_pbias pbias 0 10f
Cw_tbias tbias 0 10f
Cw_vmid vmid 0 10f
Cw_vlo vlo 0 10f
Cw_vhi vhi 0 10f
Cw_bias_dly bias_dly 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let gate = v(pbias)
alter vown dc=$&gate
op
let probe_ua = 1e6*i(vprobe)
let own_ua = 1e6*i(vown_meter)
let pbias = v(pbias)
echo noisebias probe_ua=$&probe_ua own_ua=$&own_ua pbias=$&pbias

* one spectrum for each output, in A/sqrt(Hz)
foreach output converter_out own_out pump_noise lp_out
  noise v($output) vvc dec 5 1e3 1e10
  setplot previous
  wrdata noise_{$output}.txt onoise_spectrum
  destroy all
end

* with parts=1, the share of every device in converter_out, in an ASCII raw file
if parts > 0
  set filetype=ascii
  noise v(converter_out) vvc dec 5 1e3 1e10 1
  setplot previous
  write noise_parts.raw
  destroy all
end
.endc
.end
