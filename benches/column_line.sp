* column line of 1080 rows

* The selected pixel sits at the far end (pix) and the sink at the readout
* end (cds), which puts the whole line resistance between them.
.subckt column_line pix cds rows vss
cpix pix vss 600f
rline pix cds 600
ccds cds vss 600f

* other rows, deselected, same device as the pixel select
xrows pix vss rows vss sg13_hv_nmos w=1.5u l=0.45u ng=2 m=1079
.ends column_line
