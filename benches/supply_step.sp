* crucds supply step: three dark rows, the second with a 50 mV step on avdd and the third on vdd_pix
.include ../spice/cds.sp
.include ../spice/column.sp
.include ../build/logic/column_logic.sp
.include column_line.sp
.include photodiode.sp
.include harness.sp

* rows of 56 cycles; each step rises 300 ns into amplify (cycle 28) and falls at cycle 53, after the
* held output has been read at cycle 50
.param tc=50n period={56*tc} wake=1.03u row=3.5u step=50m
.param avdd_row={row+period} pix_row={row+2*period}

* The clock runs for 40 cycles, through the wake-up and 1 us past ready, then stops low.
vclk clk_drv 0 pulse(0 {vddl} {wake+20n} 1n 1n 24n 50n 40)
vpd pd_src 0 pwl(0 {vddl} {wake} {vddl} {wake+2n} 0)
vavdd_step avdd_step 0 pwl(0 0 {avdd_row+28*tc} 0 {avdd_row+28*tc+2n} {step} {avdd_row+53*tc} {step}
+ {avdd_row+53*tc+2n} 0)
vpix_step pix_step 0 pwl(0 0 {pix_row+28*tc} 0 {pix_row+28*tc+2n} {step} {pix_row+53*tc} {step}
+ {pix_row+53*tc+2n} 0)
* converter idle: caz low, ramp at rest, no counter clock
vcaz caz_src 0 0
vramp ramp_src 0 0.7
vcnt cnt_src 0 0
vconv conv_src 0 0
vq q 0 0

* row phases in cycles: sel 0-52, rst 0-10, flush 0-4, az 0-20, tx 22-24, hold 1-40
vsel sel_src 0 pulse(0 {vdd} {row} 2n 2n {52*tc} {period} 3)
vrst rst_src 0 pulse(0 {vdd} {row} 2n 2n {10*tc} {period} 3)
vflush flush 0 pulse(0 1 {row} 2n 2n {4*tc} {period} 3)
vaz az_src 0 pulse(0 {vdd} {row} 2n 2n {20*tc} {period} 3)
vtx tx_src 0 pulse(0 {vdd} {row+22*tc} 2n 2n {2*tc} {period} 3)
vhold hold_src 0 pulse(0 {vdd} {row+tc} 2n 2n {39*tc} {period} 3)

.control
set num_threads=1
save v(sel_src) v(az_src) v(tx_src) v(hold_src) v(col) v(vout) v(avdd) v(vdd_pix)
tran 0.5n 11.9u 0 2n uic
set wr_singlescale
set wr_vecnames
let sel = v(sel_src)
let az = v(az_src)
let tx = v(tx_src)
let hold = v(hold_src)
let col = v(col)
let vout = v(vout)
let avdd = v(avdd)
let vdd_pix = v(vdd_pix)
wrdata supply_step.txt sel az tx hold col vout avdd vdd_pix
.endc
.end
