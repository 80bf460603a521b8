* pixel column levels at reset and full signal, with the sink current at both
.include ../spice/bias.sp
.include ../spice/pixel.sp
.include ../spice/col_sink.sp
.include column_line.sp
.include photodiode.sp

* two rows of 80 cycles, the second one is measured
.param tc=50n row={80*tc} qfull=5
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
vq q 0 {qfull}

* pixel and line
xdiode pd 0 tx q photodiode
xpix pd pix tx rst sel avdd rd 0 pixel
xline pix col rows 0 column_line
vrows rows 0 1.2

* The floating diffusion has no DC path once the reset is in subthreshold, so
* the operating point can leave it anywhere (above the rail at slow_cold).
* Start it near a bright signal level, which the first reset pulls up.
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
tran 0.5n 8u 0 2n

let col_reset = -1
let col_signal = -1
let i_reset = 0
let i_signal = 0
meas tran col_reset find v(col) at=5.05u
meas tran col_signal find v(col) at=5.95u
meas tran i_reset find i(vsense) at=5.05u
meas tran i_signal find i(vsense) at=5.95u

if (col_reset > 0) & (col_signal > 0) & (i_reset > 1u)
  let isink_ratio = i_signal/i_reset
  echo "col_reset_v = $&col_reset"
  echo "col_signal_v = $&col_signal"
  echo "isink_ratio = $&isink_ratio"
end
.endc
.end
