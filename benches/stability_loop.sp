* cds loops for the stability bench, included by measure/stability_bench.py after the cut cds

* supplies and bias
vavdd avdd 0 {vdd}
vpd pd_hv 0 0
vpdb pd_hv_b 0 {vdd}
xbias avdd 0 pd_hv pd_hv_b vbp vcp vcn vbn bias_ok bias

* The extracted rppd bodies are nets with capacitors alone, which leave the dc matrix singular.
* A 1 Tohm shunt on every node gives them a dc path, far too weak to move an ac figure.
.option rshunt=1e12

* auto-zero copy, az closed and hold open
vref_az ref_src_az 0 0.7
rref_az ref_src_az vref_az 2k
cref_az vref_az 0 10p
vcol_az col_src_az 0 1.2
rcol_az col_src_az col_az 5k $ source follower output
ccol_az col_az 0 1.4p $ column line, 2.4 pF with Cs
vaz_az az_az 0 {vdd}
vazb_az azb_az 0 0
vhold_az hold_az 0 0
vholdb_az holdb_az 0 {vdd}
xaz col_az vref_az vout_az az_az azb_az hold_az holdb_az pd_hv avdd 0 vbp vcp vcn vbn cds
cnext_az vout_az 0 100f

* amplify copy, az open and hold closed onto C_hold
vref_amp ref_src_amp 0 0.7
rref_amp ref_src_amp vref_amp 2k
cref_amp vref_amp 0 10p
vcol_amp col_src_amp 0 0.8
rcol_amp col_src_amp col_amp 5k $ source follower output
ccol_amp col_amp 0 1.4p $ column line, 2.4 pF with Cs
vaz_amp az_amp 0 0
vazb_amp azb_amp 0 {vdd}
vhold_amp hold_amp 0 {vdd}
vholdb_amp holdb_amp 0 0
xamp col_amp vref_amp vout_amp az_amp azb_amp hold_amp holdb_amp pd_hv avdd 0 vbp vcp vcn vbn cds
cnext_amp vout_amp 0 100f $ next stage

.option method=gear reltol=1e-4

.control
set num_threads=1

* operating point
* The op starts from the nodesets that the bench script takes from a wake-up transient, and can
* still end elsewhere, so both outputs are checked before any figure is printed.
op
let out_az = v(xaz.amp)
let out_amp = v(xamp.amp)
set dc_ok = 0
if abs(out_az - 0.7) < 0.05 and abs(out_amp - 1.5) < 0.2
  set dc_ok = 1
end
echo "out_az_v = $&out_az"
echo "out_amp_v = $&out_amp"
save v(xaz.xota.core) v(xaz.amp) v(xamp.xota.core) v(xamp.amp) v.xaz.xota.vprobe#branch v.xamp.xota.vprobe#branch

* voltage injection
ac dec 40 1e3 2e9
let tv_az = -v(xaz.xota.core) / v(xaz.amp)
let tv_amp = -v(xamp.xota.core) / v(xamp.amp)

* current injection, from a second operating point checked as the first
alterparam probe_v=0
alterparam probe_i=1
reset
op
let out_az_again = v(xaz.amp)
let out_amp_again = v(xamp.amp)
if abs(out_az_again - 0.7) > 0.05 or abs(out_amp_again - 1.5) > 0.2
  set dc_ok = 0
end
ac dec 40 1e3 2e9
let in_az = -v.xaz.xota.vprobe#branch
let in_amp = -v.xamp.xota.vprobe#branch
let ti_az = (1 - in_az) / in_az
let ti_amp = (1 - in_amp) / in_amp

* loop gain
let t_az = (ac1.tv_az * ti_az - 1) / (ac1.tv_az + ti_az + 2)
let t_amp = (ac1.tv_amp * ti_amp - 1) / (ac1.tv_amp + ti_amp + 2)
let gain_az = db(t_az)
let gain_amp = db(t_amp)
let phase_az = 180 / pi * cph(t_az)
let phase_amp = 180 / pi * cph(t_amp)

* margins, printed only with a crossing found
let fc_az = -1
let fc_amp = -1
meas ac fc_az when gain_az=0 fall=1
meas ac fc_amp when gain_amp=0 fall=1
if $dc_ok > 0 and fc_az > 0
  meas ac phase_at_az find phase_az at=fc_az
  let pm_az = 180 + phase_at_az
  let fc_az_mhz = fc_az / 1e6
  echo "fc_az_mhz = $&fc_az_mhz"
  echo "pm_az_deg = $&pm_az"
end
if $dc_ok > 0 and fc_amp > 0
  meas ac phase_at_amp find phase_amp at=fc_amp
  let pm_amp = 180 + phase_at_amp
  let fc_amp_mhz = fc_amp / 1e6
  echo "fc_amp_mhz = $&fc_amp_mhz"
  echo "pm_amp_deg = $&pm_amp"
end
.endc
