Crossings
=========

The four corners of the specification tie each process to one end of the supplies and the
temperature: slow at 3.0 V, hot and cold, and fast at 3.6 V and 125 C. The ranges (avdd 3.0 to
3.6 V, vddl 1.08 to 1.32 V, -40 to 125 C) also allow combinations that no corner holds, and some
of them are worse for one block. The up-shifter is weakest with slow MOS, cold, a high avdd and a
low vddl, and the auto-zero loop is fastest with fast MOS, cold. Before the corners count as
closed, we ran each block's shortest bench once at six such crossings, outside CI.

The crossings are extra corners in benches/hand.toml. That file includes signoff/crucds.toml, so
it shares its benches, corners and rows, and it adds the benches that are not part of the sign-off
(pixel levels, OTA dc gain, the up-shifter alone and the pixel offset). CI never runs it. Every
run was one bench at one crossing on one core:

.. code-block:: sh

   signoff sim benches/hand.toml BENCH --corner NAME -j 1 --schematic --out build/cross/sch/BENCH-NAME

All the results below are on the schematic. signoff/crucds.toml now names layouts for the OTA and
the bias, so the runs pass ``--schematic`` to keep every block on its schematic. The same benches
on the extracted core are listed separately at the end.

.. list-table::
   :header-rows: 1
   :widths: 18 8 18 8 8 8 32

   * - Crossing
     - MOS
     - rppd, cap_cmim, hbt
     - avdd
     - vddl
     - Temp
     - Case
   * - x1_ss_cold
     - ss
     - wcs
     - 3.6 V
     - 1.08 V
     - -40 C
     - weakest level shifter
   * - x2_ff_hot
     - ff
     - bcs
     - 3.0 V
     - 1.08 V
     - 125 C
     - fast and hot on the low supplies
   * - x3_ff_cold
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - -40 C
     - fastest loop
   * - x4_ss_hot
     - ss
     - wcs
     - 3.6 V
     - 1.08 V
     - 125 C
     - slow and hot on the high avdd
   * - x5_ss_bcs_hot
     - ss
     - bcs
     - 3.0 V
     - 1.08 V
     - 125 C
     - slow MOS against fast passives
   * - x6_ff_wcs_cold
     - ff
     - wcs
     - 3.6 V
     - 1.32 V
     - -40 C
     - fast MOS against slow passives

Benches and limits
------------------

Each bench is judged against one limit:

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - Block
     - Bench
     - Limit
   * - pixel, sink
     - pixel_levels
     - the sink keeps at least 80% of its reset-level current at full signal (isink_ratio)
   * - bias
     - startup
     - err_pct at most 1%
   * - OTA
     - stability
     - pm_az_deg and pm_amp_deg at least 60 deg
   * - OTA
     - ota_dc
     - gain_db_min and gain_db_mid are recorded, not judged (the plan's targets are 66 and 72 dB)
   * - lvlshift
     - lvlshift_up
     - switches both ways, both outputs within 5% of their rails
   * - column
     - wake
     - t_ready_us at most 2 us (1 us is the stretch figure)

The up-shifter bench (benches/lvlshift_up.sp) drives the ``lvlshift_up`` subcircuit from vddl
through 1 kohm with 2 ns edges. The outputs carry the gates of the pd shifter in the column (the
bias start-up, bias_ok and clamp devices, the OTA clamp and the kick enables) and the wire
estimate. Delays run from the input's half swing to each output's half swing. The bench prints
nothing unless both outputs reach their rails in both directions.

Results
-------

Every run below is on the schematic and dates from 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 11 13 15 43 10 8

   * - Block
     - Bench
     - Crossing
     - Figure
     - Result
     - Date
   * - pixel, sink
     - pixel_levels
     - x1_ss_cold
     - isink_ratio 0.949
     - met
     - 2026-12-25
   * - pixel, sink
     - pixel_levels
     - x2_ff_hot
     - isink_ratio 0.971
     - met
     - 2026-12-25
   * - pixel, sink
     - pixel_levels
     - x3_ff_cold
     - isink_ratio 0.955
     - met
     - 2026-12-25
   * - pixel, sink
     - pixel_levels
     - x4_ss_hot
     - isink_ratio 0.970
     - met
     - 2026-12-25
   * - pixel, sink
     - pixel_levels
     - x5_ss_bcs_hot
     - isink_ratio 0.968
     - met
     - 2026-12-25
   * - pixel, sink
     - pixel_levels
     - x6_ff_wcs_cold
     - isink_ratio 0.950
     - met
     - 2026-12-25
   * - bias
     - startup
     - x1_ss_cold
     - err_pct 0
     - met
     - 2026-12-25
   * - bias
     - startup
     - x2_ff_hot
     - err_pct 1.3e-5
     - met
     - 2026-12-25
   * - bias
     - startup
     - x3_ff_cold
     - err_pct 0
     - met
     - 2026-12-25
   * - bias
     - startup
     - x4_ss_hot
     - err_pct 0
     - met
     - 2026-12-25
   * - bias
     - startup
     - x5_ss_bcs_hot
     - err_pct 0
     - met
     - 2026-12-25
   * - bias
     - startup
     - x6_ff_wcs_cold
     - err_pct 0
     - met
     - 2026-12-25
   * - OTA
     - stability
     - x1_ss_cold
     - pm_az_deg 72.3 (54.7 MHz), pm_amp_deg 99.1
     - met
     - 2026-12-25
   * - OTA
     - stability
     - x2_ff_hot
     - pm_az_deg 65.8 (68.2 MHz), pm_amp_deg 103.8
     - met
     - 2026-12-25
   * - OTA
     - stability
     - x3_ff_cold
     - pm_az_deg 64.7 (75.0 MHz), pm_amp_deg 98.8
     - met
     - 2026-12-25
   * - OTA
     - stability
     - x4_ss_hot
     - pm_az_deg 73.3 (51.4 MHz), pm_amp_deg 102.1
     - met
     - 2026-12-25
   * - OTA
     - stability
     - x5_ss_bcs_hot
     - pm_az_deg 66.3 (65.8 MHz), pm_amp_deg 108.1
     - met
     - 2026-12-25
   * - OTA
     - stability
     - x6_ff_wcs_cold
     - pm_az_deg 71.8 (54.9 MHz), pm_amp_deg 98.2
     - met
     - 2026-12-25
   * - OTA
     - ota_dc
     - x1_ss_cold
     - gain_db_min 70.5, gain_db_mid 75.5
     - recorded
     - 2026-12-25
   * - OTA
     - ota_dc
     - x2_ff_hot
     - gain_db_min 54.7, gain_db_mid 72.4
     - recorded
     - 2026-12-25
   * - OTA
     - ota_dc
     - x3_ff_cold
     - gain_db_min 70.2, gain_db_mid 75.6
     - recorded
     - 2026-12-25
   * - OTA
     - ota_dc
     - x4_ss_hot
     - gain_db_min 61.4, gain_db_mid 73.9
     - recorded
     - 2026-12-25
   * - OTA
     - ota_dc
     - x5_ss_bcs_hot
     - gain_db_min 49.8, gain_db_mid 72.4
     - recorded
     - 2026-12-25
   * - OTA
     - ota_dc
     - x6_ff_wcs_cold
     - gain_db_min 70.9, gain_db_mid 75.7
     - recorded
     - 2026-12-25
   * - lvlshift
     - lvlshift_up
     - x1_ss_cold
     - rise 4.11 ns, fall 3.07 ns (out_b 3.36 and 2.55 ns), 3.6 V and 0 V
     - met
     - 2026-12-25
   * - lvlshift
     - lvlshift_up
     - x2_ff_hot
     - rise 6.05 ns, fall 2.13 ns (out_b 5.09 and 1.50 ns), 3.0 V and 0 V
     - met
     - 2026-12-25
   * - lvlshift
     - lvlshift_up
     - x3_ff_cold
     - rise 3.15 ns, fall 1.55 ns (out_b 2.59 and 1.14 ns), 3.6 V and 0 V
     - met
     - 2026-12-25
   * - lvlshift
     - lvlshift_up
     - x4_ss_hot
     - rise 5.98 ns, fall 2.85 ns (out_b 4.97 and 2.16 ns), 3.6 V and 0 V
     - met
     - 2026-12-25
   * - lvlshift
     - lvlshift_up
     - x5_ss_bcs_hot
     - rise 7.15 ns, fall 2.90 ns (out_b 5.97 and 2.13 ns), 3.0 V and 0 V
     - met
     - 2026-12-25
   * - lvlshift
     - lvlshift_up
     - x6_ff_wcs_cold
     - rise 3.15 ns, fall 1.55 ns (out_b 2.59 and 1.14 ns), 3.6 V and 0 V
     - met
     - 2026-12-25
   * - column
     - wake
     - x1_ss_cold
     - t_ready_us 1.016 (flag 0.999)
     - met, stretch missed
     - 2026-12-25
   * - column
     - wake
     - x2_ff_hot
     - t_ready_us 1.017 (flag 0.999)
     - met, stretch missed
     - 2026-12-25
   * - column
     - wake
     - x3_ff_cold
     - none with the first bench, "timestep too small" at 2.829 us; t_ready_us 1.0115 (flag
       0.999) with the mended bench
     - met, stretch missed
     - 2026-12-25
   * - column
     - wake
     - x4_ss_hot
     - t_ready_us 1.020 (flag 0.999)
     - met, stretch missed
     - 2026-12-25
   * - column
     - wake
     - x5_ss_bcs_hot
     - t_ready_us 1.019 (flag 0.999)
     - met, stretch missed
     - 2026-12-25
   * - column
     - wake
     - x6_ff_wcs_cold
     - t_ready_us 1.012 (flag 0.999)
     - met, stretch missed
     - 2026-12-25

The up-shifter has no passive device, so x3 and x6 give the same figures. The ss crossing at
-40 C, 3.6 V and 1.08 V is not its slowest case. The rising edge is slowest at x5 (7.15 ns), where
avdd is 3.0 V and the output stage is hot.

Failed and unmet runs
---------------------

Wake at x3_ff_cold stopped, and the bench was mended
   The transient stopped with "timestep too small" on node avdd at 2.829 us. That is a rising
   clock edge (the 16th after the release), 0.8 us after pd falls and 0.2 us before ready. The
   record up to that point shows nothing wrong in the circuit. Every bias line had settled by
   2.3 us, the avdd total stayed at 101.8 uA with no ringing, and ready was still low. Copies of
   the same run netlist, run by hand, showed that the stop is numerical. Unchanged, the copy stops
   at the same instant, and at -39 C it stops at a later clock edge (3.029 us). On the schematic, a
   0.5 ns maximum step, the gear method or trtol=1 each ran to the end with t_ready_us 1.011.

   On the extracted core a 1 ns and a 0.5 ns maximum step still stopped at a clock edge (2.079 and
   2.329 us), and the gear method stopped at tt (2.429 us). trtol=1 ran at both, so the wake bench
   now sets it. The mended bench gives t_ready_us 1.0114 on the extracted core (8 min 45 s) and
   1.0115 on the schematic at x3, and 1.0155 at tt on the extracted core, the same figure as
   before. The case is kept as a row of our own in signoff/crucds.toml, wake_fast_cold, which runs
   the wake bench at the fast_hot corner at -40 C in every sign-off run.

Wake stretch figure
   t_ready_us is 1.012 to 1.020 us at the five crossings that ran, so the 1 us stretch figure is
   missed at all of them. The flag comes at 0.999 us, and the avdd total settles 14 to 21 ns
   later. The stretch row is already on the pending list.

OTA gain at the 0.7 V end
   gain_db_min is below the plan's 66 dB target at the three hot crossings: 54.7 dB at x2,
   61.4 dB at x4 and 49.8 dB at x5. The last is the lowest of all these runs (ss MOS with bcs
   passives, 3.0 V, 125 C). These gains are not rows of the specification. The cycle and INL
   benches carry their effect, and neither was run at the crossings. Mid-swing gain is 72.4 dB or
   more everywhere.

The first stability runs at the six crossings used a version of the stability bench that was
still being changed, and five of them stopped in the transient operating point. They were run
again on the committed bench, and the table holds those runs.

Mismatch runs
-------------

``make mc`` runs three mismatch runs at tt, each with fixed seeds (sample N has seed N, so the
first 30 samples of a longer run repeat the 30-sample run on the same netlist):

.. code-block:: sh

   signoff sim signoff/crucds.toml offset --corner tt --samples 30 --out build/mc/offset30
   signoff sim signoff/crucds.toml offset --corner tt --samples 300 --out build/mc/offset300
   signoff sim benches/hand.toml pixel_offset --corner tt --samples 30 --out build/mc/pixel_offset

The offset figure is the column offset referred to the column line, after auto-zero. The pixel
offset bench (benches/pixel_offset.sp) gives the pixel's own share, which is its fixed-pattern
offset. It runs two dark rows with the column benches' phases (rst in cycles 0 to 10, tx in 22 to
24, 50 ns cycles) through the pixel, the 1080-row line, the sink and the bias into Cs on a virtual
ground, and reads the second row. The column is sampled where az falls (end of cycle 20) and where
hold falls (end of cycle 40), and the bench prints the difference in mV. Its row in
benches/hand.toml is a stretch row of 1.5 mV on the sigma, printed beside the column offset. It
gates nothing.

signoff/crucds.toml gives the OTA and the bias their drawn layouts, so ``make mc`` simulates their
extracted netlists, and the schematic for the other blocks. The 300-sample offset run and the
pixel run were also made on the schematic alone, before the layouts were named.

.. list-table::
   :header-rows: 1
   :widths: 20 30 9 10 10 12 9

   * - Run
     - Netlist
     - Samples
     - Mean
     - Sigma
     - Started
     - Wall time
   * - offset
     - OTA and bias extracted
     - 30
     - -0.41 mV
     - 0.74 mV
     - 2026-12-25 10:36
     - 1 min 49 s
   * - offset
     - OTA and bias extracted
     - 300
     - -0.48 mV
     - 0.78 mV
     - 2026-12-25 10:38
     - 16 min 33 s
   * - offset
     - schematic
     - 300
     - -0.54 mV
     - 0.84 mV
     - 2026-12-25 09:44
     - 8 min 44 s
   * - offset, first 30 of the above
     - schematic
     - 30
     - -0.74 mV
     - 1.02 mV
     - 2026-12-25 09:44
     -
   * - pixel share
     - bias extracted
     - 30
     - 0.47 mV
     - 0.016 mV
     - 2026-12-25 10:56
     - 32 s
   * - pixel share
     - bias extracted
     - 300
     - 0.47 mV
     - 0.022 mV
     - 2026-12-25 11:05
     - 6 min 5 s
   * - pixel share
     - schematic
     - 30
     - 0.45 mV
     - 0.097 mV
     - 2026-12-25 09:45
     - 1 min 18 s

All runs used 3 cores, except the schematic pixel run, which used one. The extracted offset runs
used the OTA drawn at 09:58, and the extracted pixel runs the same bias, which did not change
later. Every sample of every run printed a figure. The 30-sample offset sigma is within its row
(1.5 mV), and 300 samples bring it to 0.78 mV extracted and 0.84 mV on the schematic.

The pixel share is mostly a steady dark step of about 0.47 mV (the column falls between the two
samples). When tx falls it leaves the floating diffusion about 2 mV high, and most of that has
leaked away by the signal sample. How much is left varies with each sample's mismatch, and its
spread has a tail. On the schematic, 28 of 30 samples lie between 0.43 and 0.49 mV, while two are at
0.34 and -0.04 mV, and those two set the sigma of 0.097 mV. With the extracted bias the same seeds
fall differently on the pixel's devices, and none of the first 30 samples is in the tail (sigma
0.016 mV). A run of 300 samples on the extracted bias, outside ``make mc``, puts 9 samples below
0.42 mV with the lowest at 0.29 mV, and gives a sigma of 0.022 mV. So 30 samples do not pin this
sigma down, but every run stays far below 1.5 mV.

On the extracted core
---------------------

The same benches were run at the six crossings without ``--schematic``, so signoff extracted the
drawn OTA and bias from build/layout and kept the schematic for the other blocks. The layout changed
during these runs. The wake runs at x1 to x4 used the OTA drawn at 09:58, and all the other runs
used the OTA redrawn at 10:52 (with the inn gate track shielded). The bias was the same in both. The
runs date from 2026-12-25 and the command was:

.. code-block:: sh

   signoff sim benches/hand.toml BENCH --corner NAME -j 1 --out build/cross/ext/BENCH-NAME

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Figure
     - x1_ss_cold
     - x2_ff_hot
     - x3_ff_cold
     - x4_ss_hot
     - x5_ss_bcs_hot
     - x6_ff_wcs_cold
   * - isink_ratio
     - 0.948
     - 0.971
     - 0.954
     - 0.970
     - 0.968
     - 0.949
   * - startup err_pct
     - 0
     - 1.3e-5
     - 0
     - 0
     - 0
     - 0
   * - pm_az_deg
     - 71.9
     - 65.4
     - 64.5
     - 72.7
     - 65.7
     - 71.5
   * - pm_amp_deg
     - 99.2
     - 104.0
     - 99.0
     - 102.2
     - 108.0
     - 98.4
   * - gain_db_min
     - not run
     - 54.6
     - 70.2
     - 61.4
     - 49.8
     - 70.9
   * - gain_db_mid
     - not run
     - 72.4
     - 75.6
     - 73.9
     - 72.4
     - 75.7
   * - t_ready_us
     - 1.016
     - 1.017
     - 1.0114 (mended bench)
     - 1.020
     - 1.019
     - 1.012

Every limit is met where a figure was printed. With the first wake bench, the wake run at x3
stopped with "timestep too small" at a clock edge, as on the schematic; the mended bench gives
1.0114 us there (above). The OTA dc sweep at x1 found no operating point: gmin and source stepping
failed at every point, and the transient operating point finally failed too, after 155 s. A 1 Tohm
shunt on every node, which lets the stability bench's operating point converge, did not help here.
On the schematic the same sweep runs in 5 s. The dc sweep is a record of the plan's gain target,
not a row, so this run stays not run on the extracted core.

pixel_levels gives column levels about 110 mV lower on the extracted bias than on the schematic at
x3 and x6, with the same sink current ratio. The operating point of the extracted run is reached
by another path (gmin stepping fails, where it completes on the schematic), and the pixel's soft
reset ends in subthreshold, so its level keeps a memory of where the floating diffusion started.
We have not run anything further to confirm this.
