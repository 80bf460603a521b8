* crucds column: pixel, sink, bias, level shifters, CDS stage and sequencer

.subckt column avdd vdd_pix vrd vddl vss clk pd gain_0 gain_1 rst tx sel az hold vref pd_node pix_col col vout
+ ready
xpixel pd_node pix_col tx rst sel_int vdd_pix vrd vss pixel
xsink col vbn vss col_sink
xbias avdd vss pd_hv pd_hv_b vbp vcp vcn vbn bias_ok bias
xshift avdd vdd_pix vddl vss pd cds_reset row_en az hold sel section_b section_c pd_hv pd_hv_b az_int az_int_b
+ hold_int hold_int_b sel_int section_b_hv section_b_hv_b section_c_hv section_c_hv_b boost_b bias_ok bias_ok_lv
+ lvlshift
xcds col vref vout az_int az_int_b hold_int hold_int_b section_b_hv section_b_hv_b section_c_hv section_c_hv_b
+ boost_b pd_hv avdd vss vbp vcp vcn vbn cds
xseq clk pd bias_ok_lv gain_0 gain_1 ready cds_reset row_en section_b section_c vddl vss sequencer

* bias routing to the OTA and the sink, estimates
cwvbn vbn vss 40f
cwvcn vcn vss 30f
cwvbp vbp vss 30f
cwvcp vcp vss 30f
cwpd pd_hv vss 30f
.ends column
