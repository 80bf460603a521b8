# crucds

crucds is a column readout macro for an automotive CMOS image sensor on IHP SG13G2. A 4T pixel
drives a 1080-row column line biased by a 15 uA sink. A switched-capacitor stage with a gain of 4,
8 or 16 takes the difference between the reset and the signal level of the column (correlated
double sampling) and leaves it on a 1 pF hold capacitor, from 0.7 V up to 2.3 V. A constant-gm bias
feeds the amplifier and the sink, powers down to leakage between frames and restarts on every
frame. A small sequencer on the 1.2 V standard cells keeps the stage in reset until the bias has
started, takes the gain code, then flags ready. A 10-bit single-slope converter, a comparator on
the held output and a 400 MHz counter, digitises each row. The specification's rows are all held
at gain 4 with the converter idle, but for the noise stretch row, which is missed at the floating
diffusion's soft-reset level (Results).

```
 bench: photodiode charge, rst, vrd, tx, sel, az, hold, vref (0.7 V), clk (20 MHz), pd, gain_1 gain_0
    |
 +-------+ pix_col  +-------------+ col  +-----+ Cs 1 pF +-----------------+  S_hold   vout
 | pixel |--------->| column line |----->| cds |--||-----| ota, folded     |---/ /---+----->
 |  4T   |          | (bench)     |  |   |     |  Cf 250, 125 or 62.5 fF   |          |
 +-------+          +-------------+  |   |     |  (sc_array), S_az + dummy |      C_hold 1 pF
                                     |   +-----+---------------------------+
                                     |                 ^ vbp vcp vcn vbn
                               +----------+            |
                               | col_sink |<-----------+---- bias (constant gm, start-up,
                               +----------+                   power-down clamps, bias_ok)
                                                                 ^ pd_hv         | bias_ok
                 lvlshift: pd, cds_reset, row_en and the two feedback sections up to avdd, az and
                           sel gating, switch drivers, the OTA's tail boost, bias_ok down to vddl
                                                                 ^               v
                                       sequencer (SystemVerilog, sg13g2_stdcell) --> ready
                                                                 | cds_reset
 ramp (bench), caz ----> comparator (vout against ramp) --cmp--> counter (SystemVerilog, cnt_clk,
                                                                   conv) --> code[9:0], code_valid
```

Every block is a hand-written SPICE subcircuit in `spice/` on the kit's sg13_hv MOS, cap_cmim and
rppd. The column line and the photodiode are bench models in `benches/`. The sequencer
(`rtl/sequencer.sv`) and the counter (`rtl/counter.sv`) are synthesised by Yosys on the kit's
standard cells and go through the stock OpenROAD flow one by one. In the transistor benches the
two run together as one gate netlist (`rtl/column_logic.sv`) in Icarus through ngspice's d_cosim,
because the kit's standard-cell SPICE of the sequencer alone took more than half of every column
bench's run time (Design failures, Single-slope converter). The bridges into the logic switch at
vddl/2 with a 1 ps delay on every input, and its outputs are vddl sources with 100 ps edges, so
the level shifters see ideal edges rather than a cell's drive, and the logic draws no vddl current.
The OTA and the bias are drawn by `layout/core.py` with the kit's PCells, and every bench
simulates their extracted netlists.

## Results

Figures are from `signoff run` as `make test` ran it in `.ci/run` on a clean clone of commit
e0bdc82 on 2026-12-26 (make test 748 s; the three configurations ran side by side, and
signoff/crucds.toml ended 736 s after their start), at the corners of the specification (tt,
slow_hot, slow_cold, fast_hot). In every column bench the OTA and the bias are their extracted
netlists (capacitance only), the other blocks their schematics and the column's logic its gate
netlist in d_cosim; the stability rows run on the extracted OTA and bias with the capacitor array's
schematic, and the startup row on the extracted bias alone. The verdict of that run is SIGNOFF PASS
for all three configurations: signoff/crucds.toml (every row below and in the next two sections),
signoff/ota.toml and signoff/bias.toml (DRC, LVS, their row and their planted fault).
signoff/pending holds two stretch rows that gate nothing: pixel_supply_step, a row of our own that
is missed, and noise_stretch, which the noise bench meets only with the floating diffusion below
its soft-reset level (below). The rows at gains 8 and 16 and the converter's rows are in the next
two sections. The datasheet, doc/datasheet.md, gives the same figures with the model's beside them.
Its schematic column is empty, since `make core`'s schematic run was not made for this design.

| Row | Limit | Worst figure | Where | Over the corners | Source | Status |
|---|---|---|---|---|---|---|
| function_typ | at most 1 % of 1.6 V | 0.027 | tt | | extracted OTA and bias, other blocks schematic | met |
| function | at most 1 % of 1.6 V | 0.110 | fast_hot | 0.027 to 0.110 | extracted OTA and bias, other blocks schematic | met |
| settling | at most 0.1 % of the step | 0.0049 | fast_hot | 2.2e-5 to 0.0049 | extracted OTA and bias, other blocks schematic | met |
| wake | at most 2 us | 0.922 | slow_hot | 0.915 to 0.922 | extracted OTA and bias, other blocks schematic | met |
| wake_stretch | at most 1 us | 0.922 | slow_hot | 0.915 to 0.922 | extracted OTA and bias, other blocks schematic | met (stretch) |
| wake_fast_cold (own row) | at most 2 us | 0.912 | ff MOS, -40 C, 3.6 V | | extracted OTA and bias, other blocks schematic | met |
| powerdown_current | at most 300 nA | 19.02 | fast_hot | 0.10 to 19.02 | extracted OTA and bias, other blocks schematic | met |
| active_current | at most 160 uA | 132.3 | tt | | extracted OTA and bias, other blocks schematic, comparator running | met |
| noise | at most 500 uV rms | 322.6 | slow_hot | | extracted OTA and bias, other blocks schematic; .noise plus kT/C, floating diffusion below its soft-reset level | met |
| noise_stretch | at most 350 uV rms | 322.6 | slow_hot | | extracted OTA and bias, other blocks schematic; .noise plus kT/C, floating diffusion below its soft-reset level | missed at the soft-reset level (stretch), pending |
| offset | at most 1.5 mV | 0.88 | tt, sigma of 30 samples | | extracted OTA and bias, other blocks schematic | met |
| inl | at most 0.2 % of full scale | 0.071 | fast_hot | 0.032 to 0.071 | extracted OTA and bias, other blocks schematic | met |
| lag (own row) | at most 0.16 mV | 0.0032 | slow_hot | 2.7e-5 to 0.0032 | extracted OTA and bias, other blocks schematic | met |
| supply_step (own row) | at most 1 mV | 0.414 | slow_hot | 0.392 to 0.414 | extracted OTA and bias, other blocks schematic | met |
| pixel_supply_step (own row) | at most 20 mV | 87.0 | tt | | extracted OTA and bias, other blocks schematic | missed (stretch), pending |
| stability_autozero | at least 60 deg | 66.3 | fast_hot | 66.3 to 72.7 | extracted OTA and bias | met |
| stability_amplify | at least 60 deg | 99.6 | tt | 99.6 to 103.0 | extracted OTA and bias | met |
| startup | at most 1 % | 1.3e-5 | fast_hot | 0 to 1.3e-5 | extracted bias | met |
| model_agreement | at most 3 mV | 0.21 | fast_hot | 0.038 to 0.21 | Python model against extracted OTA and bias, other blocks schematic | met |
| ota_gain (own row) | at least 66 dB | 70.2 | fast_hot | 70.2 to 74.3 | model bench, .dc sweep of the extracted OTA | met |
| sequencer_bench | at most 0 errors | 0 | | | RTL in Icarus | met |
| sequencer_checks | at least 100 | 3757 | | | RTL in Icarus | met |
| sequencer_reset | at most 0 unknown outputs | 0 | | | RTL and gate netlist in Icarus | met |
| flow_drc, flow_antenna | at most 0 | 0, 0 | | | routed by the stock OpenROAD flow | met |
| setup slack, slow and fast | at least 0 ns | 38.87, 39.55 | | | routed, OpenSTA with RC from the flow, 5 % derate | met |
| hold slack, slow and fast | at least 0 ns | 0.291, 0.123 | | | routed, OpenSTA with RC from the flow, 5 % derate | met |
| counter_bench, counter_checks (own rows) | at most 0 errors, at least 100,000 checks | 0, 341,561 | | | RTL in Icarus | met |
| counter_reset (own row) | at most 0 unknown outputs | 0 | | | RTL and gate netlist in Icarus | met |
| counter_drc, counter_antenna (own rows) | at most 0 | 0, 0 | | | routed by the stock OpenROAD flow at 400 MHz | met |
| counter setup slack, slow and fast (own rows) | at least 0 ns | 0.495, 0.948 | | | routed, OpenSTA with RC from the flow, 5 % derate | met |
| counter hold slack, slow and fast (own rows) | at least 0 ns | 0.292, 0.123 | | | routed, OpenSTA with RC from the flow, 5 % derate | met |

The function error at tt rose from 0.084% on the schematic (first cut) to 0.173% with the drawn
OTA. Most of the rise came from the coupling of the inverting input's gate track to the output in
the first drawing (0.62 fF), which held 0.31% at tt; with the track moved beside the non-inverting
input (0.26 fF) the figure came down to 0.173% (clean-clone CI run of 89fbd45). The auto-zero
dummy of 0.35 um that came with the programmable gain takes most of the injection out of the held
output, and the figure is 0.027% at tt in the run above (Design failures, Auto-zero injection at
gain 16).

The sequencer counts its 16 cycles from the first clock edge that samples bias_ok high, the two
synchroniser edges included, so ready rises 0.899 us after the release at every corner. The wake
figure is the later of ready and the moment every bias current and the avdd total stay within 1%
of their final values. At every corner the avdd total sets it, 16 to 22 ns after ready, when the
stage leaves auto-zero and the row is selected.

The noise figure of 322.6 uV rms at slow_hot in that run, at gain 4, is the power sum of its terms
by phase (reset sample 259.7 uV, its kT/C 80.7 uV, held sample 172.6 uV, its kT/C 18.5 uV). The
bench holds the floating diffusion at vdd - 1.1 V (vdd - 1.6 V in amplify), below the level that
the soft reset leaves, and the estimate is higher at that level, so the figure is low. The noise
bench also splits it by source, from ngspice's per-device shares of every .noise run, and the
sources add up to the same total:

| Source | uV rms |
|---|---|
| column: follower, select, line and sink, with the bias's vbn line (276.5 uV alone) | 284.2 |
| OTA devices (95.3 uV in the reset sample, 73.2 uV in the held sample) | 120.2 |
| kT/C of the reset sample, kT(Cs + Cf + Cp)/Cs^2 with Cs 1115 fF, Cf 279 fF and Cp 79 fF | 80.7 |
| switches other than the one that opens at each sample, the feedback sections' 21.8 uV among them | 31.4 |
| reference, the 2 kohm into vref | 25.6 |
| bias through the OTA's four lines | 19.8 |
| kT/C of the hold sample, divided by the gain | 18.5 |
| capacitor series resistance and the next stage | 1.5 |

The noise of the bias line vbn, which the sink turns into column current, is most of the figure:
the column term is 78% of the noise power at slow_hot, and the vbn line alone 73%. A signoff sim
run of the noise bench outside CI, at the fast corner's models at 125 C with avdd and vdd_pix at
3.0 V (commit 9e7156f, 2026-12-26, OTA and bias extracted, before the programmable gain), gave
350.9 uV rms, at the 350 uV of the noise_stretch row; its column term was 307.5 uV, of which the
vbn line was 299.2 uV. It was not run again for this design.

Each row flushes the pixel before its soft reset. The reset device's drain is a pin of its own,
vrd, which the benches pull to about 1 V through 1 kohm for the first 4 of the 10 cycles of rst and
return to vdd_pix for the rest, so the floating diffusion starts every row from the same level.
hold rises at cycle 1, inside that hard reset, and falls at the end of amplify, so the held output
is valid from cycle 40 to cycle 1 of the next row. The inl bench reads one more dark row after its
full-scale row: that row's output lies 0.0023 mV (tt), 0.0032 mV (slow_hot), 0.0016 mV (slow_cold)
and 2.7e-5 mV (fast_hot) from the dark row after it, against 0.66 to 3.8 mV on 2c7e79a (Design
failures).

The select driver's output stage runs on vdd_pix, so a 50 mV step on avdd 300 ns into amplify
moves the held output 0.392 mV at tt and 0.414 mV at slow_hot (supply_step bench, run above),
against 6.1 and 8.0 mV on 2c7e79a. Most of what is left comes through the on series switches of
the feedback sections, whose gates sit at avdd (Design failures, Avdd step through the series
switches). vdd_pix must stay below avdd plus 0.3 V; every corner runs the two supplies equal, and a
vdd_pix above avdd was not simulated. The same step on vdd_pix moves the output 87.0 mV at tt and
83.2 mV at slow_hot, a sensitivity of -1.74 and -1.66, through the follower's gate-drain overlap
onto the floating diffusion and the select gate. The stretch row pixel_supply_step asks for 20 mV
and is missed after three smaller followers, each of which raised the column noise past 350 uV
(Design failures, Pixel supply coupled through the follower). It stands in signoff/pending with
its best figure. The datasheet gives the vdd_pix noise between the samples that adds a tenth of
the temporal noise's rms at the output.

The planted faults are each caught in that run: the swapped input-pair gates of the drawn OTA by
LVS (signoff/ota.toml), the start-up enable on the wrong phase by the startup row
(signoff/bias.toml), and in signoff/crucds.toml the NMOS cascodes at minimum length by the
ota_gain row, a wait that reloads three instead of two by the sequencer bench, the comparator's
vout-side reset switch left open by the comparator_delay row, and a counter that stops on the
synchroniser's first flop by the counter bench. With the reset switch open the comparator sits high
through the low lanes' windows and never rises there, so the comparator bench counts such a lane's
delay to the window's end (2521 ns at tt in a signoff sim of the patched copy, 2026-12-26) and
prints no trip linearity. Before that change the bench stopped on the missing edge, and signoff,
which takes a fault as caught only when its row goes from a figure that passes to one that fails,
failed the fault item (clean-clone CI run of fbb8239).

Figures outside the specification's rows. The OTA's least small-signal gain over the output swing
is 54.3 dB at fast_hot and 61.4 dB at slow_hot (model bench, extracted OTA), short of the plan's
66 dB target, while over the whole 1.6 V swing its gain is 70.2 dB or more (ota_gain row). In the
CI run above, the bench photodiode charge of 4.1 fC gives column steps of 0.34 V (fast_hot) to
0.40 V (slow_cold) in the cycle bench; the settle and INL benches trim the charge to the step they
need. The active current is 132.3 uA at tt and 194.8 uA at fast_hot (cycle bench, comparator
running); the datasheet gives it at every corner.

## Programmable gain

The stage's gain is set by its feedback bank, so the column load and the reset kT/C stay as they
are at every gain. Cs is 16 units of 62.5 fF of cap_cmim, and the feedback bank is section A (1
unit, always in), B (1 unit) and C (2 units), all in the leaf sc_array. A switched section reaches
the summing node through a 0.3 um series NMOS and the OTA output through a transmission gate. An
off section is cut at both plates, and two ties hold both plates at vref, so it neither loads the
OTA nor draws charge from vref, and its series switch has no voltage across it.

| gain_1 gain_0 | Gain | Cf | Sections in | beta at slow_hot | Column step for a 1.6 V output | OTA tail |
|---|---|---|---|---|---|---|
| 0 0 | 4 | 250 fF | A, B, C | 0.19 | 0.4 V | 40 uA |
| 0 1 | 8 | 125 fF | A, B | 0.10 | 0.2 V | 40 uA |
| 1 0, 1 1 | 16 | 62.5 fF | A | 0.055 | 0.1 V | 60 uA |

The gain pins gain_1 and gain_0 are vddl inputs. The sequencer takes the code on every clock edge
while it holds the stage in reset and keeps it until the next pd, which returns it to gain 4. A
change of the pins inside a frame therefore takes effect at the next wake-up. The pins have no
synchroniser, so they must be steady around the edge that ends the wake-up wait. A bias_ok dip
after ready returns the stage to reset, and the code is taken again then. Two more up-shifters
with complements drive the sections at avdd. beta is Cf/(Cs + Cf + Cp) from the noise bench's
Cs of 1115 fF, Cf of 279 fF (70 fF at gain 16) and Cp of 79 fF at slow_hot in the CI run above.

At gain 16 beta is near 0.055, and the loop settled with a 121 ns time constant at slow_hot, too
slow for 0.1% at 800 ns. The OTA therefore has a tail boost of 4 more vbp units (20 uA) behind a
PMOS switch, which lvlshift turns on at gain 16 once the sequencer has released the stage. It is
held off through the wake-up, where the stage sits in auto-zero with hold open and the boosted
loop would have only 48 degrees of phase margin at fast_hot (Design failures, Programmable gain).
The boost takes its current from the two output branches, so the OTA's supply current is the same
at every gain.

Figures at each gain, from the CI run above (OTA and bias extracted, the rest schematic):

| Figure | Corner | Gain 4 | Gain 8 | Gain 16 | Row at gains 8 and 16 |
|---|---|---|---|---|---|
| settling, % of the step 800 ns after tx | tt | 1.3e-4 | 9.6e-4 | 0.0108 | settling_gain8, settling_gain16, at most 0.1 |
| | slow_hot | 0.0041 | 0.0151 | 0.0752 | |
| | slow_cold | 2.2e-5 | 0.0016 | 0.0210 | |
| | fast_hot | 0.0049 | 0.0109 | 0.0261 | |
| function, % of 1.6 V | tt | 0.027 | 0.075 | 0.180 | function_gain8, function_gain16, at most 1 |
| column step of the cycle bench, V | tt | 0.396 | 0.194 | 0.096 | |
| active current, uA | tt | 132.3 | 132.6 | 133.5 | active_current_gain16, at most 160 |
| offset sigma at the output, 30 samples, mV | tt | 3.52 | | 2.68 | offset_gain16, at most 6 |
| offset sigma at the column, mV | tt | 0.880 | | 0.167 | |
| noise per CDS sample at the column, uV rms | slow_hot | 322.6 | | 302.3 | printed |
| auto-zero phase margin, hold closed for gain 16, degrees | fast_hot | 66.3 | | 79.0 | stability_autozero_gain16, at least 60 |
| amplify phase margin, degrees | tt | 99.6 | | 91.6 | stability_amplify_gain16, at least 60 |

Every row at gains 8 and 16 is met. Gain 16 settles slowest, at slow_hot, with a quarter of its
limit to spare. With the comparator on vout and the logic in d_cosim it went from 0.0665%
(clean-clone CI run of e3a6dc0) to 0.0752%; the two changes were not run apart. The phase margins
at gain 16 are 79.0 to 85.9 degrees in auto-zero and 91.3 to 93.0 degrees in amplify over the
corners. The offset at the column falls with the gain because the OTA's offset appears once at the
output whatever the gain. The 30-sample sigma at gain 4 moved from 0.750 mV (e3a6dc0) to 0.880 mV:
every device of the comparator takes its own mismatch draws, so the samples' draws for the OTA
changed, and a sigma of 30 samples carries about 13% of standard error. The 300-sample run in
Mismatch below is the better figure. At gain 16 the noise per sample at the column is 302.3 uV rms
against 322.6 uV at gain 4, both on the noise bench with the floating diffusion below its
soft-reset level: the held sample's term falls from 172.6 to 132.4 uV, while the reset sample's
259.7 uV stays and the column's 274.0 uV still dominates.

The two section shifters count in the power-down current. With the code back at gain 4 in
power-down, each has a 6 um pull-down NMOS, a 1 um output NMOS, a 2 um output PMOS and a 0.3/3 um
latch PMOS off across avdd, 14 um of NMOS and 4.6 um of PMOS for the pair. The boost leg and its
switch are both off there, in series, with vbp clamped to avdd, and the boost gate's transmission
gate has avdd on both sides. The pd bench's figure at fast_hot went from 12.65 nA (clean-clone CI run
of 542f785) to 16.28 nA with the section shifters (e3a6dc0) and to 19.02 nA in the run above, with
the comparator and its caz gate, against the 300 nA of the powerdown_current row.

In power-down the OTA clamp pulls the summing node and the output, and through the on switches
both plates of sections B and C, to vss, so their four off ties (0.5 um NMOS each) leak from vref to
vss. At about 0.2 nA/um off current at fast_hot that is near 0.4 nA, an estimate that no bench
measures. It is drawn from the reference and not from avdd, so the powerdown_current row does not
count it.

## Converter

A 10-bit single-slope converter digitises the held output of every row. The comparator
(`spice/comparator.sp`, 10.1 uA at tt) takes vout and the ramp through four 62.5 fF cap_cmim
units a side. While caz is high it resets both gates of an NMOS pair to a replica level near 1.5 V
and stores the pair's offset on 62.5 fF capacitors into a second stage, whose reset switches open
5 to 9 ns after the input switches and so take back their charge too. The gates then move with vout
and the ramp by up to 1.7 V, which the NMOS pair takes at avdd 3.0 V without an attenuator. A
PMOS third stage drives two hv inverters on vddl. Two devices with both ends on the opposite drain
take back the drain's kick through the pair's overlap. Without them the held vout moved 0.49 mV
before the edge at tt (signoff sim of the comparator bench, 2026-12-26). The counter (`rtl/counter.sv`) counts cnt_clk while conv is high, until the
comparator's edge has passed two synchroniser flops, and stops at 1023. When conv falls the count
goes to code[9:0] and code_valid rises. pd clears both, and so does cds_reset, whose release waits
two cnt_clk edges.

| Pin | Direction | Level | Function |
|---|---|---|---|
| ramp | in | analog | the ramp generator's line (the bench's 1 kohm and 2 pF), 0.7 V at rest |
| caz | in | avdd | comparator auto-zero, forced while the sequencer holds the stage in reset |
| cnt_clk | in | vddl | counter clock, 400 MHz |
| conv | in | vddl | conversion window, launched half a clock period before a rising cnt_clk edge |
| code[9:0] (code_9 to code_0) | out | vddl | the code, held from the end of one window to the end of the next |
| code_valid | out | vddl | high once a window has ended, cleared by pd and by cds_reset |

In converter mode a row takes 100 cycles of clk (5 us), because the 2.56 us window does not fit
before the next row's edges at cycle 80. 1080 rows then take 5.4 ms.

| Cycle | What happens |
|---|---|
| 1 to 40 | hold is high, the stage auto-zeroes until cycle 20 and amplifies from tx at 22 |
| 16 to 19 | caz is high: the comparator stores vout at its auto-zero level against the ramp at rest; caz falls 50 ns before az |
| 40 | hold falls, vout holds the row |
| 41 | the ramp steps down by the pedestal of 16 LSB |
| 42 to 93.2 | conv is high, the ramp rises 1.667 mV a count (0.667 V/us) for 1024 counts |
| 93.2 | conv falls; the next cnt_clk edge loads code and raises code_valid |

With LSB = 1.6 V / 960 = 1.667 mV at vout, T = 2.5 ns and t_d the comparator's delay,

```
code = (v_held - v_az) / LSB + 16 + t_d / T + 2
```

rounded up to the next clock edge and limited to 0 to 1023, where v_az is vout in auto-zero. The
OTA's offset and the comparator's own cancel, and the stage's auto-zero charge stays in the code
as it does in vout. A 1.6 V step reads 984 or 985 and the dark level 21 to 23 over the corners
(comparator bench, CI run above), which leaves about 40 codes for gain error. The pedestal comes a
cycle before conv because a dark row holds its output about 2 mV under its auto-zero level, where
the comparator sits high until the pedestal (Design failures, Single-slope converter).

The rows are on the shortest benches that show them. The comparator bench runs ten comparators on
one converter row without cnt_clk, at the dark level and nine held levels up to 1.6 V, each behind
the S_hold transmission gate and 3 kohm for the closed loop onto C_hold, with the real bias. It
gives the delay, the trip linearity (the ramp level at each output edge, less the dark one's,
against the held vout less its auto-zero level, from the end-point line), the kickback before the
edge, the current, and the codes that measure/converter_codes.py takes from the edge times. The
comparator's noise comes from .noise of the leaf at the trip, dark and full scale, with its own
auto-zero sample added in power. The conversion bench (`benches/convert.sp`) wakes the whole
column, converts one row near code 56 in a window of 96 counts with the 400 MHz clock, and reads
the code against the count that the comparator's edge and the clock's edges predict. It fails
when the comparator never rises inside the window, whose count would then agree with a dead
comparator, and when the held output lies outside 20 to 300 mV over its auto-zero level (54.2 mV
at tt, measure/convert.py on the conversion runs of the clean-clone CI run of c8f53f3). The counter
runs in d_cosim there, as the whole column's logic does in every column bench, with the bridge
delays given above. The bench took 40 s at tt in the CI run above. A first cut with the
sequencer's and the counter's cells as SPICE and a window twice as long took 311 s (Design
failures, Standard-cell counter in the conversion bench). INL and DNL come
from the model's code density at every corner, with the comparator's trip levels, delay and noise
taken from the model bench's own transistor runs.

Figures of the CI run above (OTA and bias extracted, the rest schematic):

| Figure | tt | slow_hot | slow_cold | fast_hot | Row |
|---|---|---|---|---|---|
| delay at the ramp slope, ns | 10.92 | 13.29 | 12.62 | 8.94 | comparator_delay, at most 20 |
| trip linearity, mV | 0.019 | 0.018 | 0.020 | 0.0093 | trip_linearity, at most 0.83 |
| kickback before the edge, mV | 0.047 | 0.038 | 0.046 | 0.033 | comparator_kickback, at most 0.167 |
| current, uA | 10.07 | 11.05 | 7.53 | 14.50 | comparator_current at tt, at most 15 |
| noise at vout, mV rms | | 0.366 | | | comparator_noise at slow_hot, at most 0.5 |
| dark and 1.6 V codes | 22, 984 | 23, 985 | 23, 985 | 21, 984 | |
| conversion code, read and predicted | 56, 56 | 57, 57 | 56, 56 | 47, 47 | conversion_code, within 1 |
| code INL, LSB | 0.35 | 0.28 | 0.24 | 0.59 | code_inl, at most 1 |
| code DNL, LSB | 0.056 | 0.050 | 0.042 | 0.057 | code_dnl, at most 0.5; no missing code |

The noise at slow_hot is 0.318 mV from the comparison and 0.180 mV from the auto-zero sample. The
model adds the 0.126 mV of vout's noise that the comparator samples at caz, its own estimate. The
INL comes almost all from the held output's own INL: with an ideal comparator the model gives 0.32
LSB at tt and 0.56 LSB at fast_hot. After its edge the comparator moves vout by 1.6 to 2.1 mV
through the pair's off device until the ramp returns, so vout no longer holds the row once the
code is taken. The active current at tt with the comparator running in the cycle bench is 132.3 uA
(123.5 uA before), against the 160 uA of active_current.

The comparator is idle in the other column benches: caz stays low after the wake-up, the ramp
rests at 0.7 V and cnt_clk is held low. The noise bench and the model's block runs leave the
comparator out; by estimate it loads vout with about 15 fF through its input capacitors.

## Model

`model/` holds a Python model of the held output, vout = vref + vos + q_az/Cf + (Cs/Cf)(V_reset -
V_signal), one function a term. Its parameters come from block runs at the corner in hand, which
the model bench (`model/compare.py`) makes through the sign-off tool: an open-loop .dc sweep of the
extracted OTA (the gain as an inverse transfer curve over the output), ac probes of Cs, Cf and the
summing-node Cp, the OTA's drive and slew currents, the sink's output conductance, .noise of the
OTA and the column, and a switching run of the stage for the charge of S_az and S_hold and for the
bias start-up. The bench then runs one transistor CDS cycle on the 1.6 V step and prints the
difference of the two held outputs as agree_mv.

The converter's part, `model/converter.py`, is written the same way: the ramp, the comparator's
trip level (a trip error that depends on the level, interpolated between the ten lanes of the
comparator deck that the model bench runs itself, and a constant delay, their mean), the counter's
rule, and the noise on the trip. That noise is the comparator's own, from its noise bench run by
the model bench, and the noise of vout that it samples at caz, which the model estimates from the
OTA's fitted noise through the auto-zero loop and C_hold's kT/C. The code density sweeps the column
step evenly, 1024 hits a code from 8 LSB under 0 V to 8 LSB over 1.6 V of held output, draws the
noise for each hit with a fixed seed, and gives the DNL, the end-point INL and the missing codes
over the codes of 0 to 1.6 V. code_inl and code_dnl are rows of our own at every corner.

`make model` runs that bench at the four corners and `model/report.py`, which prints the model's
figures for the records too long for CI, and writes them to build/model/figures.csv. The run below
was made with `make model` on the circuits of e0bdc82 on 2026-12-26. The model runs at gain 4, the
specification's gain.

| Model figure | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|
| agreement with the transistors (mV) | 0.038 | 0.061 | 0.079 | 0.21 |
| OTA gain over the 1.6 V swing (dB) | 74.0 | 71.2 | 74.3 | 70.2 |
| least small-signal OTA gain over the swing (dB) | 69.3 | 61.4 | 70.5 | 54.3 |
| INL over 64 steps (% of full scale) | 0.033 | 0.026 | 0.021 | 0.058 |
| noise per sample (uV rms) | 255 | 307 | 201 | 334 |
| column term | 219 | 270 | 168 | 293 |
| auto-zero term | 79 | 88 | 66 | 96 |
| amplify term | 73 | 82 | 61 | 88 |
| kT/C of the reset sample | 74 | 81 | 62 | 90 |
| kT/C of the hold sample | 15 | 17 | 13 | 19 |
| ready after the release (us) | 0.900 | 0.900 | 0.900 | 0.900 |
| code INL, code density (LSB) | 0.35 | 0.28 | 0.24 | 0.59 |
| code DNL, code density (LSB) | 0.056 | 0.050 | 0.042 | 0.057 |
| missing codes | 0 | 0 | 0 | 0 |
| codes of a dark row and of the 1.6 V step | 23, 983 | 24, 984 | 24, 984 | 21, 981 |

The model's INL is taken over 64 column steps from 0 to 0.4 V. Its noise terms are its own
estimate, built apart from the noise bench, and its column term (the sink and the bias line vbn
that feeds it, with the follower) is the largest, as the noise bench's column term is (the
auto-zero term takes in the column's share of the summing node since Design failures, Model). At
slow_hot the model gives 307 uV against the noise bench's 322.6 uV in the CI run above, its column
term 270 uV against 284.2 uV and its two OTA terms 88 and 82 uV against 95.3 and 73.2 uV. The
model's column copy holds the floating diffusion at vdd - 1.1 V, as the bench does in auto-zero.
The model has no reference or switch noise, which the bench puts at 25.6 and 31.4 uV. The model's
wake-up time is the ready flag's, which the wake bench gives as 0.899 us. The model carries no
mismatch, so its offset is the OTA's systematic offset alone.

## Drawn core

`layout/core.py` draws the OTA and the bias with klayout.db and the kit's PCells into
`build/layout/` (the GDS is never committed). The OTA's input pair is a two-row common-centroid
array (ABBA over BAAB) in its own n-well on the tail, with dummies at both ends. The folding
sinks, the NMOS cascodes and the PMOS mirror load with its cascodes are interdigitated pairs
(ABBAABBA) with end dummies. The tail's 8 units, the boost switch and the boost's 4 units sit in
one row beside the load, on one vbp track. In the bias, the unit devices of each mirror are interleaved with
dummies, the four units of the degenerated branch sit two on each side of the diode unit, and the
rppd has a dummy strip on each side.

| Cell | Size | DRC, LVS | Configuration |
|---|---|---|---|
| ota | 56.5 x 41.9 um | zero errors, match | signoff/ota.toml: auto-zero phase margin on the extracted OTA |
| bias | 62.6 x 84.6 um | zero errors, match | signoff/bias.toml: start-up on the extracted bias |

![OTA](doc/ota.png) ![bias](doc/bias.png)

`layout/rules.py` measures two of the kit's rules on the drawn GDS for the datasheet. The kit's
DRC under `signoff` is the gate.

| Cell | Largest N+ to substrate tie (LU.b, at most 20 um) | Smallest space beside wide metal |
|---|---|---|
| ota | 11.95 um | Metal1 0.72 um (at least 0.22); no wide line on Metal2 to TopMetal2 |
| bias | 13.15 um | Metal1 0.49 um (at least 0.22), Metal2 0.65 um (at least 0.24); none wider elsewhere |

`make core` draws both cells, extracts them (`signoff extract`, capacitance only), prints the rule
figures, and runs settle at every corner and noise at slow_hot on the extracted netlists and on the
schematic, side by side. On a clean clone of 41bfcf3 on 2026-12-25 it took 15 min 25 s, beside
the other make targets on the same cores. For the record of the CI run above, its schematic run
alone (`signoff sim signoff/crucds.toml settle noise --schematic`) was made again on that run's
clone of 542f785 on 2026-12-26; the extracted column is that CI run's own. These figures are of
the design before the programmable gain, and `make core` was not run again on it:

| Row | Corner | Schematic | Extracted OTA and bias |
|---|---|---|---|
| settling (% of the step) | tt | 1.7e-5 | 1.1e-5 |
| settling | at most 0.1 % of the step | 0.0049 | fast_hot | 2.2e-5 to 0.0049 | extracted OTA and bias, other blocks schematic | met |
| settling | at most 0.1 % of the step | 0.0049 | fast_hot | 2.2e-5 to 0.0049 | extracted OTA and bias, other blocks schematic | met |
| settling | at most 0.1 % of the step | 0.0049 | fast_hot | 2.2e-5 to 0.0049 | extracted OTA and bias, other blocks schematic | met |
| noise (uV rms) | slow_hot | 334.7 | 321.3 |

## Mismatch

`make mc` runs three mismatch runs at tt with fixed seeds (sample N uses seed N). The column offset
is referred to the column line, after auto-zero, with the column driven from the bench through the
follower's output impedance, so the pixel's own share is left out of it. That share, mostly the
transfer gate's and the reset device's charge, is measured by a deck of its own (two dark rows
of the pixel, the line, the sink and the bias, with the column sampled at the reset and signal
instants). It is pixel fixed-pattern noise, printed beside the column offset and gating nothing.
The runs below are the three of `make mc`, run on a clean clone of 41bfcf3 on 2026-12-25. They
took 22 min 53 s in all, beside the other make targets on the same cores. The same commands on the
circuits of 1a7fa33, which later commits leave unchanged, gave the same figures earlier that day.

| Run | Netlist | Samples | Mean (mV) | Sigma (mV) |
|---|---|---|---|---|
| column offset | extracted OTA and bias | 30 | -0.41 | 0.74 |
| column offset | extracted OTA and bias | 300 | -0.49 | 0.78 |
| pixel share | extracted bias, schematic pixel | 30 | 0.47 | 0.016 |

The 300-sample run of the column offset was made again on the circuits of the CI run above
(e0bdc82, 2026-12-26, `signoff sim signoff/crucds.toml offset --corner tt --samples 300`), which
runs gain 16 too: at gain 4 the mean is 0.26 mV and the sigma 0.75 mV at the column (2.99 mV at the
output), and at gain 16 the output sigma is 2.38 mV (mean 4.51 mV), against the 6 mV of
offset_gain16. The datasheet's histogram is that run's gain-4 samples. The same run on e3a6dc0,
before the converter, gave 0.73 mV at the column and 2.31 mV at gain 16, and one on 542f785, before
the programmable gain, a mean of -0.53 mV and a sigma of 0.78 mV. The pixel share was not run again
outside CI.

The 30-sample CI figure of the offset row is in the results table above, and the datasheet has the
histogram of the 300 samples. An earlier 300-sample run of the pixel share on the schematic gave a
sigma of 0.022 mV, and in a 30-sample schematic run two samples set the whole sigma (0.097 mV), so
30 samples do not pin the pixel share down, though every run lies far below the 1.5 mV of the
column offset row.

## Crossings

Each block's shortest bench was run once, outside CI, at the six crossings of the supply and
temperature ranges that no corner holds, and with the passives against the transistors. The runs,
their figures and dates are in doc/crossings.rst. They were made before the programmable gain and the
converter and were not run again on their circuits.

## Using it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Icarus Verilog, Yosys with
`read_slang`, KLayout, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with NumPy,
matplotlib, pytest and the klayout module, and `signoff`, the sign-off command installed on these
machines. Only a `SIGNOFF PASS` from `signoff run` is signed off. Anything else, including
`SIGNOFF OPEN` with items on the pending list, is not.

On a fresh machine these two commands build everything from source and run it:

```
make typ     # one CDS cycle at typical: reset, signal, amplify, hold, and the settled output
make test    # pytest, then signoff run on each configuration in signoff/, then signoff/pending
```

`make test` runs the three configurations side by side, each into its own log under build/logs,
and prints each log and its wall time once all have ended.

`make wake CORNER=ss VDD=3.0 T=-40` reports the time from power-down release to ready at any
process (tt, ss, ff or a named corner), supply and temperature; on a clean clone of 41bfcf3 it gave
0.917 us, with the ready flag at 0.899 us. `make corners` runs every column
bench at the four corners, `make mc` the three mismatch runs above, and `make core` the drawn core
against the schematic. `make model` fits the model at the four corners and prints its figures.
Every column bench takes the gain from the deck parameter gain (4, 8 or 16), which the harness
turns into the gain pins, so `signoff sim signoff/crucds.toml cycle --corner tt --at gain=16` runs
one CDS cycle at gain 16. The benches that have rows at other gains run those gains too, so
`make corners`, `make core` and `make mc` now take longer than the times given above (the 300
samples of `make mc` run at gain 16 as well).

`make seq_tb`, `make seq_reset` and `make seq_flow` run the sequencer's self-checking bench, its
reset test from unknown state (RTL and gate netlist side by side) and the stock OpenROAD flow to a
routed design, timed at the slow and fast Liberty corners. `make counter_tb`, `make counter_reset`
and `make counter_flow` do the same for the counter, the flow at 400 MHz. One script,
`flow/logic_flow.py`, runs the flow for either from flow/NAME_config.mk and flow/NAME.sdc, and
writes under build/NAME_flow only. `make logic` builds the gate netlist of both and its d_cosim
subcircuit for the transistor benches.

The datasheet is built in three steps. `make record` copies the figures of a sign-off run (by
default build/signoff/crucds, after `make test`) into doc/record: its values, every figure each run
printed, the row statuses, which blocks each bench simulated extracted, and the commit, checked
against the input hashes of the run's report. Where they exist it adds the schematic run of
`make core` and the 300-sample run of `make mc`. The record holds no waveforms and is committed, so
`make datasheet` works on a clean clone. `make record RUN_DIR=... RUN_NAME="CI run" RUN_HOW=".ci/run
on a clean clone"` names the run. `make plots` draws doc/*.png from that run folder's waveforms and
refuses a folder whose values differ from the record. `make datasheet` runs `make model` and writes
doc/datasheet.md from the record, build/model/figures.csv and the project's sources at the recorded
commit.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | one block a file: pixel, col_sink, bias, ota, sc_array, lvlshift, comparator, the parent cds and the top column |
| benches | ngspice decks, the bench fixture, the bench-side photodiode and column line, and the hand-run configuration of crossings and extra benches (hand.toml) |
| rtl, tb | the sequencer and the counter, each with its self-checking testbench and its reset test, and column_logic, the two together for the transistor benches |
| flow | synthesis, the writer of the d_cosim subcircuit, and the stock OpenROAD flow script with the configuration and constraints of each block |
| layout | the drawing of the OTA and the bias, its picture writer and our own rule measurement |
| measure | Python figures of the benches, each with pytest cases in tests/ |
| model | the Python model of the held output and of the converter, its command bench and its report |
| signoff | the sign-off configurations (crucds, ota, bias), the locked limits and the pending list |
| tests | pytest cases, their inputs in tests/cases, and the planted faults in tests/faults |
| doc | datasheet and its generators (record, plots), the record of the last sign-off run, design review, design failures, crossings, plots and pictures of the drawn cells |
