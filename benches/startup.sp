* bias start-up on a supply ramp and after a power-down release
.include ../spice/bias.sp
.option itl4=200 method=gear

* Copy "ramp" sees avdd rise from 0 in 100 us with pd low. Copy "wake" sits
* in power-down at full supply and is released at 100 us. Both are read at 110 us.
.param tramp=100u

.subckt line_loads avdd vbp vcp vcn vbn

* OTA and column sink gates
vdrain dload 0 1.5
xfold1 fold1 vbn 0 0 sg13_hv_nmos w=24u l=1u
xfold2 fold2 vbn 0 0 sg13_hv_nmos w=24u l=1u
xcasn1 dload vcn fold1 0 sg13_hv_nmos w=8u l=1u
xcasn2 dload vcn fold2 0 sg13_hv_nmos w=8u l=1u
xsink dload vbn 0 0 sg13_hv_nmos w=9u l=1u
xtail dload vbp avdd avdd sg13_hv_pmos w=96u l=1u
vcasp avdd casp 0.35
xcasp1 dload vcp casp avdd sg13_hv_pmos w=8u l=1u
xcasp2 dload vcp casp avdd sg13_hv_pmos w=8u l=1u

* wire, estimated
cwire_vbn vbn 0 50f
cwire_vbp vbp 0 50f
cwire_vcn vcn 0 50f
cwire_vcp vcp 0 50f

* unit reader under a vcn cascode
vread dload read_d 0
xread_c read_d vcn read_s 0 sg13_hv_nmos w=3u l=1u
xread_s read_s vbn 0 0 sg13_hv_nmos w=3u l=1u
.ends line_loads

* ramp copy
vsup_r sup_r 0 pwl(0 0 {tramp} {vdd})
rsup_r sup_r avdd_r 1
cdec_r avdd_r 0 20p
rpd_r pd_r 0 1k
rpdb_r avdd_r pdb_r 1k
xbias_r avdd_r 0 pd_r pdb_r vbp_r vcp_r vcn_r vbn_r ok_r bias
cok_r ok_r 0 10f
xload_r avdd_r vbp_r vcp_r vcn_r vbn_r line_loads

* wake copy
vsup_w sup_w 0 {vdd}
rsup_w sup_w avdd_w 1
cdec_w avdd_w 0 20p
vpd_w pdsrc_w 0 pulse({vdd} 0 {tramp} 10n 10n 1 2)
rpd_w pdsrc_w pd_w 1k
vpdb_w pdbsrc_w 0 pulse(0 {vdd} {tramp} 10n 10n 1 2)
rpdb_w pdbsrc_w pdb_w 1k
xbias_w avdd_w 0 pd_w pdb_w vbp_w vcp_w vcn_w vbn_w ok_w bias
cok_w ok_w 0 10f
xload_w avdd_w vbp_w vcp_w vcn_w vbn_w line_loads

.control
set num_threads=1
save i(v.xload_r.vread) i(v.xload_w.vread) v(xbias_r.startup) v(xbias_w.startup) v(ok_r) v(ok_w)
tran 5n 110.2u 0 5n

* both copies at the read instant
* Failing values first, because a failed meas keeps whatever was there.
let i_ramp = 0
let i_pd = 0
let su_ramp = 99
let su_pd = 99
meas tran i_ramp find i(v.xload_r.vread) at=110u
meas tran i_pd find i(v.xload_w.vread) at=110u
meas tran su_ramp find v(xbias_r.startup) at=110u
meas tran su_pd find v(xbias_w.startup) at=110u
meas tran ok_ramp find v(ok_r) at=110u
meas tran ok_pd find v(ok_w) at=110u

let i_ramp_ua = i_ramp*1e6
let i_pd_ua = i_pd*1e6
echo "i_ramp_ua = $&i_ramp_ua"
echo "i_pd_ua = $&i_pd_ua"
let su_max = max(su_ramp, su_pd)
echo "startup_off_v = $&su_max"

* The start-up counts as off below 0.2 V, which is 0.3 V or more under the
* kick devices' threshold at every corner. 1.8 uA is half the reader current
* at slow_cold, the lowest corner, so a dead or half-started core never passes.
if (su_ramp < 0.2) & (su_pd < 0.2) & (i_ramp_ua > 1.8) & (i_pd_ua > 1.8)
  let err = 100*abs(i_ramp_ua - i_pd_ua)/i_pd_ua
  echo "err_pct = $&err"
end
.endc
.end
