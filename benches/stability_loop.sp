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
* every feedback section in, gain 4
xaz col_az vref_az vout_az az_az azb_az hold_az holdb_az avdd 0 avdd 0 avdd pd_hv avdd 0 vbp vcp vcn vbn cds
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
* every feedback section in, gain 4
xamp col_amp vref_amp vout_amp az_amp azb_amp hold_amp holdb_amp avdd 0 avdd 0 avdd pd_hv avdd 0 vbp vcp vcn vbn cds
cnext_amp vout_amp 0 100f $ next stage

* the same two copies at gain 16, sections B and C off and the tail boost on
* The boost is held off while cds_reset is high, so through the wake-up the stage sits in auto-zero
* with hold open and the boost off, like the gain-4 copy. A row's auto-zero has hold closed from
* cycle 1, which this copy takes.
vref_az16 ref_src_az16 0 0.7
rref_az16 ref_src_az16 vref_az16 2k
cref_az16 vref_az16 0 10p
vcol_az16 col_src_az16 0 1.2
rcol_az16 col_src_az16 col_az16 5k $ source follower output
ccol_az16 col_az16 0 1.4p $ column line, 2.4 pF with Cs
vaz_az16 az_az16 0 {vdd}
vazb_az16 azb_az16 0 0
vhold_az16 hold_az16 0 {vdd}
vholdb_az16 holdb_az16 0 0
xaz16 col_az16 vref_az16 vout_az16 az_az16 azb_az16 hold_az16 holdb_az16 0 avdd 0 avdd 0 pd_hv avdd 0 vbp vcp vcn vbn cds
cnext_az16 vout_az16 0 100f

vref_amp16 ref_src_amp16 0 0.7
rref_amp16 ref_src_amp16 vref_amp16 2k
cref_amp16 vref_amp16 0 10p
vcol_amp16 col_src_amp16 0 0.8
rcol_amp16 col_src_amp16 col_amp16 5k $ source follower output
ccol_amp16 col_amp16 0 1.4p $ column line, 2.4 pF with Cs
vaz_amp16 az_amp16 0 0
vazb_amp16 azb_amp16 0 {vdd}
vhold_amp16 hold_amp16 0 {vdd}
vholdb_amp16 holdb_amp16 0 0
xamp16 col_amp16 vref_amp16 vout_amp16 az_amp16 azb_amp16 hold_amp16 holdb_amp16 0 avdd 0 avdd 0 pd_hv avdd 0 vbp vcp vcn vbn cds
cnext_amp16 vout_amp16 0 100f $ next stage

.option method=gear reltol=1e-4

.control
set num_threads=1

* operating point
* The op starts from the nodesets that the bench script takes from a wake-up transient, and can
* still end elsewhere, so both outputs are checked before any figure is printed.
op
let out_az = v(xaz.amp)
let out_amp = v(xamp.amp)
let out_az16 = v(xaz16.amp)
let out_amp16 = v(xamp16.amp)
set dc_ok = 0
if abs(out_az - 0.7) < 0.05 and abs(out_amp - 1.5) < 0.2 and abs(out_az16 - 0.7) < 0.05 and abs(out_amp16 - 1.5) < 0.2
  set dc_ok = 1
end
echo "out_az_v = $&out_az"
echo "out_amp_v = $&out_amp"
echo "out_az_gain16_v = $&out_az16"
echo "out_amp_gain16_v = $&out_amp16"
save v(xaz.xota.core) v(xaz.amp) v(xamp.xota.core) v(xamp.amp) v.xaz.xota.vprobe#branch v.xamp.xota.vprobe#branch
save v(xaz16.xota.core) v(xaz16.amp) v(xamp16.xota.core) v(xamp16.amp) v.xaz16.xota.vprobe#branch v.xamp16.xota.vprobe#branch

* voltage injection
ac dec 40 1e3 2e9
let tv_az = -v(xaz.xota.core) / v(xaz.amp)
let tv_amp = -v(xamp.xota.core) / v(xamp.amp)
let tv_az16 = -v(xaz16.xota.core) / v(xaz16.amp)
let tv_amp16 = -v(xamp16.xota.core) / v(xamp16.amp)

* current injection, from a second operating point checked as the first
alterparam probe_v=0
alterparam probe_i=1
reset
op
let out_az_again = v(xaz.amp)
let out_amp_again = v(xamp.amp)
let out_az16_again = v(xaz16.amp)
let out_amp16_again = v(xamp16.amp)
if abs(out_az_again - 0.7) > 0.05 or abs(out_amp_again - 1.5) > 0.2
  set dc_ok = 0
end
if abs(out_az16_again - 0.7) > 0.05 or abs(out_amp16_again - 1.5) > 0.2
  set dc_ok = 0
end
ac dec 40 1e3 2e9
let in_az = -v.xaz.xota.vprobe#branch
let in_amp = -v.xamp.xota.vprobe#branch
let ti_az = (1 - in_az) / in_az
let ti_amp = (1 - in_amp) / in_amp
let in_az16 = -v.xaz16.xota.vprobe#branch
let in_amp16 = -v.xamp16.xota.vprobe#branch
let ti_az16 = (1 - in_az16) / in_az16
let ti_amp16 = (1 - in_amp16) / in_amp16

* loop gain
let t_az = (ac1.tv_az * ti_az - 1) / (ac1.tv_az + ti_az + 2)
let t_amp = (ac1.tv_amp * ti_amp - 1) / (ac1.tv_amp + ti_amp + 2)
let gain_az = db(t_az)
let gain_amp = db(t_amp)
let phase_az = 180 / pi * cph(t_az)
let phase_amp = 180 / pi * cph(t_amp)
let t_az16 = (ac1.tv_az16 * ti_az16 - 1) / (ac1.tv_az16 + ti_az16 + 2)
let t_amp16 = (ac1.tv_amp16 * ti_amp16 - 1) / (ac1.tv_amp16 + ti_amp16 + 2)
let gain_az16 = db(t_az16)
let gain_amp16 = db(t_amp16)
let phase_az16 = 180 / pi * cph(t_az16)
let phase_amp16 = 180 / pi * cph(t_amp16)

* margins, printed only with a crossing found
let fc_az = -1
let fc_amp = -1
meas ac fc_az when gain_az=0 fall=1
meas ac fc_amp when gain_amp=0 fall=1
let fc_az16 = -1
let fc_amp16 = -1
meas ac fc_az16 when gain_az16=0 fall=1
meas ac fc_amp16 when gain_amp16=0 fall=1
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
if $dc_ok > 0 and fc_az16 > 0
  meas ac phase_at_az16 find phase_az16 at=fc_az16
  let pm_az16 = 180 + phase_at_az16
  let fc_az16_mhz = fc_az16 / 1e6
  echo "fc_az_gain16_mhz = $&fc_az16_mhz"
  echo "pm_az_gain16_deg = $&pm_az16"
end
if $dc_ok > 0 and fc_amp16 > 0
  meas ac phase_at_amp16 find phase_amp16 at=fc_amp16
  let pm_amp16 = 180 + phase_at_amp16
  let fc_amp16_mhz = fc_amp16 / 1e6
  echo "fc_amp_gain16_mhz = $&fc_amp16_mhz"
  echo "pm_amp_gain16_deg = $&pm_amp16"
end
.endc
