* lvlshift_up alone: delays and levels of the pd shifter under its column load
.include ../spice/lvlshift.sp

* supplies as in the column fixture
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 0.5
cdavdd avdd 0 100p
cdvddl vddl 0 20p

* pd at vddl through 1 kohm, 2 ns edges: high from 100 ns to 300 ns
vin in_src 0 pulse(0 {vddl} 100n 2n 2n 200n 500n)
rin in_src in 1k

xdut in out out_b avdd vddl 0 lvlshift_up

* gates on pd_hv in the column: bias start-up, bias_ok and clamps, OTA clamp, wire
xgpu1 avdd out avdd avdd sg13_hv_pmos w=0.5u l=40u
xgokp avdd out avdd avdd sg13_hv_pmos w=1u l=1u
xgokn 0 out 0 0 sg13_hv_nmos w=1u l=1u
xgcl1 0 out 0 0 sg13_hv_nmos w=1u l=1u
xgcl2 0 out 0 0 sg13_hv_nmos w=1u l=1u
xgcl3 0 out 0 0 sg13_hv_nmos w=1u l=1u
xgota 0 out 0 0 sg13_hv_nmos w=2u l=0.5u
cwout out 0 30f

* gates on pd_hv_b: kick enables, clamps and wire
xgen1 0 out_b 0 0 sg13_hv_nmos w=1u l=1u
xgen2 0 out_b 0 0 sg13_hv_nmos w=1u l=1u
xgcb1 avdd out_b avdd avdd sg13_hv_pmos w=2u l=1u
xgcb2 avdd out_b avdd avdd sg13_hv_pmos w=2u l=1u
xgcb3 avdd out_b avdd avdd sg13_hv_pmos w=2u l=1u
xgcb4 avdd out_b avdd avdd sg13_hv_pmos w=1u l=1u
cwoutb out_b 0 10f $ estimate, the column lines carry none on pd_hv_b

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(in) v(out) v(out_b) v(avdd) v(vddl)
tran 0.1n 500n 0 0.5n

* levels at the end of each state, delays from the input's half swing
let avdd_v = v(avdd)[0]
let in_n = v(in)/v(vddl)[0]
let out_n = v(out)/avdd_v
let outb_n = v(out_b)/avdd_v
let out_low0 = -1
let out_high = -1
let out_low = -1
let outb_high = -1
let outb_low = -1
let t_in_rise = -1
let t_in_fall = -1
let t_out_rise = -1
let t_out_fall = -1
let t_outb_fall = -1
let t_outb_rise = -1
meas tran out_low0 find v(out) at=90n
meas tran out_high find v(out) at=290n
meas tran outb_low find v(out_b) at=290n
meas tran out_low find v(out) at=490n
meas tran outb_high find v(out_b) at=490n
meas tran t_in_rise when in_n=0.5 rise=1
meas tran t_in_fall when in_n=0.5 fall=1
meas tran t_out_rise when out_n=0.5 rise=1
meas tran t_out_fall when out_n=0.5 fall=1
meas tran t_outb_fall when outb_n=0.5 fall=1
meas tran t_outb_rise when outb_n=0.5 rise=1

* A shifter that does not switch both ways, or stops short of a rail, prints nothing.
let rail = 0.05*avdd_v
let switched = (out_low0 gt -rail) & (out_low0 lt rail) & (out_high gt avdd_v-rail) & (out_low gt -rail) & (out_low lt rail)
let switched = switched & (outb_low gt -rail) & (outb_low lt rail) & (outb_high gt avdd_v-rail)
let switched = switched & (t_out_rise gt t_in_rise) & (t_out_fall gt t_in_fall) & (t_in_rise gt 0) & (t_in_fall gt 0)
let switched = switched & (t_outb_fall gt t_in_rise) & (t_outb_rise gt t_in_fall)
if switched
  let tpd_rise_ns = 1e9*(t_out_rise - t_in_rise)
  let tpd_fall_ns = 1e9*(t_out_fall - t_in_fall)
  let tpd_b_fall_ns = 1e9*(t_outb_fall - t_in_rise)
  let tpd_b_rise_ns = 1e9*(t_outb_rise - t_in_fall)
  echo "tpd_rise_ns = $&tpd_rise_ns"
  echo "tpd_fall_ns = $&tpd_fall_ns"
  echo "tpd_b_fall_ns = $&tpd_b_fall_ns"
  echo "tpd_b_rise_ns = $&tpd_b_rise_ns"
  echo "out_high_v = $&out_high"
  echo "out_low_v = $&out_low"
end
.endc
.end
