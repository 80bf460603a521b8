* cds stage, gain of 4, 8 or 16 with auto-zero and hold
.subckt cds col vref vout az_int az_int_b hold_int hold_int_b section_b section_b_b section_c section_c_b
+ boost_b pd_hv avdd vss vbp vcp vcn vbn

* amplifier
xota vref sum amp avdd vss vbp vcp vcn vbn pd_hv boost_b ota

* capacitors and switches
xarray col sum amp vout vref az_int az_int_b hold_int hold_int_b section_b section_b_b section_c section_c_b
+ avdd vss sc_array

.ends cds
