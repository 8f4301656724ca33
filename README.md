# Receive lane, 1.25 Gb/s NRZ on SKY130

This is the receive slice of a 1.25 Gb/s NRZ serial link for short twinax cables in tight
bundles, from the pads to 40-bit parallel words, on SKY130 at 1.8 V. A source-degenerated CTLE
equalises the channel, four StrongARM slicers sample data and edges on the four phases of a
625 MHz quadrature ring, and an Alexander detector steers the ring directly. The ring runs on its
own supply node `vring`, fed by a cascoded source that mirrors the control current `ictl`, and
each early or late decision steers a slice of that feed into or out of `vring` within a clock.
A charge pump integrates the same decisions onto a MIM capacitor whose voltage a V-to-I turns
into part of `ictl`, beside a coarse DAC. A 2:4:8 tree deserialises the two half-rate streams
into 8-bit words, and SystemVerilog builds the 40-bit words, finds the ring's band and DAC
codes, keeps the integrator centred and sequences bring-up. C training code picks the CTLE
code, on a bit-by-bit Python model and on the RTL around that model, and the transistor lane
runs on the codes it found. The leaf cells are xschem schematics on the kit's devices, and the
levels above them are hand-written SPICE. The ring oscillator, with its feed, proportional
slices and band capacitors, is drawn in Magic by a Tcl script, and every bench that contains
it simulates its extracted netlist, with parallel fingers and capacitor units merged and every
net's capacitance kept.

```
 rxp/rxn - pads - term - CTLE -+- slicer D0 (ckb0) ---+- deser 2:4:8 - dout[7:0], clk_word -> logic
 (channel, 200 fF/pin)         +- slicer E0 (ckb90)   |
                               +- slicer D1 (ckb180) -+
                               +- slicer E1 (ckb270)  v
                                  Alexander PD -+- early/late, early2/late2 -> slices into vring
                                                +- CP (integral) - v_int - window comparators - win_hi/lo
 ring on vring (band[3:0]) <- cascoded feed + slices <- ictl <- DAC (dac[5:0]) + V-to-I (v_int)
      +- ck0/90/180/270 (0 to vring) - clock buffers -> slicers, PD, deserializer
```

## Results

The figures below come from the CI run of `.ci/run` on d520f7e (2026-12-22), on a fresh clone
and on the merged extraction of the current-fed ring. `signoff/ring.toml`, the drawn ring alone,
ended in `SIGNOFF PASS`, and `signoff/lane.toml` met 107 of its 114 spec items, the seven missed
rows being on the pending list, and caught 3 of its 4 planted faults. The fourth,
`centring_steps_wrong_way`, is judged by `logic_failures`, which already misses, so it is
pending too. The CI run of a0e51b5, which changed only the pending list, then ended in `SIGNOFF
OPEN` with exit code 0. The channel and flow rows are quoted from the CI run of `95d59c9`, since
the channel and the logic have not changed since. Stretch rows are printed and gate nothing. The
ring is simulated as its extracted layout (capacitance only, parallel devices merged) in every
bench that contains it, and the other blocks as schematics with junction areas and estimated
wire loads. The lane figures are from 299 simulated bits through the channel model with both
aggressors at the pairing the model found worst for the trained code. Errors are counted from
the first word boundary at or after bit 80, and the eye is taken over the same bits once the
data clock has pulled in. Such a short run shows that the lane works, not a low error rate.
Model rates are estimates with 5 ps rms random jitter.

| Row | Limit | tt_27C_1v80 | ss_110C_1v71 | ff_n40C_1v89 | Source |
|---|---|---|---|---|---|
| PRBS7 errors in the 40-bit words after 80 settling bits | 0 | 0 | 0 | 0 | lane, extracted ring |
| Bits compared | at least 127 | 160 | 160 | 160 | lane, extracted ring |
| Transitions of the quieter aggressor | at least 60 | 81 | 81 | 77 | lane, extracted ring |
| Eye height at the slicer inputs | at least 70 mV at ss | 333.1 mV | 327.0 mV | 297.5 mV | lane, extracted ring |
| Eye width at the slicer inputs | at least 0.45 UI at ss | 0.701 UI | 0.642 UI | 0.785 UI | lane, extracted ring |
| Energy, whole lane with clock buffers | at most 40 pJ/bit at tt | 9.52 pJ/bit | 8.64 pJ/bit | 10.72 pJ/bit | lane, extracted ring |
| Model eye against the transistors | at most 20 % | 6.0 % | 11.0 % | 2.9 % | model and lane |
| Lock from reset at +-1000 ppm | at most 150 us | 55.4 us | 59.8 us | 55.4 us | model with the RTL |
| Jitter tolerance at 1 MHz, 1e-12 | at least 0.35 UIpp | 2.50 UIpp | 2.25 UIpp | 2.25 UIpp | model, estimate |
| Eye with aggressors over the quiet eye | stretch: at least 55 % | 55.4 % | 56.2 % | 53.3 % | model |
| Horizontal margin at 1e-12 | stretch: at least 0.2 UI | 0.421 UI | 0.419 UI | 0.320 UI | model, estimate |
| Training codes, model against RTL | 0 mismatches | 0 (code 4) | 0 (code 3) | 0 (code 4) | model and RTL |
| Logic bench around the model | 0 failures | 1 of 60 (missed, pending) |  |  | RTL |
| Logic through the OpenROAD flow: worst setup / hold slack | at least 0 ns | 0.328 ns (slow) / 0.114 ns (fast) | | | routed logic, flow's extraction, CI run of `95d59c9` |
| Derate in the flow, early and late | at least 5 % | 5 % | | | flow, CI run of `95d59c9` |
| Detailed-route violations | 0 | 0 | | | flow, CI run of `95d59c9` |
| Band margin around 625 MHz | at least 2 % | 6.08 % | 5.80 % | 7.18 % | extracted ring, read before it settles (below) |
| DAC half span of that band | at least 4 % | 6.63 % | 7.11 % | 6.94 % | extracted ring |
| Proportional step, both detector pairs late against rest | 1.0-1.5 % | 1.193 % | 1.244 % | 1.246 % | extracted ring, read before it settles (below) |
| Supply pushing, every supply 50 mV up | -10 to +10 %/V | +1.56 %/V | -4.47 %/V | +2.01 %/V | extracted ring |
| Feed margin at the peak of `vring` | at least 50 mV | 171.2 mV | 63.0 mV | 234.3 mV | extracted ring |
| Duty cycle of the buffered clocks, farthest from 50 % | 48-52 % | 51.16 % | 51.54 % | 50.99 % | extracted ring, clock buffers |
| Drift room in the chosen band at -40 and 110 C | at least 1 code | -0.45 codes (missed, pending) | 1.95 codes | -23.4 codes (missed, pending) | extracted ring |
| Preset farthest from its rail in reset | at most 10 % of vdd | 0.0 % | 0.0 % | 0.0 % | extracted ring |
| Loop delay, the running ring's phase response to one decision | at most 1.3 clocks | 1.39 (missed, pending) | 1.55 (missed, pending) | 1.19 | extracted ring, detector, pump |
| Early against late phase step of the running ring | at most 5 % | 0.88 % | 0.74 % | 1.34 % | extracted ring, detector, pump |
| Ring current gain d ln f / d ln I (printed, no row) |  | 0.629 | 0.658 | 0.653 | extracted ring |
| Band margin over the range, 12 points | at least 2 % | 4.49 % at worst (ss, 110 C, 1.89 V) |  |  | extracted ring, read before it settles (below) |
| Proportional step over the range, 12 points | 1.0-1.5 % | 1.074-1.280 % |  |  | extracted ring, read before it settles (below) |
| Supply pushing over the range, 12 points | -10 to +10 %/V | -4.47 to +2.01 %/V |  |  | extracted ring |
| Feed margin over the range, 12 points | at least 50 mV | 63.0 mV at worst (ss, 110 C, 1.71 V) |  |  | extracted ring |
| Duty cycle over the range, 12 points | 48-52 % | 50.97-51.84 % |  |  | extracted ring, clock buffers |
| Drift room over the range, 12 points | at least 1 code | -24.9 codes at worst (ff, 110 C, 1.89 V), 10 of 12 points under 1 code (missed, pending) |  |  | extracted ring |
| Quadrature error, 10 fixed-seed mismatch samples | at most 4 deg | 2.33 deg (worst) | 2.58 deg (worst) |  | extracted ring, clock buffers |
| Bands 0, 8 and 11 start in every mismatch sample | all 10 | all 10 | all 10 |  | extracted ring, clock buffers |
| Ring alone, band 8 at 220 uA | 469-781 MHz | 612.9 MHz | 541.3 MHz | 700.7 MHz | extracted ring |
| Channel loss at 625 MHz | 14-15 dB | 14.37 dB | | | channel model, CI run of `95d59c9` |
| FEXT at 625 MHz, left and right | -30 to -29 dB | -29.49 dB | | | channel model, CI run of `95d59c9` |
| Pulse against the inverse FFT of S21 | at most 5 % | 0.004 % | | | channel model, CI run of `95d59c9` |

The ring and range benches read the band margins 3-12.5 ns after reset's release and the
proportional steps 10-16 ns after it, before the ring settles. At ss, 110 C, 1.71 V the ring then
still runs up to 3.2 % fast (1.06 % at tt), so the fast-side band margin there is smaller by up to
that much; the settled ring has not been read at the other range points. At ss, 110 C, 1.71 V, band
0, DAC 43 the late step read 1.156 % over 10-16 ns against 1.105 % settled (60-72 ns), and K_int
2.45 against 2.14 %/V (scratch runs of the extracted ring, the last two of the lane bench's gains
deck).

Each lane run takes its codes from the C training code run on the RTL around the model at its own
corner, which must agree with the same training on the Python copy of the logic (CTLE, band and DAC
4, 4, 35 at tt, 3, 0, 46 at ss and 4, 10, 30 at ff), and presets `v_int` to where the model's loop
settles. Block figures at all three corners, the registers and the logic bench's cases are in the
datasheet.

The eye below is that of the slow corner's height run in the CI run of d520f7e.

![Eye at the slicer inputs, slow corner, extracted ring](doc/eye_ss.png)

The drawn ring is 286.2 by 80.0 um (22,892 um2). Its four identical stages stand in one row with
equal wires from stage to stage, and a band capacitor bank sits under each clock output. The feed
takes a 179 by 55 um region left of the stages: the cascode band and the mirror with its eight
proportional slices, the dump follower, the bias legs and the two MIM capacitors of the follower,
with the reset load beside them.

![The ring oscillator's layout](doc/ring_layout.png)

![Channel insertion loss and far-end crosstalk](doc/channel_loss.png)

The bathtub and the CTLE training below are from the model and training benches at the typical
corner in the same run.

![Bathtub at the typical corner, model](doc/bathtub_tt.png)

![CTLE training at the typical corner](doc/training_tt.png)

## Using it

Two commands do everything on a fresh machine with the kit and tools of this project's machine
image (ngspice, xschem, Magic, KLayout, Icarus Verilog, gcc, Yosys and OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`):

```
make lane     # netlists, ring layout, channel, then the model, training and transistor lane at the typical corner
make check    # the same build, the tests, then signoff run on signoff/ring.toml and signoff/lane.toml
```

Both install the Python packages of `requirements.txt` first (numpy, scipy, matplotlib, pytest and
cocotb) into the `python3` on the path. `make lane` has not been timed on the current-fed ring. Its
lane bench took 1,377 CPU s at the typical corner in the CI run of d520f7e (its block simulations
run on up to four cores), and it prints nothing until its figures at the end (errors, eye height and
width, energy, the model's agreement and the trained codes, then one line for each row). Its
progress goes to `build/signoff/lane.sim.lane/spec/lane/tt_27C_1v80/lane_summary.log`, the rows'
table to `build/signoff/lane.sim.lane/spec/table.md`, and the eye to `doc/eye_tt.png`. Its rows say
"met on the schematic" and it ends with "Not a sign-off", which is what `signoff sim` prints for a
run of one bench at one corner while most blocks are schematics. Errors are counted from the first
word boundary at or after bit 80, as the rows say, and the log names the compared bits, the bit from
which the data clock stays within 0.1 UI of its lock point and the eye's window.

`make flow` runs the logic through the OpenROAD flow (about 10 CPU minutes on one thread).
`make compare-extraction` runs the ring bench at the three corners on the merged extraction
and on Magic's flat one. It has not been run on the current-fed ring; the datasheet gives the
last run, on the earlier ring.
`make crossed` runs each block's shortest bench at four crossed corners outside CI.
`make supply` runs the lane at the typical corner with 30 mVpp of 10 MHz ripple on `vdd` behind
1 nH and 0.5 ohm, outside CI. Its last runs, on the earlier starved ring, are in the datasheet.
`make typical-params` remakes the logic bench's typical parameter set from the model bench at
the typical corner. The set records a digest of the schematics, SPICE levels, layout script,
channel and model sources it came from (`python3 -m rxlane.sources` prints the tree's), and the
logic bench refuses to run on a set whose digest no longer matches, so any change to those files
needs `make typical-params` before the logic rows can be judged. `.ci/run` checks the tools and
calls `make check`.

The project needs the `signoff` command of this machine image. It judges every row of the
specification at the corners tt_27C_1v80, ss_110C_1v71 and ff_n40C_1v89. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list
`signoff/pending`, which CI prints. In the CI run named above the whole of `.ci/run` took 48
minutes (44 minutes in the run of a0e51b5), against an aim of 30. Most of it is the lane, model,
training and ring benches, whose ring points now wait for the ring to settle after reset. The
datasheet's "Bench time" lists every bench.

## Known limits

CI runs every row at the three locked corners, the ring's rows also at all 12 combinations of
-40/110 C and 1.71/1.89 V at each locked process (`ring_range`), and the other short benches'
rows also at the point of the specified range where each is worst. The loop delay is 1.19-1.55
clocks against 1.3 (CI run of d520f7e, extracted ring): the slices switch within about 40 ps of a
decision, but the detector still retimes both triplets a whole clock after their first sample. At
fixed codes the ring drifts more over temperature than the DAC span covers, so the drift-room rows
miss (-23.4 codes at ff in the same run) until `ictl` rises with temperature, and the logic
bench's temperature ramp runs out of DAC codes at the hot end. The slicer's supply current and its
kickback at the sampling instants miss at ff, 110 C and 1.89 V. After reset the ring takes about
60 ns to settle, and the ring benches still read their sweeps before that. The whole lane at the
range's extremes and the supply ripple run were last run outside CI on the earlier starved ring
(`make crossed-lane`, `make supply`), and have not been repeated on the current-fed ring. Over 30
mismatch samples of another seed at tt the current-fed ring starts in every sample, with 1.05-3.47
degrees of quadrature error (quad bench, outside CI). The open items are printed
by CI from `signoff/pending`, and the datasheet's "Supply and temperature range" and "Known
limits" give the figures.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one block a file |
| `spice/` | levels above the cells: `cdr.sp`, `deser.sp`, `lane.sp` |
| `layout/` | the ring's Magic script and its extraction script; `make layout` builds the GDS and the merged netlist under `build/` and the PNG in `doc/` |
| `channel/` | per-metre table, generator and generated ladder of the three coupled pairs |
| `benches/` | ngspice decks and command benches, one for each block and the lane |
| `flow/` | the OpenROAD flow's configuration, constraints and the script that runs it |
| `corners/` | the crossed-corner configuration run by `make crossed` |
| `rtl/` | SystemVerilog logic: data path, PRBS7 checker, acquisition, centring, sequencer, registers; `rtl/cocotb/` closes it around the model |
| `rxlane/` | Python measurements and helpers used by the benches; `rxlane/model/` is the bit-by-bit model |
| `training/` | C training code, reaching the lane only through `lane_read()` and `lane_write()` |
| `signoff/` | configurations (`lane.toml`, and `ring.toml` for the drawn ring), locked limits, the project's own rows and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
| `tests/` | pytest tests; inputs we write are in `tests/cases/` |
