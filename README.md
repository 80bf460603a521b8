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

RESULTS_TABLE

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
