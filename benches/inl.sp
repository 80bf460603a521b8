* crucds inl: nine column steps from 0 to 0.4 V after one wake-up and two calibration rows, and the lag of a dark row
.include ../spice/cds.sp
.include ../spice/column.sp
.include ../build/logic/column_logic.sp
.include column_line.sp
.include photodiode.sp
.include harness.sp
.include charge_trim.sp

* rows of 56 cycles, two on the calibration charges, then one to eight eighths of the trimmed
* charge, a dark row right after the full-scale row and a dark row after that one
* The second dark row is the zero step of the line, and the first one differs from it by the lag.
.param tc=50n period={56*tc} wake=1.03u row=3.5u cal1={row} cal2={row+period} qfull=4.1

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

* charge trim on the first two rows
vs1r s1r 0 pwl(0 0 {cal1+19.5*tc} 0 {cal1+19.5*tc+1n} 1 {cal1+19.9*tc} 1 {cal1+19.9*tc+1n} 0)
vs1s s1s 0 pwl(0 0 {cal1+39.5*tc} 0 {cal1+39.5*tc+1n} 1 {cal1+39.9*tc} 1 {cal1+39.9*tc+1n} 0)
vs2r s2r 0 pwl(0 0 {cal2+19.5*tc} 0 {cal2+19.5*tc+1n} 1 {cal2+19.9*tc} 1 {cal2+19.9*tc+1n} 0)
vs2s s2s 0 pwl(0 0 {cal2+39.5*tc} 0 {cal2+39.5*tc+1n} 1 {cal2+39.9*tc} 1 {cal2+39.9*tc+1n} 0)
vtrim1 trim1 0 pwl(0 0 {cal1+53*tc} 0 {cal1+53*tc+10n} 1)
vtrim2 trim2 0 pwl(0 0 {cal2+53*tc} 0 {cal2+53*tc+10n} 1)
xtrim col qtrim s1r s1s s2r s2s trim1 trim2 charge_trim qstart={qfull} target=0.4

* share of the charge for each row, stepped while tx is low
vshare share 0 pwl(0 1
+ {row+2*period-100n} {1} {row+2*period-99n} {1/8}
+ {row+3*period-100n} {1/8} {row+3*period-99n} {2/8}
+ {row+4*period-100n} {2/8} {row+4*period-99n} {3/8}
+ {row+5*period-100n} {3/8} {row+5*period-99n} {4/8}
+ {row+6*period-100n} {4/8} {row+6*period-99n} {5/8}
+ {row+7*period-100n} {5/8} {row+7*period-99n} {6/8}
+ {row+8*period-100n} {6/8} {row+8*period-99n} {7/8}
+ {row+9*period-100n} {7/8} {row+9*period-99n} {8/8}
+ {row+10*period-100n} {8/8} {row+10*period-99n} {0})
bq q 0 v = v(qtrim) * v(share)

* row phases in cycles: sel 0-52, rst 0-10, flush 0-4, az 0-20, tx 22-24, hold 1-40
vsel sel_src 0 pulse(0 {vdd} {row} 2n 2n {52*tc} {period} 12)
vrst rst_src 0 pulse(0 {vdd} {row} 2n 2n {10*tc} {period} 12)
vflush flush 0 pulse(0 1 {row} 2n 2n {4*tc} {period} 12)
vaz az_src 0 pulse(0 {vdd} {row} 2n 2n {20*tc} {period} 12)
vtx tx_src 0 pulse(0 {vdd} {row+22*tc} 2n 2n {2*tc} {period} 12)
vhold hold_src 0 pulse(0 {vdd} {row+tc} 2n 2n {39*tc} {period} 12)

.control
set num_threads=1
save v(sel_src) v(az_src) v(tx_src) v(hold_src) v(col) v(vout)
tran 0.5n 37.2u 0 2n uic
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
