Receive lane datasheet
======================

The lane receives 1.25 Gb/s NRZ from a short twinax channel and delivers 40-bit words on a
31.25 MHz clock. It runs from 1.8 V +-5 % on SKY130, from -40 to 110 C. Every figure below
names the run that made it and says whether it comes from the schematic (transistors of the
kit with junction areas and estimated wire loads), the model (the bit-by-bit Python model with
parameters from block simulations at the same corner) or an extracted layout. The ring
oscillator with its band capacitors is drawn, and every bench that contains it simulates its
extracted netlist, with parallel devices merged. Ring, quadrature, model and lane figures therefore include the extracted
ring, while the other blocks in them are still schematics.

Unless a table says otherwise, the run is the CI run of ``signoff run signoff/lane.toml`` on
2026-12-22 on a fresh clone of ``95d59c9``, on the merged extraction of the low-threshold ring
with its latch tails on the rails. Its 100 of 106 spec items met, and of the six that failed,
four are missed rows on the pending list (see "Known limits") and two are the pending entries
of the proportional step, which that ring now meets and which the pending list no longer
holds. The four planted faults were caught. ``signoff run signoff/ring.toml`` in the same CI
run ended in SIGNOFF PASS. Stretch rows are printed and gate nothing. Against the CI run of
``984b86f`` the ring's latch tails no longer pass through the header and footer and its
presets are stronger, so every preset reaches its rail and the ring runs about 1 % slower; the
ring's loop gains are read once its bias lines have settled (16 ns instead of 8), and the
model's gains with them.

Operation
---------

The far end drives the victim pair through the channel model (three coupled pairs with skin
and dielectric loss, 200 fF per pin). The pads are terminated by 50 ohm per side in
res_high_po to ``vterm``. The CTLE's tail current is ``vref_ir`` across a replica of its load,
so its load drop is twice ``vref_ir`` (0.455 V) at every corner and its output common mode
follows the supply only. Four StrongARM slicers sample the CTLE output on the rising edges of
``ckb0``, ``ckb90``, ``ckb180`` and ``ckb270``. The two data slicers feed the deserializer and
the phase detector, and the two edge slicers feed the phase detector only.

The recovered clock comes from a four-stage pseudo-differential ring. Its starving current is
summed at the node ``ictl``: the coarse DAC, the V-to-I of the integrator voltage ``v_int``, and
the proportional path of the charge pump, which adds or removes 4 uA for one clock on each
early or late decision. The detector compares two data-edge-data triplets a clock, each retimed
once on its own clock edge, and drives half of the pump currents with each. The integral path
moves ``v_int`` by about 1 mV a decision. The window comparators tell the logic when ``v_int``
leaves 0.7-1.1 V, so that the DAC can take over slow drift.

The logic brings the lane up. A write of START releases ``rst_n`` of the lane (the ring was
held in a complementary state and the dividers in reset), holds ``v_int`` at ``vref_mid`` with
``int_hold``, and finds ``band`` and ``dac`` by counting ``clk_word`` over 128 periods of the
31.25 MHz reference (640 counts at 625 MHz). It then releases ``int_hold``, sets ``cdr_en``
and waits for 1024 error-free PRBS7 bits. In tracking the centring loop steps ``dac`` by one
code when ``win_hi`` or ``win_lo`` is seen in four successive ``win_clk`` periods, so that the
DAC takes over slow drift from the integrator. ``dout`` changes on the falling edge of
``clk_word`` and is captured on the rising edge. Bit 0 of ``dout`` is the oldest bit.

The bias current's tolerance is taken up by acquisition, which counts the real ring. The
extracted ring moves 0.50-0.70 % for each 1 % of bias current (ring bench, ``ibias`` +-5 %), and
the DAC's half span of 5.3-7.8 % covers about +-10 % of bias at the chosen band. At ss the chosen
band is band 0 at DAC 28, so the 35 codes above it (about 6.9 %) cover a bias about 13 % low;
band 0 is the fastest band. After acquisition at most one DAC step (0.20-0.26 %) and the far
end's 0.1 % are left. At ss the proportional path holds about 0.51 % on average (half its
1.013 % step), so about 0.2 % of hold-in is left before the integrator takes the rest at
K_int = 1.82 %/V.



Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``rxp``, ``rxn``
     - in
     - pad pins
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V +-5 %
   * - ``ibias``
     - in
     - 20 uA into the lane
   * - ``vterm``, ``vref_mid``, ``vref_hi``, ``vref_lo``
     - in
     - 1.2, 0.9, 1.1 and 0.7 V
   * - ``vref_ir``
     - in
     - 0.2275 V, half the CTLE load drop
   * - ``ctle[2:0]``, ``band[3:0]``, ``dac[5:0]``
     - in
     - codes; CTLE code 0 has the least peaking, band 0 is the fastest band
   * - ``cdr_en``, ``int_hold``
     - in
     - CDR enable; integrator held at ``vref_mid``
   * - ``rst_n``
     - in
     - holds the ring still and the dividers and deserializer in reset
   * - ``win_clk``
     - in
     - window comparator clock, evaluation while high
   * - ``win_hi``, ``win_lo``
     - out
     - ``v_int`` above ``vref_hi``, below ``vref_lo``; valid before the falling edge of ``win_clk``
   * - ``dout[7:0]``, ``clk_word``
     - out
     - 8-bit word on 156.25 MHz

Lane results
------------

Bench ``lane``, every block as schematic except the ring, which is extracted. At each corner
the bench runs the block simulations and the model, then the C training code on ``rx_logic``
around the model in Icarus (through cocotb's bridge and resume calls) and on the Python copy of
the logic, and takes the codes that the RTL run chose; it fails when the two runs disagree. It
presets ``v_int`` to the voltage at which the model's loop settles on those codes, and then
simulates 299 bits of PRBS7 from the far-end driver through the channel model, the pads and
the whole receiver, with both aggressors at the pairing that the model found worst for eye
height with the chosen code (at ss_110C_1v71 also the pairing worst for width, in a second run
side by side). The 8-bit words go through the data path RTL in Icarus, and the 40-bit words are
compared with the sent bits from the first word boundary at or after bit 80, so that any error
during phase pull-in counts. The run is long enough for four whole words after that boundary.
The eye, the dither and the ring frequency are taken over the compared bits after the data
clock has come within 0.1 UI of its lock point for good, and the bench fails when fewer than
127 bits are left for them. The lock point is the centre of the band of phases that the clock
covers over the run's last PRBS7 period, since the settled clock follows the pattern. A run of
this length shows that the lane works, and says nothing about its error rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_110C_1v71
     - ff_n40C_1v89
   * - Errors / bits compared
     - 0 / at least 127
     - 0 / 160
     - 0 / 160
     - 0 / 160
   * - Compared sent bits
     - from bit 80
     - 92-251
     - 92-251
     - 92-251
   * - Data clock within 0.1 UI of its lock point from bit
     - before the eye's bits
     - 7
     - 62 (height run), 68 (width run)
     - 49
   * - Transitions of the quieter aggressor
     - at least 60
     - 80
     - 80
     - 77
   * - Eye height at the slicer inputs (mV)
     - at least 70 at ss
     - 327.1
     - 322.8
     - 298.5
   * - Eye width at the slicer inputs (UI)
     - at least 0.45 at ss
     - 0.704
     - 0.636 (width run)
     - 0.760
   * - Model eye against the transistors (%)
     - at most 20
     - 4.2
     - 2.7
     - 3.2
   * - Model ring against the ring in the lane (%)
     - at most 0.1
     - 0.022
     - 0.011
     - 0.032
   * - Energy (pJ/bit, every supply and reference)
     - at most 40 at tt
     - 8.49
     - 7.11
     - 10.08
   * - Recovered clock dither over the eye's bits (UIpp)
     - (plan: 0.1)
     - 0.073
     - 0.113
     - 0.119
   * - ``v_int`` drift over the eye's bits (mV)
     -
     - 0.4
     - 7.3
     - 18.0
   * - Sampling instant from the eye's centre (UI)
     -
     - -0.009
     - -0.056
     - +0.009
   * - Codes: CTLE, band, DAC (trained on the RTL around the model)
     -
     - 4, 5, 35
     - 3, 0, 27
     - 4, 10, 32
   * - ``v_int`` preset (V)
     -
     - 0.948
     - 0.950
     - 0.897
   * - Aggressor lags and launch offset, height run
     -
     - 57, 57 at 0.75 UI
     - 57, 57 at 0.75 UI
     - 34, 34 at 0.75 UI

These figures are from the CI run of ``95d59c9`` (transistors, merged extracted ring). The second slow-corner run (lags 112 and 112 at 0 UI, the
worst for width) gave 507.1 mV and 0.636 UI, so the width row is set by it; the height run gave
322.8 mV and 0.707 UI. The model's eye in the agreement row is the exact eye of the same
pairing where the model's loop samples it, spread by the model's dither. The ring row compares
the model's ring at the lane's codes and mean ``v_int`` with the lane's mean ring frequency over
the eye's bits; the proportional path's mean share, which follows from the slope of ``v_int``,
is included. The dither is taken over the eye's bits. The settled clock follows the PRBS7
pattern by about 0.07-0.12 UIpp (the loop tracks the pattern's edge positions), so the dither is
above the plan's 0.1 UIpp at ss and ff. The sampling instants lie within 0.06 UI of the eye's
centre, so the edge sampling is not skewed. The next CI run on the same benches (``9b83f79``) gave the same
figures at tt and ss, but at ff an eye width of 0.789 UI, a dither of 0.095 UIpp, the clock in
from bit 47 and a ring agreement of 0.048 %, and its model's dither at ff moved from 0.1600 to
0.1603 UIpp: the ff simulations are not bit-identical from run to run (on the pending list).

.. image:: eye_ss.png

Model results
-------------

Bench ``model``, model, with parameters from the corner's block simulations (slicer, detector,
pump, ring table of the extracted ring with its exact points around the acquired codes, and the
channel with the termination and CTLE from ``.ac``). Its lock time comes from the RTL around
the model in cocotb. Rates are estimates: they assume 5 ps rms random jitter with the
dual-Dirac model, transition density 0.5, the worst eye of both aggressors for the best code,
and the model's own dither; the model has no other noise.

Every parameter is simulated at the corner except one. The integrator capacitance comes from an
``.ac`` run of the ``integ`` cell at the corner's cap (3.59 pF at ff_n40C_1v89 and 4.58 pF at
ss_110C_1v71 against 4 pF drawn). The slicer offset spread is fixed at 5 mV, the bound of the
slicer's offset row: a corner run has no mismatch, and the row's fixed-seed samples run at the
typical corner only, so the model takes the bound that every slicer passing sign-off meets. The
ring table is simulated at the bands that the band search reads, band 0 and the acquired band,
with the exact points around the acquired codes; the other bands are interpolated and are
never used at that corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_110C_1v71
     - ff_n40C_1v89
   * - Lock from reset, +-1000 ppm, worst sign (us)
     - at most 150
     - 55.38
     - 59.73
     - 55.38
   * - Jitter tolerance at 1 MHz, estimate at 1e-12 (UIpp)
     - at least 0.35
     - 2.50
     - 2.00
     - 2.75
   * - Eye with aggressors over the quiet eye (%)
     - stretch: at least 55
     - 55.4
     - 56.2
     - 53.3
   * - Horizontal margin at 1e-12 (UI)
     - stretch: at least 0.2
     - 0.404
     - 0.441
     - 0.304
   * - Dither after lock (UIpp)
     - stretch: at most 0.2
     - 0.140
     - 0.107
     - 0.160
   * - Pull-in from half a UI (UI)
     - stretch: at most 60
     - 117
     - 153
     - 130
   * - Loop delay taken from bench ``latency`` (clocks)
     -
     - 1.78
     - 2.03
     - 1.55
   * - ``v_int`` settled, far end +1000 / -1000 ppm (V)
     - 0.7-1.1
     - 0.898 / 0.823
     - 0.901 / 0.790
     - 0.926 / 0.868
   * - Best CTLE code by worst eye (bench ``ctle_pick``)
     - 2-5, 3-4 at tt
     - 3
     - 2
     - 5

.. image:: bathtub_tt.png

Training results
----------------

Bench ``training``: the C training code resets the lane, waits for lock, counts errors over
2^15 bits at each CTLE code with the aggressors at that code's worst pairing, and sets the
middle of the longest passing range. It runs once against the model (a behavioural copy of
the registers and sequencer) and once through cocotb against the RTL around the model, both
at +1000 ppm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_110C_1v71
     - ff_n40C_1v89
   * - Code chosen on the model / on the RTL
     - 4 / 4
     - 3 / 3
     - 4 / 4
   * - Band and acquired DAC, model / RTL
     - 5, 35 / 5, 35
     - 0, 27 / 0, 27
     - 10, 32 / 10, 32
   * - Code mismatches (limit 0)
     - 0
     - 0
     - 0
   * - ``v_int`` at the chosen code, model / RTL (V)
     - 0.986 / 0.986
     - 1.005 / 1.005
     - 0.926 / 0.926

At tt and ff code 0 does not relock and every other code counts no error, so the passing range
is 1-7 and its middle is code 4. At ss every code passes and the middle of 0-7 is code 3. In
an earlier CI run, the two trainings acquired DAC 29 and 28 at tt: the model's ring
gives 639.14 and 640.74 expected counts on DAC 28 and 29, and the model opened its gates at
another phase of the ring than the RTL. The model's acquisition now follows the RTL's timing
exactly.

.. image:: training_tt.png

Logic results
-------------

Bench ``logic``, RTL of ``rx_logic`` in Icarus with cocotb around the model and its typical
parameter set (``rtl/cocotb/typical_params.json``, made by ``make typical-params``). 60 cases:
lock at +1000 and -1000 ppm (55.4 us), the target moved across one DAC step in 16 positions at
both signs, the target moved across a band boundary in 8 positions at both signs (the band
search keeps the nearer of the two bands around 625 MHz), a ring that cannot reach 625 MHz
(error state, result 2), drift past each window threshold (the DAC steps the right way and
``v_int`` returns), the model's ring temperature ramped 27 to -40 to 110 to 27 C after lock (the
centring loop follows with the DAC alone, no relock), a drift that drives the DAC to code 63 and
to code 0 in tracking (status bit ``DAC_LIMIT`` set and a relock with a new band search), a CTLE
code whose eye is closed in the middle of a sweep (that code alone times out, the acquired DAC
code stays), reset during the sweep, and the target at the edge of what acquisition accepts at
both signs. In the last, the ring is scaled so that the kept code counts 1.99 from 640 at an end
of its range and the far end adds 1000 ppm the same way, a residual of 0.411 %: ``v_int``
settles at 1.053 and 0.744 V, inside the 0.7-1.1 V window, with no centring step over 1024
window-clock periods. The meter reads to one cycle, so a ring up to about 2.6 counts away can
still be accepted (0.51 % with the far end, a copy of the case run outside CI, ``v_int`` at
0.713 V); that residual needs about 0.57 % of window. The Icarus reset test finds no unknown
output after reset. Results of the CI run are in "Margins".

Registers
~~~~~~~~~

The register bus runs on ``ref_clk``. A write takes effect on the rising edge with
``reg_write`` high, and ``reg_rdata`` follows ``reg_addr`` combinationally. Unknown addresses
read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
   * - 0
     - CONTROL
     - rw
     - bit 0 START, bit 1 RELOCK, bit 2 CLEAR (each reads 0), bit 3 CENTRE_EN (reset 1)
   * - 1
     - STATUS
     - ro
     - [3:0] state, [7:4] result, bit 8 LOCKED (the checker's live lock), bit 9 ERROR,
       bit 10 BUSY, bits 11 and 12 ``win_hi`` and ``win_lo`` seen, bit 13 RELOCK_FAILED,
       bit 14 DAC_LIMIT (the centring loop asked for a step past DAC code 0 or 63 in
       tracking and a new band search began; cleared by START)
   * - 2
     - CTLE
     - rw
     - [2:0], reset 4
   * - 3, 4
     - BAND, DAC
     - ro
     - codes in use
   * - 5
     - ACQ_DAC
     - ro
     - DAC code kept by acquisition, restored by RELOCK
   * - 6
     - FREQ_COUNT
     - ro
     - last ``clk_word`` count over 128 ``ref_clk`` periods
   * - 7, 8
     - ERRORS, BITS
     - ro
     - PRBS7 errors and compared bits since CLEAR or START, saturating at 65535
   * - 9
     - STEPS
     - ro
     - [7:0] centring steps up, [15:8] steps down

States are IDLE, START, ACQ_BAND, ACQ_DAC, ACQ_FINAL, LOCK_WAIT, TRACK, RELOCK, HOLD and
ERROR (0-9). The band search at DAC 32 keeps the nearer to 640 of the two bands whose
counts lie either side of 640, and counts band 0 when every band it read was slow. At the
DAC limit in tracking the sequencer passes through START with the lane running (``int_hold``
set, ``cdr_en`` low, band 8 and DAC 32) and acquires and locks as after reset. Results are
1 locked, 2 acquisition failed (kept count more than 2 from 640), 3 lock time-out, 4 no
clock, 5 relock time-out (HOLD, not an error). The lock and relock time-outs are 40 us each.
The PRBS7 checker synchronises itself, so one flipped bit counts as three errors, and an
all-zero word counts as 40.

Logic through the flow
----------------------

The whole logic (``rx_logic`` and every module below it) goes through the kit's stock
OpenROAD flow scripts on sky130hd, started by ``flow/run_flow.sh`` (``make flow``, products
under ``build/flow``) with our ``flow/config.mk`` and ``flow/constraint.sdc``. Yosys reads the
SystemVerilog through its slang front end. The flow repairs and reports at two Liberty corners
of the kit's cells, ss_100C_1v60 and ff_n40C_1v95, which lie outside the lane's slow and fast
corners in supply, with a 5 % derate on every delay, early and late, and hold repaired 50 ps
past zero. The flow's own LVS target is not run. Bench ``flow`` runs the script and reads the
worst slack at each corner after routing and the flow's own extraction (OpenRCX).

.. list-table::
   :header-rows: 1

   * - Clock or port
     - Constraint
   * - ``clk_word``
     - 156.25 MHz
   * - ``ref_clk``
     - 31.25 MHz, asynchronous to ``clk_word``
   * - ``word_clk``
     - generated at its port, ``clk_word`` / 5, high for two cycles
   * - ``win_clk``
     - generated at its port, ``ref_clk`` / 4
   * - ``dout[7:0]``
     - input delay 1.6 ns (min) to 4.8 ns (max) after the rising edge of ``clk_word``
   * - ``word[39:0]``, ``word_valid``
     - output delay +3 / -1 ns against ``word_clk``, with the two cycles of setup and three of
       hold that the word register gives
   * - ``win_hi``, ``win_lo``
     - input delay 0.5-20 ns after ``win_clk`` rises, read two ``ref_clk`` cycles later
   * - register bus
     - 30 % of the ``ref_clk`` period on each side
   * - codes and controls to the lane
     - half a ``ref_clk`` period

The input delays of ``dout`` are the bounds that rows ``dout_setup`` and ``dout_hold`` guarantee:
``dout`` is settled at least 1.6 ns before the rising edge of ``clk_word`` and held at least
1.6 ns after it, so the slack rows hold for any deserializer that meets those rows. The
deserializer bench itself gives about 2.8-3.0 ns and 3.4-3.5 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Slow (ss_100C_1v60)
     - Fast (ff_n40C_1v95)
   * - Worst setup slack (ns)
     - at least 0
     - 0.328
     - 1.585
   * - Worst hold slack (ns)
     - at least 0
     - 0.142
     - 0.114
   * - Derate, early and late (%)
     - at least 5
     - 5
     - 5
   * - Detailed-route violations
     - 0
     - 0
     -

The routed logic has 3,552 standard cells without fill and tap cells (35,390 um2 of cell
area) on a die of 92,647 um2, at 35 % core utilisation, with two free sites beside every cell
in placement: with the cells abutting, pin access and the first detailed-route passes took
twice as long. Nearly half the cell area (45 %) is
registers. The PRBS checker adds its error total a byte at a time, because a word arrives only
every fifth ``clk_word`` cycle and a 40-bit sum in one cycle does not close at the slow corner.
The figures are from the flow bench of the CI run of ``95d59c9`` (0.455 ns of setup and 0.140 ns
of hold slack at the slow corner before the cells were spaced, run of ``8ccfe94``). The bench
prints each step's time from the flow's logs: detailed route took 169 s of 315 s on four threads.

Block results
-------------

Every figure from the schematic, except the ring and loop-delay rows, which are from the
extracted ring, and from the CI run of ``95d59c9``; the ring-alone row is from ``signoff run
signoff/ring.toml`` in the same CI run. The loop delay misses its row at every corner (and at
ss, -40 C, 1.71 V with 1.77 clocks). It contains the pump's own delay and the ``ictl`` and
``pbias`` poles; the design failures ("Loop delay on the running ring") give what was tried.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_110C_1v71
     - ff_n40C_1v89
   * - Termination, each side (ohm)
     - 41.5-59.0
     - 49.83
     - 57.75
     - 42.50
   * - CTLE output common mode, codes 0 and 7 (V)
     - 1.25-1.45
     - 1.350
     - 1.259
     - 1.441
   * - CTLE peaking, code 0 / code 7 (dB)
     - 1-5 / 13-17
     - 2.34 / 15.09
     - 3.46 / 14.86
     - 1.43 / 14.66
   * - Bias copies (uA)
     - 9.5-10.5
     - 9.82-9.88
     - 9.79-9.86
     - 9.84-9.89
   * - Slicer sensitivity (mV)
     - at most 5
     - 0.5
     - 0.5
     - 0.5
   * - Slicer clock to q at 5 mV (ps)
     - at most 800
     - 252
     - 322
     - 193
   * - Slicer differential kickback (mV)
     - at most 10
     - 4.9
     - 4.5
     - 5.7
   * - Slicer offset sigma, 10 fixed-seed samples (mV)
     - at most 5
     - 4.6
     -
     -
   * - Slack from a 5 mV slicer decision to the close of the detector's retiming (ps)
     - at least 100
     - 325.8
     - 166.6
     - 437.5
   * - Kickback at the other slicers' sampling instants, edge slicer at 1 mV (mV)
     - at most 3
     - 1.52
     - 2.16
     - 1.18
   * - Window comparator trip error, hi / lo (mV)
     - at most 20
     - 0.04 / 0.11
     - 0.22 / 0.34
     - 0.42 / 0.66
   * - Window comparator decision, hi / lo (share of the evaluation phase)
     - at most 1
     - 0.10 / 0.33
     - 0.15 / 0.38
     - 0.07 / 0.20
   * - Loop delay: the running ring's phase response to one decision (clocks, bench ``latency``)
     - at most 1.3
     - **1.78**
     - **2.03**
     - **1.55**
   * - Detector and pump to a current step into a stand-in diode (clocks, ``pump_step_clocks``)
     -
     - 1.17
     - 1.21
     - 1.14
   * - Integral pump up / down at 0.9 V (uA)
     - 4-6
     - 4.96 / 5.05
     - 4.97 / 5.02
     - 4.95 / 5.06
   * - Proportional current up / down (uA)
     - 3.4-4.6
     - 4.10 / 3.97
     - 4.08 / 3.98
     - 4.13 / 3.96
   * - Ring frequency step for 4 uA into ictl (%, extracted ring)
     - 1.0-1.5
     - 1.312
     - 1.013
     - 1.373
   * - K_int through the V-to-I (%/V, extracted ring)
     - 1.5-4
     - 2.76
     - 1.82
     - 3.47
   * - DAC step (%, extracted ring)
     - at most 0.28
     - 0.244
     - 0.196
     - 0.258
   * - Band step (%, extracted ring)
     - at most 6
     - 3.04
     - 3.31
     - 2.68
   * - Band margin / DAC half span of the best band (%, extracted ring)
     - at least 2 / 4
     - 6.50 / 7.07
     - 5.58 / 5.34
     - 7.77 / 7.76
   * - Best band and DAC code (extracted ring)
     -
     - 4, 26
     - 0, 28
     - 10, 32
   * - Ring start from a supply ramp and from the latched state (extracted ring)
     - both start
     - yes
     - yes
     - yes
   * - Preset farthest from its rail 1 ns before release (% of vdd, extracted ring)
     - at most 10
     - 0.1
     - 0.1
     - 0.0
   * - Ring alone, band 8 at 220 uA into four clock-buffer inputs (MHz, extracted)
     - 469-781
     - 602.5
     - 525.5
     - 684.4
   * - Deserializer errors over two divider start phases
     - 0
     - 0
     - 0
     - 0
   * - Deserializer setup / hold margin (ps)
     - at least 150
     - 668 / 615
     - 611 / 548
     - 670 / 704
   * - Clock buffer edge / skew (ps)
     - at most 80 / 10
     - 49.0 / 2.0
     - 59.4 / 2.6
     - 40.1 / 1.6

Supply current at tt from the block benches of the same run: CTLE 1.30 mA, four slicers
0.38 mA, extracted ring with DAC and V-to-I 2.80 mA, four clock buffers 0.83 mA, deserializer
and dividers 0.39 mA. The lane bench's 8.49 pJ/bit at tt is 10.6 mW from every supply.

Ring layout
-----------

The ring is drawn by one Magic script (``layout/ring.tcl``, built by ``make layout``) that
places the kit's device generators and draws every wire. It is 101.0 um by 81.4 um (8,221 um2),
with zero DRC errors in Magic's full rules and in the KLayout deck and an LVS match against the
ring's schematic with its stage (``signoff run signoff/ring.toml`` on the redesigned ring). The
extraction is capacitance only.

Every bench simulates the ring's merged extraction (``build/layout/ring.spice``, made by
``make layout``): Magic's flat extraction (``layout/extract.tcl``, with the settings of
signoff's own) writes every finger and MIM unit as its own device, 338 in all with 628 wiring
capacitors, and ``rxlane.netcap`` merges parallel fingers and units into 111 devices, keeping
each net's junction area and perimeter. Signoff matches the merged netlist in LVS through the
ring cell's ``extracted`` key, and ``tests/test_extraction.py`` holds every net's wiring,
gate, junction and MIM totals within 1 % of the flat netlist (they agree to rounding). The
ring bench on both netlists, the two runs of ``make compare-extraction`` on the sources of
``c86e6d0`` (extracted ring; bias, DAC, V-to-I and buffers schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency at the chosen codes, flat / merged
     - DAC step, flat / merged
     - Proportional step, flat / merged
     - Largest frequency change over the six gains points
   * - tt_27C_1v80
     - 624.9911 / 624.9903 MHz
     - 0.2473 / 0.2473 %
     - 1.304 / 1.304 %
     - -0.00014 %
   * - ss_110C_1v71
     - 621.1849 / 621.1841 MHz
     - 0.1999 / 0.1999 %
     - 0.988 / 0.988 %
     - -0.00014 %
   * - ff_n40C_1v89
     - 625.1298 / 625.1291 MHz
     - 0.2576 / 0.2576 %
     - 1.369 / 1.369 %
     - -0.00011 %

Every other printed figure of the bench (band, DAC code, band margin, DAC span, band step,
K_int, start-up, drift) agrees too, within one unit of the last printed digit (DAC half span
7.222 against 7.223 % at tt). The ring bench took about 500 CPU s a corner on the flat netlist
and about 250 on the merged one, with KLU in both and other simulations running beside them.

The stage is drawn once (22.2 um by 36.0 um, with the low-threshold p devices at L = 0.35 um)
and placed four times in one row. Its latch tails reach the rails on one metal 3 line along the
stage's centre, past the header and footer, so a stage held in reset keeps its latch while
its presets (2 um p, 1 um n) pull its outputs to the rails. The stages are placed in the same orientation, in the order x0, x1, x3, x2, so that
the ring folds back on itself. Every stage-to-stage wire climbs on metal 3, runs on its own
metal 4 track over the stages and drops to the next input; all eight are drawn 51.0 um long,
the shorter ones with metal 3 detours. The band capacitors are one bank cell placed four times
in the same orientation, one under each clock output, and each clock output reaches its bank
and its port through 8.7 um of the same shape. The bias diodes and the reset buffers sit
between the two pairs of banks.

The extracted clock nodes carry 58-60 fF of wiring and the inner nodes 39-42 fF (the first
schematic estimate for this stage was 55 and 36 fF); this wiring, not a fixed capacitor, is the
ring's fixed load, and the band bank adds to it.

Bench ``quad`` measures the quadrature at the slicer clock pins, behind the extracted ring and
its four clock buffers with the slicers, the detector and the first divider as loads, at the
middle band 8 and at bands 0 and 11 (the ends that the ring chooses over the range). Over the
ten fixed-seed mismatch samples at tt the deviation from 90 degrees is 1.24-3.06 degrees in
the CI run of ``95d59c9`` (1.25-3.22 in the runs of ``b964791`` and ``984b86f`` before the latch
tails moved to the rails) on the merged extraction (limit 4), and was 1.13-2.90 degrees on the
flat one in the run of ``8ccfe94``; the merged devices draw their own mismatch, so the samples
differ. Over 30 samples of another seed (``signoff sim ... quad --samples 30 --seed 2``, outside
CI) the two netlists spread alike: a mean of 2.36 and 2.33 degrees, a standard deviation of 0.79
and 1.05 degrees, and 1 and 2 samples above 4 degrees (4.53 and 4.58), merged and flat. On the
standard-threshold ring it was 1.2-3.1 degrees over the ten samples. The
planted layout fault, ck0 drawn with a 400 um spur, raises it past the limit.

The picture is drawn from the built GDS by ``doc/plot_layout.py`` (``make layout``).

.. image:: ring_layout.png

Supply and temperature range
----------------------------

The specification's range is every process at 1.71-1.89 V and -40 to 110 C. CI runs every
row at the three locked corners, and the rows below also at other points of the range: the
ring's at all 12 combinations of -40/110 C and 1.71/1.89 V at each locked process, the other
short benches at the point where each of their figures is worst.

Ring over the range
~~~~~~~~~~~~~~~~~~~

Bench ``ring_range`` (extracted ring; bias, DAC, V-to-I and clock buffers schematic), run with
``signoff sim signoff/lane.toml ring_range`` at the 12 points on the final ring before the CI
run. Band margin, DAC half span and the proportional step are at the band and DAC code chosen
at that point; drift room is the DAC codes left once the DAC has brought that band back to
625 MHz at the other end of the temperature range (acquired at -40 C, the ring is taken to
110 C and the other way round). Every band starts from a supply ramp and from the latched
state at every point (at least 22 full-swing cycles within 24 periods, 20 needed).

.. list-table::
   :header-rows: 1

   * - Point
     - Band / DAC
     - Band margin %
     - DAC half span %
     - Band step %
     - DAC step %
     - Prop. step %
     - K_int %/V
     - Drift %
     - Drift room (codes)
   * - tt -40 C 1.71 V
     - 3 / 30
     - 7.78
     - 7.54
     - 3.19
     - 0.256
     - 1.418
     - 2.96
     - +1.99
     - 20.6
   * - tt -40 C 1.89 V
     - 4 / 26
     - 7.09
     - 7.87
     - 3.23
     - 0.264
     - 1.435
     - 3.19
     - +2.43
     - 16.2
   * - tt 110 C 1.71 V
     - 4 / 34
     - 5.46
     - 5.81
     - 2.76
     - 0.209
     - 1.055
     - 2.09
     - -2.27
     - 19.9
   * - tt 110 C 1.89 V
     - 5 / 25
     - 5.89
     - 6.54
     - 2.83
     - 0.229
     - 1.194
     - 2.48
     - -2.77
     - 25.3
   * - ss -40 C 1.71 V
     - 0 / 40
     - 5.33
     - 7.41
     - 3.78
     - 0.254
     - 1.342
     - 2.52
     - +2.12
     - 22.7
   * - ss -40 C 1.89 V
     - 1 / 29
     - 7.89
     - 7.84
     - 3.84
     - 0.266
     - 1.422
     - 2.85
     - +2.83
     - 17.0
   * - ss 110 C 1.71 V
     - 0 / 28
     - 5.58
     - 5.34
     - 3.31
     - 0.196
     - 1.013
     - 1.82
     - -2.96
     - 22.7
   * - ss 110 C 1.89 V
     - 2 / 30
     - 6.59
     - 6.23
     - 3.41
     - 0.222
     - 1.121
     - 2.11
     - -3.27
     - 19.7
   * - ff -40 C 1.71 V
     - 8 / 31
     - 7.88
     - 7.57
     - 2.66
     - 0.255
     - 1.406
     - 3.33
     - +0.31
     - 29.2
   * - ff -40 C 1.89 V
     - 10 / 32
     - 7.77
     - 7.75
     - 2.67
     - 0.258
     - 1.373
     - 3.47
     - +0.25
     - 30.9
   * - ff 110 C 1.71 V
     - 8 / 29
     - 6.33
     - 6.09
     - 2.31
     - 0.215
     - 1.123
     - 2.53
     - -0.46
     - 29.2
   * - ff 110 C 1.89 V
     - 10 / 31
     - 6.94
     - 6.67
     - 2.35
     - 0.230
     - 1.171
     - 2.77
     - -0.25
     - 30.9

Drift is the frequency change at the acquired codes to the other end of the temperature range.
At tt 27 C 1.8 V the model's acquisition on this ring chose band 5 at DAC 35 (``make
typical-params``, model bench at tt); the locked corners' ``ring`` figures are in "Margins".
The old standard-threshold ring moved 582 / 626 / 669 MHz at -40 / 27 / 110 C at fixed typical
codes and reached only 571 MHz at ss -40 C 1.71 V. The table is from the CI run of ``95d59c9``.
The proportional step holds 1.013-1.435 % at the 12 points; at ss, 110 C, 1.71 V (the locked
slow corner's own point) the ring now picks band 0 at DAC 28, where the 4 uA is a larger share
of ``ictl`` than at band 1 and DAC 35 on the ring before its latch tails moved to the rails
(0.995 % there once settled). The bench takes 136-174 CPU s a point (``bench_cpu_s``; 680-1,010
on a loaded machine before the merged extraction), most of it the 32 start-up runs.

Current control over the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same runs print how far the frequency follows the starving current and the supply, at the
chosen codes: the current gain d ln f / d ln I for the proportional step's 4 uA over the DAC and
V-to-I current into ``ictl``, the pushing for every supply 50 mV up with codes, ``v_int`` and
the bias current held, split into the move of the ``ictl`` current itself (the DAC and V-to-I
output conductance) and the ring's own pushing at fixed current (the pushing less the gain
times that move), and for the p and n tails the share of the period that the least saturated
tail finger is saturated. The last column is the preset farthest from its rail, 1 ns before
``rst_n`` is released, over every band's start-up from the supply ramp and the latched state
(CI run of ``95d59c9``, extracted ring). The locked ss and ff corners coincide with two of the
range points.

.. list-table::
   :header-rows: 1

   * - Point
     - Band / DAC
     - Current gain
     - Pushing (%/V)
     - Of which ``ictl`` / ring at fixed current (%/V)
     - Tails saturated, p / n (% of the period)
     - Preset from its rail (% of vdd)
   * - tt -40 C 1.71 V
     - 3 / 30
     - 0.703
     - +30.1
     - +25.0 / +12.6
     - 0.0 / 0.0
     - 0.0 (band 15)
   * - tt -40 C 1.89 V
     - 4 / 26
     - 0.728
     - +13.5
     - +17.4 / +0.8
     - 0.0 / 4.6
     - 0.0 (band 12)
   * - tt 27 C 1.8 V
     - 4 / 26
     - 0.671
     - +17.4
     - +16.9 / +6.1
     - 0.0 / 0.0
     - 0.1 (band 0)
   * - tt 110 C 1.71 V
     - 4 / 34
     - 0.560
     - +28.1
     - +16.9 / +18.6
     - 0.0 / 0.0
     - 0.1 (band 0)
   * - tt 110 C 1.89 V
     - 5 / 25
     - 0.631
     - +12.8
     - +12.6 / +4.8
     - 0.0 / 0.0
     - 0.2 (band 0)
   * - ss -40 C 1.71 V
     - 0 / 40
     - 0.683
     - +41.9
     - +25.6 / +24.4
     - 0.0 / 0.0
     - 0.1 (band 10)
   * - ss -40 C 1.89 V
     - 1 / 29
     - 0.725
     - +20.5
     - +18.2 / +7.4
     - 0.0 / 0.0
     - 0.1 (band 14)
   * - ss 110 C 1.71 V
     - 0 / 28
     - 0.524
     - +35.7
     - +17.6 / +26.5
     - 0.0 / 0.0
     - 0.1 (band 1)
   * - ss 110 C 1.89 V
     - 2 / 30
     - 0.599
     - +18.5
     - +12.4 / +11.1
     - 0.0 / 0.0
     - 0.2 (band 1)
   * - ff -40 C 1.71 V
     - 8 / 31
     - 0.705
     - +24.8
     - +23.9 / +7.9
     - 0.0 / 0.0
     - 0.0 (band 0)
   * - ff -40 C 1.89 V
     - 10 / 32
     - 0.717
     - +12.6
     - +17.3 / +0.1
     - 0.0 / 6.2
     - 0.0 (band 9)
   * - ff 110 C 1.71 V
     - 8 / 29
     - 0.591
     - +21.0
     - +16.9 / +11.1
     - 0.0 / 0.0
     - 0.5 (band 4)
   * - ff 110 C 1.89 V
     - 10 / 31
     - 0.637
     - +9.6
     - +12.9 / +1.4
     - 0.0 / 0.0
     - 0.5 (band 2)

The current gain is 0.52-0.73 and the pushing 9.6-41.9 %/V, highest at ss and at -40 C with
1.71 V. The ``ictl`` current alone moves 12.4-25.6 %/V with the supply, and the ring at fixed
current pushes +0.1 to +26.5 %/V, most where its tails give way to the supply. No tail finger is
saturated for more than 6.2 % of the period, because a stage's two halves share one p tail and
one n tail. Every preset is within 0.5 % of its rail (rows ``ring_preset`` and
``ring_range_preset``, at most 10 %). The plan asks for a gain of at least 0.8 and at most
15 %/V; the design failures ("Why the gain and the pushing pull apart") show that both need a
regulated ring supply, so those rows are not written and the figures stay on the pending list.

Ring stage study
~~~~~~~~~~~~~~~~

``make ring-study`` (bench ``ring_study`` of ``corners/study.toml``, outside CI) simulates
stage variants with split tails, tail slices for the proportional step and stages 0 and 3
gated through their bias lines, each in a ring with the lane's bias cell, DAC, V-to-I and clock
buffers. Every block is a schematic and the ring carries no wiring unless the row says so, so
the frequencies read high against a drawn ring. Band 5 at DAC 32, runs of 60 ns judged over
the last 10 ns, since the wide p tails of the later variants load ``pbias`` with several pF and
their frequency still creeps 20 ns after reset. Each cell gives tt / ss 110 C 1.71 V /
ss -40 C 1.71 V / ff -40 C 1.89 V. The current gain is for 4 uA more into ``ictl``, the pushing
for every supply 50 mV up, and the slice step for ``late`` on both pairs. The run was made on
the sources of ``23839da``. The drawn ring reads a gain of 0.67 / 0.52 and pushing of
17.4 / 35.7 %/V at the first two points (``ring`` bench at tt and ss in the CI run of
``95d59c9``, extracted).

.. list-table::
   :header-rows: 1

   * - Variant
     - Current gain
     - Pushing (%/V)
     - Slice step (%)
     - Band 5 (MHz)
     - Supply (mA)
   * - ``split``: split tails, latch on ictl
     - 0.79 / 0.70 / 0.79 / 0.79
     - -7.3 / +2.9 / +16.6 / -3.3
     - 1.52 / 1.16 / 1.31 / 1.59
     - 552 / 531 / 510 / 640
     - 2.1 / 2.0 / 1.7 / 2.5
   * - ``split_fixed_latch``: latch on a fixed 300 uA
     - 0.90 / 0.77 / 0.90 / 0.89
     - -8.1 / +1.0 / +14.4 / -1.0
     - 1.57 / 1.18 / 1.35 / 1.63
     - 536 / 522 / 493 / 620
     - 2.6 / 2.4 / 2.1 / 3.0
   * - ``split_fixed_latch_wide_p``: and p cores 33/0.35 um
     - 0.92 / 0.81 / 0.93 / 0.90
     - -13.0 / -5.5 / +10.1 / -4.7
     - 1.61 / 1.24 / 1.40 / 1.65
     - 456 / 449 / 432 / 519
     - 2.7 / 2.5 / 2.2 / 3.1
   * - ``wide_p_tails``: and p tails twice as wide
     - 0.91 / 0.81 / 0.92 / 0.88
     - -12.6 / -7.0 / +12.0 / -5.4
     - 1.59 / 1.28 / 1.43 / 1.56
     - 491 / 483 / 457 / 562
     - 2.8 / 2.7 / 2.3 / 3.3
   * - ``wide_p_tails_more_current``: and a quarter more tail current
     - 0.88 / 0.75 / 0.88 / 0.85
     - -10.0 / +0.0 / +15.8 / -2.6
     - 1.52 / 1.18 / 1.31 / 1.54
     - 611 / 595 / 568 / 699
     - 3.3 / 3.0 / 2.6 / 3.8
   * - ``std_p_cores``: standard p cores 24/0.15 um
     - 0.89 / 0.78 / 0.89 / 0.88
     - +8.2 / +13.9 / +40.3 / +16.3
     - 1.57 / 1.20 / 1.35 / 1.61
     - 633 / 624 / 514 / 748
     - 2.5 / 2.4 / 2.0 / 2.9
   * - ``scaled_wired``: cores x2, tails x2.5, 50 fF a node
     - 0.94 / 0.77 / 0.93 / 0.98
     - -18.0 / -1.5 / +7.2 / -10.1
     - 1.15 / 0.87 / 0.87 / 1.28
     - 518 / 521 / 494 / 553
     - 6.0 / 5.5 / 4.9 / 7.0
   * - ``searched``: best of a random search, 50 fF a node
     - 0.84 / 0.70 / 0.84 / 0.85
     - -6.3 / +5.3 / +17.5 / +1.6
     - 0.90 / 0.65 / 0.77 / 0.94
     - 579 / 572 / 525 / 659
     - 4.7 / 4.4 / 3.9 / 5.4
   * - ``long_n_tails``: n tails and mirrors at 0.49 um, 50 fF a node
     - 0.86 / 0.69 / 0.82 / 1.01
     - -16.7 / +2.8 / +7.3 / -30.4
     - 0.67 / 0.51 / 0.49 / 0.94
     - 606 / 577 / 570 / 608
     - 4.3 / 3.9 / 3.6 / 4.7
   * - ``long_n_tails_fingered``: the same in fingers of one slice each
     - 0.84 / 0.68 / 0.81 / 0.99
     - -15.5 / +4.9 / +6.8 / -29.4
     - 1.12 / 0.95 / 1.00 / 1.37
     - 610 / 574 / 576 / 618
     - 4.3 / 3.9 / 3.6 / 4.8
   * - ``long_n_tails_lvt``: the same with low-threshold n tails
     - 0.85 / 0.69 / 0.82 / 1.00
     - -15.1 / +3.1 / +6.7 / -26.5
     - 0.63 / 0.47 / 0.49 / 0.83
     - 609 / 579 / 570 / 616
     - 4.3 / 3.9 / 3.6 / 4.7
   * - ``two_stage``: two stages at half the current, 50 fF a node
     - 1.08 / 0.96 / 1.00 / 1.07
     - -47.6 / -32.3 / -24.9 / -43.8
     - 1.70 / 1.23 / 0.99 / 2.24
     - 591 / 614 / 554 / 565
     - 1.9 / 1.8 / 1.6 / 2.1
   * - ``fingered``: tails in fingers equal to a slice
     - 1.07 / 0.88 / 1.10 / 1.29
     - -26.2 / -13.5 / -6.7 / -11.3
     - 1.54 / 1.15 / 1.17 / 2.17
     - 405 / 410 / 366 / 347
     - 5.3 / 4.9 / 4.2 / 5.5

No variant holds a gain of at least 0.8 at ss when hot while it runs band 5 near 625 MHz. The
ones that do run band 5 at 449 and 483 MHz there before wiring (``split_fixed_latch_wide_p``,
``wide_p_tails``) and at 410 MHz with it (``fingered``). ``two_stage`` follows its current
everywhere at half the supply current but pushes -25 to -48 %/V. Earlier runs of this study waited only 20 ns
and read ``searched`` at 0.81 at ss when hot; settled it is 0.70. The design failures ("Ring
current control") give the reasons.


Other blocks over the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The short block benches were run at the 12 range points and the crossed corners (120 runs,
``signoff sim`` with ``--at``, schematic), and each row got an own row at the point where its
figure is worst (``signoff/rows``): the retiming slack at ss -40 C 1.71 V (142.5 ps after the
detector's low-threshold retiming path, against 58.3 ps before), the detector latency and pump
compliance there, the pump mismatch at ff -40 C 1.71 V, the CTLE common mode at ff 110 C 1.89 V
and ss -40 C 1.71 V, the code-7 peaking at ff 110 C 1.71 V, the bias currents at both ends, and
the slicer's current and kickback at ff 110 C 1.89 V. Three slicer figures miss at hot, high-
supply points and are on the pending list with three attempts each: the kickback at the
sampling instants (3.85 mV against 3 mV at ff 110 C 1.89 V; 3.24 at tt, 3.33 at ff 110 C
1.71 V) and the slicer current (108.0 uA against 100 uA at ff 110 C 1.89 V; 106.5 at tt, 104.7
at ss). The deserializer and window comparator keep at least 3.5 times their limits
everywhere, so they have no extra rows.

The lane at the range's extremes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossed-lane`` runs the whole lane bench (transistors, extracted ring, codes from the C
training on the RTL around the model) at the two extremes of the range, outside CI. Runs of
2026-12-22 on the sources of ``9b83f79`` (the ring with its latch tails on the rails), both
corners with their passives at the same extreme, 18 minutes for the two side by side.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v71 (R, C high)
     - ff_110C_1v89 (R, C low)
   * - Errors from bit 80 (bits compared)
     - 0 (160)
     - 0 (160)
   * - Data clock within 0.1 UI of its lock point from bit (height run, width run)
     - 53, 64
     - 50
   * - Eye height / width at the data slicers
     - 382.2 mV (height run) / 0.667 UI (width run)
     - 274.1 mV / 0.757 UI
   * - Codes: ctle, band, dac
     - 3, 0, 40
     - 4, 10, 31
   * - Energy (pJ/bit)
     - 6.83
     - 10.55
   * - Eye agreement with the model
     - 7.2 %
     - 4.7 %
   * - Ring against the model
     - 0.006 %
     - 0.073 %
   * - Recovered clock dither (UIpp)
     - 0.134
     - 0.088
   * - Lane bench CPU s
     - 1,118
     - 605

Every lane row is met at both points. The dither at ss cold is above the plan's 0.1 UIpp, as at
the locked slow corner (on the pending list). The ring before its latch tails moved to the rails
gave 0 errors at both points too (runs of 2026-12-21 on ``8ccfe94`` and ``4ad3bb9``: 380.6 mV /
0.655 UI and 272.0 mV / 0.777 UI, dither 0.150 and 0.077 UIpp).

Supply ripple
~~~~~~~~~~~~~

``make supply`` runs the whole lane bench at tt_27C_1v80, outside CI, with ripple on the lane's
``vdd``. The source is an ideal 1.8 V plus a 15 mV sine at 10 MHz (30 mVpp), behind 1 nH and
0.5 ohm. The drivers, references and code levels stay ideal. The run of 2026-12-21 was made on
the working tree of bcb6e60, which holds the sources of b964791 with the ripple option added to
the lane bench (transistors, merged extracted ring, codes from the C training on the RTL around
the model). The lane drew 5.76 mA from ``vdd`` on average, so its supply sat 2.9 mV below the
source. The column without ripple is the typical corner of the CI run of b964791. Both are on
the ring before its latch tails moved to the rails.

.. list-table::
   :header-rows: 1

   * - Figure
     - 30 mVpp at 10 MHz
     - No ripple
   * - Run
     - ``make supply``, working tree of bcb6e60 (extracted ring)
     - CI run of b964791 (extracted ring)
   * - Errors from bit 80 (bits compared)
     - 0 (200)
     - 0 (200)
   * - Compared sent bits
     - 91-290
     - 91-290
   * - Data clock pulled in by bit
     - 35
     - 51
   * - Eye height / width at the data slicers
     - 325.0 mV / 0.623 UI
     - 327.6 mV / 0.679 UI
   * - Recovered clock dither (UIpp)
     - 0.176
     - 0.114
   * - ``v_int`` drift over the eye's bits (mV)
     - 13.3
     - 5.7
   * - Sampling instant from the eye's centre (UI)
     - -0.057
     - -0.015
   * - Eye agreement with the model
     - 3.6 %
     - 4.4 %
   * - Ring against the model
     - 0.155 %
     - 0.006 %
   * - Energy (pJ/bit)
     - 8.27
     - 8.31
   * - Codes: ctle, band, dac
     - 4, 5, 29
     - 4, 5, 29
   * - Lane bench CPU s
     - 770
     - 836

The lane makes no errors with the ripple, and it costs 0.056 UI of eye width and raises the
dither from 0.114 to 0.176 UIpp. The model has no supply ripple, and its ring differs from the
lane's by 0.155 %, so the ring row (at most 0.1 %) is missed and ``make supply`` ends in an
error. Every other lane row is met. The target also checks that the bench printed each of its
figures as a number, and all of them were.

The run of 2026-12-22 on the sources of ``9b83f79`` (the ring with its latch tails on the rails,
codes 4, 5, 35) made no errors in 160 bits from bit 92 either, but its clock stayed within
0.1 UI of its lock point only from bit 161, which leaves 91 bits for the eye against the
bench's 127, so the bench printed no eye and ``make supply`` ended in an error. Read from the
run's own waveforms with the bench's phase functions (a scratch script), the clock's phase over
the compared bits spans 0.191 UIpp, against 0.073 UIpp without ripple in the CI run of
``95d59c9`` and 0.176 UIpp with ripple on the ring before.

Bench time
----------

Every command bench prints its own CPU seconds with its ngspice runs (``bench_cpu_s``); for the
deck benches the table gives the span of their run folder's file times. The CI run of
``95d59c9`` on a clean clone took 22.5 minutes for the whole of ``.ci/run``: about 1 minute of
tests, 1,033 s for the lane configuration's benches and 120 s for its four planted faults. The
benches took about 8,100 CPU s in all, against about 7,100 in the CI run of ``984b86f``
(18.7 minutes) and 31,000 in the run of ``2e5d569`` before the merged extraction. The ring's gain
points and the model's ring points now wait 16-20 ns for the bias lines instead of 8-16 ns,
which adds to the ring, model and lane benches; benches that did not change (``ctle_pick``,
``slicer_quad``, ``logic``) also ran 10-40 % slower than in ``984b86f``, so part of the rise is
the machine. Largest first, from ``95d59c9``:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s a run
     - In all
     - Run of ``984b86f``
   * - ``lane``
     - 3 corners
     - 642 / 1,073 / 704 (tt / ss / ff)
     - 2,418
     - 510 / 836 / 582
   * - ``ring_range``
     - 12 points
     - 136-174
     - 1,836
     - 131-168
   * - ``flow``
     - 1
     - 548 (315 s wall on four threads)
     - 548
     - 550
   * - ``ring``
     - 3 corners
     - 178 / 168 / 203
     - 548
     - 162 / 150 / 186
   * - ``training``
     - 3 corners
     - 156 / 152 / 176
     - 484
     - 132 / 112 / 130
   * - ``model``
     - 3 corners
     - 158 / 149 / 166
     - 473
     - 125 / 121 / 132
   * - ``slicer_quad``
     - 3 corners, 2 points
     - 78 / 74 / 86, own points 65 and 72
     - 376
     - 60 / 58 / 65, 65 and 62
   * - ``latency``
     - 3 corners, 1 point
     - 55 / 52 / 57, own point 55
     - 219
     - 50 / 51 / 50, 57
   * - ``quad``
     - 10 samples at tt
     - 16-24
     - 197
     - 15-24
   * - ``cdr`` (deck)
     - 3 corners, 2 points
     - 23-64 s wall
     - 176
     - 21-55 s wall
   * - ``deser``
     - 3 corners
     - 60 / 51 / 63
     - 174
     - 68 / 60 / 73
   * - ``slicer_offset`` (deck)
     - 10 samples at tt
     - 14-22 s wall
     - 172
     - 10-11 s wall
   * - ``logic``
     - 1
     - 162
     - 162
     - 131
   * - ``wincmp`` (deck)
     - 3 corners
     - 31-37 s wall
     - 103
     - 27-33 s wall
   * - ``ctle_pick``
     - 3 corners
     - 29 / 32 / 41
     - 102
     - 22-25
   * - ``channel``
     - 1
     - 26
     - 26
     - 23
   * - ``ctle_ac``, ``slicer``, ``ctle_op``, ``bias``, ``term`` (decks)
     - 22 in all
     - under 12 s wall each
     - 64
     - 40

The ring benches fell most when the merged extraction took the ring from 338 devices to 111,
KLU and a list of saved vectors took about a quarter off each ring deck, and the full ring bench
began to sweep as the range bench does. The lane bench keeps its 299 bits, which its rows need,
and takes 642-1,073 CPU s a corner with its block simulations, model and training. The
quadrature runs end once their edges are counted, the four-slicer bench runs on KLU with a
shorter clock run and ends just after its last aperture, the deserializer's clock run is
shorter, and the flow places its cells with two free sites beside each.

Margins
-------

Every row of both configurations in the CI run of ``9b83f79`` (the first with the preset rows;
its figures match the run of ``95d59c9`` that the tables above quote, except the lane at ff,
see below), at the corner nearest its limit, with the room to the limit in % of the limit
(blank where the limit is zero). The table is made by ``doc/margins.py`` from the values that
``signoff run`` wrote for each row.

.. include:: margins.rst

Known limits
------------

Every item below is on the pending list. The first four and the range item have three
recorded attempts each in the design failures document; the ring's current control has five
recorded attempts and an analysis that it needs a regulated ring supply, and the loop delay
needs a decision that reaches the tails without the pump.

- The slicer's single-ended kickback is 78-109 mV through 400 ohm, mostly common mode, and gone
  within about 100 ps. The differential kick and the kick at the sampling instants are within
  budget. Input switches that open during the decision brought it to 7-9 mV but could not follow
  the input in the four-slicer bench.
- The recovered clock's dither in the lane is 0.073, 0.113 and 0.119 UIpp at tt, ss and ff
  over the compared bits (0.150 at ss_n40C_1v71 in an earlier run), above the plan's 0.1 UIpp
  at ss and ff: the settled clock follows the PRBS7 pattern's edge positions. In the model it
  needs a tracking step near 0.9-0.95 %, below the 1.0 % of ``ring_prop_step``. The model pulls
  in from half a UI in 117-153 UI against the plan's 60 UI, and a gear shift (three times the
  step for the first 128 UI) would meet it in the model but needs a new pump branch. No lane run
  yet starts half a UI from its lock point, the worst start for pull-in.
- The eye with aggressors is 53.3 % of the quiet eye at ff on the model, below the 55 %
  stretch row. Only a band-limited CTLE (about 115 fF on each output) reached 56.8 % in the
  model, at 9-20 % of the eye height. The model's aggressor search steps launch offsets by
  1/8 UI, which reads this ratio about a point high at ff.
- The lane bench takes 642-1,073 CPU s a corner with its block simulations, model and training
  (CI run of ``95d59c9``), against the plan's 400 s aim for a run; the rest beside the block
  simulations is training and the transistor runs of 299 bits (two side by side at ss). CI took
  22.5 minutes, within the aim of 30 (see "Bench time").
- Over the range, the slicer's kickback at the sampling instants and its supply current miss at
  110 C and 1.89 V. See "Supply and temperature range" above.
- The band capacitors load only the four output nodes of the ring, so its inner nodes are not at
  45 degrees. The outputs are in quadrature by symmetry.
- The ring reaches 625 MHz on band 0 at ss with 110 C and 1.71 V (band margin 5.6 %), so the
  slowest process and temperature use the fast end of the bank, and bands 12-15 are not used at
  any point of the range.
- The ring's proportional step spreads 1.013-1.435 % over the range for the fixed 4 uA, inside
  its 1.0-1.5 % rows with little room, since the ring's frequency follows its current with a
  gain of 0.52-0.73 (measured at the 15 points, see "Current control over the range"). Its
  pushing is 9.6-41.9 %/V, of which 12.4-25.6 %/V is the ``ictl`` current's own move, and no
  tail stays saturated. The stage variants in "Ring stage study" and the design failures show
  that a gain of 0.8 at ss when hot and 15 %/V everywhere need a regulated ring supply.
- The drawn ring has a stable state with both halves of every stage equal (all clocks near
  1.5-1.6 V), found in scratch runs started there; start-up from reset never reaches it in the
  ring bench, but nothing detects it.
- The loop delay read on the running ring is 1.55-2.03 clocks against 1.3: the pump's own delay
  into a diode is 1.14-1.23 clocks, and the ``ictl`` and ``pbias`` poles add the rest. The
  model takes the measured delay.
