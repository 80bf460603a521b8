* pixel offset: dark column step between the reset and the signal sample, under mismatch
.include ../spice/bias.sp
.include ../spice/pixel.sp
.include ../spice/col_sink.sp
.include column_line.sp
.include photodiode.sp

* two dark rows of 80 cycles, the second one is measured
.param tc=50n row={80*tc}
.option method=gear reltol=1e-4

vavdd avdd 0 {vdd}
vpdhv pd_hv 0 0
vpdhvb pd_hv_b 0 {vdd}
xbias avdd 0 pd_hv pd_hv_b vbp vcp vcn vbn bias_ok bias

* phases at avdd through 1 kohm: sel whole row, rst 0-10, tx 22-24, and the reset drain
vsel sel_src 0 {vdd}
rsel sel_src sel 1k
vrst rst_src 0 pulse({vdd} 0 {10*tc} 2n 2n {row-10*tc-2n} {row})
rrst rst_src rst 1k
vrd rd 0 pulse(1 {vdd} {4*tc} 2n 2n {row-4*tc-2n} {row}) $ drain flushed to 1 V for cycles 0-4
vtx tx_src 0 pulse(0 {vdd} {22*tc} 2n 2n {2*tc-2n} {row})
rtx tx_src tx 1k
vq q 0 0

* pixel and line
xdiode pd 0 tx q photodiode
xpix pd pix tx rst sel avdd rd 0 pixel
xline pix col rows 0 column_line
vrows rows 0 1.2

* Start the floating diffusion near a signal level, as in the pixel level bench, so the first
* reset pulls it up and the measured row sees a settled soft reset.
.ic v(xpix.fd)={vdd-1.2}

* sink at the readout end, through a sense source
vsense col sink_top 0
xsink sink_top vbn 0 col_sink

* Cs of the CDS stage into its virtual ground
vvg vg 0 0.7
ccs col vg 1p

.control
set num_threads=1
save v(col) i(vsense)
tran 0.5n 6.2u 0 2n

* reset sample as az falls (cycle 20), signal sample as hold falls (cycle 40)
let col_reset = -1
let col_signal = -1
let i_reset = 0
meas tran col_reset find v(col) at=5u
meas tran col_signal find v(col) at=6u
meas tran i_reset find i(vsense) at=5u

if (col_reset > 0.3) & (col_signal > 0.3) & (i_reset > 1u)
  let dark_step = 1000*(col_reset - col_signal)
  echo "col_reset_v = $&col_reset"
  echo "dark_step_mv = $&dark_step"
end
.endc
.end
