Design failures
===============

Each note is a failure met while building crucds, with its cause and fix. Figures are from the
runs named in each note.

Pixel and column
----------------

Column levels at slow_cold (the plan's fallback test)
   The pixel chain was measured first, with the real bias and the 1080-row line
   (benches/pixel_levels.sp, second row, 5 fC). The column sits at 1.125 V at reset and 0.646 V
   at full signal at slow_cold, against 0.5 V and 0.1 V in the plan, and the sink keeps 94% of its
   reset-level current at full signal (96.5% at slow_hot, 96% at tt, 97% at fast_hot). That is
   above the 80% bound, so the isolated p-well fallback is not taken and the reset device stays in
   the substrate.

Isolated p-well reset, tried and reverted
   With the body tied to the source, the gate-to-well capacitance kicked the floating diffusion
   down 0.7 V when rst fell, and the higher column starved the select device (column gain 0.5 to
   0.6, time constant 35 to 50 ns). The substrate reset was restored, since the headroom test
   above passes without the fallback.

First frame bootstrapped
   A first frame that starts from a low floating diffusion has its reset bootstrapped about
   0.5 V high, and the next soft reset then does nothing. The benches measure CDS differences
   only, and pixel_levels reads a later row with the floating diffusion started near a signal
   level.

Floating diffusion above the rail in the operating point
   With rst high, the slow_cold operating point put the floating diffusion at 3.43 V, so the next
   row was never reset. pixel_levels sets an initial condition on it, and the column benches start
   every node at 0 V.

Dark step from the transfer gate
   With equal transfer and reset devices the dark reset left the floating diffusion at the
   transfer gate's channel level, a 3 to 7 mV dark step. A longer, narrower transfer gate
   (0.3/1 um) sits 120 to 170 mV lower and stays off in a dark frame.

Select junctions on the line
   A 2 um single-finger select device loaded the line with 1.34 pF through the 1079 copies.
   Two fingers with the column on the shared inner drain, at 1.5 um, give 0.71 pF.

Sink as one device
   One 9 um sink drew about 8% less than three 3 um units. The sink is now three unit instances.

Photodiode model
   The tx gating slope of 50 mV leaked about 40 nA through the park and reload paths, which
   stalled the transfer at 0.15 fC of 3 fC (fixed with a 20 mV slope). A refund for the pd node's
   own capacitance set above the real 0.2 fF made the count run ahead of the sink (set to
   0.18 fF). A refund for the tx overlap kick overshot and gave a 2 to 3 mV dark step, so it was
   removed, and the 0.04 fC dead zone it was meant to cover is stated in the model.

Image lag after a full-scale row
   A dark row read right after a full-scale row of the same pixel came out higher than a dark row
   after a dark row. Two causes moved the column at the reset sample. hold rose at cycle 16 and
   dumped the last row's output from C_hold through the auto-zero loop and Cs onto the column, a
   kick of about 150 mV whose tail was still there at the sample, and the soft reset left the
   column's reset level 0.19 to 0.34 V lower after full scale. The inl bench now reads one more
   dark row after its full-scale step, and the lag row compares it with the dark row after a dark
   row. At slow_hot (signoff sim of the inl bench, 2026-12-25, OTA and bias extracted) the lag was
   3.99 mV on the design of 2c7e79a and is 0.0021 mV with the fix (0.0041 mV in the clean-clone
   CI run of 542f785). The fix is a flushed reset,
   with the reset drain on its own pin vrd, which the benches pull to about 1 V through 1 kohm for
   the first 4 cycles of rst and return to vdd_pix for the last 6, and hold rising at cycle 1,
   inside the hard part of the reset. The held output is now valid from cycle 40 to cycle 1 of
   the next row.

Pixel supply coupled through the follower
   A 50 mV step on vdd_pix 300 ns into amplify moves the held output 87.2 mV at tt and 83.2 mV at
   slow_hot with the 12 um follower (signoff sim of the supply_step bench, 2026-12-25, at
   6ac4271), a sensitivity of -1.74 at the output. The pixel_supply_step row of our own asks for
   20 mV and is missed. Three smaller followers were run on copies of 3040bbe, each with the
   supply_step bench at tt and the noise bench at slow_hot (signoff sim, 2026-12-25):

   .. list-table::
      :header-rows: 1

      * - Follower
        - vdd_pix step at the output (mV)
        - noise (uV rms)
      * - 12/0.45 um, 4 fingers (as built)
        - 87.2
        - 321.3
      * - 4/0.45 um, 2 fingers
        - 77.5
        - 366.4
      * - 4/1.35 um, 2 fingers
        - 114.1
        - 449.8
      * - 3/1.8 um, 1 finger
        - 111.3
        - 477.0

   The overlap is only part of the coupling. An ac run of the pixel at tt (a scratch deck, not
   committed) gives 0.425 from vdd_pix to the floating diffusion and 0.357 to the column through
   the follower, and another 0.082 to the column through the select gate, whose driver now runs
   on vdd_pix. The reset device's overlap and junction to vrd, which sits at vdd_pix while the
   row is read, keep the floating diffusion's share near 0.3 even with a 2 um follower, which the
   same ac run puts at about 54 mV. The follower also sets the column noise, since the sink's
   current noise, most of it from vbn, reaches the column divided by the follower's gm. A 4 um
   follower already takes the noise past the 350 uV stretch row, so the 12 um follower stays. The
   4/1.35 um copy moved the output further than the ac run predicted (114.1 against about 36 mV),
   and why was not run down. The row stays in signoff/pending with its best figure, 87.2 mV at tt,
   and the datasheet gives the pixel supply's sensitivity and the supply noise it allows.

Bias
----

bias_ok pulse at pd release
   The start-up node was clamped low in power-down, so the bias_ok NOR saw both inputs low and
   pulsed for about 7 ns when pd fell. The node is now clamped high and the kick devices are held
   off by series enables on pd_hv_b.

Start-up deadlock
   Kicking the PMOS gate line alone cannot start the loop, because vcp sits at avdd and blocks the
   PMOS cascodes. A second, weak kick acts on vcp.

Slow cascode lines
   The first vcn and vcp generators were long diodes (1/10 um at 1.25 uA). vcp came out at
   1.47 V, leaving 0.7 V across the source device, vcn left only 3 mV of headroom, and the low gm
   made the wake-up 275 ns. A unit-density diode over a triode device gives 94 to 174 mV of
   headroom and a 130 ns wake-up.

Kick overshoot
   A 1/1 um kick drove the core to ten times its final current and stopped the transient with
   "timestep too small". The kick devices are 4 um long.

Floating node in the start-up pull-up
   Both halves of the 80 um long start-up pull-up were gated by pd_hv, so the node between them
   floated in power-down. The offset bench then found its operating point only through ngspice's
   transient fallback, and once started from a supply ramp 17 of its 30 mismatch samples stopped
   with "timestep too small" on the power-down release, with that node moving fastest. Only the
   upper half is gated now; the lower half is always on and ties the node to startup, which is
   clamped at avdd in power-down. All 30 samples then ran (sigma 1.02 mV at tt, schematic), and
   the startup bench still gave 0% at slow_cold.

Start-up pull-up and detector threshold
   One 1/40 um hv PMOS pulled up with 2 uA, so two 0.5/40 um devices are placed in series for
   about 0.5 uA. A 0.7 um sense device set bias_ok at 38% of the core current, and 0.6 um sets
   it at 46%.

Level shifters and drivers
--------------------------

az falling edge too fast
   A 0.3/6 um pull-down gave a 4 to 8 ns az fall, against the 10 to 20 ns that lets the loop absorb
   the S_az charge. At 0.3/12 um the fall is 13 ns at tt, 12 ns at slow_cold and 16 ns at
   fast_hot. At ff and -40 C it is 8.5 ns, which is below the target and is kept as a known case.

Weakest up-shifter case
   At ss, -40 C, avdd 3.6 V and vddl 1.08 V the up-shifters switch with 6 um pull-downs against a
   0.3/3 um latch, pd_hv following pd in 2.2 ns. This crossing was run once on the level shifter
   alone, outside CI.

Select drop following avdd
   The select device's gate was driven to avdd, so its drop, and the column with it, followed
   avdd. A 50 mV step on avdd 300 ns into amplify, with vdd_pix steady, moved the held output
   16.6 mV at tt with the flushed reset (signoff sim of the supply_step bench, 2026-12-25, at
   108149a). The select driver's output stage now runs on vdd_pix, so sel_int's high level is the
   pixel supply, which the column already follows. The same step now moves the output 0.203 mV at
   tt and 0.237 mV at slow_hot (supply_step bench, 2026-12-25, at 6ac4271), against the 1 mV of
   the supply_step row. The driver's output PMOS takes its gate at avdd level, so it is off only
   while vdd_pix stays below avdd plus a PMOS threshold. Every corner runs both supplies at one
   voltage, and the datasheet asks for vdd_pix at most 0.3 V above avdd.

Benches
-------

No operating point for the whole column
   The DC operating point of the whole column (sequencer latches, self-biased core, bench
   photodiode) did not converge. The column benches start with uic from 0 V and ramp the supplies
   in 0.5 us with pd high, as the datasheet requires of a real power-up.

Gated clock stopped the transient
   A behavioural source that gated the clock gave ngspice no breakpoints at the clock corners, and
   the transient stopped with "timestep too small" at a clock edge. The clock is now a counted
   pulse train for each awake window, two trains in series where a bench has two frames.

Wake figure overwritten
   The wake script stored the ready time under the same name as the total, so a slow bias line
   was hidden by the ready edge. Its test with a slow line caught it, and the ready time is now
   printed as t_flag_us.

Column step differs over the corners
   The bench photodiode charge of 4.1 fC gave column steps of 0.40 V at slow_cold but 0.30 V at
   fast_hot, so the settle bench did not make the 1.6 V output step there (1.21 V), and a charge
   scaled from one row overshot to 2.14 V. The charge-to-step relation of the bench photodiode is
   not a line through zero at fast_hot, because charge is lost before the transfer gate conducts.
   The settle and INL benches now run two calibration rows and take the charge from a secant
   through their steps. The settle script refuses a step more than 10% away from 1.6 V, so a wrong
   stimulus can never pass as settling. The cycle bench keeps the fixed 4.1 fC and reports its
   column step.

Sample-and-hold loading the column
   The first charge trim sampled the column straight onto 1 pF holding capacitors, which kicked the
   column 25 ns before the reset sample and pushed the measured step to 0.455 V. The column is now
   sampled through a buffer.

Start-up bench integration method
   With the trapezoidal method the power-down copy of the start-up bench settled 1% away from the
   ramp copy at slow_cold, even 30 us after release, while gear gave equal currents. With gear, a
   20 ns maximum step stopped the run at the fast_hot release. The bench now uses gear with a 5 ns
   maximum step. The column benches keep the trapezoidal method, because gear stopped at clock
   edges of the standard-cell sequencer.

Power-down bench step
   With a 20 ns maximum step the power-down bench stopped with "timestep too small" during the
   supply ramp at slow_cold. A 5 ns maximum step runs at every corner.

Current tolerance of the simulator
   The first clean-clone CI run stopped two column benches with "timestep too small" at fixed
   stimulus times: the power-down bench at tt on a sequencer clock edge, and the INL bench at
   slow_cold. On the power-down deck the gear method, a looser reltol, a lower gmin, a tighter
   vntol and a higher iteration limit each stopped at the same instant, while an abstol of 1 pA
   instead of 100 pA ran through; so did the INL deck at slow_cold. The cycle bench at tt took
   315 s with 1 pA against 310 s with 100 pA.
   An abstol of 100 pA was also too coarse for a power-down current of 0.06 nA at slow_cold, so
   1 pA is now the project's setting for every bench.

Drawn core
----------

Split fingers in the drawn bias
   The first drawing of the bias split each 3 um NMOS unit into two 1.5 um fingers and each 12 um
   PMOS unit into two 6 um fingers. DRC and LVS passed, since LVS merges parallel devices, but the
   startup bench on the extracted bias read 2.33 uA instead of 3.68 uA at slow_cold, with core_r
   at 60 mV instead of 70 mV. The kit's model does not scale a narrower finger with its width alone,
   so a split unit is not the schematic's device. Every unit is now drawn with the schematic's own
   finger width, and the extracted figures agree with the schematic within 0.2% at slow_cold.

First DRC and LVS of the OTA
   The first drawing failed TGO.e, pSD.b, M1.b (notches at the gate stubs) and V1.b, and LVS failed
   because some track labels sat off their metal. Each was fixed in the drawing.

Inverting input coupled to the output
   With the first drawing of the OTA, the cycle bench's function error at tt went from 0.084% of
   1.6 V on the schematic to 0.31%. The lower gate track of the inverting input ran beside the
   output track, 0.62 fF between them, which in amplify adds to the 250 fF feedback capacitor and
   lowers the gain. The two gate tracks of the lower row now swap places, so the non-inverting
   input's track lies between the inverting input's and the output; the coupling is 0.26 fF and
   the function error at tt 0.173% in the CI run of 699a9fa. The rest of the rise over the
   schematic is not traced to a single capacitance here.

Dead bias in the stability bench's operating point
   With the extracted bias, the stability bench stopped at slow_cold with no loop crossing, because
   its operating point had the bias dead: the loop off, vcp at 0.25 V and vbn_core at 1.6 V, held
   up by junction leakage alone, so the start-up sense device saw a running core and let go. Gmin
   and source stepping failed, since the extracted rppd bodies are nets with capacitors alone, and
   the transient fallback, then a 100 us supply ramp as a transient op, both landed in that state.
   A full set of nodesets at the running state did not help while the matrix stayed singular. A
   wake-up from power-down never reaches the dead state, because every line starts clamped and the
   kick runs before vbn_core can float up, as the startup bench shows at every corner. The bench now
   wakes the same circuit from power-down in a 30 us transient, seeds the operating point with its
   final node voltages, and gives every node a 1 Tohm shunt to ground. Both operating points of the
   run are checked before a margin is printed.

Benches
-------

INL bench time
   The INL bench took 13 min 16 s at tt on the schematic, two thirds of it in the standard-cell
   sequencer switching on every clock edge while the rows ran. The clock now stops 40 cycles after
   its first edge, 1 us past ready, and the same run took 4 min 17 s. The figure moved from 0.0464%
   to 0.0476% of full scale, within the run-to-run spread of the time step.

Noise of the reset sample
   The noise bench took v(col) - v(sum) as the reset sample, which leaves out the feedback and
   parasitic charge on the summing node and most of the S_az noise. With the whole charge
   expression, the switch's own .noise share at slow_hot is 44.3 uV rms against 81.3 uV for
   kT (Cs + Cf + Cp) / Cs^2, so the switch's share is replaced by the larger figure. On the schematic
   the estimate went from 312.6 to 323.6 uV rms.

CI time with the extracted core
   A clean-clone CI run with the extracted OTA and bias ran past 30 minutes: among eight parallel
   runs each cycle run took about 17 minutes and each wake run about 19 minutes, most of it in the
   standard-cell sequencer on every clock edge. The cycle bench's two clock trains now stop 40
   cycles after their first edge, and the wake bench's clock 60 cycles after it, 2 us past ready.
   Alone on the machine, the cycle run at tt took 6 min 6 s and gave 0.1735% against 0.1732% of
   1.6 V before; the wake run gave 1.0155 us at tt and 1.0114 us with ff MOS at -40 C and 3.6 V,
   as before, the latter in 5 min 46 s.

Last step of the wake run
   With the clock stopped, the wake run with ff MOS at -40 C and 3.6 V wrote every point to
   12.3 us and then stopped with "timestep too small" on a last step of 2.5e-21 s, because its
   2 ns steps fell on whole nanoseconds and the end sat on one of them. The run now ends at
   12.3005 us.

CI time with the model and the flow
   With the model bench at four corners, the stock flow (which signoff runs once for each corner),
   the reset test and two more faults, a clean-clone CI run of 2feeba6 took 29 min 31 s, 1596 s of
   it in signoff/crucds.toml. signoff starts the runs in the order of the rows, so the INL runs
   (about 10 minutes each among eight runs) start 15 minutes in, and the wake run of our own
   crossing row starts last, 19 minutes in, while three cores stand idle. A longer time step was
   tried first: with a 10 ns cap in place of 2 ns, the INL run at tt took 5 min 3 s against
   7 min 7 s (0.0455% against 0.0461% of full scale), but the cycle run's column step at tt moved
   from 0.381 to 0.391 V and the settle run's output step at fast_hot from 1.570 to 1.661 V, since
   the charge trim and the photodiode follow the time step, and the wake runs stopped with
   "timestep too small" 2.88 us into the run, in a level shifter's latch. The caps stay at 2 ns.
   make test now runs the three configurations side by side instead, which brought the clean-clone
   run of 89fbd45 to 29 min 9 s, only 22 s less, since bias and ota take cores from crucds at its
   start.

Sequencer
---------

Wake stretch row missed at the worst clock phase
   Ready came 1.02 us after the release at slow_hot (wake bench, worst clock phase, extracted OTA
   and bias), over the 1 us stretch row, because the 16-cycle count started only after the two
   synchroniser cycles. While the synchronised bias_ok is low the count is now loaded with two,
   one for each synchroniser edge, so ready rises on the 16th edge counted from the first one that
   samples bias_ok high. The wake run at slow_hot then gave 0.920 us, with the ready flag at
   0.899 us (signoff sim of the wake bench on 2026-12-25).

Reset test that never reset
   With pd set to 1 at time 0 in Icarus, posedge pd never fires in the RTL, so its flops stay X
   until the clock runs, while the gate netlist resets anyway because its reset is level-sensitive.
   The reset test drives pd from X to 1 after time 0 and stops unless every output is X before
   the reset.

Logic benches sharing a folder
   signoff runs the command benches once for each corner, side by side, even with no_corners, and
   seq_tb compiled into one folder for all of them. Each run now has a folder of its own, named by
   its corner.

Measurement
-----------

INL over the calibration rows
   The INL figure took every row of the inl bench, the two calibration rows too. At fast_hot the
   second calibration row gave a 0.4745 V step, past the 0 to 0.4 V range, and it set the end-point
   line. The figure now takes the nine measured rows alone. Read again from the records of the
   clean-clone CI run of 1a7fa33, fast_hot moves from 0.0741% to 0.0824% of full scale, and tt
   stays at 0.046%.

INL plot over the lag row
   doc/plots.py redrew the INL from the inl bench's waveforms with every measured row, so once the
   bench read a dark row after its full-scale row, the plot took both dark rows, and it refused
   the CI run of 542f785 (0.0390289% at slow_hot against the 0.0390109% that the bench printed).
   measure/inl.py now gives the INL's points, without the lag row, to both, and a test plants a
   5 mV lag that the plot must leave out.

Noise terms by phase read as OTA noise
   The noise bench printed its terms by phase, and the datasheet and design review called the
   auto-zero term (240.0 uV rms at slow_hot) OTA and switch noise. Each phase's spectrum also holds
   the column. The bench now adds up ngspice's per-device shares of every .noise run by source block,
   and runs each configuration twice more with the sink's gate line or the OTA's four bias lines on
   a quiet copy, to tell the two paths of the bias apart. At slow_hot 275.6 uV of the 283.4 uV
   column term is the bias's vbn noise, which the sink turns into column current, while the OTA's
   own devices give 120.3 uV and the bias through the OTA's lines 21.2 uV. The model had it right:
   its column term is 269.9 uV. Bench figures are from signoff sim of the noise bench at slow_hot
   on 2026-12-25 (OTA and bias extracted, pixel, line, sink and switches schematic), before and
   after this change to 53a1966.

CDS weight sampled on the .noise grid
   The noise bench multiplied each spectrum by 1 - cos(2 pi f T) at the .noise points (20 a
   decade) and used the trapezoid rule. Above 1/T (1 MHz) the points are more than a period of the
   cosine apart, so the weight was sampled rather than averaged, and white noise through a 5 MHz
   pole kept 87% of its power (82% through 20 to 100 MHz poles). Each interval is now integrated in
   closed form with the density linear between points, which gives (pi/2) fp (1 - exp(-2 pi fp T))
   within 0.5% on the bench's grid for poles from 0.1 to 100 MHz. At slow_hot the auto-zero spectrum
   went from 244.1 to 263.2 uV rms and the amplify spectrum from 182.4 to 191.9 uV (same runs as
   above).

Held sample taken at the OTA output
   The amplify configuration took its spectrum at amp, while the held sample is the voltage on
   C_hold behind S_hold. The noise of S_hold at amp (31.7 uV at the input, slow_hot) was counted
   there and again as kT/C_hold (18.5 uV), and OTA noise above the pole of S_hold and C_hold, which
   never reaches C_hold, was counted as well (the OTA's share is 101.5 uV at amp and 72.5 uV at
   vout). The spectrum is now taken at vout, and S_hold is treated as S_az is: its own share at vout
   (9.8 uV) is taken out and kT/C_hold is added, or the share where that is larger. With both fixes
   the estimate at slow_hot went from 312.6 to 321.3 uV rms, against 350 uV for the stretch row.

   .. list-table:: Noise at slow_hot by source, uV rms at the column per CDS sample
      :header-rows: 1

      * - Source
        - Bench before
        - Bench after
        - Model before
        - Model after
      * - column: follower, select, line, sink and the bias's vbn
        - not split
        - 283.4
        - 269.9
        - 269.9
      * - OTA in the auto-zero sample
        - not split
        - 96.0
        - 113.7
        - 88.0
      * - OTA in the held sample
        - not split
        - 72.5
        - 82.3
        - 82.3
      * - bias through the OTA's lines
        - not split
        - 21.2
        - in the OTA terms
        - in the OTA terms
      * - reference (2 kohm into vref)
        - not split
        - 25.5
        - none
        - none
      * - switches (S_hold in the reset sample, S_az in the held one)
        - not split
        - 22.7
        - none
        - none
      * - kT/C of the reset sample
        - 80.8
        - 80.8
        - 80.8
        - 80.8
      * - kT/C of the hold sample
        - 18.5
        - 18.5
        - 17.0
        - 17.0
      * - total
        - 312.6
        - 321.3
        - 315.2
        - 306.9

   The bench's remaining 2.2 uV are the MIM capacitors' series resistance and the next stage.

Noise bench below the soft-reset level
   The noise bench drives the floating diffusion from a source at vdd - 1.1 V in its auto-zero
   configuration and vdd - 1.6 V in its amplify configuration at gain 4. With the row timing of
   the column benches (vrd pulled to about 1 V for cycles 0 to 4, rst high to cycle 10, read at
   cycle 20), the soft reset leaves the floating diffusion near vdd - 0.6 V at slow_hot and the
   column near 1.36 V at the reset sample, so the bench holds the column about 0.5 V low. The
   column term, most of it the bias's vbn line through the sink, rises with the column's level. A
   .noise estimate of the same stage at slow_hot and gain 4 (extracted OTA and bias, the pixel's
   follower, the line and the sink, the two samples 1 us apart and the kT/C of both, referred to
   the column; a scratch run, not committed and not run again) gave about 328 uV rms with the
   floating diffusion at vdd - 1.1 V, close to the bench's 322.6 uV in the CI run of e0bdc82, and
   about 365 uV rms at vdd - 0.6 V. The noise row's 500 uV holds with margin, but the 350 uV
   stretch row is missed at the pixel's own level, and the datasheet and README had called it met.
   The model's column copy holds the floating diffusion at vdd - 1.1 V too. The fix is in the
   documents and the datasheet's generator alone: noise_stretch is given as missed at the
   soft-reset level and stands in signoff/pending with the bench's figure, and the noise figure
   is given with the level it was taken at. The bench and the model are unchanged.

Model
-----

Operating point of the model's block runs
   The open-loop sweep and the ac probes of the OTA started from a plain operating point, which
   either failed to converge or settled in the bias's dead state. The model bench now runs a short
   wake-up transient first and seeds every later operating point from its last values.

Column taken as a quiet node in the auto-zero term
   The model weighted the OTA noise on the summing node by (Cs + Cp)/Cs at every frequency, as if
   the column were an ac ground. Behind the follower and the line (8.6 kohm) with 1.22 pF of line,
   the column follows the summing node through Cs from about 8 MHz up, which takes that share out
   of the reset sample, and Cs then loads the loop in series with the column. With both in the
   term, the model's auto-zero term at slow_hot went from 113.7 to 88.0 uV rms, against 96.0 uV
   for the OTA's devices in the bench's auto-zero spectrum (model figures from the model bench's
   slow_hot run by signoff sim on 2026-12-25, report of model/report.py). The model's amplify term
   stays 14% above the bench's (82.3 against 72.5 uV), because the bench's loop rolls off near
   4.2 MHz against the model's 5.5 MHz and the bench also has the S_hold and C_hold pole.

Programmable gain
-----------------

Gain 16 settling at slow_hot
   With the feedback bank alone, gain 16 settled to 0.185% of its step 800 ns after tx at
   slow_hot, against the 0.1% of settling_gain16 (signoff sim of the settle bench on 2026-12-26,
   OTA and bias extracted). tt gave 0.036%, slow_cold 0.079% and fast_hot 0.036%. The output
   approached its final value with a time constant of 121 ns at slow_hot and 94 ns at tt, against
   the plan's 90 ns, because the pair's gm at slow_hot is near 190 uS and not 300 uS. The OTA got
   a tail boost of 4 more vbp units (20 uA) behind a PMOS switch, on at gain 16 alone. On the
   schematic at slow_hot the figure went from 0.162% to 0.058%, and on the drawn OTA from 0.185%
   to 0.069%. The boost takes its current out of the two output branches (10 uA each instead of
   20), so the OTA's supply current does not change.

Function at gain 16
   Before the boost the held output at gain 16 was 17.5 mV low at tt (1.09% of 1.6 V, against
   the 1% of function_gain16): 12.8 mV of gain error (a closed-loop gain of 15.86 for 16) and 5.0
   mV of auto-zero injection on the 62.5 fF feedback capacitor. The boost halves the output
   branch current, which raises the OTA's gain, and the function figure at tt came down to 0.64%
   on the schematic (signoff sim of the cycle bench, 2026-12-26).

Boosted OTA in auto-zero with hold open
   With the boost on whenever section B is out, the auto-zero loop with hold open had 49.1
   degrees of phase margin at fast_hot on the schematic (48.0 on the drawn OTA), against 66.8
   degrees at gain 4, because the output branches at 10 uA move the fold-node pole down while the
   pair's gm goes up. The stage sits in that state through the whole wake-up, with cds_reset
   forcing az and hold open. lvlshift now holds the boost off while cds_reset is high, and a row
   closes hold at cycle 1, one cycle after az rises. The stability bench's gain-16 auto-zero copy
   takes hold closed and the boost on: 79.1 degrees at fast_hot on the schematic. The 50 ns from
   az rising to hold closing at the start of every row still run with the boost on and hold open.

Boost gate left floating in the wake-up
   The boost gate was first a NAND of section_b_hv_b and reset_hv_b with a stacked NMOS pull-down.
   With it, the settle bench on the schematic at fast_hot stopped with "timestep too small" 116 ns
   into the supply ramp, at gain 4 and gain 16 (signoff sim of the settle bench with --schematic,
   2026-12-26), while the runs with the drawn OTA went through. As a NOR of section_b_hv and
   reset_hv with an inverter it ran there, but the clean-clone CI run of 8976dce stopped the
   cycle bench at slow_cold (gain 4) and the settle bench at slow_cold (gain 8) at 1.5505 us, the
   tenth clock edge after the release, and a later cycle run at tt stopped at a clock edge of the
   second wake-up. Every stop fell inside a wake-up, where at gain 4 both series devices of the
   gate are off and its stack node floats on junction leakage alone. The same cycle run with the
   gate taken out ran through. The gate is now a pull-up and a transmission gate: boost_b is avdd
   while section B is in and follows reset_hv while it is out, so none of its nodes floats. The
   cycle bench then ran at tt and slow_cold at all three gains, but the settle bench at slow_cold
   stopped at 1.85 us at gain 16, on a clock edge again, while the cycle bench, the same circuit
   up to its first row at 3.5 us, ran through (signoff sim, 2026-12-26). So the floating node was
   not the whole cause, and the trapezoidal rule's ringing on the stiff supply nodes (0.5 ohm into
   100 pF, a 50 ps pole under 2 ns steps) is the likelier one. The same settle run went through
   with a damped trapezoidal rule (xmu=0.49, 261 s for the three gains), with trtol=1 (341 s) and
   with the gear method (294 s), with settling figures within 3e-5% of each other. The harness now
   sets xmu=0.49 for every whole-column bench. In the clean-clone CI run of 36f1ddc every other
   run went through with it, but the pd bench stopped at tt at 1.45036 us, on a clock edge of the
   wake-up, with avdd named. With gmin at 1e-15 or itl4 at 100 it stopped at the same instant;
   with trtol=1 or the gear method it ran (signoff sim, 2026-12-26). The pd bench now sets
   trtol=1, as the wake bench already did.

Avdd step through the series switches
   With 1 um series switches in sections B and C, the supply_step row read 1.158 mV at tt and
   1.079 mV at slow_hot, against its 1 mV and against 0.203 and 0.237 mV before the gain (clean-clone
   CI run of 8976dce, 2026-12-26). An on series switch has its gate at avdd, so
   a 50 mV step on avdd pulls charge through its channel out of the summing node, about 0.28 mV at
   the output for each 1 um switch at gain 4. The series switches are now 0.3 um wide, whose Ron
   still puts the zero with the section above 100 MHz, and the step moves the output 0.449 mV at tt
   and 0.481 mV at slow_hot (signoff sim of the supply_step bench, 2026-12-26).

Auto-zero injection at gain 16
   With the half-size dummy beside S_az, the held output at gain 16 sat 15.9 mV under vref plus 16
   times the column step at tt, 0.99% of 1.6 V against the 1% of function_gain16 (clean-clone CI
   run of 95b1134, 2026-12-26). 6.0 mV of it was the auto-zero injection and 10 mV the gain error
   (a closed-loop gain of 15.89, of which the drawn OTA's coupling from its output to the
   inverting input takes 0.37%). The slow az edge sends most of S_az's channel charge into the OTA
   output, so the half-size dummy took back more than S_az left on the summing node. The offset
   bench without mismatch gave an auto-zero output of -2.61, -0.41 and +0.69 mV at gain 4 at tt for
   dummies of 0.5, 0.4 and 0.35 um, and -4.76, -1.92 and -0.50 mV at fast_hot (signoff sim,
   2026-12-26). The dummy is now 0.35 um, and function_gain16 at tt read 0.165% (signoff sim of
   the cycle bench, 2026-12-26).

Stability bench without a drawn capacitor array
   Listing sc_array among the stability bench's cells made signoff/ota.toml fail, because a cell
   without a layout there is only met on the schematic. The stability bench takes the array's
   schematic from spice/, as it takes the parent cds, until the array is drawn.

Single-slope converter
----------------------

Comparator high as the window opens
   With the pedestal at conv's rise, the comparator bench's dark lane read a code of 10 to 12
   where the counter's rule gives 21 to 23 (signoff sim of the comparator bench at the four
   corners, 2026-12-26). A dark row holds its output 1.9 to 2.4 mV under its auto-zero level, the
   charge of S_hold, so the comparator sat high until the pedestal and fell 20 to 28 ns after it.
   The counter holds its count while the synchronised comparator is high, so it lost those edges.
   A push-pull third stage made the fall faster but cost 1.3 ns of delay and 1.5 uA, and was taken
   out again. The ramp now steps down by the pedestal at cycle 41, a cycle before conv rises, and
   the dark lane reads 22 at tt.

Standard-cell counter in the conversion bench
   With the counter's 81 cells as the kit's standard-cell SPICE, the first 1.5 us of the
   conversion bench took 125 s at tt against 40 s with neither the counter nor the comparator, and
   43 s with the comparator alone (ngspice on the deck that signoff wrote, 2026-12-26). The cells
   sit still until the window, so their time goes into the evaluation of their transistors at
   every step. The whole bench, with the sequencer's cells as SPICE too and a window of 192
   counts, took 311 s at tt.

Comparator in every column bench
   With the comparator in the column, the column benches took 12 to 15% longer, side by side on
   the same load: 258 against 296 s for the pd bench at fast_hot and 300 against 335 s for the
   cycle bench at tt and gain 16 (signoff sim on e7c36fe and on the converter's first cut,
   2026-12-26). The time steps grew by 1.5 and 3.5%, so the rest is the cost of each step. With
   the conversion bench at about 300 s a corner, the estimate of CI passed its 30 minutes.
   The sequencer's 39 cells took more than half of every column bench: the same cycle run took 434 s
   with them as standard-cell SPICE and 180 s with the gate netlist in Icarus through d_cosim, and
   read 0.176 against 0.181% for function_gain16 and 133.47 against 133.48 uA for the active
   current (ngspice on the deck that signoff wrote, 2026-12-26). As the plan allows, the benches
   now run the column's logic in d_cosim.

Two Icarus simulations in one run
   With the sequencer and the counter each in its own d_cosim instance, the conversion bench gave
   no code: ngspice warned "mismatched XSPICE/co-simulator input counts: 5/0" for the counter,
   whose instance found no ports (signoff sim, 2026-12-26). ngspice holds one Icarus simulation a
   process, so the second instance ran nothing. The two modules are now synthesised together as
   column_logic, one instance inside the column, with the counter's pins on the column.

Auto-zero fault stopped the comparator bench
   The planted fault of the comparator, its vout-side reset switch left open, made the comparator
   bench stop with "lane 0: cmp never rises inside the window", and signoff failed the fault item,
   because a fault counts as caught only when its row goes from a passing figure to a failing one
   (clean-clone CI run of fbb8239, 2026-12-26). A lane whose output never rises inside the window,
   though the ramp passes its vout there, now counts its delay to the window's end, which its real
   delay exceeds, and the bench prints no trip linearity without every lane's trip. The patched
   copy then read 2521 ns on comparator_delay at tt (signoff sim, 2026-12-26).
