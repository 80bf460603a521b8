* crucds comparator: ten comparators through one converter row, dark and nine held levels
.option method=gear

* row timing: sel rises at row (cycle 0), caz 16 to 19, tx 22, hold 1 to 40, pedestal 41, conv 42 to 93.2
.param tc=50n ramp_up=100n wake=200n row=1.5u lsb={1.6/960} count=2.5n
.param tconv={row+42*tc}

* one lane: the stage's output through the closed loop and S_hold onto C_hold, the comparator and its load
.subckt lane ramp_line hold hold_b caz caz_b pd_hv pd_hv_b avdd vddl vbp vcp vcn vbn step=0
vstage stage 0 pwl(0 0.7 {row+22*tc} 0.7 {row+22*tc+50n} {0.7+step})
rloop stage amp 3k $ the closed loop's output resistance, estimate
xshold_n amp hold vout 0 sg13_hv_nmos w=1u l=0.45u
xshold_p amp hold_b vout avdd sg13_hv_pmos w=2u l=0.4u
xchold vout 0 cap_cmim w=25.8u l=25.8u
cwire vout 0 15f
xnext 0 vout 0 0 sg13_hv_nmos w=4u l=1u
cnext vout 0 50f

* ramp line
rline ramp_line ramp 1k
cline ramp 0 2p

* own supply senses
vsense_a avdd avdd_c 0
vsense_l vddl vddl_c 0
xcmp vout ramp caz caz_b cmp pd_hv pd_hv_b avdd_c vddl_c 0 vbp vcp vcn vbn comparator
cload cmp 0 5f
.ends lane

* supplies ramp up in power-down, which is released at 200 ns
vavdd avdd 0 pwl(0 0 {ramp_up} {vdd})
vvddl vddl 0 pwl(0 0 {ramp_up} {vddl})
vpd pd_hv 0 pwl(0 0 {ramp_up} {vdd} {wake} {vdd} {wake+10n} 0)
vpdb pd_hv_b 0 pwl(0 0 {wake} 0 {wake+10n} {vdd})
xbias avdd 0 pd_hv pd_hv_b vbp vcp vcn vbn bias_ok bias
cwvbn vbn 0 40f
cwvcn vcn 0 30f
cwvbp vbp 0 30f
cwvcp vcp 0 30f

* caz is held high through the wake-up, as cds_reset holds it in the column
vcaz caz 0 pwl(0 0 {ramp_up} {vdd} 1.2u {vdd} {1.2u+2n} 0 {row+16*tc} 0 {row+16*tc+2n} {vdd} {row+19*tc} {vdd} {row+19*tc+2n} 0)
vcazb caz_b 0 pwl(0 0 1.2u 0 {1.2u+2n} {vdd} {row+16*tc} {vdd} {row+16*tc+2n} 0 {row+19*tc} 0 {row+19*tc+2n} {vdd})
vhold hold 0 pwl(0 0 {row+tc} 0 {row+tc+2n} {vdd} {row+40*tc} {vdd} {row+40*tc+2n} 0)
vholdb hold_b 0 pwl(0 0 {ramp_up} {vdd} {row+tc} {vdd} {row+tc+2n} 0 {row+40*tc} 0 {row+40*tc+2n} {vdd})
vsel sel 0 pwl(0 0 {row} 0 {row+2n} {vdd} {row+100*tc} {vdd} {row+100*tc+2n} 0)
vconv conv 0 pwl(0 0 {tconv} 0 {tconv+0.1n} {vddl} {tconv+1024*count} {vddl} {tconv+1024*count+0.1n} 0)

* ramp: 16 LSB down a cycle before conv's rise, then one LSB a count for 1024 counts from it, back
* to 0.7 V after
vramp ramp_line 0 pwl(0 0.7 {tconv-tc} 0.7 {tconv-tc+1n} {0.7-16*lsb} {tconv} {0.7-16*lsb}
+ {tconv+1024*count} {0.7-16*lsb+1024*lsb} {tconv+1024*count+1n} 0.7)

* dark, then nine held levels from 0.05 to 1.6 V above the auto-zero level
x0 ramp_line hold hold_b caz caz_b pd_hv pd_hv_b avdd vddl vbp vcp vcn vbn lane step=0
x1 ramp_line hold hold_b caz caz_b pd_hv pd_hv_b avdd vddl vbp vcp vcn vbn lane step=0.05
x2 ramp_line hold hold_b caz caz_b pd_hv pd_hv_b avdd vddl vbp vcp vcn vbn lane step=0.24375
x3 ramp_line hold hold_b caz caz_b pd_hv pd_hv_b avdd vddl vbp vcp vcn vbn lane step=0.4375
x4 ramp_line hold hold_b caz caz_b pd_hv pd_hv_b avdd vddl vbp vcp vcn vbn lane step=0.63125
x5 ramp_line hold hold_b caz caz_b pd_hv pd_hv_b avdd vddl vbp vcp vcn vbn lane step=0.825
x6 ramp_line hold hold_b caz caz_b pd_hv pd_hv_b avdd vddl vbp vcp vcn vbn lane step=1.01875
x7 ramp_line hold hold_b caz caz_b pd_hv pd_hv_b avdd vddl vbp vcp vcn vbn lane step=1.2125
x8 ramp_line hold hold_b caz caz_b pd_hv pd_hv_b avdd vddl vbp vcp vcn vbn lane step=1.40625
x9 ramp_line hold hold_b caz caz_b pd_hv pd_hv_b avdd vddl vbp vcp vcn vbn lane step=1.6

.control
set num_threads=1
save v(caz) v(conv) v(sel)
+ v(x0.vout) v(x1.vout) v(x2.vout) v(x3.vout) v(x4.vout) v(x5.vout) v(x6.vout) v(x7.vout) v(x8.vout) v(x9.vout)
+ v(x0.ramp) v(x1.ramp) v(x2.ramp) v(x3.ramp) v(x4.ramp) v(x5.ramp) v(x6.ramp) v(x7.ramp) v(x8.ramp) v(x9.ramp)
+ v(x0.cmp) v(x1.cmp) v(x2.cmp) v(x3.cmp) v(x4.cmp) v(x5.cmp) v(x6.cmp) v(x7.cmp) v(x8.cmp) v(x9.cmp)
+ i(v.x0.vsense_a) i(v.x1.vsense_a) i(v.x2.vsense_a) i(v.x3.vsense_a) i(v.x4.vsense_a)
+ i(v.x5.vsense_a) i(v.x6.vsense_a) i(v.x7.vsense_a) i(v.x8.vsense_a) i(v.x9.vsense_a)
+ i(v.x0.vsense_l) i(v.x1.vsense_l) i(v.x2.vsense_l) i(v.x3.vsense_l) i(v.x4.vsense_l)
+ i(v.x5.vsense_l) i(v.x6.vsense_l) i(v.x7.vsense_l) i(v.x8.vsense_l) i(v.x9.vsense_l)
* The bias has no Newton operating point at slow_hot, so the run starts from zero with the supplies
* ramping, and ends 20 ns after the row.
tran 0.5n 6.52u 0 10n uic
set wr_singlescale
set wr_vecnames
let caz = v(caz)
let conv = v(conv)
let sel = v(sel)
let vout_0 = v(x0.vout)
let ramp_0 = v(x0.ramp)
let cmp_0 = v(x0.cmp)
let idd_0 = i(v.x0.vsense_a) + i(v.x0.vsense_l)
let vout_1 = v(x1.vout)
let ramp_1 = v(x1.ramp)
let cmp_1 = v(x1.cmp)
let idd_1 = i(v.x1.vsense_a) + i(v.x1.vsense_l)
let vout_2 = v(x2.vout)
let ramp_2 = v(x2.ramp)
let cmp_2 = v(x2.cmp)
let idd_2 = i(v.x2.vsense_a) + i(v.x2.vsense_l)
let vout_3 = v(x3.vout)
let ramp_3 = v(x3.ramp)
let cmp_3 = v(x3.cmp)
let idd_3 = i(v.x3.vsense_a) + i(v.x3.vsense_l)
let vout_4 = v(x4.vout)
let ramp_4 = v(x4.ramp)
let cmp_4 = v(x4.cmp)
let idd_4 = i(v.x4.vsense_a) + i(v.x4.vsense_l)
let vout_5 = v(x5.vout)
let ramp_5 = v(x5.ramp)
let cmp_5 = v(x5.cmp)
let idd_5 = i(v.x5.vsense_a) + i(v.x5.vsense_l)
let vout_6 = v(x6.vout)
let ramp_6 = v(x6.ramp)
let cmp_6 = v(x6.cmp)
let idd_6 = i(v.x6.vsense_a) + i(v.x6.vsense_l)
let vout_7 = v(x7.vout)
let ramp_7 = v(x7.ramp)
let cmp_7 = v(x7.cmp)
let idd_7 = i(v.x7.vsense_a) + i(v.x7.vsense_l)
let vout_8 = v(x8.vout)
let ramp_8 = v(x8.ramp)
let cmp_8 = v(x8.cmp)
let idd_8 = i(v.x8.vsense_a) + i(v.x8.vsense_l)
let vout_9 = v(x9.vout)
let ramp_9 = v(x9.ramp)
let cmp_9 = v(x9.cmp)
let idd_9 = i(v.x9.vsense_a) + i(v.x9.vsense_l)
wrdata comparator.txt caz conv sel vout_0 vout_1 vout_2 vout_3 vout_4 vout_5 vout_6 vout_7 vout_8 vout_9
+ ramp_0 ramp_1 ramp_2 ramp_3 ramp_4 ramp_5 ramp_6 ramp_7 ramp_8 ramp_9
+ cmp_0 cmp_1 cmp_2 cmp_3 cmp_4 cmp_5 cmp_6 cmp_7 cmp_8 cmp_9
+ idd_0 idd_1 idd_2 idd_3 idd_4 idd_5 idd_6 idd_7 idd_8 idd_9
.endc
.end
