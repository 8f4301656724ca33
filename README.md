# Receive lane, 1.25 Gb/s NRZ on SKY130

This is the receive slice of a 1.25 Gb/s NRZ serial link for short twinax cables in tight
bundles, from the pads to 40-bit parallel words, on SKY130 at 1.8 V. A source-degenerated CTLE
equalises the channel, four StrongARM slicers sample data and edges on the four phases of a
625 MHz quadrature ring, and an Alexander detector steers the ring directly: early and late
switch a proportional current into the ring's control node within a clock, and a charge pump
integrates onto a MIM capacitor whose voltage a V-to-I turns into ring current. A 2:4:8 tree
deserialises the two half-rate streams into 8-bit words, and SystemVerilog builds the 40-bit
words. The leaf cells are xschem schematics on the kit's devices; the levels above them are
hand-written SPICE.

```
 rxp/rxn - pads - term - CTLE -+- slicer D0 (ckb0) ---+- deser 2:4:8 - dout[7:0], clk_word -> logic
 (channel, 200 fF/pin)         +- slicer E0 (ckb90)   |
                               +- slicer D1 (ckb180) -+
                               +- slicer E1 (ckb270)  v
                                  Alexander PD - early/late - CP (prop + integ) - v_int
 ring (band[3:0]) <- ictl <- DAC (dac[5:0]) + V-to-I (v_int) + prop    window comparators - win_hi/lo
      +- ck0/90/180/270 - clock buffers -> slicers, PD, deserializer
```

## Results

RESULTS_TABLE

## Using it

Two commands do everything on a fresh machine with the kit and tools of this project's machine
image (ngspice, xschem, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, and `signoff`):

```
make lane     # netlists, channel, then the transistor lane at the typical corner; prints its figures
make check    # netlists, channel, the tests, then signoff run signoff/lane.toml
```

Python packages are listed in `requirements.txt` (`python3 -m pip install -r requirements.txt`).
`.ci/run` installs them and calls `make check`.

The project needs the `signoff` command of this machine image. It judges every row of the
specification at the corners tt_27C_1v80, ss_110C_1v71 and ff_n40C_1v89. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a file |
| `spice/` | levels above the cells: `cdr.sp`, `deser.sp`, `lane.sp` |
| `channel/` | per-metre table, generator and generated ladder of the three coupled pairs |
| `benches/` | ngspice decks and command benches, one for each block and the lane |
| `rtl/` | SystemVerilog data path (8:16, 16:40 gearbox, word register) |
| `rxlane/` | Python measurements and helpers used by the benches |
| `signoff/` | configuration, locked limits, the project's own rows and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
| `tests/` | pytest tests; inputs we write are in `tests/cases/` |
