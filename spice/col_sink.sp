* column current sink

* Three separate unit devices carry 15 uA. A single 9 um device draws about
* 8% less than three 3 um units at the same gate voltage.
.subckt col_sink col vbn vss
xunit1 col vbn vss vss sg13_hv_nmos w=3u l=1u $ vbn unit, 5 uA
xunit2 col vbn vss vss sg13_hv_nmos w=3u l=1u $ vbn unit, 5 uA
xunit3 col vbn vss vss sg13_hv_nmos w=3u l=1u $ vbn unit, 5 uA
.ends col_sink
