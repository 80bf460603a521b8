* crucds offset: one dark row with the column line driven from the bench
.include ../spice/cds.sp
.include column_line.sp

.param tc=50n wake=0.2u row=1.5u vcol=1.2 rfollower=8k

* supplies and the vddl controls that the sequencer holds steady once ready
vavdd avdd 0 {vdd}
vvddl vddl 0 {vddl}
vpd pd_src 0 pwl(0 {vddl} {wake} {vddl} {wake+2n} 0)
rpd pd_src pd 1k
vreset cds_reset 0 0
vrow row_en 0 {vddl}

* phases at avdd through 1 kohm: az 0-20, hold 16-40, sel held high
vaz az_src 0 pwl(0 0 {row} 0 {row+2n} {vdd} {row+20*tc} {vdd} {row+20*tc+2n} 0)
raz az_src az 1k
vhold hold_src 0 pwl(0 0 {row+16*tc} 0 {row+16*tc+2n} {vdd} {row+40*tc} {vdd} {row+40*tc+2n} 0)
rhold hold_src hold 1k
vsel sel_src 0 {vdd}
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
xshift avdd vddl 0 pd cds_reset row_en az hold sel pd_hv pd_hv_b az_int az_int_b hold_int hold_int_b
+ sel_int bias_ok bias_ok_lv lvlshift
xsink col vbn 0 col_sink
xcds col vref vout az_int az_int_b hold_int hold_int_b pd_hv avdd 0 vbp vcp vcn vbn cds
xnext 0 vout 0 0 sg13_hv_nmos w=4u l=1u
cnext vout 0 50f

.control
set num_threads=1
save v(vout) v(vref)
tran 0.5n 4u 0 2n
meas tran vout_held find v(vout) at=3.5u
meas tran vref_held find v(vref) at=3.5u
if (vout_held > 0.3) & (vout_held < 1.1)
  let vos = 1000*(vout_held - vref_held)/4
  echo "vos_in_mv = $&vos"
end
.endc
.end
