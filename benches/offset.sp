* crucds offset: one dark row with the column line driven from the bench, at the gain of the deck
.include ../spice/cds.sp
.include column_line.sp

.param tc=50n wake=0.7u row=2u vcol=1.2 rfollower=8k gain=4

* supplies ramp in 0.5 us with pd high, the vddl controls that the sequencer holds once ready and
* the feedback sections of the gain
* The deck starts with uic from every node at 0 V, as the column benches do: the self-biased core
* and the latches have no DC operating point that converges without it.
vavdd avdd_src 0 pwl(0 0 0.5u {vdd})
ravdd avdd_src avdd 0.5
vvddl vddl_src 0 pwl(0 0 0.5u {vddl})
rvddl vddl_src vddl 0.5
cdavdd avdd 0 100p $ board and package decoupling
cdvddl vddl 0 20p
vpd pd_src 0 pwl(0 0 0.5u {vddl} {wake} {vddl} {wake+2n} 0)
rpd pd_src pd 1k
vreset cds_reset 0 0
vrow row_en 0 pwl(0 0 0.5u {vddl})
vsectionb section_b 0 pwl(0 0 0.5u {gain < 16 ? vddl : 0})
vsectionc section_c 0 pwl(0 0 0.5u {gain < 8 ? vddl : 0})
* the gain as a node, because the control block cannot read a parameter
vgain gain_value 0 {gain}

* phases at avdd through 1 kohm: az 0-20, hold 1-40, sel held high
vaz az_src 0 pwl(0 0 {row} 0 {row+2n} {vdd} {row+20*tc} {vdd} {row+20*tc+2n} 0)
raz az_src az 1k
vhold hold_src 0 pwl(0 0 {row+tc} 0 {row+tc+2n} {vdd} {row+40*tc} {vdd} {row+40*tc+2n} 0)
rhold hold_src hold 1k
vsel sel_src 0 pwl(0 0 0.5u {vdd})
rsel sel_src sel 1k

* reference, 2 kohm into 10 pF of line
vvref vref_src 0 0.7
rvref vref_src vref 2k
cvref vref 0 10p

* column: a dark follower seen through its output impedance, then the line and the sink
vfollow follow 0 {vcol}
rfollow follow pix {rfollower}
xline pix col rows 0 column_line
vrows rows 0 1.0

xbias avdd 0 pd_hv pd_hv_b vbp vcp vcn vbn bias_ok bias
xshift avdd avdd vddl 0 pd cds_reset row_en az hold sel section_b section_c pd_hv pd_hv_b az_int az_int_b
+ hold_int hold_int_b sel_int section_b_hv section_b_hv_b section_c_hv section_c_hv_b boost_b bias_ok bias_ok_lv
+ caz caz_int caz_int_b lvlshift
xsink col vbn 0 col_sink
xcds col vref vout az_int az_int_b hold_int hold_int_b section_b_hv section_b_hv_b section_c_hv section_c_hv_b
+ boost_b pd_hv avdd 0 vbp vcp vcn vbn cds
* comparator idle on the held output, its ramp at rest
* caz is high until the wake-up ends, as cds_reset holds it in the column, so its gates start at
* their reset level.
vcaz caz 0 pwl(0 0 0.5u {vdd} {wake} {vdd} {wake+2n} 0)
xcmp vout ramp caz_int caz_int_b cmp pd_hv pd_hv_b avdd vddl 0 vbp vcp vcn vbn comparator
vramp ramp_src 0 0.7
rramp ramp_src ramp 1k
cramp ramp 0 2p
ccmp cmp 0 5f
* bias routing, the same estimates as in the column
cwvbn vbn 0 40f
cwvcn vcn 0 30f
cwvbp vbp 0 30f
cwvcp vcp 0 30f
cwpd pd_hv 0 30f
cwcaz caz_int 0 10f
xnext 0 vout 0 0 sg13_hv_nmos w=4u l=1u
cnext vout 0 50f

.control
set num_threads=1
save v(vout) v(vref) v(gain_value)
tran 0.5n 4.5u 0 2n uic
meas tran vout_held find v(vout) at=4.3u
meas tran vref_held find v(vref) at=4.3u
meas tran gain_run find v(gain_value) at=4.3u
if (vout_held > 0.3) & (vout_held < 1.1)
  let vos_out = 1000*(vout_held - vref_held)
  let vos = vos_out/gain_run
  echo "vos_out_mv = $&vos_out"
  echo "vos_in_mv = $&vos"
end
.endc
.end
