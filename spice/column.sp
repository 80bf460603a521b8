* crucds column: pixel, sink, bias, level shifters, CDS stage, comparator, sequencer and counter

.subckt column avdd vdd_pix vrd vddl vss clk pd gain_0 gain_1 rst tx sel az hold vref pd_node pix_col col vout
+ ready caz ramp cnt_clk conv code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_valid
xpixel pd_node pix_col tx rst sel_int vdd_pix vrd vss pixel
xsink col vbn vss col_sink
xbias avdd vss pd_hv pd_hv_b vbp vcp vcn vbn bias_ok bias
xshift avdd vdd_pix vddl vss pd cds_reset row_en az hold sel section_b section_c pd_hv pd_hv_b az_int az_int_b
+ hold_int hold_int_b sel_int section_b_hv section_b_hv_b section_c_hv section_c_hv_b boost_b bias_ok bias_ok_lv
+ caz caz_int caz_int_b lvlshift
xcds col vref vout az_int az_int_b hold_int hold_int_b section_b_hv section_b_hv_b section_c_hv section_c_hv_b
+ boost_b pd_hv avdd vss vbp vcp vcn vbn cds
xcmp vout ramp caz_int caz_int_b cmp pd_hv pd_hv_b avdd vddl vss vbp vcp vcn vbn comparator
xlogic clk pd bias_ok_lv gain_0 gain_1 cnt_clk conv cmp ready cds_reset row_en section_b section_c code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9
+ code_valid vddl vss column_logic

* bias routing to the OTA, the sink and the comparator, estimates
cwvbn vbn vss 40f
cwvcn vcn vss 30f
cwvbp vbp vss 30f
cwvcp vcp vss 30f
cwpd pd_hv vss 30f
cwcaz caz_int vss 10f
.ends column
