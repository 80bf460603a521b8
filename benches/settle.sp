* crucds settle: one frame with the 1.6 V output step, amplify held 4 us after a calibration row
.include ../spice/cds.sp
.include ../spice/column.sp
.include ../build/seq/sequencer.sp
.include column_line.sp
.include photodiode.sp
.include harness.sp
.include charge_trim.sp

.param tc=50n wake=1.03u trim_row=3.5u row=7.7u qfull=4.1

vclk clk_drv 0 pulse(0 {vddl} {wake+20n} 1n 1n 24n 50n)
vpd pd_src 0 pwl(0 {vddl} {wake} {vddl} {wake+2n} 0)

* calibration row of 80 cycles trims the charge for a 0.4 V column step
vsamres sample_reset 0 pwl(0 0 {trim_row+19.5*tc} 0 {trim_row+19.5*tc+1n} 1 {trim_row+19.9*tc} 1 {trim_row+19.9*tc+1n} 0)
vsamsig sample_signal 0 pwl(0 0 {trim_row+39.5*tc} 0 {trim_row+39.5*tc+1n} 1 {trim_row+39.9*tc} 1 {trim_row+39.9*tc+1n} 0)
vtrim trim 0 pwl(0 0 {trim_row+82*tc} 0 {trim_row+82*tc+10n} 1)
xtrim col q sample_reset sample_signal trim charge_trim qstart={qfull} target=0.4

* calibration row: sel 0-80, rst 0-10, az 0-20, tx 22-24, hold 16-40
* measured row: sel 0-110, rst 0-10, az 0-20, tx 22-24, hold 16-104
vsel sel_src 0 pwl(0 0 {trim_row} 0 {trim_row+2n} {vdd} {trim_row+80*tc} {vdd} {trim_row+80*tc+2n} 0
+ {row} 0 {row+2n} {vdd} {row+110*tc} {vdd} {row+110*tc+2n} 0)
vrst rst_src 0 pwl(0 0 {trim_row} 0 {trim_row+2n} {vdd} {trim_row+10*tc} {vdd} {trim_row+10*tc+2n} 0
+ {row} 0 {row+2n} {vdd} {row+10*tc} {vdd} {row+10*tc+2n} 0)
vaz az_src 0 pwl(0 0 {trim_row} 0 {trim_row+2n} {vdd} {trim_row+20*tc} {vdd} {trim_row+20*tc+2n} 0
+ {row} 0 {row+2n} {vdd} {row+20*tc} {vdd} {row+20*tc+2n} 0)
vtx tx_src 0 pwl(0 0 {trim_row+22*tc} 0 {trim_row+22*tc+2n} {vdd} {trim_row+24*tc} {vdd} {trim_row+24*tc+2n} 0
+ {row+22*tc} 0 {row+22*tc+2n} {vdd} {row+24*tc} {vdd} {row+24*tc+2n} 0)
vhold hold_src 0 pwl(0 0 {trim_row+16*tc} 0 {trim_row+16*tc+2n} {vdd} {trim_row+40*tc} {vdd} {trim_row+40*tc+2n} 0
+ {row+16*tc} 0 {row+16*tc+2n} {vdd} {row+104*tc} {vdd} {row+104*tc+2n} 0)

.control
set num_threads=1
save v(tx_src) v(vout)
tran 0.5n 13.4u 0 2n uic
set wr_singlescale
set wr_vecnames
let tx = v(tx_src)
let vout = v(vout)
wrdata settle.txt tx vout
.endc
.end
