* column bench fixture: supplies, source impedances, column line, photodiode and loads
* The deck that includes it drives the ideal nodes clk_drv, pd_src, rst_src, tx_src, sel_src,
* az_src, hold_src, caz_src, ramp_src, cnt_src, conv_src, flush, avdd_step, pix_step and q. The
* clock runs only while the column is awake, as a counted pulse train.

* supplies ramp in 0.5 us with pd high, each through its own sense source
* The deck starts with uic from every node at 0 V, because a DC operating point of the whole
* column with its latches and self-biased core does not converge. The deck drives avdd_step and
* pix_step, which add to the analog and pixel supplies.
vavdd avdd_src avdd_step pwl(0 0 0.5u {vdd})
ravdd avdd_src avdd 0.5
vpix pix_src pix_step pwl(0 0 0.5u {vdd})
rpix pix_src vdd_pix 0.5
vvddl vddl_src 0 pwl(0 0 0.5u {vddl})
rvddl vddl_src vddl 0.5
cdavdd avdd 0 100p $ board and package decoupling
cdpix vdd_pix 0 100p
cdvddl vddl 0 20p

* A touch of damping in the trapezoidal rule. The supplies' 0.5 ohm into 100 pF is a 50 ps pole
* under 2 ns steps, and pure trapezoidal steps ring on it. With the programmable gain's devices
* in the netlist, runs stopped with "timestep too small" on avdd at clock edges of the wake-up.
.option xmu=0.49

* clock at vddl, 100 ohm
rclk clk_drv clk 100

* gain pins at vddl, static once the supplies are up: code 00 for gain 4, 01 for 8, 10 for 16
.param gain=4
vgain0 gain0_src 0 pwl(0 0 0.5u {gain == 8 ? vddl : 0})
vgain1 gain1_src 0 pwl(0 0 0.5u {gain == 16 ? vddl : 0})
rgain0 gain0_src gain_0 1k
rgain1 gain1_src gain_1 1k
* the gain as a node, for the records, because a control block cannot read a parameter
vgain gain_value 0 {gain}

* power-down and the avdd phases, 1 kohm
rpd pd_src pd 1k
rrst rst_src rst 1k
rtx tx_src tx 1k
rsel sel_src sel 1k
raz az_src az 1k
rhold hold_src hold 1k
rcaz caz_src caz 1k

* converter ramp, 1 kohm into 2 pF of line, as vref, and the counter's clock and window at vddl,
* 100 ohm
rramp ramp_src ramp 1k
cramp ramp 0 2p
rcnt cnt_src cnt_clk 100
rconv conv_src conv 100

* reset drain, 1 kohm
* It follows the pixel supply, its ramp at power-up included, and is pulled to vrd_flush while the
* deck holds flush at 1.
.param vrd_flush=1.0
brd vrd_src 0 v = v(pix_src) + v(flush) * ({vrd_flush} - v(pix_src))
rrd vrd_src vrd 1k

* reference, 2 kohm into 10 pF of line
vvref vref_src 0 0.7
rvref vref_src vref 2k
cvref vref 0 10p

xdut avdd vdd_pix vrd vddl 0 clk pd gain_0 gain_1 rst tx sel az hold vref pd_node pix_col col vout ready
+ caz ramp cnt_clk conv code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_valid column

* column line, the other rows' followers parked at a dark level
xline pix_col col rows 0 column_line
vrows rows 0 1.0 $ other rows' followers, their selects stay off at any level
xdiode pd_node 0 tx q photodiode

* next stage on vout and a flag load on ready
xnext 0 vout 0 0 sg13_hv_nmos w=4u l=1u
cnext vout 0 50f
cready ready 0 10f
* the readout's inputs on the code
ccode0 code_0 0 5f
ccode1 code_1 0 5f
ccode2 code_2 0 5f
ccode3 code_3 0 5f
ccode4 code_4 0 5f
ccode5 code_5 0 5f
ccode6 code_6 0 5f
ccode7 code_7 0 5f
ccode8 code_8 0 5f
ccode9 code_9 0 5f
cvalid code_valid 0 5f
