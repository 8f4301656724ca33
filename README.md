# Receive lane, 1.25 Gb/s NRZ on SKY130

This is the receive slice of a 1.25 Gb/s NRZ serial link for short twinax cables in tight
bundles, from the pads to 40-bit parallel words, on SKY130 at 1.8 V. A source-degenerated CTLE
equalises the channel, four StrongARM slicers sample data and edges on the four phases of a
625 MHz quadrature ring, and an Alexander detector steers the ring directly: early and late
switch a proportional current into the ring's control node within a clock, and a charge pump
integrates onto a MIM capacitor whose voltage a V-to-I turns into ring current. A 2:4:8 tree
deserialises the two half-rate streams into 8-bit words, and SystemVerilog builds the 40-bit
words, finds the ring's band and DAC codes, keeps the integrator centred and sequences
bring-up. C training code picks the CTLE code, on a bit-by-bit Python model and on the RTL
around that model, and the transistor lane runs on the codes it found. The leaf cells are
xschem schematics on the kit's devices, and the levels above them are hand-written SPICE. The
ring oscillator with its band capacitors is drawn in Magic by a Tcl script, and every bench that
contains it simulates its extracted netlist.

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

The figures below come from one run of `signoff run signoff/lane.toml` on 2026-12-20, which
ended in SIGNOFF OPEN with 75 of 80 rows met; the five open rows (quadrature and the flow) are
parts not built yet. Schematic figures are transistors of the kit with junction areas and
estimated wire loads. Nothing is drawn yet, so no figure is extracted. The lane figures are
from 330 simulated bits through the channel model with both aggressors at the pairing the model
found worst for the trained code, 200 of them compared; such a short run shows that the lane
works, not a low error rate. Model rates are estimates with 5 ps rms random jitter.

| Row | Limit | tt_27C_1v80 | ss_110C_1v71 | ff_n40C_1v89 | Source |
|---|---|---|---|---|---|
| PRBS7 errors in the 40-bit words after 80 bits | 0 | 0 | 0 | 0 | schematic, lane |
| Bits compared | at least 127 | 200 | 200 | 200 | schematic, lane |
| Transitions of the quieter aggressor | at least 60 | 101 | 100 | 97 | schematic, lane |
| Eye height at the slicer inputs | at least 70 mV at ss | 340.0 mV | 343.7 mV | 286.1 mV | schematic, lane |
| Eye width at the slicer inputs | at least 0.45 UI at ss | 0.656 UI | 0.632 UI | 0.761 UI | schematic, lane |
| Energy, whole lane with clock buffers | at most 40 pJ/bit at tt | 7.01 pJ/bit | 6.19 pJ/bit | 8.20 pJ/bit | schematic, lane |
| Model eye against the transistors | at most 20 % | 8.5 % | 10.0 % | 6.1 % | model and schematic |
| Lock from reset at +-1000 ppm | at most 150 us | 55.4 us | 55.4 us | 55.4 us | model with the RTL |
| Jitter tolerance at 1 MHz, 1e-12 | at least 0.35 UIpp | 2.5 UIpp | 2.25 UIpp | 2.5 UIpp | model, estimate |
| Eye with aggressors over the quiet eye | stretch: at least 55 % | 55.3 % | 56.2 % | 53.3 % | model |
| Horizontal margin at 1e-12 | stretch: at least 0.2 UI | 0.404 UI | 0.438 UI | 0.301 UI | model, estimate |
| Training codes, model against RTL | 0 mismatches | 0 (code 4) | 0 (code 3) | 0 (code 4) | model and RTL |
| Logic bench around the model | 0 failures | 0 of 39 | | | RTL |
| Band margin around 625 MHz | at least 2 % | 7.30 % | 6.57 % | 6.43 % | schematic, ring |
| DAC half span of that band | at least 4 % | 8.00 % | 6.26 % | 7.91 % | schematic, ring |
| Channel loss at 625 MHz | 14-15 dB | 14.37 dB | | | channel model |
| FEXT at 625 MHz, left and right | -30 to -29 dB | -29.49 dB | | | channel model |
| Pulse against the inverse FFT of S21 | at most 5 % | 0.004 % | | | channel model |

Each lane run takes its codes from the C training code run on the model at its own corner
(CTLE 4, band 8, DAC 23 at tt; 3, 6, 30 at ss; 4, 15, 25 at ff) and presets `v_int` to where the
model's loop settles. Block figures at all three corners, the registers and the logic bench's
cases are in the datasheet, `doc/datasheet.rst`.

![Eye at the slicer inputs, slow corner](doc/eye_ss.png)

![Channel insertion loss and far-end crosstalk](doc/channel_loss.png)

![Bathtub at the typical corner, model](doc/bathtub_tt.png)

![CTLE training at the typical corner](doc/training_tt.png)

## Using it

Two commands do everything on a fresh machine with the kit and tools of this project's machine
image (ngspice, xschem, Magic, Icarus Verilog, gcc, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`):

```
make lane     # netlists, ring layout, channel, then the model, training and transistor lane at the typical corner
make check    # the same build, the tests, then signoff run on signoff/ring.toml and signoff/lane.toml
```

Both install the Python packages of `requirements.txt` first (numpy, scipy, matplotlib, pytest
and cocotb). `make typical-params` remakes the logic bench's typical parameter set from the model
bench at the typical corner.
`.ci/run` checks the tools and calls `make check`.

The project needs the `signoff` command of this machine image. It judges every row of the
specification at the corners tt_27C_1v80, ss_110C_1v71 and ff_n40C_1v89. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list
`signoff/pending`, which CI prints. The whole run took 16 minutes on 8 cores, most of it the
three lane benches side by side (13-15 minutes each, block simulations, model and training
included).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a file |
| `spice/` | levels above the cells: `cdr.sp`, `deser.sp`, `lane.sp` |
| `layout/` | the ring's Magic script; `make layout` builds its GDS under `build/` and the PNG in `doc/` |
| `channel/` | per-metre table, generator and generated ladder of the three coupled pairs |
| `benches/` | ngspice decks and command benches, one for each block and the lane |
| `rtl/` | SystemVerilog logic: data path, PRBS7 checker, acquisition, centring, sequencer, registers; `rtl/cocotb/` closes it around the model |
| `rxlane/` | Python measurements and helpers used by the benches; `rxlane/model/` is the bit-by-bit model |
| `training/` | C training code, reaching the lane only through `lane_read()` and `lane_write()` |
| `signoff/` | configurations (`lane.toml`, and `ring.toml` for the drawn ring), locked limits, the project's own rows and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
| `tests/` | pytest tests; inputs we write are in `tests/cases/` |
