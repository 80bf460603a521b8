* ota open-loop dc gain over the output swing
.include ../spice/bias.sp
.include ../spice/ota.sp

* supplies and bias
vavdd avdd 0 {vdd}
vpd pd_hv 0 0
vpdb pd_hv_b 0 {vdd}
xbias avdd 0 pd_hv pd_hv_b vbp vcp vcn vbn bias_ok bias

* servo onto the swept output
* The error is scaled up by 1000 on node drive and back down into inp, so the solver works on a
* node of some hundred millivolts rather than on the sub-millivolt input difference.
vref inn 0 0.7
vtarget target 0 1.5
edrive drive 0 target out 1000
einp inp inn drive 0 1m
xota inp inn out avdd 0 vbp vcp vcn vbn pd_hv avdd ota
cload out 0 1.3p

* tight tolerances, because the gain is a derivative of the sweep
.option reltol=1e-7 vntol=1e-12 abstol=1e-16 gmin=1e-15

.control
set num_threads=1
dc vtarget 0.6 2.4 5m

* gain against output
let vout = v(out)
let gain = abs(deriv(v(out)) / deriv(v(drive))) * 1000
let gain_db = db(gain)

* worst gain over 0.7 to 2.3 V
* Every point of the window must also track its target, which catches a servo that lost lock.
let gain_min = 1e9
let inside = 0
let off_target = 0
let index = 0
let points = length(vout)
while index < points
  if vout[index] ge 0.7 and vout[index] le 2.3
    if gain_db[index] < gain_min
      let gain_min = gain_db[index]
    end
    if abs(vout[index] - v(target)[index]) > 0.01
      let off_target = off_target + 1
    end
    let inside = inside + 1
  end
  let index = index + 1
end
if inside > 300 and off_target = 0
  echo "gain_db_min = $&gain_min"
end

* mid-swing gain
let gain_mid = -999
meas dc gain_mid find gain_db when vout=1.5
if gain_mid > -900 and off_target = 0
  echo "gain_db_mid = $&gain_mid"
end

* curve for the model, columns vout and gain in V/V
setscale vout
set wr_singlescale
set wr_vecnames
wrdata ota_dc.txt gain
.endc
.end
