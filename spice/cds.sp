* cds stage, gain of 4 with auto-zero and hold
.subckt cds col vref vout az_int az_int_b hold_int hold_int_b pd_hv avdd vss vbp vcp vcn vbn

* amplifier
xota vref sum amp avdd vss vbp vcp vcn vbn pd_hv ota

* sampling and feedback capacitors, top plates on the summing node
xcs1 sum col cap_cmim w=12.9u l=12.9u $ Cs, 4 units of 250 fF for a gain of 4
xcs2 sum col cap_cmim w=12.9u l=12.9u
xcs3 sum col cap_cmim w=12.9u l=12.9u
xcs4 sum col cap_cmim w=12.9u l=12.9u
xcf sum amp cap_cmim w=12.9u l=12.9u $ Cf, 1 unit

* auto-zero switch and dummy
* S_az is an NMOS alone because a PMOS would not conduct at the 0.7 V summing node. The dummy
* has half its width, drain and source both on the summing node, and takes back its channel charge.
xsaz amp az_int sum vss sg13_hv_nmos w=1u l=0.45u $ small for low channel charge, its Ron pole stays far above the loop crossover
xsaz_dummy sum az_int_b sum vss sg13_hv_nmos w=0.5u l=0.45u $ half of S_az

* hold switch and capacitor
xshold_n amp hold_int vout vss sg13_hv_nmos w=1u l=0.45u $ conducts at the 0.7 V end
xshold_p amp hold_int_b vout avdd sg13_hv_pmos w=2u l=0.4u $ conducts at the 2.3 V end
xchold vout vss cap_cmim w=25.8u l=25.8u $ 1 pF, kT/C of 74 uV

* wire and plate estimates
* cap_cmim carries no plate parasitics. Each 250 fF unit gets about 4 fF of bottom plate to
* substrate, taken from the oxide term of the kit's cap_rfcmim model.
cwire_sum sum vss 15f $ estimate, routing to the ota input and both switches
cwire_amp amp vss 20f $ estimate, routing plus the Cf bottom plate
cwire_col col vss 20f $ estimate, the Cs bottom plates plus routing
cwire_vout vout vss 15f $ estimate, routing to the next stage

.ends cds
