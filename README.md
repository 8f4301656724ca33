# Receive lane, 1.25 Gb/s NRZ on SKY130

This is the receive slice of a 1.25 Gb/s NRZ serial link for short twinax cables in tight
bundles, from the pads to 40-bit parallel words, on SKY130 at 1.8 V. A source-degenerated CTLE
equalises the channel, four StrongARM slicers sample data and edges on the four phases of a
625 MHz quadrature ring, and an Alexander detector steers the ring directly: early and late
switch a proportional current into the ring's control node within a clock, and a charge pump
integrates onto a MIM capacitor whose voltage a V-to-I turns into ring current. A 2:4:8 tree
deserialises the two half-rate streams into 8-bit words, and SystemVerilog builds the 40-bit
words. The leaf cells are xschem schematics on the kit's devices, and the levels above them are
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

The figures below come from one run of `signoff run signoff/lane.toml` on 2026-12-20, with
every block simulated from its schematic (transistors of the kit, junction areas and estimated
wire loads). Nothing is drawn yet, so no figure is extracted, and the bit-by-bit model does not
exist yet, so no figure comes from a model. The lane figures are from 360 simulated bits through
the channel model with both aggressors switching. Such a short run shows that the lane works,
not a low error rate.

| Row | Limit | tt_27C_1v80 | ss_110C_1v71 | ff_n40C_1v89 | Source |
|---|---|---|---|---|---|
| PRBS7 errors in the 40-bit words after 80 bits | 0 | 0 | no lock | 0 | schematic, lane |
| Bits compared | at least 127 | 240 | no lock | 240 | schematic, lane |
| Transitions of the quieter aggressor | at least 60 | 119 | no lock | 119 | schematic, lane |
| Eye height at the slicer inputs | at least 70 mV at ss | 346.6 mV | no lock | 216.7 mV | schematic, lane |
| Eye width at the slicer inputs | at least 0.45 UI at ss | 0.857 UI | no lock | 0.752 UI | schematic, lane |
| Energy, whole lane with clock buffers | at most 40 pJ/bit at tt | 6.90 pJ/bit | | 8.00 pJ/bit | schematic, lane |
| Recovered clock dither over the compared bits | (plan: 0.1 UIpp) | 0.126 UIpp | no lock | 0.189 UIpp | schematic, lane |
| Channel loss at 625 MHz | 14-15 dB | 14.37 dB | | | channel model |
| FEXT at 625 MHz, left and right | -30 to -29 dB | -29.49 dB | | | channel model |
| Pulse against the inverse FFT of S21 | at most 5 % | 0.004 % | | | channel model |
| Band margin around 625 MHz | at least 2 % | 8.39 % | 6.25 % | 6.11 % | schematic, ring |
| DAC half span of that band | at least 4 % | 8.09 % | 6.33 % | 8.15 % | schematic, ring |

Codes used by the lane (chosen at each corner by the lane bench itself until the logic and the
model exist): CTLE 7 at every corner, band 9 and DAC 31 at tt, band 6 and DAC 26 at ss, band 15
and DAC 22 at ff. The slow-corner lane does not lock, which is on the pending list with its
likely cause. Block figures at all three corners are in the datasheet, `doc/datasheet.rst`.

![Eye at the slicer inputs, typical corner](doc/eye_tt.png)

![Channel insertion loss and far-end crosstalk](doc/channel_loss.png)


## Using it

Two commands do everything on a fresh machine with the kit and tools of this project's machine
image (ngspice, xschem, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, and `signoff`):

```
make lane     # netlists, channel, then the transistor lane at the typical corner; prints its figures
make check    # netlists, channel, the tests, then signoff run signoff/lane.toml
```

Both install the Python packages of `requirements.txt` first.
`.ci/run` checks the tools and calls `make check`.

The project needs the `signoff` command of this machine image. It judges every row of the
specification at the corners tt_27C_1v80, ss_110C_1v71 and ff_n40C_1v89. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list
`signoff/pending`, which CI prints. The whole run took 18 minutes on 8 cores (83 CPU minutes),
most of it the three transistor lanes side by side, and `.ci/run` on a clean clone about
23 minutes.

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
