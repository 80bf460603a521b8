* crucds cycle: two frames, each woken from power-down, one CDS row at the column step of a 1.6 V output
.include ../spice/cds.sp
.include ../spice/column.sp
.include ../build/logic/column_logic.sp
.include column_line.sp
.include photodiode.sp
.include harness.sp

* frames of 8.5 us: wake, row from 2.47 us to 6.47 us, 2 us of power-down
.param tc=50n frame=8.5u wake=1.03u row=3.5u awake={frame-2u} qfull=4.1

* clock trains of the two frames in series
* Each train runs for 40 cycles, through the wake-up and 1 us past ready, then stops low before the
* row. From there the sequencer's outputs are static and nothing analog sees the clock, whose edges
* took most of the run time on the standard cells.
vclk1 clk_drv clk_mid pulse(0 {vddl} {wake+20n} 1n 1n 24n 50n 40)
vclk2 clk_mid 0 pulse(0 {vddl} {frame+wake+20n} 1n 1n 24n 50n 40)
vpd pd_src 0 pulse({vddl} 0 {wake} 2n 2n {awake} {frame} 2)
vavdd_step avdd_step 0 0
vpix_step pix_step 0 0
vq q 0 {qfull*4/gain}

* row phases in cycles: sel 0-80, rst 0-10, flush 0-4, az 0-20, tx 22-24, hold 1-40
vsel sel_src 0 pulse(0 {vdd} {row} 2n 2n {80*tc} {frame} 2)
vrst rst_src 0 pulse(0 {vdd} {row} 2n 2n {10*tc} {frame} 2)
vflush flush 0 pulse(0 1 {row} 2n 2n {4*tc} {frame} 2)
vaz az_src 0 pulse(0 {vdd} {row} 2n 2n {20*tc} {frame} 2)
vtx tx_src 0 pulse(0 {vdd} {row+22*tc} 2n 2n {2*tc} {frame} 2)
vhold hold_src 0 pulse(0 {vdd} {row+tc} 2n 2n {39*tc} {frame} 2)

* comparator running: caz 16-19, the ramp's pedestal of 16 LSB at cycle 41 and from cycle 42 its
* rise of one LSB in 2.5 ns, which power-down cuts short
.param lsb={1.6/960} ramp_rise={1024*2.5n} ped1={row+41*tc} ped2={frame+row+41*tc}
vcaz caz_src 0 pulse(0 {vdd} {row+16*tc} 2n 2n {3*tc} {frame} 2)
vcnt cnt_src 0 0
vconv conv_src 0 0
vramp ramp_src 0 pwl(0 0.7 {ped1} 0.7 {ped1+1n} {0.7-16*lsb} {ped1+tc} {0.7-16*lsb}
+ {ped1+tc+ramp_rise} {0.7+(1024-16)*lsb} {ped1+tc+ramp_rise+50n} 0.7
+ {ped2} 0.7 {ped2+1n} {0.7-16*lsb} {ped2+tc} {0.7-16*lsb}
+ {ped2+tc+ramp_rise} {0.7+(1024-16)*lsb} {ped2+tc+ramp_rise+50n} 0.7)

.control
set num_threads=1
save v(sel_src) v(az_src) v(tx_src) v(hold_src) v(col) v(vout) v(vref) v(ready) i(vavdd) i(vpix) v(gain_value)
tran 0.5n 16.1u 0 2n uic
set wr_singlescale
set wr_vecnames
let sel = v(sel_src)
let az = v(az_src)
let tx = v(tx_src)
let hold = v(hold_src)
let col = v(col)
let vout = v(vout)
let vref = v(vref)
let ready = v(ready)
let idd = -(i(vavdd) + i(vpix))
let gain = v(gain_value)
wrdata cycle.txt sel az tx hold col vout vref ready idd gain
.endc
.end
