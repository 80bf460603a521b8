* crucds settle: one frame with the 1.6 V output step at the harness gain, amplify held 4 us after two calibration rows
.include ../spice/cds.sp
.include ../spice/column.sp
.include ../build/logic/column_logic.sp
.include column_line.sp
.include photodiode.sp
.include harness.sp
.include charge_trim.sp

.param tc=50n wake=1.03u cal1=3.5u cal2=6.3u row=9.1u qfull=4.1

* The clock runs for 40 cycles, through the wake-up and 1 us past ready, then stops low. From there
* the sequencer's outputs are static and nothing analog sees the clock, whose edges took two thirds
* of the run time on the standard cells.
vclk clk_drv 0 pulse(0 {vddl} {wake+20n} 1n 1n 24n 50n 40)
vpd pd_src 0 pwl(0 {vddl} {wake} {vddl} {wake+2n} 0)
vavdd_step avdd_step 0 0
vpix_step pix_step 0 0
* converter idle: caz low, ramp at rest, no counter clock
vcaz caz_src 0 0
vramp ramp_src 0 0.7
vcnt cnt_src 0 0
vconv conv_src 0 0

* two calibration rows of 56 cycles trim the charge for the column step of a 1.6 V output step
vs1r s1r 0 pwl(0 0 {cal1+19.5*tc} 0 {cal1+19.5*tc+1n} 1 {cal1+19.9*tc} 1 {cal1+19.9*tc+1n} 0)
vs1s s1s 0 pwl(0 0 {cal1+39.5*tc} 0 {cal1+39.5*tc+1n} 1 {cal1+39.9*tc} 1 {cal1+39.9*tc+1n} 0)
vs2r s2r 0 pwl(0 0 {cal2+19.5*tc} 0 {cal2+19.5*tc+1n} 1 {cal2+19.9*tc} 1 {cal2+19.9*tc+1n} 0)
vs2s s2s 0 pwl(0 0 {cal2+39.5*tc} 0 {cal2+39.5*tc+1n} 1 {cal2+39.9*tc} 1 {cal2+39.9*tc+1n} 0)
vtrim1 trim1 0 pwl(0 0 {cal1+53*tc} 0 {cal1+53*tc+10n} 1)
vtrim2 trim2 0 pwl(0 0 {cal2+53*tc} 0 {cal2+53*tc+10n} 1)
xtrim col q s1r s1s s2r s2s trim1 trim2 charge_trim qstart={qfull*4/gain} target={1.6/gain}

* calibration rows: sel 0-52, rst 0-10, flush 0-4, az 0-20, tx 22-24, hold 1-40
* measured row: sel 0-110, hold 1-104, amplify held 4 us
vsel sel_src 0 pwl(0 0
+ {cal1} 0 {cal1+2n} {vdd} {cal1+52*tc} {vdd} {cal1+52*tc+2n} 0
+ {cal2} 0 {cal2+2n} {vdd} {cal2+52*tc} {vdd} {cal2+52*tc+2n} 0
+ {row} 0 {row+2n} {vdd} {row+110*tc} {vdd} {row+110*tc+2n} 0)
vrst rst_src 0 pwl(0 0
+ {cal1} 0 {cal1+2n} {vdd} {cal1+10*tc} {vdd} {cal1+10*tc+2n} 0
+ {cal2} 0 {cal2+2n} {vdd} {cal2+10*tc} {vdd} {cal2+10*tc+2n} 0
+ {row} 0 {row+2n} {vdd} {row+10*tc} {vdd} {row+10*tc+2n} 0)
vflush flush 0 pwl(0 0
+ {cal1} 0 {cal1+2n} 1 {cal1+4*tc} 1 {cal1+4*tc+2n} 0
+ {cal2} 0 {cal2+2n} 1 {cal2+4*tc} 1 {cal2+4*tc+2n} 0
+ {row} 0 {row+2n} 1 {row+4*tc} 1 {row+4*tc+2n} 0)
vaz az_src 0 pwl(0 0
+ {cal1} 0 {cal1+2n} {vdd} {cal1+20*tc} {vdd} {cal1+20*tc+2n} 0
+ {cal2} 0 {cal2+2n} {vdd} {cal2+20*tc} {vdd} {cal2+20*tc+2n} 0
+ {row} 0 {row+2n} {vdd} {row+20*tc} {vdd} {row+20*tc+2n} 0)
vtx tx_src 0 pwl(0 0
+ {cal1+22*tc} 0 {cal1+22*tc+2n} {vdd} {cal1+24*tc} {vdd} {cal1+24*tc+2n} 0
+ {cal2+22*tc} 0 {cal2+22*tc+2n} {vdd} {cal2+24*tc} {vdd} {cal2+24*tc+2n} 0
+ {row+22*tc} 0 {row+22*tc+2n} {vdd} {row+24*tc} {vdd} {row+24*tc+2n} 0)
vhold hold_src 0 pwl(0 0
+ {cal1+tc} 0 {cal1+tc+2n} {vdd} {cal1+40*tc} {vdd} {cal1+40*tc+2n} 0
+ {cal2+tc} 0 {cal2+tc+2n} {vdd} {cal2+40*tc} {vdd} {cal2+40*tc+2n} 0
+ {row+tc} 0 {row+tc+2n} {vdd} {row+104*tc} {vdd} {row+104*tc+2n} 0)

.control
set num_threads=1
save v(tx_src) v(vout)
tran 0.5n 14.7u 0 2n uic
set wr_singlescale
set wr_vecnames
let tx = v(tx_src)
let vout = v(vout)
wrdata settle.txt tx vout
.endc
.end
