* crucds convert: one frame woken from power-down and one converter row, its short window counted on the 400 MHz clock
.include ../spice/cds.sp
.include ../spice/column.sp
.include ../build/logic/column_logic.sp
.include column_line.sp
.include photodiode.sp
.include harness.sp

* The row's charge puts the held output near code 60, and the window of 96 counts ends long before
* the row would. A short window keeps the 400 MHz clock's edges, which set the run's time steps,
* to a quarter of a microsecond.
.param tc=50n wake=1.03u row=3.5u qrow=0.17 tcnt=2.5n counts=96 lsb={1.6/960}
.param conv_rise={row+42*tc} conv_fall={conv_rise+counts*tcnt}

* sequencer clock for 40 cycles, through the wake-up and 1 us past ready, then low
vclk clk_drv 0 pulse(0 {vddl} {wake+20n} 1n 1n 24n 50n 40)
vpd pd_src 0 pwl(0 {vddl} {wake} {vddl} {wake+2n} 0)
vavdd_step avdd_step 0 0
vpix_step pix_step 0 0
vq q 0 {qrow}

* one converter row: sel 0-100, rst 0-10, flush 0-4, az 0-20, caz 16-19, tx 22-24, hold 1-40
vsel sel_src 0 pwl(0 0 {row} 0 {row+2n} {vdd})
vrst rst_src 0 pwl(0 0 {row} 0 {row+2n} {vdd} {row+10*tc} {vdd} {row+10*tc+2n} 0)
vflush flush 0 pwl(0 0 {row} 0 {row+2n} 1 {row+4*tc} 1 {row+4*tc+2n} 0)
vaz az_src 0 pwl(0 0 {row} 0 {row+2n} {vdd} {row+20*tc} {vdd} {row+20*tc+2n} 0)
vcaz caz_src 0 pwl(0 0 {row+16*tc} 0 {row+16*tc+2n} {vdd} {row+19*tc} {vdd} {row+19*tc+2n} 0)
vtx tx_src 0 pwl(0 0 {row+22*tc} 0 {row+22*tc+2n} {vdd} {row+24*tc} {vdd} {row+24*tc+2n} 0)
vhold hold_src 0 pwl(0 0 {row+tc} 0 {row+tc+2n} {vdd} {row+40*tc} {vdd} {row+40*tc+2n} 0)

* ramp: 16 LSB down at cycle 41, then from cycle 42 one LSB a count
* A dark row holds its output a few millivolts under the auto-zero level, so the comparator is high
* until the pedestal. It falls in 20 to 30 ns, and a pedestal at conv's rise lost about 11 counts.
vramp ramp_src 0 pwl(0 0.7 {conv_rise-tc} 0.7 {conv_rise-tc+1n} {0.7-16*lsb} {conv_rise} {0.7-16*lsb}
+ {conv_fall} {0.7+(counts-16)*lsb})

* counter clock and window at vddl, 100 ps edges
* Rising edges fall half a period after conv's edges, as the chip's timing generator launches conv.
* The clock starts 4 periods ahead of the window, so that the counter's reset is released and the
* synchroniser holds the comparator's level when conv rises.
vcnt cnt_src 0 pulse(0 {vddl} {conv_rise-4.5*tcnt-50p} 100p 100p {tcnt/2-100p} {tcnt})
vconv conv_src 0 pwl(0 0 {conv_rise-50p} 0 {conv_rise+50p} {vddl} {conv_fall-50p} {vddl} {conv_fall+50p} 0)

.control
set num_threads=1
save v(conv) v(cnt_clk) v(xdut.cmp) v(vout) v(ramp) v(caz_src) v(vddl) v(code_valid) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7) v(code_8) v(code_9)
* stop 15 ns after the window: row, 42 cycles, 96 counts and 15 ns
tran 0.05n 5.855u 0 2n uic
set wr_singlescale
set wr_vecnames
let conv = v(conv)
let cnt_clk = v(cnt_clk)
let cmp = v(xdut.cmp)
let vout = v(vout)
let ramp = v(ramp)
let caz = v(caz_src)
let vddl = v(vddl)
let code_valid = v(code_valid)
let code_0 = v(code_0)
let code_1 = v(code_1)
let code_2 = v(code_2)
let code_3 = v(code_3)
let code_4 = v(code_4)
let code_5 = v(code_5)
let code_6 = v(code_6)
let code_7 = v(code_7)
let code_8 = v(code_8)
let code_9 = v(code_9)
wrdata convert.txt conv cnt_clk cmp vout ramp caz vddl code_valid code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9
.endc
.end
