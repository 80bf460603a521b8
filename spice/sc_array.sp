* switched-capacitor array of the cds stage: Cs, the feedback bank, S_az, S_hold and C_hold

* Every capacitor is one or more 62.5 fF units of the same size, so the gains 4, 8 and 16 are unit
* ratios. Top plates face the summing node, where the bottom plate's substrate capacitance would
* lower the feedback factor.
.subckt sc_array col sum amp vout vref az_int az_int_b hold_int hold_int_b section_b section_b_b
+ section_c section_c_b avdd vss

* sampling capacitor Cs, 16 units
xcs1 sum col cap_cmim w=6.45u l=6.45u $ 62.4 fF unit, about 6.5 um square
xcs2 sum col cap_cmim w=6.45u l=6.45u
xcs3 sum col cap_cmim w=6.45u l=6.45u
xcs4 sum col cap_cmim w=6.45u l=6.45u
xcs5 sum col cap_cmim w=6.45u l=6.45u
xcs6 sum col cap_cmim w=6.45u l=6.45u
xcs7 sum col cap_cmim w=6.45u l=6.45u
xcs8 sum col cap_cmim w=6.45u l=6.45u
xcs9 sum col cap_cmim w=6.45u l=6.45u
xcs10 sum col cap_cmim w=6.45u l=6.45u
xcs11 sum col cap_cmim w=6.45u l=6.45u
xcs12 sum col cap_cmim w=6.45u l=6.45u
xcs13 sum col cap_cmim w=6.45u l=6.45u
xcs14 sum col cap_cmim w=6.45u l=6.45u
xcs15 sum col cap_cmim w=6.45u l=6.45u
xcs16 sum col cap_cmim w=6.45u l=6.45u

* feedback section A, 1 unit, always in
xcfa sum amp cap_cmim w=6.45u l=6.45u

* feedback section B, 1 unit, in at gains 4 and 8
* An off section is cut at both plates and both plates are tied to vref. It then holds no charge,
* and its off series switch has no voltage across it, so nothing leaks into the summing node.
xcfb b_inner b_outer cap_cmim w=6.45u l=6.45u
* The series switch's gate sits at avdd while it is on, so its channel couples an avdd step into the
* summing node, 0.28 mV at the output for 50 mV at 1 um. It is the narrowest device for that reason.
xbser sum section_b b_inner vss sg13_hv_nmos w=0.3u l=0.45u $ NMOS alone at the 0.7 V summing node, Ron zero near 240 MHz
xbout_n amp section_b b_outer vss sg13_hv_nmos w=1u l=0.45u $ transmission gate for the 0.7 to 2.3 V output
xbout_p amp section_b_b b_outer avdd sg13_hv_pmos w=2u l=0.4u
xbtie_i b_inner section_b_b vref vss sg13_hv_nmos w=0.5u l=0.45u $ ties only hold a static level
xbtie_o b_outer section_b_b vref vss sg13_hv_nmos w=0.5u l=0.45u

* feedback section C, 2 units, in at gain 4 alone
xcfc1 c_inner c_outer cap_cmim w=6.45u l=6.45u
xcfc2 c_inner c_outer cap_cmim w=6.45u l=6.45u
xcser sum section_c c_inner vss sg13_hv_nmos w=0.3u l=0.45u $ Ron zero near 120 MHz with 125 fF
xcout_n amp section_c c_outer vss sg13_hv_nmos w=1u l=0.45u
xcout_p amp section_c_b c_outer avdd sg13_hv_pmos w=2u l=0.4u
xctie_i c_inner section_c_b vref vss sg13_hv_nmos w=0.5u l=0.45u
xctie_o c_outer section_c_b vref vss sg13_hv_nmos w=0.5u l=0.45u

* auto-zero switch and dummy
* S_az is an NMOS alone because a PMOS would not conduct at the 0.7 V summing node. The dummy has
* drain and source both on the summing node and takes back its channel charge. It is 0.35 of S_az
* and not half, because the slow az edge sends most of S_az's charge into the OTA output. At half
* size the held output at gain 16 sat 6 mV low.
xsaz amp az_int sum vss sg13_hv_nmos w=1u l=0.45u $ small for low channel charge, its Ron pole stays far above the loop crossover
xsaz_dummy sum az_int_b sum vss sg13_hv_nmos w=0.35u l=0.45u $ nulls the net injection at tt

* hold switch and capacitor
xshold_n amp hold_int vout vss sg13_hv_nmos w=1u l=0.45u $ conducts at the 0.7 V end
xshold_p amp hold_int_b vout avdd sg13_hv_pmos w=2u l=0.4u $ conducts at the 2.3 V end
xchold vout vss cap_cmim w=25.8u l=25.8u $ 1 pF, kT/C of 74 uV

* wire and plate estimates
* cap_cmim carries no plate parasitics. Each 62.5 fF unit gets about 1 fF of bottom plate to
* substrate, taken from the oxide term of the kit's cap_rfcmim model.
cwire_sum sum vss 18f $ estimate, routing to the ota input, S_az and two series switches
cwire_amp amp vss 18f $ estimate, routing plus section A's bottom plate
cwire_col col vss 20f $ estimate, the 16 Cs bottom plates plus routing
cwire_vout vout vss 15f $ estimate, routing to the next stage
cwire_b_inner b_inner vss 1f $ estimate, short routing to the series switch
cwire_b_outer b_outer vss 3f $ estimate, bottom plate and routing
cwire_c_inner c_inner vss 1f
cwire_c_outer c_outer vss 4f $ estimate, two bottom plates and routing
.ends sc_array
