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

@RESULTS@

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
