* constant-gm bias with start-up, power-down clamps and bias_ok

.subckt bias avdd vss pd_hv pd_hv_b vbp vcp vcn vbn bias_ok

* core, diode branch
xmp1 core_p1 vbp_core avdd avdd sg13_hv_pmos w=12u l=1u $ unit pmos, 5 uA
xmpc1 vbn_core vcp core_p1 avdd sg13_hv_pmos w=12u l=1u
xmnc1 vbn_core vcn core_n1 vss sg13_hv_nmos w=3u l=1u
xmn1 core_n1 vbn_core vss vss sg13_hv_nmos w=3u l=1u $ unit nmos, gm near 1/R

* core, degenerated branch
xmp2 core_p2 vbp_core avdd avdd sg13_hv_pmos w=12u l=1u
xmpc2 vbp_core vcp core_p2 avdd sg13_hv_pmos w=12u l=1u
xmnc2 vbp_core vcn core_n2 vss sg13_hv_nmos w=12u l=1u
xmn2a core_n2 vbn_core core_r vss sg13_hv_nmos w=3u l=1u $ four units, K = 4
xmn2b core_n2 vbn_core core_r vss sg13_hv_nmos w=3u l=1u
xmn2c core_n2 vbn_core core_r vss sg13_hv_nmos w=3u l=1u
xmn2d core_n2 vbn_core core_r vss sg13_hv_nmos w=3u l=1u
xr core_r vss vss rppd w=1u l=68u b=0 $ about 18 kohm, 5 uA in a cascoded unit at tt

* vbn replica
xmp3 rep_p3 vbp_core avdd avdd sg13_hv_pmos w=12u l=1u
xmpc3 vbn vcp rep_p3 avdd sg13_hv_pmos w=12u l=1u
xmnc3 vbn vcn rep_n3 vss sg13_hv_nmos w=3u l=1u
xmn3 rep_n3 vbn vss vss sg13_hv_nmos w=3u l=1u

* vbp replica
xmn4 rep_n4 vbn_core vss vss sg13_hv_nmos w=3u l=1u
xmnc4 vbp vcn rep_n4 vss sg13_hv_nmos w=3u l=1u
xmpc4 vbp vcp rep_p4 avdd sg13_hv_pmos w=12u l=1u
xmp4 rep_p4 vbp avdd avdd sg13_hv_pmos w=12u l=1u

* vcn generator
* The bottom device runs in triode with its gate on vcn. Its length sets the
* headroom left under a unit-density cascode, 95 to 175 mV over the corners.
xmp5 vcn vbp_core avdd avdd sg13_hv_pmos w=3u l=1u $ quarter unit, 1.25 uA
xmn5t vcn vcn gen_n5 vss sg13_hv_nmos w=0.75u l=1u $ cascode at unit density
xmn5b gen_n5 vcn vss vss sg13_hv_nmos w=0.5u l=5u

* vcp generator
xmn6 vcp vbn_core vss vss sg13_hv_nmos w=0.75u l=1u $ quarter unit, 1.25 uA
xmp6t vcp vcp gen_p6 avdd sg13_hv_pmos w=3u l=1u $ cascode at unit density
xmp6b gen_p6 vcp avdd avdd sg13_hv_pmos w=1u l=2u $ triode, 115 to 145 mV of headroom

* start-up
* startup is high while the loop is dead and sits near 40 mV once the core
* runs. The sense device beats the 0.5 uA pull-up at about half the core current.
* The upper device alone is gated by pd_hv. The lower one is always on, so that the node
* between them follows startup, clamped at avdd in power-down, and never floats.
xsu_pu1 startup_mid pd_hv avdd avdd sg13_hv_pmos w=0.5u l=40u $ weak pull-up, off in power-down
xsu_pu2 startup vss startup_mid avdd sg13_hv_pmos w=0.5u l=40u $ second half of the 80 um length
xsu_sense startup vbn_core vss vss sg13_hv_nmos w=0.6u l=1u
xsu_kick_p vbp_core startup kick_p vss sg13_hv_nmos w=1u l=4u $ long to limit the overshoot
xsu_en_p kick_p pd_hv_b vss vss sg13_hv_nmos w=1u l=1u
xsu_kick_c vcp startup kick_c vss sg13_hv_nmos w=0.5u l=4u $ only unlocks the pmos cascodes
xsu_en_c kick_c pd_hv_b vss vss sg13_hv_nmos w=1u l=1u

* bias_ok
xok_p1 ok_mid pd_hv avdd avdd sg13_hv_pmos w=1u l=1u
xok_p2 bias_ok startup ok_mid avdd sg13_hv_pmos w=1u l=1u
xok_n1 bias_ok startup vss vss sg13_hv_nmos w=1u l=1u
xok_n2 bias_ok pd_hv vss vss sg13_hv_nmos w=1u l=1u

* power-down clamps
* startup is clamped high, not low, so that bias_ok cannot pulse when pd falls.
* The kick devices are held off by their enable devices instead.
xcl_vbn vbn pd_hv vss vss sg13_hv_nmos w=1u l=1u
xcl_vcn vcn pd_hv vss vss sg13_hv_nmos w=1u l=1u
xcl_nc vbn_core pd_hv vss vss sg13_hv_nmos w=1u l=1u
xcl_vbp vbp pd_hv_b avdd avdd sg13_hv_pmos w=2u l=1u
xcl_vcp vcp pd_hv_b avdd avdd sg13_hv_pmos w=2u l=1u
xcl_pc vbp_core pd_hv_b avdd avdd sg13_hv_pmos w=2u l=1u
xcl_su startup pd_hv_b avdd avdd sg13_hv_pmos w=1u l=1u

.ends bias
