* crucds settle: one frame with the 1.6 V output step, amplify held 4 us
.include ../spice/cds.sp
.include ../spice/column.sp
.include ../build/seq/sequencer.sp
.include column_line.sp
.include photodiode.sp
.include harness.sp

.param tc=50n wake=1.03u row=3.5u qfull=4.1

vclk clk_drv 0 pulse(0 {vddl} {wake+20n} 1n 1n 24n 50n)
vpd pd_src 0 pwl(0 {vddl} {wake} {vddl} {wake+2n} 0)
vq q 0 {qfull}

* row phases in cycles: sel 0-110, rst 0-10, az 0-20, tx 22-24, hold 16-104
vsel sel_src 0 pwl(0 0 {row} 0 {row+2n} {vdd} {row+110*tc} {vdd} {row+110*tc+2n} 0)
vrst rst_src 0 pwl(0 0 {row} 0 {row+2n} {vdd} {row+10*tc} {vdd} {row+10*tc+2n} 0)
vaz az_src 0 pwl(0 0 {row} 0 {row+2n} {vdd} {row+20*tc} {vdd} {row+20*tc+2n} 0)
vtx tx_src 0 pwl(0 0 {row+22*tc} 0 {row+22*tc+2n} {vdd} {row+24*tc} {vdd} {row+24*tc+2n} 0)
vhold hold_src 0 pwl(0 0 {row+16*tc} 0 {row+16*tc+2n} {vdd} {row+104*tc} {vdd} {row+104*tc+2n} 0)

.control
set num_threads=1
save v(tx_src) v(vout)
tran 0.5n 9.2u 0 2n uic
set wr_singlescale
set wr_vecnames
let tx = v(tx_src)
let vout = v(vout)
wrdata settle.txt tx vout
.endc
.end
