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
contains it simulates its extracted netlist, with parallel fingers and capacitor units merged
and every net's capacitance kept.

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

The figures below come from the CI run of `.ci/run` on 2026-12-22 on a fresh clone of `95d59c9`,
on the merged extraction of the low-threshold ring with its latch tails on the rails:
`signoff/ring.toml`, the drawn ring alone, ended in SIGNOFF PASS (zero DRC errors, LVS match,
its own frequency row), and `signoff/lane.toml` met 100 of its 104 spec rows, the four missed
rows being on the pending list, and caught the four planted faults. That run ended in SIGNOFF
FAIL only because the pending list still held the proportional step, which this ring now
meets; the list no longer holds it. Two of the misses have
three recorded attempts each (the slicer's kickback at the sampling instants and its current at
ff, 110 C, 1.89 V); the other two are the loop delay on the running extracted ring at three
corners and at ss, -40 C, 1.71 V. Stretch rows are printed and gate nothing; three of them are
missed (see the datasheet). The ring is simulated as its extracted layout (capacitance only,
parallel devices merged) in every bench that contains it, and the other blocks as schematics
with junction areas and estimated wire loads. The lane figures are from 299 simulated bits
through the channel model with both aggressors at the pairing the model found worst for the
trained code. Errors are counted from the first word boundary at or after bit 80 (bit 92), over
160 bits, and the eye is taken over the same bits, all of which follow the data clock's pull-in
(bit 7-68). Such a short run shows that the lane works, not a low error rate. Model rates are
estimates with 5 ps rms random jitter.

| Row | Limit | tt_27C_1v80 | ss_110C_1v71 | ff_n40C_1v89 | Source |
|---|---|---|---|---|---|
| PRBS7 errors in the 40-bit words after 80 settling bits | 0 | 0 | 0 | 0 | lane, extracted ring |
| Bits compared | at least 127 | 160 | 160 | 160 | lane, extracted ring |
| Transitions of the quieter aggressor | at least 60 | 80 | 80 | 77 | lane, extracted ring |
| Eye height at the slicer inputs | at least 70 mV at ss | 327.1 mV | 322.8 mV | 298.5 mV | lane, extracted ring |
| Eye width at the slicer inputs | at least 0.45 UI at ss | 0.704 UI | 0.636 UI | 0.760 UI | lane, extracted ring |
| Energy, whole lane with clock buffers | at most 40 pJ/bit at tt | 8.49 pJ/bit | 7.11 pJ/bit | 10.08 pJ/bit | lane, extracted ring |
| Model eye against the transistors | at most 20 % | 4.2 % | 2.7 % | 3.2 % | model and lane |
| Lock from reset at +-1000 ppm | at most 150 us | 55.4 us | 59.7 us | 55.4 us | model with the RTL |
| Jitter tolerance at 1 MHz, 1e-12 | at least 0.35 UIpp | 2.50 UIpp | 2.00 UIpp | 2.75 UIpp | model, estimate |
| Eye with aggressors over the quiet eye | stretch: at least 55 % | 55.4 % | 56.2 % | 53.3 % | model |
| Horizontal margin at 1e-12 | stretch: at least 0.2 UI | 0.404 UI | 0.441 UI | 0.304 UI | model, estimate |
| Training codes, model against RTL | 0 mismatches | 0 (code 4) | 0 (code 3) | 0 (code 4) | model and RTL |
| Logic bench around the model | 0 failures | 0 of 60 | | | RTL |
| Logic through the OpenROAD flow: worst setup / hold slack | at least 0 ns | 0.328 ns (slow) / 0.114 ns (fast) | | | routed logic, flow's extraction |
| Derate in the flow, early and late | at least 5 % | 5 % | | | flow |
| Detailed-route violations | 0 | 0 | | | flow |
| Band margin around 625 MHz | at least 2 % | 6.50 % | 5.58 % | 7.77 % | extracted ring |
| DAC half span of that band | at least 4 % | 7.07 % | 5.34 % | 7.76 % | extracted ring |
| Proportional step for 4 uA into ictl | 1.0-1.5 % | 1.312 % | 1.013 % | 1.373 % | extracted ring |
| Preset farthest from its rail in reset | at most 10 % of vdd | 0.1 % | 0.1 % | 0.0 % | extracted ring |
| Loop delay, the running ring's phase response to one decision | at most 1.3 clocks | 1.78 (missed, pending) | 2.03 (missed, pending) | 1.55 (missed, pending) | extracted ring, detector, pump |
| Ring current gain d ln f / d ln I, and supply pushing (printed, no rows) | plan: at least 0.8, at most 15 %/V | 0.671, 17.4 %/V | 0.524, 35.7 %/V | 0.717, 12.6 %/V | extracted ring |
| Band margin over the range, 12 points | at least 2 % | 5.33 % at worst (ss, -40 C, 1.71 V) | | | extracted ring |
| Proportional step over the range, 12 points | 1.0-1.5 % | 1.013-1.435 % | | | extracted ring |
| Quadrature error, 10 fixed-seed mismatch samples | at most 4 deg | 3.06 deg (worst) | | | extracted ring, clock buffers |
| Ring alone, band 8 at 220 uA | 469-781 MHz | 602.5 MHz | 525.5 MHz | 684.4 MHz | extracted ring |
| Channel loss at 625 MHz | 14-15 dB | 14.37 dB | | | channel model |
| FEXT at 625 MHz, left and right | -30 to -29 dB | -29.49 dB | | | channel model |
| Pulse against the inverse FFT of S21 | at most 5 % | 0.004 % | | | channel model |

Each lane run takes its codes from the C training code run on the RTL around the model at its
own corner, which must agree with the same training on the Python copy of the logic (CTLE, band
and DAC 4, 5, 35 at tt; 3, 0, 27 at ss; 4, 10, 32 at ff), and presets `v_int` to where the
model's loop settles. Block figures at all three corners, the registers and the logic bench's
cases are in the datasheet, `doc/datasheet.rst`.

![Eye at the slicer inputs, slow corner, extracted ring](doc/eye_ss.png)

The drawn ring is 101.0 um by 81.4 um (8,221 um2): four identical stages in one row, a band
capacitor bank under each clock output, and equal wires from stage to stage and from each output
to its port.

![The ring oscillator's layout](doc/ring_layout.png)

![Channel insertion loss and far-end crosstalk](doc/channel_loss.png)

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

Both install the Python packages of `requirements.txt` first (numpy, scipy, matplotlib, pytest
and cocotb) into the `python3` on the path. `make lane` takes about 16 CPU minutes (its block
simulations run on up to four cores) and prints nothing until its figures at the end (errors,
eye height and width, energy, the model's agreement and the trained codes, then one line for
each row). Its progress goes to
`build/signoff/lane.sim.lane/spec/lane/tt_27C_1v80/lane_summary.log`, the rows' table to
`build/signoff/lane.sim.lane/spec/table.md`, and the eye to `doc/eye_tt.png`. Its rows say "met
on the schematic" and it ends with "Not a sign-off", which is what `signoff sim` prints for a
run of one bench at one corner while most blocks are schematics. Errors are counted from the
first word boundary at or after bit 80, as the rows say, and the log names the compared bits,
the bit from which the data clock stays within 0.1 UI of its lock point and the eye's window.

`make flow` runs the logic through the OpenROAD flow (about 10 CPU minutes on one thread).
`make compare-extraction` runs the ring bench at the three corners on the merged extraction
and on Magic's flat one (about 4 and 8 CPU minutes a corner); its last results are in the datasheet.
`make crossed` runs each block's shortest bench at four crossed corners outside CI (about 80
CPU minutes); its last results are in the datasheet.
`make supply` runs the lane at the typical corner with 30 mVpp of 10 MHz ripple on `vdd` behind
1 nH and 0.5 ohm (about 13 CPU minutes), outside CI; its last result is in the datasheet.
`make typical-params` remakes the logic bench's typical parameter set from the model bench at
the typical corner. The set records a digest of the schematics, SPICE levels, layout script,
channel and model sources it came from (`python3 -m rxlane.sources` prints the tree's), and
the logic bench refuses to run on a set whose digest no longer matches, so any change to
those files needs `make typical-params` before the logic rows can be judged. `.ci/run` checks the tools and calls `make check`.

The project needs the `signoff` command of this machine image. It judges every row of the
specification at the corners tt_27C_1v80, ss_110C_1v71 and ff_n40C_1v89. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list
`signoff/pending`, which CI prints. The ring's run takes under a minute. In the CI run of
`95d59c9` the lane's run took about 19 minutes on 8 cores: 17 for the benches (1,033 s), led by
the slow corner's lane bench (1,073 CPU s with two transistor runs side by side), and 2 for the
four planted faults. The benches took about 8,100 CPU s in all: the three lane benches 2,418,
the ring over the range 1,836 (136-174 a point), the flow and the full ring bench 548 each, the
rest under 500 each. The whole of `.ci/run` took 22.5 minutes, against an aim of 30 (18.7 in
the run of `984b86f`, before the ring's gain points waited for its bias lines, 70 in the run of
`2e5d569` before the ring's merged extraction). The datasheet's "Bench time" lists every bench.

## Known limits

CI runs every row at the three locked corners, the ring's rows also at all 12 combinations of
-40/110 C and 1.71/1.89 V at each locked process (``ring_range``), and the other short benches'
rows also at the point of the specified range where each is worst. The ring holds its band rows,
its proportional step (1.013-1.435 %) and its presets (within 0.5 % of the rails) at all 15
points; the slicer's kickback at the sampling instants and its supply current miss at 110 C and
1.89 V. The ring follows its supply more than its current (gain 0.52-0.73, pushing 9.6-41.9 %/V
over the 15 points), and the loop delay on the running ring is 1.55-2.03 clocks against 1.3; a
stage study (`make ring-study`) and the design failures show that a gain of 0.8 at ss when hot
together with 15 %/V of pushing needs a regulated ring supply. The whole lane runs at the
range's two extremes outside CI (``make crossed-lane``). Over 30 mismatch samples of another seed (outside CI) the quadrature
error passes 4 degrees in one or two samples, on the merged and on the flat extraction alike. The open items are printed by CI from `signoff/pending`, and the datasheet's
"Supply and temperature range" and "Known limits" give the figures.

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
