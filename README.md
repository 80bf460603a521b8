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
standard-cell SPICE.

## Results

Figures are from the schematic (no layout is drawn yet), from `signoff run signoff/crucds.toml`
as `make test` runs it in `.ci/run` on 2026-12-25, at the corners of the specification (tt, slow_hot,
slow_cold, fast_hot). The verdict of that run is SIGNOFF OPEN, not signed off: the rows and parts in
signoff/pending are not built yet.

| Row | Limit | Worst figure | Where | Over the corners | Source | Status |
|---|---|---|---|---|---|---|
| function_typ | at most 1 % of 1.6 V | 0.084 | tt | | schematic | met |
| function | at most 1 % of 1.6 V | 0.31 | fast_hot | 0.032 to 0.31 | schematic | met |
| settling | at most 0.1 % of the step | 0.0050 | fast_hot | 1.3e-5 to 0.0050 | schematic | met |
| wake | at most 2 us | 0.991 | slow_hot | 0.987 to 0.991 | schematic | met |
| wake_stretch | at most 1 us | 0.991 | slow_hot | 0.987 to 0.991 | schematic | met |
| powerdown_current | at most 300 nA | 14.0 | fast_hot | 0.057 to 14.0 | schematic | met |
| active_current | at most 160 uA | 123.6 | tt | | schematic | met |
| noise | at most 500 uV rms | 312.6 | slow_hot | | schematic, .noise plus kT/C | met |
| noise_stretch | at most 350 uV rms | 312.6 | slow_hot | | schematic, .noise plus kT/C | met |
| offset | at most 1.5 mV | 1.02 | tt, sigma of 30 samples | | schematic | met |
| inl | at most 0.2 % of full scale | 0.082 | fast_hot | 0.033 to 0.082 | schematic | met |
| stability_autozero | at least 60 deg | 65.6 | fast_hot | 65.6 to 72.5 | schematic | met |
| stability_amplify | at least 60 deg | 100.9 | tt | 100.9 to 105.3 | schematic | met |
| startup | at most 1 % | 1.3e-5 | fast_hot | 0 to 1.3e-5 | schematic | met |
| model_agreement | at most 3 mV | | | | | pending: the Python model is not built yet |
| sequencer_bench | at most 0 errors | 0 | | | RTL in Icarus | met |
| sequencer_checks | at least 100 | 3252 | | | RTL in Icarus | met |
| sequencer_reset | at most 0 unknown outputs | | | | | pending: the reset test is not built yet |
| flow_drc, flow_antenna | at most 0 | | | | | pending: the OpenROAD flow of the sequencer is not built yet |
| setup and hold slack, slow and fast | at least 0 ns | | | | | pending: the OpenROAD flow of the sequencer is not built yet |

Not yet built, and listed in signoff/pending: the drawn and extracted OTA and bias core, our own
layout rule checks, the Python model, the datasheet, the pixel's own offset share, the hand-run
crossings of each block, and the four planted faults. Every figure above is of the schematic only;
none has been resimulated from an extracted layout.

Figures outside the specification's rows, from the schematic. The OTA's open-loop gain at the 0.7 V
end of the output swing is 61.5 dB at slow_hot and 54.5 dB at fast_hot, short of the plan's 66 dB
target (benches/ota_dc.sp, a deck outside the sign-off configuration, run on 2026-12-25). In the CI
run above, the bench photodiode charge of 4.1 fC gives column steps of 0.30 V (fast_hot) to 0.41 V
(slow_cold) in the cycle bench; the settle and INL benches trim the charge to the step they need.
The noise figure of 312.6 uV rms at slow_hot is the power sum of the sampled auto-zero term of 251
uV, the amplify-phase term of 186 uV and the hold kT/C of 18.5 uV, with the bias, the sink and the
follower in the .noise runs.

## Using it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Icarus Verilog, Yosys with
`read_slang`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on these
machines. Only a `SIGNOFF PASS` from `signoff run` is signed off. Anything else, including
`SIGNOFF OPEN` with items on the pending list, is not.

On a fresh machine these two commands build everything from source and run it:

```
make typ     # one CDS cycle at typical: reset, signal, amplify, hold, and the settled output
make test    # pytest, then signoff run on each configuration in signoff/, then signoff/pending
```

`make wake CORNER=ss VDD=3.0 T=-40` reports the time from power-down release to ready at any
process (tt, ss, ff or a named corner), supply and temperature. `make corners` runs every column
bench at the four corners and `make mc` the offset bench under 30 fixed-seed mismatch samples.
`make core`, `make model` and `make datasheet` are not built yet and stop with an error.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | one block a file: pixel, col_sink, bias, ota, lvlshift, the parent cds and the top column |
| benches | ngspice decks, the bench fixture and the bench-side photodiode and column line |
| rtl, tb | the sequencer and its self-checking testbench |
| flow | synthesis of the sequencer and the gate netlist writer |
| measure | Python figures of the benches, each with pytest cases in tests/ |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review, design failures |
