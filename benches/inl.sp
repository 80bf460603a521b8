* crucds inl: nine column steps from 0 to 0.4 V after one wake-up, one row each
.include ../spice/cds.sp
.include ../spice/column.sp
.include ../build/seq/sequencer.sp
.include column_line.sp
.include photodiode.sp
.include harness.sp

* rows of 84 cycles, the charge stepped in eighths of the full charge before each row
.param tc=50n period={84*tc} wake=1.03u row=3.5u qfull=4.1

vclk clk_drv 0 pulse(0 {vddl} {wake+20n} 1n 1n 24n 50n)
vpd pd_src 0 pwl(0 {vddl} {wake} {vddl} {wake+2n} 0)
vq q 0 pwl(0 0
+ {row+1*period-100n} {qfull*0/8} {row+1*period-99n} {qfull*1/8}
+ {row+2*period-100n} {qfull*1/8} {row+2*period-99n} {qfull*2/8}
+ {row+3*period-100n} {qfull*2/8} {row+3*period-99n} {qfull*3/8}
+ {row+4*period-100n} {qfull*3/8} {row+4*period-99n} {qfull*4/8}
+ {row+5*period-100n} {qfull*4/8} {row+5*period-99n} {qfull*5/8}
+ {row+6*period-100n} {qfull*5/8} {row+6*period-99n} {qfull*6/8}
+ {row+7*period-100n} {qfull*6/8} {row+7*period-99n} {qfull*7/8}
+ {row+8*period-100n} {qfull*7/8} {row+8*period-99n} {qfull*8/8})

* row phases in cycles: sel 0-80, rst 0-10, az 0-20, tx 22-24, hold 16-40
vsel sel_src 0 pulse(0 {vdd} {row} 2n 2n {80*tc} {period} 9)
vrst rst_src 0 pulse(0 {vdd} {row} 2n 2n {10*tc} {period} 9)
vaz az_src 0 pulse(0 {vdd} {row} 2n 2n {20*tc} {period} 9)
vtx tx_src 0 pulse(0 {vdd} {row+22*tc} 2n 2n {2*tc} {period} 9)
vhold hold_src 0 pulse(0 {vdd} {row+16*tc} 2n 2n {24*tc} {period} 9)

.control
set num_threads=1
save v(sel_src) v(az_src) v(tx_src) v(hold_src) v(col) v(vout)
tran 0.5n 41.4u 0 2n uic
set wr_singlescale
set wr_vecnames
let sel = v(sel_src)
let az = v(az_src)
let tx = v(tx_src)
let hold = v(hold_src)
let col = v(col)
let vout = v(vout)
wrdata inl.txt sel az tx hold col vout
.endc
.end
