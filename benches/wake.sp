* crucds wake: the whole column from power-down, row deselected, bench phases idle
.include ../spice/cds.sp
.include ../spice/column.sp
.include ../build/logic/column_logic.sp
.include column_line.sp
.include photodiode.sp
.include harness.sp

.param wake=2.03u

* pd is asynchronous, so the release can land anywhere in the clock period. The first edge comes
* 48.5 ns after the release midpoint, just under one period, so the release flop passes pd on the
* last edge that can take it and the count starts as late as it can. An edge 1 ns after the
* release, inside the flop's recovery time, was run once by hand and its ready time recorded in
* the design review beside this one.
* The clock runs for 60 cycles, to about 2 us past ready, then stops low: ready must hold through
* those cycles, and the bias currents, on avdd and apart from the clock, settle to their final
* values 10 us after the release with long steps.
vclk clk_drv 0 pulse(0 {vddl} {wake+49n} 1n 1n 24n 50n 60)
vpd pd_src 0 pwl(0 {vddl} {wake} {vddl} {wake+2n} 0)
vavdd_step avdd_step 0 0
vpix_step pix_step 0 0
* converter idle: caz low, ramp at rest, no counter clock
vcaz caz_src 0 0
vramp ramp_src 0 0.7
vcnt cnt_src 0 0
vconv conv_src 0 0
vq q 0 0
vsel sel_src 0 0
vrst rst_src 0 0
vflush flush 0 0
vaz az_src 0 0
vtx tx_src 0 0
vhold hold_src 0 0

* bench replicas of the bias users, gates copied from the lines without loading them
* The PMOS replicas sit on their own fixed supply, so no drain junction is forward biased while
* avdd ramps.
vreadsup rsup 0 {vdd}
bgbn gbn 0 v = v(xdut.vbn)
bgcn gcn 0 v = v(xdut.vcn)
bgbp gbp 0 v = v(xdut.vbp)
bgcp gcp 0 v = v(xdut.vcp)
vdbn dbn 0 1.5
xrbn dbn gbn 0 0 sg13_hv_nmos w=3u l=1u
vdcn dcn 0 2.0
xrcn_c dcn gcn scn 0 sg13_hv_nmos w=3u l=1u
xrcn_s scn gbn 0 0 sg13_hv_nmos w=3u l=1u
vdbp dbp 0 1.5
xrbp dbp gbp rsup rsup sg13_hv_pmos w=12u l=1u
vdcp dcp 0 1.0
xrcp_c dcp gcp scp rsup sg13_hv_pmos w=12u l=1u
xrcp_s scp gbp rsup rsup sg13_hv_pmos w=12u l=1u

* A tighter truncation error keeps the trapezoidal steps from collapsing on the supply node at a
* clock edge, which stopped the run with ff MOS at -40 C and 3.6 V. It costs about half again the
* run time.
.option trtol=1

.control
set num_threads=1
save v(pd_src) v(ready) i(vavdd) i(vdbn) i(vdcn) i(vdbp) i(vdcp)
* The run ends half a nanosecond off the 2 ns step grid: with the clock stopped, the last steps
* fell on whole nanoseconds, and an end at 12.3 us left a last step of 2.5e-21 s that ngspice
* refused as too small at ff MOS, -40 C and 3.6 V.
tran 0.5n 12.3005u 0 2n uic
set wr_singlescale
set wr_vecnames
let pd = v(pd_src)
let ready = v(ready)
let i_vbn = -i(vdbn)
let i_vcn = -i(vdcn)
let i_vbp = i(vdbp)
let i_vcp = i(vdcp)
let i_avdd = -i(vavdd)
wrdata wake.txt pd ready i_vbn i_vcn i_vbp i_vcp i_avdd
.endc
.end
