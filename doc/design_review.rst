Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and got only the
specification and the plan. Each finding below is a failing case worked by hand through the plan,
its fix, and the bench or test that now covers it. A second reading of the plan added case S1.
Cases V1 to V7 come from a review of the first cut on transistors, and V8 from a later reading
of its noise bench, in a second table below.
"Covered by" names the bench or test that exercises the case. Each bench named there ran in the
clean-clone CI run of 542f785 on 2026-12-26, the run that the README's results come from; a
figure in a row names the run that made it. A row of these two tables missed in that run would
stand in signoff/pending with its reason, and none does. The third table, on the image lag and
the supply steps, has one row that is missed and pending.

.. list-table::
   :header-rows: 1
   :widths: 6 36 14 26 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Auto-zero loop at fast_hot with hold open sees about 0.82 pF, so it crosses over near 63 MHz.
       With the fold pole at 88 MHz and the PMOS mirror doublet the margin is 42 to 56 degrees.
     - blocks stability_autozero
     - Output branches at 20 uA, fold and mirror poles placed at 3.5 and 4 times the auto-zero
       crossover at fast_hot with the light load and the S_az resistance counted.
     - stability bench, S_hold open, every corner
   * - R2
     - The settling budget started at the charge transfer and left out the column pole. A late tx
       edge kicks the floating diffusion again, which gives 600 to 710 ns at slow_hot.
     - degrades margin
     - tx held for cycles 22 to 24 only, 15 uA sink, follower sized for a column time constant of
       25 ns or less at slow_hot, two-pole budget.
     - settle bench, every corner
   * - R3
     - Static shifters and drivers always have one off device across the rail. With 2 to 5 nA/um
       at fast_hot they would leak 50 to 140 nA.
     - blocks powerdown_current
     - Long or stacked off legs where the width is large, and a tally of off widths at fast_hot.
       The kit's models give about 0.2 nA/um for a 0.45 um hv NMOS at fast_hot, well under the
       figure assumed in the case.
     - pd bench, every corner
   * - R4
     - In power-down the OTA output and the summing node float as a 1.3 pF island, so the supply
       current never settles inside the run.
     - blocks the pd check
     - OTA output clamped to vss in power-down, the summing node follows through the forced S_az,
       the clock stops, and the pd figure is printed only once the current has stopped moving.
     - pd bench; tests/test_pd.py on a moving record
   * - R5
     - 75 dB at the 0.7 V end is not reachable, and a single-gain model misses the transistors by
       3.3 mV on the 1.6 V step.
     - can block model_agreement
     - The plan's target is 66 dB over 0.7 to 2.3 V and 72 dB mid-swing from a .dc sweep. The
       first cut reaches 61.5 dB at slow_hot and only 54.5 dB at fast_hot at the 0.7 V end
       (benches/ota_dc.sp, schematic), so the target is not met there. It is not a row of the
       specification; the cycle and INL benches carry its effect. The model carries the gain as
       an inverse transfer curve over the output, fitted from the extracted OTA's open-loop sweep,
       and agrees with the transistors within 0.44 mV. Its least small-signal gain is 54.3 dB at
       fast_hot, and over the whole 1.6 V swing 70.2 dB or more, which the ota_gain row of our own
       holds at 66 dB.
     - benches/ota_dc.sp; the model bench at every corner (model_agreement, ota_gain); the planted
       short-cascode fault that ota_gain catches
   * - R6
     - A PMOS reset leaks 0.3 to 1.5 nA into the floating diffusion at fast_hot, which drifts the
       output by about 180 mV before hold.
     - blocks function at the hot corners
     - PMOS reset ruled out. The NMOS reset stays, and its fallback is an isolated p-well.
     - cycle and settle benches at slow_cold and slow_hot
   * - R7
     - At 0.7 V the PMOS half of a transmission gate is off, so nothing cancels the NMOS charge of
       S_az, about 10 mV per um of width at the output at fast_hot.
     - blocks function above about 1.2 um
     - NMOS S_az of 1 um with a half-size dummy, and a 10 to 20 ns az falling edge shaped in the
       level shifter.
     - cycle bench at fast_hot
   * - R8
     - With hold open in reset the auto-zero loop sees about 1 pF and crosses over at 45 to
       49 MHz, giving 52 to 59 degrees.
     - blocks stability_autozero
     - C_hold keeps the previous row until cycle 1 (cycle 16 before case E6), then the loop
       precharges it. The stability bench takes the light load, hold open.
     - stability bench
   * - R9
     - Every overdrive of a constant-gm bias is 2.2 to 2.6 times larger hot than cold, so a stack
       sized at slow_cold leaves the ends of the swing in triode at the hot corners.
     - blocks function and INL hot
     - Overdrive-set limits are checked hot and threshold-set limits at slow_cold.
     - inl and cycle benches at every corner; benches/ota_dc.sp at slow_hot and fast_hot
   * - R10
     - Filtered bias lines start from their rails after power-down and need 6.9 time constants to
       reach 1 mV. Reading only the avdd total hides a line that is off.
     - blocks wake above 245 ns
     - No series filter on any bias line (see S1). The wake bench reads every current-setting line
       through a bench replica and the avdd total.
     - wake bench, every corner
   * - R11
     - A start-up device left just below threshold still passes a few percent of the core current,
       and a dead bias gives a meaningless ratio.
     - false pass
     - The startup figure prints only if the start-up node reached its off level and the core
       runs at more than half its current in both runs. The wake figure takes the last ready edge.
     - startup bench; tests/test_wake.py; the planted start-up fault of signoff/bias.toml
   * - R12
     - The up-shifter's weakest case (ss, -40 C, avdd 3.6 V, vddl 1.08 V) lies in no corner.
     - failure locks the macro
     - Pull-downs of 6 um against a 0.3/3 um latch, over twice the latch current there.
     - level shifter run at that crossing, recorded in doc/failures.rst
   * - R13
     - Power-on with pd low leaves the counter random, and a rising bias_ok never restarts it.
     - breaks the ready rule
     - Level-sensitive wait: every cycle with the synchronised bias_ok low clears the count.
     - tb/seq_tb.sv, unknown start with pd low
   * - R14
     - The offset bench as a whole column draws mismatch on the transfer gate too, which is pixel
       fixed-pattern noise and not column offset.
     - can block offset
     - The offset bench drives the column line from the bench through the follower's output
       impedance.
     - offset bench
   * - R15
     - The noise table called the auto-zero term kT/Cs.
     - cosmetic
     - The term is the OTA and switch noise sampled by the auto-zero loop, with weight 1 at the
       input.
     - noise bench
   * - S1
     - A 2 pF filter capacitor isolated by an off switch leaks empty over a 1 ms frame gap at
       fast_hot, so the filter then needs 6.9 time constants and the wake-up passes 2 us. A short
       power-down in the bench hides it, and the fallback had no timing input on the bias.
     - blocks wake
     - No isolated filter capacitor and no series filter resistor. Any capacitor on a line sits
       directly on it, is discharged by the clamp in power-down and is counted in every wake-up.
     - wake bench, which starts with every line clamped

Review of the first cut
-----------------------

The first cut on transistors was read whole (netlists, benches, measurement scripts, sign-off
configuration and CI script) together with the cycle, settle and wake records of a clean-clone CI
run.

.. list-table::
   :header-rows: 1
   :widths: 6 36 14 26 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The INL bench (34 us of the whole column, 11 rows) took about 11 minutes a corner and set
       CI's critical path, with four cores idle for its last 8 minutes. The extracted core, two
       analog configurations and the planted faults would push CI past 30 minutes.
     - blocks the CI time target
     - The INL and settle benches stop the clock 40 cycles after its first edge, 1 us past ready,
       since from there the sequencer's outputs are static and nothing analog sees the clock. The
       INL run at tt on the schematic went from 13 min 16 s to 4 min 17 s, with the figure moving
       from 0.0464% to 0.0476% of full scale. A clean-clone CI run with the extracted core still
       ran past 30 minutes, with each cycle run near 17 minutes and each wake run near 19 minutes
       among eight parallel runs, so the cycle bench's two clock trains stop 40 cycles after their
       first edge and the wake bench's clock 60 cycles after it, 2 us past ready. The power-down
       bench keeps its clock, which stops at its own power-down. With the model bench, the
       stock flow and two more faults, a clean-clone run of 2feeba6 took 29 min 31 s, so make
       test now runs the three configurations side by side, each into its own log, and prints
       the wall time of every one.
     - clean-clone CI run of 89fbd45 on 2026-12-25, 29 min 9 s in all, with bias ending 278 s,
       crucds 1729 s and ota 92 s after the start, as make test printed them; the clean-clone CI
       run of 542f785 on 2026-12-26 took 12 min 12 s, with crucds ending 721 s after the start,
       and that of 227199c 11 min 27 s; the Makefile keeps the CPU tally of each bench at each
       corner from the latter
   * - V2
     - Ready comes 0.987 to 0.991 us after the release at the first cut's clock phase, 1% inside
       the 1 us stretch row, because the 16-cycle count starts only after the synchroniser.
     - degrades margin (stretch row)
     - While the synchronised bias_ok is low the count is loaded with two, one for each
       synchroniser edge, so ready rises on the 16th edge counted from the first one that samples
       bias_ok high. seq_tb's reference model counts the same way and times ready at three bias_ok
       delays. At the worst clock phase (V6) the wake figure went from 1.020 to 0.920 us at
       slow_hot (signoff sim of the wake bench on 2026-12-25), and the CI run gives 0.915 to 0.920 us over
       the corners.
     - wake bench at every corner; seq_tb; the planted logic fault (a reload of three) that seq_tb
       catches
   * - V3
     - The column settles with a 65 ns time constant at tt, set by the pixel follower (12 um, 4
       fingers) and select (1.5 um in 2 fingers), which fit a pixel of about 10 um pitch or more.
     - misleading datasheet
     - The datasheet states the pitch the pixel was sized for and why the follower sets the column
       settling.
     - doc/datasheet.md, Column settling and the pixel pitch
   * - V4
     - The auto-zero term is 251 of the 312.6 uV rms at slow_hot on the schematic, with 12% margin
       to the stretch row, and extraction adds capacitance to the fold and summing nodes.
     - degrades margin (stretch row)
     - Every noise term is printed again on the extracted core (after V7). At slow_hot in the
       clean-clone CI run of 699a9fa on 2026-12-25 (OTA and bias extracted, sink and follower
       schematic) the terms are 240.0 uV for the auto-zero loop, 80.8 uV for the reset kT/C
       (Cp 71 fF), 182.4 uV for amplify and 18.5 uV for the hold sample, 312.6 uV rms in all,
       against 323.6 uV on the schematic.
     - noise bench on the extracted core; make core prints it beside the schematic's
   * - V5
     - Active current is 124 uA at tt and 182 uA at fast_hot, and the row is set at tt alone.
     - missing information
     - The datasheet gives the active and power-down current at every corner, from the cycle and
       pd benches of the CI run.
     - doc/datasheet.md, Supply current; cycle and pd benches at every corner
   * - V6
     - The wake bench started the clock 19.5 ns after the release, one phase of many. With the
       first edge just under a period later, ready comes about 30 ns later, over the 1 us stretch
       row that the bench printed as met.
     - false pass (stretch row)
     - The bench's first edge comes 48.5 ns after the release. At slow_hot on the schematic this
       gives 1.0205 us against 0.973 us for an edge 1 ns after the release (inside the release
       flop's recovery, run once by hand on 2026-12-25, where the flop still took the edge), so
       the bench phase is the later one.
     - wake bench at every corner
   * - V7
     - The reset sample freezes Cs (sum - col) + Cf (sum - amp) + Cp sum on the summing node, and
       the bench took v(col) - v(sum) alone, leaving out the Cp share of the OTA noise and the
       reset sample's kT/C.
     - false pass (stretch row), margin overstated
     - The auto-zero output is the whole charge expression, with Cs, Cf and Cp measured by an ac
       probe of the summing node in the same run. The switch's own .noise is taken out of the
       spectrum and kT (Cs + Cf + Cp) / Cs^2 is added once, or the switch's share where that is
       larger. At slow_hot on the schematic (Cs 1107 fF, Cf 277 fF, Cp 88 fF) the switch's own
       share is 44.3 uV against 81.3 uV for the node, and the estimate goes from 312.6 to
       323.6 uV rms.
     - noise bench; tests/test_noise.py with a known Cp, which a weight of 1 fails
   * - V8
     - The noise bench holds fd at vdd - 1.1 V, below its soft-reset level, where an estimate
       exceeds the 350 uV stretch row.
     - false pass (stretch row)
     - noise_stretch documented as missed, pending.
     - none, bench unchanged

Review of the image lag and the supply steps
--------------------------------------------

The plan's extension was read against the signed-off design, and three cases outside the
specification were run on it (2c7e79a): five rows of one pixel (dark, dark, full scale, dark,
dark) at the four corners, and one CDS row with a 50 mV step on avdd or on vdd_pix 300 ns into
amplify. The figures under "Fix" come from the clean-clone CI run of 542f785 on 2026-12-26 (OTA
and bias extracted, every other block from its schematic), SIGNOFF PASS on crucds, ota and bias,
unless the row names another run. The figures before the fix are in Design failures.

.. list-table::
   :header-rows: 1
   :widths: 6 36 14 26 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E6
     - A dark row read right after a full-scale row of the same pixel read 0.66 to 3.8 mV higher
       at the output than a dark row after a dark row. hold rose at cycle 16 and dumped C_hold's
       last output through the auto-zero loop and Cs onto the column, and the soft reset left the
       column's reset level lower after full scale. No bench read two rows of one pixel in a row.
     - image lag, a defect no row saw
     - A flushed reset on the new reset drain pin vrd, which the benches pull to about 1 V through
       1 kohm for the first 4 cycles of rst, and hold rising at cycle 1. The lag is 0.0100 mV at
       tt, 0.0041 mV at slow_hot, 0.0040 mV at slow_cold and 0.00006 mV at fast_hot, against the
       0.16 mV of the lag row of our own. The held output is valid from cycle 40 to cycle 1 of the
       next row, as the datasheet's row timing says. The stability bench's auto-zero copy still
       keeps hold open, the lighter load: a copy of that bench with hold closed in auto-zero,
       run once at fast_hot (signoff sim, 2026-12-26, on the circuits of 542f785), gave 87.3 degrees
       at 28.6 MHz against the bench's 65.7 degrees with hold open.
     - inl bench's extra dark row, lag row, every corner
   * - E7
     - A 50 mV step on avdd 300 ns into amplify moved the held output 6.1 mV (tt) and 8.0 mV
       (slow_hot), nearly all of it the column following the select device's drop, whose gate
       lvlshift drove at avdd. A step between the samples is the same in every column of a row
       and shows as row noise.
     - row noise, no row saw it
     - The select driver's output stage runs on vdd_pix, so the select gate follows the rail that
       the column already follows. The step moves the output 0.203 mV at tt and 0.237 mV at
       slow_hot, against the 1 mV of the supply_step row of our own. vdd_pix must then stay below
       avdd plus 0.3 V, which the datasheet asks; no corner runs the two apart, so that case was
       not simulated.
     - supply_step bench, supply_step row, tt and slow_hot
   * - E8
     - A 50 mV step on vdd_pix at tt moved the floating diffusion 20 mV, the column 17.9 mV and the
       held output 71.6 mV, through the follower's gate-drain overlap.
     - row noise, no row or datasheet line said it
     - Not mended. The step moves the output 87.2 mV at tt and 83.2 mV at slow_hot (sensitivity
       -1.74 and -1.66). An ac run of the pixel puts about 16 mV of that on the select gate, whose
       driver now runs on vdd_pix (E7). Three
       smaller followers brought it no nearer than 77.5 mV, and each raised the column noise past
       the 350 uV stretch row, so the 12 um follower stays (Design failures, Pixel supply coupled
       through the follower). The pixel_supply_step stretch row stays missed and in
       signoff/pending with its best figure, and the datasheet gives the sensitivity and the
       vdd_pix noise between the samples that adds a tenth of the temporal noise: 73.7 uV rms,
       at tt.
     - supply_step bench's vdd_pix row, pixel_supply_step row (stretch), tt


Review of the programmable gain
-------------------------------

The plan's programmable gain was read against the landed design by one further reviewer, by
reading only, and its findings were checked against the netlists. E2 and E5 are the two that the
gain answers; E1, E3 and E4 belong to the converter. The figures under "Covered by" come from the
clean-clone CI run of e3a6dc0 on 2026-12-26 (OTA and bias extracted, every other block from
its schematic), SIGNOFF PASS on crucds, ota and bias.

.. list-table::
   :header-rows: 1
   :widths: 6 36 14 26 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E2
     - Gain 4 with a 1/2/4/8 bank. The off sections kept their outer plates on the OTA output and
       their inner plates on vref, so the amplify load rose from 1.33 to about 2.1 pF, the gain-8
       loop slowed to about 74 ns, and each row pushed about 1.2 pC into vref. Gains 1 and 2 left
       half or more of the output range unused with the 0.4 V pixel.
     - degrades the specification's settling, blocks gain 8
     - Gains 4, 8 and 16 from sections A, B and C of 1, 1 and 2 units of 62.5 fF in sc_array, so
       every section is in at gain 4. An off section is cut at both plates by a series NMOS and a
       transmission gate, and both plates are tied to vref. Gain 16 then settled to 0.185% at
       slow_hot, so the OTA gets a tail boost at gain 16 (Design failures, Programmable gain).
     - settle bench at gains 4, 8 and 16, every corner: settling_gain8 at most 0.0142% and settling_gain16 at
       most 0.0665% (slow_hot), against 0.1%; the specification's settling row at gain 4 reads at
       most 0.0049% (fast_hot), against 0.0047% before the gain (CI run of 542f785)
   * - E5
     - Clean-clone CI after the three steps: settle at two more gains on four corners, offset at
       more gains, more analog configurations and a 400 MHz clock add 200 to 300 CPU minutes,
       near 60 minutes of wall time.
     - blocks the CI time target
     - The Makefile keeps a CPU tally of every bench and corner. Function and active current at
       gains 8 and 16 run at tt alone on the cycle bench, the offset at gain 16 at tt, the noise at
       gain 16 inside the noise bench's one slow_hot run, and the gain-16 loops inside the
       stability bench's runs. Only the settle bench runs the new gains at every corner.
     - clean-clone CI run of e3a6dc0: make test took 1652 s, and
       signoff/crucds.toml ended 1642 s after the start of make signoff, with 10,582 s of CPU in
       its runs; the Makefile's tally gives each bench at each corner


Review of the converter
-----------------------

E1, E3 and E4 of the same review belong to the single-slope converter, and each was checked
against the landed comparator, counter and benches. The figures under "Covered by" come from the
clean-clone CI run of e0bdc82 on 2026-12-26 (OTA and bias extracted, every other block from its
schematic, the column's logic in d_cosim).

.. list-table::
   :header-rows: 1
   :widths: 6 36 14 26 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Gain 4 at the 0.4 V step. With an LSB of 1.5625 mV the ramp ended 1.575 V above its
       stored level, under the 1.6 V output step before the comparator delay and the
       synchroniser were added, so full scale read 1023.
     - blocks the converter's full scale
     - LSB of 1.6 V over 960 codes (1.667 mV), so 1.6 V reads near 984 and some 40 codes are
       left for gain error. The code equation carries the pedestal, the delay and the two
       synchroniser edges.
     - comparator bench, top lane 1.6 V over its auto-zero level: code 984 or 985 at every
       corner. This is the leaf with vout from a source through the stage's output impedance, not
       the whole column at the 0.4 V column step. The model bench's full-scale row reads 981 to
       984 over the corners
   * - E3
     - Every row in converter mode. The 2.56 us window from cycle 42 ran past the next row's
       edges at cycle 80, and a pd inside a window left a partial code.
     - degrades the upper codes, leaves a stale code after wake
     - Converter rows of 100 cycles, so the window ends at cycle 93.2 inside its own row. pd and
       cds_reset clear the count, the code and code_valid.
     - counter bench (counter_bench 0 errors in 341,561 checks, with pd and cds_reset inside
       windows), counter reset test (counter_reset 0 unknown outputs), and the conversion bench's
       row of 100 cycles (conversion_code 0 at every corner)
   * - E4
     - The 9-step run at fast_hot. The held output alone has 0.081% INL (0.83 LSB), and the
       codes and their end points add up to 0.5 LSB of quantisation each, so a perfect
       comparator could read 1.3 to 1.8 LSB.
     - false fail or false pass
     - The transistor row judges the comparator's trip level in mV against the held output,
       within 0.5 LSB, on a leaf bench without cnt_clk. INL and DNL in codes come from the
       model's code density.
     - comparator bench (trip_linearity at most 0.020 mV, at slow_cold, against 0.83 mV) and model
       bench (code_inl at most 0.59 LSB and code_dnl at most 0.057 LSB, at fast_hot, no missing
       code)
