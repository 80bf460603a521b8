"""Decks of the model bench, written around the sign-off tool's header and netlist."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LINE = ROOT / "benches" / "column_line.sp"

# bench timing shared by the switching and cycle decks, in s
CYCLE = 50e-9
RELEASE = 0.6e-6
SWITCH_ROW = 1.4e-6
CYCLE_ROW = 1.2e-6
LEVEL_TIME = 400e-9
LEVEL_STEPS = 4
REFERENCE_STEP = 0.08
SEED_END = 3e-6

# bench sources: vref, the follower's output resistance and the line (both ends and the Cs plate wire)
VREF = 0.7
FOLLOWER_OHM = 8e3
LINE_OHM = 600
LINE_FARAD = 1.22e-12
COLUMN_DARK = 1.2
COLUMN_STEP = 0.4

SWEEP_START, SWEEP_STOP, SWEEP_STEP = 0.6, 2.4, 0.005
DRIVE_SPAN, DRIVE_STEP = 0.6, 0.004
SINK_START, SINK_STOP, SINK_STEP = 0.3, 1.5, 0.01
PROBE_FREQUENCY = 1e6

RAMPED = f"""vavdd avdd 0 pwl(0 0 0.5u {{vdd}})
vvddl vddl 0 pwl(0 0 0.5u {{vddl}})
vpd pd_src 0 pwl(0 0 0.5u {{vddl}} {RELEASE:g} {{vddl}} {RELEASE + 2e-9:g} 0)
"""

STEADY = """vavdd avdd 0 {vdd}
vvddl vddl 0 {vddl}
vpd pd_src 0 0
"""

# bias through the pd up-shifter, with the routing estimates of the column
BIAS = """
rpd pd_src pd 1k
xbias avdd 0 pd_hv pd_hv_b vbp vcp vcn vbn bias_ok bias
cwvbn vbn 0 40f
cwvcn vcn 0 30f
cwvbp vbp 0 30f
cwvcp vcp 0 30f
cwpd pd_hv 0 30f

* The extracted rppd bodies are nets with capacitors alone, which leave the dc matrix singular.
* A 1 Tohm shunt on every node gives them a dc path.
.option rshunt=1e12
"""

EDGE = 2e-9


def phase(name, rise, fall):
    """A CDS phase at avdd through 1 kohm, high from rise to fall with 2 ns edges."""
    points = f"0 0 {rise:.4g} 0 {rise + EDGE:.4g} {{vdd}} {fall:.4g} {{vdd}} {fall + EDGE:.4g} 0"
    return f"v{name} {name}_src 0 pwl({points})\nr{name} {name}_src {name} 1k\n"


SHIFT_IDLE = """xshift avdd avdd vddl 0 pd 0 0 0 0 0 vddl vddl pd_hv pd_hv_b az_int az_int_b hold_int hold_int_b sel_int
+ section_b section_b_b section_c section_c_b boost_b bias_ok bias_ok_lv 0 caz_int caz_int_b lvlshift
"""

# OTA copies on the lines for the sweeps
# The servo limits the input difference to 10 mV, so a sweep cannot find a false solution with the
# input pair far out of range. The held stage has its OTA output cut from amp and held, so that
# its probes see capacitance and no gain.
COPIES = f"""
* open loop, output on a servo
vinn inn 0 {VREF}
vtarget target 0 1.5
binp inp 0 v = v(inn) + 0.01*tanh((v(target) - v(out))/0.01)
xopen inp inn out avdd 0 vbp vcp vcn vbn pd_hv avdd ota
cout out 0 1p

* output on a source
vcm_gm inn_gm 0 {VREF}
vdiff inp_gm inn_gm dc 0 ac 0
vout_gm out_gm 0 dc 1.5 ac 0
xgm inp_gm inn_gm out_gm avdd 0 vbp vcp vcn vbn pd_hv avdd ota

* unity-gain follower
vin_nz inp_nz 0 dc {VREF} ac 0
xfollow inp_nz out_nz out_nz avdd 0 vbp vcp vcn vbn pd_hv avdd ota
cload_nz out_nz 0 1p

* sink on a source
vsink col 0 1.0
xsink col vbn 0 col_sink

* stage held as just after S_az opens, hold open
vcol_c col_c 0 dc 1.0 ac 0
vvout_c vout_c 0 dc {VREF} ac 0
xc col_c inn vout_c 0 avdd 0 avdd avdd 0 avdd 0 avdd pd_hv avdd 0 vbp vcp vcn vbn cds
xnext_c 0 vout_c 0 0 sg13_hv_nmos w=4u l=1u
cnext_c vout_c 0 50f
"""

HELD = f"""
.subckt ota_held inp inn out avdd vss vbp vcp vcn vbn pd_hv boost_b
xcore inp inn core avdd vss vbp vcp vcn vbn pd_hv boost_b ota
vcore core vss dc {VREF}
vsum inn vss dc {VREF} ac 0
vamp out vss dc {VREF} ac 0
.ends ota_held
"""


def column_copy(follower):
    """The pixel's follower on a noiseless fd, the line, a sink and Cs to a quiet node."""
    return f"""
* column for its noise
vfd fd 0 dc {{vdd-1.1}} ac 0
vsel sel 0 {{vdd}}
{follower}
xline_nz col_pix col_nz rows_nz 0 column_line
vrows_nz rows_nz 0 1.0
xsink_nz col_nz vbn 0 col_sink
vquiet quiet 0 {VREF}
xcs_nz1 quiet col_nz cap_cmim w=6.45u l=6.45u
xcs_nz2 quiet col_nz cap_cmim w=6.45u l=6.45u
xcs_nz3 quiet col_nz cap_cmim w=6.45u l=6.45u
xcs_nz4 quiet col_nz cap_cmim w=6.45u l=6.45u
xcs_nz5 quiet col_nz cap_cmim w=6.45u l=6.45u
xcs_nz6 quiet col_nz cap_cmim w=6.45u l=6.45u
xcs_nz7 quiet col_nz cap_cmim w=6.45u l=6.45u
xcs_nz8 quiet col_nz cap_cmim w=6.45u l=6.45u
xcs_nz9 quiet col_nz cap_cmim w=6.45u l=6.45u
xcs_nz10 quiet col_nz cap_cmim w=6.45u l=6.45u
xcs_nz11 quiet col_nz cap_cmim w=6.45u l=6.45u
xcs_nz12 quiet col_nz cap_cmim w=6.45u l=6.45u
xcs_nz13 quiet col_nz cap_cmim w=6.45u l=6.45u
xcs_nz14 quiet col_nz cap_cmim w=6.45u l=6.45u
xcs_nz15 quiet col_nz cap_cmim w=6.45u l=6.45u
xcs_nz16 quiet col_nz cap_cmim w=6.45u l=6.45u
"""


def sweep_circuit(header, netlist, held_stage, follower, supplies, title):
    """The held stage is cds with its OTA cut to ota_held."""
    return (f"* {title}\n.include {header}\n.include {netlist}\n.include {LINE}\n{held_stage}\n{HELD}\n"
            + supplies + SHIFT_IDLE + BIAS + COPIES + column_copy(follower))


def seed_deck(header, netlist, held_stage, follower):
    """The sweep circuit woken from power-down in coarse steps, every node written at the end."""
    return sweep_circuit(header, netlist, held_stage, follower, RAMPED, "model seed of the sweeps") + f"""
.control
set num_threads=1
option interp
tran 0.5u {SEED_END:g} 0 20n uic
set wr_singlescale
set wr_vecnames
wrdata seed.txt all
.endc
.end
"""


def sweep(source, seed, start, stop, step, name, *vectors):
    """Two dc sweeps from the seeded operating point, one down and one up, each written to its file."""
    lines = []
    for half, end, sign in (("down", start, -1), ("up", stop, 1)):
        lines.append(f"dc {source} {seed:g} {end:g} {sign * step:g}")
        lines += [f"let {vector}" for vector in vectors]
        lines.append(f"wrdata {name}_{half}.txt " + " ".join(vector.split()[0] for vector in vectors))
    return "\n".join(lines)


def probe(name, source, *currents):
    """One ac run at the probe frequency with a 1 V probe on source, printing the imaginary parts."""
    lines = [f"alter @{source}[acmag] = 1", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}"]
    for label, current in currents:
        lines += [f"let {name}_{label} = imag(i({current}))", f'echo "{name}_{label}_imag = $&{name}_{label}"']
    lines.append(f"alter @{source}[acmag] = 0")
    return "\n".join(lines)


def sweep_deck(header, netlist, held_stage, follower, seeds):
    """Open loop, output current, sink, capacitances and noise of the blocks."""
    sum_probe = probe("sum", "v.xc.xota.vsum", ("total", "v.xc.xota.vsum"), ("col", "vcol_c"),
                      ("amp", "v.xc.xota.vamp"))
    return sweep_circuit(header, netlist, held_stage, follower, STEADY, "model block sweeps") + seeds + f"""
.option reltol=1e-6 vntol=1e-9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* open loop
{sweep("vtarget", 1.5, SWEEP_START, SWEEP_STOP, SWEEP_STEP, "open_loop", "vout = v(out)", "vid = v(inp) - v(inn)")}

* output current, output at 1.5 V
{sweep("vdiff", 0, -DRIVE_SPAN, DRIVE_SPAN, DRIVE_STEP, "drive", "vdrive = v(inp_gm) - v(inn_gm)", "iout = i(vout_gm)")}

* sink
{sweep("vsink", 1.0, SINK_START, SINK_STOP, SINK_STEP, "sink", "vcolumn = v(col)", "isink = -i(vsink)")}

* capacitances at the probe frequency
op
{sum_probe}
{probe("amp", "v.xc.xota.vamp", ("total", "v.xc.xota.vamp"))}
{probe("vout", "vvout_c", ("total", "vvout_c"))}
{probe("ota_out", "vout_gm", ("total", "vout_gm"))}

* input-referred noise of the OTA, and the column's noise
alter @vin_nz[acmag] = 1
noise v(out_nz) vin_nz dec 20 1 1e9
setplot previous
wrdata ota_noise.txt inoise_spectrum
alter @vin_nz[acmag] = 0
alter @vfd[acmag] = 1
noise v(col_nz) vfd dec 20 1 1e9
setplot previous
wrdata column_noise.txt onoise_spectrum
.endc
.end
"""


# The stage held in auto-zero, then released by its own drivers with the column quiet. After S_az
# opens, hold opens once at the auto-zero level and then at four more levels, each set by a step
# of vref that the stage amplifies by 1/beta with its summing node floating.
def switching_phases():
    row = SWITCH_ROW
    az_fall = row + 12 * CYCLE
    hold_points, reference_points = [], [f"0 {VREF}"]
    opens = [az_fall + 4 * CYCLE]
    for step in range(1, LEVEL_STEPS + 1):
        opens.append(opens[0] + step * LEVEL_TIME)
    closes = [row + 8 * CYCLE] + [start - LEVEL_TIME + 50e-9 for start in opens[1:]]
    for close, open_ in zip(closes, opens):
        hold_points += [f"{close:.4g} 0", f"{close + EDGE:.4g} {{vdd}}",
                        f"{open_:.4g} {{vdd}}", f"{open_ + EDGE:.4g} 0"]
    for step, close in enumerate(closes[1:], start=1):
        reference_points += [f"{close:.4g} {VREF + (step - 1) * REFERENCE_STEP:.4g}",
                             f"{close + EDGE:.4g} {VREF + step * REFERENCE_STEP:.4g}"]
    return dict(az_rise=row, az_fall=az_fall, opens=opens, closes=closes,
                hold="pwl(0 0 " + " ".join(hold_points) + ")",
                reference="pwl(" + " ".join(reference_points) + ")",
                end=opens[-1] + 100e-9)


def stage(reference, follower):
    """Reference, column line through the follower's output resistance, sink, cds stage and its next stage."""
    return f"""* reference, 2 kohm into 10 pF of line
vvref vref_src 0 {reference}
rvref vref_src vref 2k
cvref vref 0 10p

* column through the follower's output resistance
vfollow follow 0 {follower}
rfollow follow pix {FOLLOWER_OHM:g}
xline pix col rows 0 column_line
vrows rows 0 1.0
xsink col vbn 0 col_sink
xcds col vref vout az_int az_int_b hold_int hold_int_b section_b section_b_b section_c section_c_b
+ boost_b pd_hv avdd 0 vbp vcp vcn vbn cds
xnext 0 vout 0 0 sg13_hv_nmos w=4u l=1u
cnext vout 0 50f
"""


def switching_deck(header, netlist, cds):
    """Wake-up of the bias, then the charge that S_az and S_hold leave behind."""
    phases = switching_phases()
    return f"""* model wake-up and switch injection
.include {header}
.include {netlist}
.include {LINE}
{cds}
{RAMPED}
{phase("az", phases["az_rise"], phases["az_fall"])}vhold hold_src 0 {phases['hold']}
rhold hold_src hold 1k
vsel sel 0 0
xshift avdd avdd vddl 0 pd 0 0 az hold sel vddl vddl pd_hv pd_hv_b az_int az_int_b hold_int hold_int_b sel_int
+ section_b section_b_b section_c section_c_b boost_b bias_ok bias_ok_lv 0 caz_int caz_int_b lvlshift
cok bias_ok_lv 0 5f
{BIAS}
{stage(phases['reference'], COLUMN_DARK)}
* bench readers of the bias currents, gates copied from the lines
vreadsup rsup 0 {{vdd}}
bgbn gbn 0 v = v(vbn)
bgcn gcn 0 v = v(vcn)
bgbp gbp 0 v = v(vbp)
bgcp gcp 0 v = v(vcp)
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

.control
set num_threads=1
save v(pd_src) v(bias_ok_lv) i(vdbn) i(vdcn) i(vdbp) i(vdcp) v(col) v(vref) v(xcds.sum) v(xcds.amp) v(vout)
tran 0.5n {phases['end']:.4g} 0 2n uic
set wr_singlescale
set wr_vecnames
let pd = v(pd_src)
let ok = v(bias_ok_lv)
let i_vbn = -i(vdbn)
let i_vcn = -i(vdcn)
let i_vbp = i(vdbp)
let i_vcp = i(vdcp)
let col = v(col)
let vref = v(vref)
let sum = v(xcds.sum)
let amp = v(xcds.amp)
let vout = v(vout)
wrdata switching.txt pd ok i_vbn i_vcn i_vbp i_vcp col vref sum amp vout
.endc
.end
"""


def cycle_phases():
    row = CYCLE_ROW
    return dict(az_rise=row, az_fall=row + 20 * CYCLE, hold_rise=row + CYCLE,
                transfer=row + 22 * CYCLE, hold_fall=row + 40 * CYCLE, end=row + 40 * CYCLE + 250e-9)


def cycle_deck(header, netlist, cds):
    """One CDS row on transistors with a 0.4 V step of the bench's follower."""
    phases = cycle_phases()
    transfer = phases["transfer"]
    return f"""* model transistor cycle on the 1.6 V step
.include {header}
.include {netlist}
.include {LINE}
{cds}
{RAMPED}
{phase("az", phases["az_rise"], phases["az_fall"])}{phase("hold", phases["hold_rise"], phases["hold_fall"])}vsel sel 0 0
xshift avdd avdd vddl 0 pd 0 0 az hold sel vddl vddl pd_hv pd_hv_b az_int az_int_b hold_int hold_int_b sel_int
+ section_b section_b_b section_c section_c_b boost_b bias_ok bias_ok_lv 0 caz_int caz_int_b lvlshift
{BIAS}
{stage(VREF, f"pwl(0 {COLUMN_DARK} {transfer:.4g} {COLUMN_DARK} {transfer + EDGE:.4g} {COLUMN_DARK - COLUMN_STEP:g})")}
.control
set num_threads=1
save v(col) v(vref) v(vout) v(xcds.amp)
tran 0.5n {phases['end']:.4g} 0 2n uic
set wr_singlescale
set wr_vecnames
let col = v(col)
let vref = v(vref)
let vout = v(vout)
let amp = v(xcds.amp)
wrdata cycle.txt col vref vout amp
.endc
.end
"""
