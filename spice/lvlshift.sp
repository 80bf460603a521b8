* level shifters, phase gating and switch drivers

* up-shifter, vddl input to avdd output with its complement
.subckt lvlshift_up in out out_b avdd vddl vss
* input inverter on vddl
xinp in_b in vddl vddl sg13_hv_pmos w=2u l=0.45u $ hv gate at 1.08 V, wide for a clean complement at slow_cold
xinn in_b in vss vss sg13_hv_nmos w=1u l=0.45u
* pull-downs must overpower the latch at ss, -40 C, avdd 3.6 V, vddl 1.08 V
xpda lat_b in vss vss sg13_hv_nmos w=6u l=0.45u $ 0.3 V overdrive at the weak crossing, 6u gives over 2x the latch current
xpdb lat in_b vss vss sg13_hv_nmos w=6u l=0.45u
* latch, long and narrow so its current stays small at 3.6 V
xlta lat_b lat avdd avdd sg13_hv_pmos w=0.3u l=3u
xltb lat lat_b avdd avdd sg13_hv_pmos w=0.3u l=3u
* output buffers
xo1p out_b lat avdd avdd sg13_hv_pmos w=2u l=0.4u
xo1n out_b lat vss vss sg13_hv_nmos w=1u l=0.45u
xo2p out out_b avdd avdd sg13_hv_pmos w=2u l=0.4u
xo2n out out_b vss vss sg13_hv_nmos w=1u l=0.45u
.ends lvlshift_up

.subckt lvlshift avdd vdd_pix vddl vss pd cds_reset row_en az hold sel section_b section_c pd_hv pd_hv_b
+ az_int az_int_b hold_int hold_int_b sel_int section_b_hv section_b_hv_b section_c_hv section_c_hv_b
+ boost_b bias_ok bias_ok_lv caz caz_int caz_int_b

* up-shifters
xuppd pd pd_hv pd_hv_b avdd vddl vss lvlshift_up
xupreset cds_reset reset_hv reset_hv_b avdd vddl vss lvlshift_up
xuprow row_en row_hv row_hv_b avdd vddl vss lvlshift_up

* feedback sections, static for a whole frame
xupsecb section_b section_b_hv section_b_hv_b avdd vddl vss lvlshift_up
xupsecc section_c section_c_hv section_c_hv_b avdd vddl vss lvlshift_up

* OTA tail boost at gain 16, held off while cds_reset is high
* Through the wake-up the stage sits in auto-zero with hold open, the lightest load, where the
* boosted OTA has 49 degrees of phase margin at fast_hot. A row closes hold at cycle 1.
* boost_b is avdd while section B is in, and follows reset_hv through a transmission gate while it
* is out, so no node of the gate floats. A NOR or NAND here would leave its stack node floating
* through every wake-up at gain 4.
xbup boost_b section_b_hv_b avdd avdd sg13_hv_pmos w=1u l=0.4u
xbpass_n boost_b section_b_hv_b reset_hv vss sg13_hv_nmos w=1u l=0.45u
xbpass_p boost_b section_b_hv reset_hv avdd sg13_hv_pmos w=2u l=0.4u

* az forced while cds_reset is high: az_int_b = nor(az, reset_hv)
xazp1 az_mid az avdd avdd sg13_hv_pmos w=2u l=0.4u $ series pair of the NOR, twice the width
xazp2 az_nor reset_hv az_mid avdd sg13_hv_pmos w=2u l=0.4u
xazn1 az_nor az vss vss sg13_hv_nmos w=0.5u l=0.45u
xazn2 az_nor reset_hv vss vss sg13_hv_nmos w=0.5u l=0.45u

* az driver with a slow falling edge
* The pull-down is long and narrow so az_int falls in 10 to 20 ns, which lets the auto-zero loop
* absorb most of the S_az channel charge. The rising edge stays fast.
xazdp az_int az_nor avdd avdd sg13_hv_pmos w=2u l=0.4u
xazdn az_int az_nor vss vss sg13_hv_nmos w=0.3u l=12u $ sets the 10 to 20 ns fall into the switch gates
cwire_az az_int vss 20f $ estimated wire load to the switch and its dummy
xazbp az_int_b az_int avdd avdd sg13_hv_pmos w=0.6u l=2u $ slow complement, so the dummy opens as S_az closes
xazbn az_int_b az_int vss vss sg13_hv_nmos w=0.3u l=2u

* comparator auto-zero forced while cds_reset is high: caz_int = or(caz, reset_hv)
xczp1 caz_mid caz avdd avdd sg13_hv_pmos w=2u l=0.4u $ series pair of the NOR, twice the width
xczp2 caz_nor reset_hv caz_mid avdd sg13_hv_pmos w=2u l=0.4u
xczn1 caz_nor caz vss vss sg13_hv_nmos w=0.5u l=0.45u
xczn2 caz_nor reset_hv vss vss sg13_hv_nmos w=0.5u l=0.45u
xcz1p caz_int caz_nor avdd avdd sg13_hv_pmos w=2u l=0.4u
xcz1n caz_int caz_nor vss vss sg13_hv_nmos w=1u l=0.45u
xcz2p caz_int_b caz_int avdd avdd sg13_hv_pmos w=2u l=0.4u
xcz2n caz_int_b caz_int vss vss sg13_hv_nmos w=1u l=0.45u

* hold drivers
xh1p hold_x hold avdd avdd sg13_hv_pmos w=1u l=0.4u
xh1n hold_x hold vss vss sg13_hv_nmos w=0.5u l=0.45u
xh2p hold_int hold_x avdd avdd sg13_hv_pmos w=2u l=0.4u
xh2n hold_int hold_x vss vss sg13_hv_nmos w=1u l=0.45u
xh3p hold_int_b hold_int avdd avdd sg13_hv_pmos w=2u l=0.4u
xh3n hold_int_b hold_int vss vss sg13_hv_nmos w=1u l=0.45u

* sel passed only while row_en is high: sel_int = and(sel, row_hv)
* The select drop follows its gate, so the output stage runs on the quiet pixel supply. On avdd,
* a 50 mV step between the samples moved the column 4.1 mV at tt.
xslp1 sel_nand sel avdd avdd sg13_hv_pmos w=1u l=0.4u
xslp2 sel_nand row_hv avdd avdd sg13_hv_pmos w=1u l=0.4u
xsln1 sel_nand sel sel_mid vss sg13_hv_nmos w=1u l=0.45u $ series pair of the NAND, twice the width
xsln2 sel_mid row_hv vss vss sg13_hv_nmos w=1u l=0.45u
xslop sel_int sel_nand vdd_pix vdd_pix sg13_hv_pmos w=2u l=0.4u $ off while sel_nand is at avdd, which stays within 0.3 V of vdd_pix
xslon sel_int sel_nand vss vss sg13_hv_nmos w=1u l=0.45u

* bias_ok down to vddl
xdn1p ok_b bias_ok vddl vddl sg13_hv_pmos w=2u l=0.4u $ hv input takes the avdd swing, so a plain inverter on vddl shifts down
xdn1n ok_b bias_ok vss vss sg13_hv_nmos w=1u l=0.45u
xdn2p bias_ok_lv ok_b vddl vddl sg13_hv_pmos w=2u l=0.4u
xdn2n bias_ok_lv ok_b vss vss sg13_hv_nmos w=1u l=0.45u
.ends lvlshift
