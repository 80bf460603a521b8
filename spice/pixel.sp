* 4t pixel with a flushed reset

* The reset drain has its own pin, vrd. The bench pulls it to about 1 V for
* the first 4 cycles of rst, a hard reset that empties fd whatever the last
* row left there, and returns it to vdd_pix for the last 6. The soft reset
* that follows then always starts from the same level, so the column's reset
* level carries no trace of the previous row. The transfer gate is longer and
* narrower than the reset device, so its channel stays below fd in a dark
* frame and it leaks nothing into fd.

.subckt pixel pd col tx rst sel vdd_pix vrd vss

* transfer and reset
xtx fd tx pd vss sg13_hv_nmos w=0.3u l=1u $ channel 120 to 170 mV below the reset device
xrst vrd rst fd vss sg13_hv_nmos w=0.3u l=0.45u $ minimum size, small kick on fd when rst falls

* follower and select
xsf vdd_pix fd src vss sg13_hv_nmos w=12u l=0.45u ng=4 $ column pole near 22 ns at slow_hot
xsel col sel src vss sg13_hv_nmos w=1.5u l=0.45u ng=2 $ col on the shared inner drain, 1079 copies load the line

* wire load on fd, estimate
cfd fd vss 1f
.ends pixel
