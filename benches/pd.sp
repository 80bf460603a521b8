* crucds pd: the whole column active, then in power-down with the clock stopped
.include ../spice/cds.sp
.include ../spice/column.sp
.include ../build/logic/column_logic.sp
.include column_line.sp
.include photodiode.sp
.include harness.sp

.param tc=50n wake=1.03u sleep=4.03u

vclk clk_drv 0 pulse(0 {vddl} {wake+20n} 1n 1n 24n 50n {floor((sleep-wake)/tc)})
vpd pd_src 0 pwl(0 {vddl} {wake} {vddl} {wake+2n} 0 {sleep} 0 {sleep+2n} {vddl})
vavdd_step avdd_step 0 0
vpix_step pix_step 0 0
* converter idle: caz low, ramp at rest, no counter clock
vcaz caz_src 0 0
vramp ramp_src 0 0.7
vcnt cnt_src 0 0
vconv conv_src 0 0
vq q 0 0
vsel sel_src 0 0
vrst rst_src 0 0
vflush flush 0 0
vaz az_src 0 0
vtx tx_src 0 0
vhold hold_src 0 0

* As in the wake bench, a tighter truncation error keeps the steps from collapsing on avdd at a
* clock edge of the wake-up, which stopped this bench at tt once the programmable gain was in.
.option trtol=1

.control
set num_threads=1
save i(vavdd) i(vpix)
tran 1n 24u 0 5n uic
set wr_singlescale
set wr_vecnames
let idd = -(i(vavdd) + i(vpix))
wrdata pd.txt idd
.endc
.end
