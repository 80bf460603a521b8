# crucds

crucds is a column readout macro for an automotive CMOS image sensor on IHP SG13G2. A 4T pixel
drives a 1080-row column line biased by a 15 uA sink. A switched-capacitor stage with a gain of 4
takes the difference between the reset and the signal level of the column (correlated double
sampling) and leaves it on a 1 pF hold capacitor, from 0.7 V up to 2.3 V. A constant-gm bias feeds
the amplifier and the sink, powers down to leakage between frames and restarts on every frame. A
small sequencer on the 1.2 V standard cells keeps the stage in reset until the bias has started,
then flags ready.

```
 bench: photodiode charge, rst, tx, sel, az, hold, vref (0.7 V), clk (20 MHz), pd
    |
 +-------+ pix_col  +-------------+ col  +-----+ Cs 1 pF +-----------------+  S_hold   vout
 | pixel |--------->| column line |----->| cds |--||-----| ota, folded     |---/ /---+----->
 |  4T   |          | (bench)     |  |   |     |  Cf 250 fF, S_az + dummy  |          |
 +-------+          +-------------+  |   +-----+---------------------------+      C_hold 1 pF
                                     |                 ^ vbp vcp vcn vbn
                               +----------+            |
                               | col_sink |<-----------+---- bias (constant gm, start-up,
                               +----------+                   power-down clamps, bias_ok)
                                                                 ^ pd_hv         | bias_ok
                 lvlshift: pd, cds_reset and row_en up to avdd, az and sel gating, switch drivers,
                           bias_ok down to vddl
                                                                 ^               v
                                       sequencer (SystemVerilog, sg13g2_stdcell) --> ready
```

Every block is a hand-written SPICE subcircuit in `spice/` on the kit's sg13_hv MOS, cap_cmim and
rppd. The column line and the photodiode are bench models in `benches/`. The sequencer is
`rtl/sequencer.sv`, synthesised by Yosys and run in the transistor benches as the kit's
standard-cell SPICE. The OTA and the bias are drawn by `layout/core.py` with the kit's PCells, and
every bench simulates their extracted netlists.

## Results

Figures are from `signoff run signoff/crucds.toml` as `make test` ran it in `.ci/run` on a clean
clone of commit 699a9fa on 2026-12-25 (24 min 15 s in all, 1309 s for this configuration), at the
corners of the specification (tt, slow_hot, slow_cold, fast_hot). In every bench the OTA and the
bias are their extracted netlists (capacitance only) and the other blocks their schematics; the
stability and startup rows run on the OTA and bias alone, both extracted. The verdict of that run
is SIGNOFF OPEN, not signed off: the rows and parts in signoff/pending are not built yet. The same
run gave SIGNOFF PASS for signoff/ota.toml and signoff/bias.toml (DRC, LVS, their row and their
planted fault).

| Row | Limit | Worst figure | Where | Over the corners | Source | Status |
|---|---|---|---|---|---|---|
| function_typ | at most 1 % of 1.6 V | 0.173 | tt | | extracted OTA and bias, other blocks schematic | met |
| function | at most 1 % of 1.6 V | 0.385 | fast_hot | 0.118 to 0.385 | extracted OTA and bias, other blocks schematic | met |
| settling | at most 0.1 % of the step | 0.0051 | fast_hot | 3.4e-8 to 0.0051 | extracted OTA and bias, other blocks schematic | met |
| wake | at most 2 us | 1.020 | slow_hot | 1.015 to 1.020 | extracted OTA and bias, other blocks schematic | met |
| wake_fast_cold (own row) | at most 2 us | 1.011 | ff MOS, -40 C, 3.6 V | | extracted OTA and bias, other blocks schematic | met |
| wake_stretch | at most 1 us | 1.020 | slow_hot | 1.015 to 1.020 | extracted OTA and bias, other blocks schematic | missed (stretch, gates nothing) |
| powerdown_current | at most 300 nA | 12.65 | fast_hot | 0.094 to 12.65 | extracted OTA and bias, other blocks schematic | met |
| active_current | at most 160 uA | 123.7 | tt | | extracted OTA and bias, other blocks schematic | met |
| noise | at most 500 uV rms | 312.6 | slow_hot | | extracted OTA and bias, other blocks schematic; .noise plus kT/C | met |
| noise_stretch | at most 350 uV rms | 312.6 | slow_hot | | extracted OTA and bias, other blocks schematic; .noise plus kT/C | met |
| offset | at most 1.5 mV | 0.74 | tt, sigma of 30 samples | | extracted OTA and bias, other blocks schematic | met |
| inl | at most 0.2 % of full scale | 0.074 | fast_hot | 0.032 to 0.074 | extracted OTA and bias, other blocks schematic | met |
| stability_autozero | at least 60 deg | 65.7 | fast_hot | 65.7 to 72.5 | extracted OTA and bias | met |
| stability_amplify | at least 60 deg | 101.1 | tt | 101.1 to 105.4 | extracted OTA and bias | met |
| startup | at most 1 % | 1.3e-5 | fast_hot | 0 to 1.3e-5 | extracted bias | met |
| model_agreement | at most 3 mV | | | | | pending: the Python model is not built yet |
| sequencer_bench | at most 0 errors | 0 | | | RTL in Icarus | met |
| sequencer_checks | at least 100 | 3252 | | | RTL in Icarus | met |
| sequencer_reset | at most 0 unknown outputs | | | | | pending: the reset test is not built yet |
| flow_drc, flow_antenna | at most 0 | | | | | pending: the OpenROAD flow of the sequencer is not built yet |
| setup and hold slack, slow and fast | at least 0 ns | | | | | pending: the OpenROAD flow of the sequencer is not built yet |

Not yet built, and listed in signoff/pending: the Python model and its agreement row, the
sequencer's reset test and stock flow, the datasheet, and the planted model and logic faults.

The function error at tt rose from 0.084% on the schematic (first cut) to 0.173% with the drawn
OTA. Most of the rise came from the coupling of the inverting input's gate track to the output in
the first drawing (0.62 fF), which held 0.31% at tt; with the track moved beside the non-inverting
input (0.26 fF) the figure came down to 0.173%. At fast_hot it is 0.385%.

The wake stretch row is missed by 2% at the worst clock phase, because the 16-cycle count starts
only after the synchroniser's two cycles; counting from the first edge that samples bias_ok high
comes with the sequencer work (design review, case V2).

The noise figure of 312.6 uV rms at slow_hot is the power sum of the sampled auto-zero term of
240.0 uV, the reset sample's kT/C of 80.8 uV (kT(Cs + Cf + Cp)/Cs^2 with Cs 1107 fF, Cf 277 fF and
Cp 71 fF from the extracted netlist, larger than the switch's own .noise share of 44.3 uV), the
amplify-phase term of 182.4 uV and the hold kT/C of 18.5 uV, with the bias, the sink and the
follower in the .noise runs.

Figures outside the specification's rows. The OTA's open-loop gain at the 0.7 V end of the output
swing is 61.5 dB at slow_hot and 54.5 dB at fast_hot on the schematic, short of the plan's 66 dB
target (benches/ota_dc.sp, a deck outside the sign-off configuration, run on 2026-12-25). In the CI
run above, the bench photodiode charge of 4.1 fC gives column steps of 0.30 V (fast_hot) to 0.41 V
(slow_cold) in the cycle bench; the settle and INL benches trim the charge to the step they need.
The active current is 123.7 uA at tt and 182.4 uA at fast_hot (cycle bench).

## Drawn core

`layout/core.py` draws the OTA and the bias with klayout.db and the kit's PCells into
`build/layout/` (the GDS is never committed). The OTA's input pair is a two-row common-centroid
array (ABBA over BAAB) in its own n-well on the tail, with dummies at both ends. The folding
sinks, the NMOS cascodes and the PMOS mirror load with its cascodes are interdigitated pairs
(ABBAABBA) with end dummies. In the bias, the unit devices of each mirror are interleaved with
dummies, the four units of the degenerated branch sit two on each side of the diode unit, and the
rppd has a dummy strip on each side.

| Cell | Size | DRC, LVS | Configuration |
|---|---|---|---|
| ota | 52.1 x 41.9 um | zero errors, match | signoff/ota.toml: auto-zero phase margin on the extracted OTA |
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
schematic, side by side. On a clean clone on 2026-12-25 it took 4 min 40 s and printed:

| Row | Corner | Schematic | Extracted OTA and bias |
|---|---|---|---|
| settling (% of the step) | tt | 9.3e-6 | 3.4e-8 |
| settling | slow_hot | 0.0037 | 0.0040 |
| settling | slow_cold | 1.2e-4 | 9.7e-5 |
| settling | fast_hot | 0.0048 | 0.0051 |
| noise (uV rms) | slow_hot | 323.6 | 312.6 |

## Mismatch

`make mc` runs three mismatch runs at tt with fixed seeds (sample N uses seed N). The column offset
is referred to the column line, after auto-zero, with the column driven from the bench through the
follower's output impedance, so the pixel's own share is left out of it. That share, mostly the
transfer gate's and the reset device's charge, is measured by a deck of its own (two dark rows
of the pixel, the line, the sink and the bias, with the column sampled at the reset and signal
instants). It is pixel fixed-pattern noise, printed beside the column offset and gating nothing.
The runs below were made on 2026-12-25 with the commands of `make mc`. The extracted runs used the
OTA as first drawn, before its inn gate track was moved beside inp.

| Run | Netlist | Samples | Mean (mV) | Sigma (mV) | Wall time |
|---|---|---|---|---|---|
| column offset | extracted OTA and bias | 30 | -0.41 | 0.74 | 1 min 49 s on 3 cores |
| column offset | extracted OTA and bias | 300 | -0.48 | 0.78 | 16 min 33 s on 3 cores |
| column offset | schematic | 300 | -0.54 | 0.84 | 8 min 44 s on 3 cores |
| pixel share | extracted bias, schematic pixel | 30 | 0.47 | 0.016 | 32 s on 3 cores |
| pixel share | extracted bias, schematic pixel | 300 | 0.47 | 0.022 | 6 min 5 s on 3 cores |

The 30-sample CI figure of the offset row is in the results table above. The pixel share has a
tail: in a 30-sample schematic run two samples set the whole sigma (0.097 mV), so 30 samples do not
pin it down, though every run lies far below the 1.5 mV of the column offset row.

## Crossings

Each block's shortest bench was run once, outside CI, at the six crossings of the supply and
temperature ranges that no corner holds, and with the passives against the transistors. The runs,
their figures and dates are in doc/crossings.rst.

## Using it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Icarus Verilog, Yosys with
`read_slang`, KLayout, Python 3 with NumPy, pytest and the klayout module, and `signoff`, the
sign-off command installed on these machines. Only a `SIGNOFF PASS` from `signoff run` is signed off. Anything else, including
`SIGNOFF OPEN` with items on the pending list, is not.

On a fresh machine these two commands build everything from source and run it:

```
make typ     # one CDS cycle at typical: reset, signal, amplify, hold, and the settled output
make test    # pytest, then signoff run on each configuration in signoff/, then signoff/pending
```

`make wake CORNER=ss VDD=3.0 T=-40` reports the time from power-down release to ready at any
process (tt, ss, ff or a named corner), supply and temperature. `make corners` runs every column
bench at the four corners, `make mc` the three mismatch runs above, and `make core` the drawn core
against the schematic. `make model` and `make datasheet` are not built yet and stop with an error.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | one block a file: pixel, col_sink, bias, ota, lvlshift, the parent cds and the top column |
| benches | ngspice decks, the bench fixture, the bench-side photodiode and column line, and the hand-run configuration of crossings and extra benches (hand.toml) |
| rtl, tb | the sequencer and its self-checking testbench |
| flow | synthesis of the sequencer and the gate netlist writer |
| layout | the drawing of the OTA and the bias, its picture writer and our own rule measurement |
| measure | Python figures of the benches, each with pytest cases in tests/ |
| signoff | the sign-off configurations (crucds, ota, bias), the locked limits and the pending list |
| tests | pytest cases, their inputs in tests/cases, and the planted faults in tests/faults |
| doc | design review, design failures, crossings, pictures of the drawn cells |
