Receive lane datasheet
======================

The lane receives 1.25 Gb/s NRZ from a short twinax channel and delivers 40-bit words on a
31.25 MHz clock. It runs from 1.8 V +-5 % on SKY130, from -40 to 110 C. Every figure below
names the run that made it and says whether it comes from the schematic (transistors of the
kit with junction areas and estimated wire loads), the model (the bit-by-bit Python model with
parameters from block simulations at the same corner) or an extracted layout. The ring
oscillator, with its feed, proportional slices and band capacitors, is drawn, and every bench
that contains it simulates its extracted netlist, with parallel devices merged. Ring,
quadrature, model and lane figures therefore include the extracted ring, while the other
blocks in them are still schematics.

Unless a table says otherwise, the run is the CI run of ``signoff run signoff/lane.toml`` on
``d520f7e`` (2026-12-22), on the merged extraction of the current-fed ring. It met 107 of its 114
spec items, the seven missed rows being on the pending list, and caught 3 of its 4 planted faults.
The fourth, ``centring_steps_wrong_way``, is judged by ``logic_failures``, which already misses,
so it is pending too, and the CI run of ``a0e51b5``, which changed only the pending list, ended in
``SIGNOFF OPEN`` with exit code 0. ``signoff run signoff/ring.toml`` ended in ``SIGNOFF PASS`` in
both runs. Stretch rows are
printed and gate nothing. The termination, slicer, window comparator, channel and logic have
not changed since the CI run of ``95d59c9``, and the tables quote that run for them where they
say so. The current-starved ring of that run was replaced by the current-fed ring described
below; its figures are in the design failures.

Operation
---------

The far end drives the victim pair through the channel model (three coupled pairs with skin
and dielectric loss, 200 fF per pin). The pads are terminated by 50 ohm per side in
res_high_po to ``vterm``. The CTLE's tail current is ``vref_ir`` across a replica of its load,
so its load drop is twice ``vref_ir`` (0.455 V) at every corner and its output common mode
follows the supply only. Four StrongARM slicers sample the CTLE output on the rising edges of
``ckb0``, ``ckb90``, ``ckb180`` and ``ckb270``. The two data slicers feed the deserializer and
the phase detector, and the two edge slicers feed the phase detector only.

The recovered clock comes from a four-stage pseudo-differential ring on its own supply node
``vring``. A cascoded source feeds ``vring`` with ten times the current into ``ictl``, which is
the sum of the coarse DAC's output and the V-to-I's, and the V-to-I turns the integrator voltage
``v_int`` into current. The ring draws the whole feed current and ``vring`` settles wherever the
ring runs on it, so the frequency follows the current and not ``vdd``. The detector compares two
data-edge-data triplets a clock, each retimed once on its own clock edge. Each triplet's
decision (``early`` and ``late``, ``early2`` and ``late2``) steers one slice of the feed into or
out of ``vring`` for a clock, and drives half of the integral pump currents. The integral path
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

The bias current's tolerance is taken up by acquisition, which counts the real ring. The extracted
ring moves 0.605 / 0.635 / 0.628 % (tt / ss / ff) for each 1 % of bias current (ring bench,
``ibias`` +-5 %), against a DAC half span of 6.63 / 7.11 / 6.94 % at the chosen band. After
acquisition at most one DAC step and the far end's 0.1 % are left. A bias current that runs low
slows the ring and uses up the fast side of the chosen band. At ss, 110 C the room for it is that
side's margin on the settled ring, which is smaller than the band-margin row shows, since the row
is read before the ring settles (see "Known limits"). The proportional path holds about half its
step on average until the integrator has taken the rest.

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

Current-fed ring
----------------

The ring runs on its own node ``vring``, which no other block uses. One cascoded PMOS source
from ``vdd`` feeds it, and the four stages between ``vring`` and ``vss`` have no tails, so the
ring draws exactly the feed current and ``vring`` floats to wherever the stages pass it. The
frequency then follows the current through the feed's output resistance, and the supply reaches
the ring only through that resistance. The ring replaced a current-starved ring whose tails
gave way into triode, so that it followed its supply more than its current (design failures,
"Ring current control").

The feed mirrors ``ictl``. The current into ``ictl`` (the DAC's and V-to-I's outputs) enters a
diode of 105 units, and the feed is built of 105 units of 10/105 of that current, so ``vring``
gets ten times ``ictl`` at rest, about 2.1 mA at the typical mid code. Each feed unit is 0.95 %
of the feed at rest. The mirror runs at L = 0.5 um and the cascode on low-threshold devices, and
their bias legs are driven by ``ictl`` alone, so the feed has no state without current. The
ring's edges put a sawtooth on ``vring``, and the feed's saturation is judged at its peak
(rows ``ring_feed_margin`` and ``ring_range_feed_margin``, at least 50 mV). How high ``vring``
may run at ss when cold therefore sets the core sizes and the band capacitors.

Each stage has two halves, a and b, each a low-threshold inverter (34 um p, 22 um n), tied by a
cross-coupled latch of 14 um p and 7 um n. With no tails the common mode sees four inversions
round the ring and would latch with both halves equal unless the latch wins. This latch lets a 4
mV difference between the halves grow at every corner, and the ring bench also starts the ring
from that state (start mode ``held``). Stage 0 takes stage 3's outputs crossed. The p devices'
wells are on ``vring``. In reset, stages 0 and 3 lose their header (to ``vring``) and footer (to
``vss``), and presets of 6 um p and 3 um n hold ``ck0`` and ``nb3`` high and ``ck180`` and
``na3`` low. The presets are sized to flip a latch held in the wrong state with ``vring`` at
1.65 V.

Each clock output carries a bank of band capacitors: MIM units of 2.5 x 2.5 um (about 13 fF),
1, 2, 4 and 8 units for ``band0`` to ``band3``, each switched to ``vss`` by an nfet of 0.9 um a
unit. Band 0 has no capacitor switched in and is the fastest band. The inner nodes carry no
bank.

The proportional path is part of the feed. Eight of its units are slices, each with its own
mirror and cascode, steered at the cascode's drain by two switches into ``vring`` or into a dump
node. The 101 fixed units and the four slices that rest in ``vring`` make the 105. In each of
the two detector pairs, one early slice is in ``vring`` at rest and ``early`` (or ``early2``)
steers it into the dump, and one late slice is in the dump at rest and ``late`` (or ``late2``)
steers it into ``vring``. Both pairs late therefore add two units (1.9 % of the feed) and both
pairs early remove two. The frequency step is g x 1.9 %, where g is the ring's current gain d ln
f / d ln I (row ``ring_prop_step``, 1.0-1.5 %). The other four slices follow the same decisions
only while ``prop_gear`` is high, to speed up pull-in, and the lane ties ``prop_gear`` to
``vss``. A slice's source never stops, and nothing on ``ictl`` or the mirror gate moves when a
slice is steered, so a decision reaches ``vring`` through a NAND, an inverter and a 2 um switch,
with no bias node in the way. A half-size dummy on each vring switch cancels its gate step.

The dump is held at the mean of ``vring`` by a follower, so the steering node does not swing
when a slice changes sides. A dump at ``vss`` would take charge from ``vring`` on every steer,
and early and late decisions would move the phase by different amounts (row
``cdr_step_symmetry``, within 5 %). An RC of 21 kohm and 0.2 pF takes the mean of ``vring``, a
pair compares the dump with it, and its dump-side load is mirrored 17 times into a sink that
takes the dump's current. A 1.5 pF MIM on the dump sets the follower's dominant pole, and a
quarter unit keeps the sink alive when every slice is in ``vring``. The dump settles with a
time constant near 5 ns after reset, so the latency bench places its triplet 30 ns after ``rst_n``
is released.

In reset the stopped stages draw nothing, so ``vring`` would climb to the supply, the feed
would leave saturation and its bias lines would need about 50 ns to recover after release. A
reset load, a low-threshold nfet diode of 4 x 6 um at L = 0.5 um behind a switch on ``rst``,
draws the feed current at about the running ``vring`` while the ring is stopped, and is off
while it runs. It does not hold the bias lines fully. At ss, 110 C it holds ``vring`` at 1.34 V
against the running 1.19 V, and at release ``vring`` rises to 1.51 V within a nanosecond before
the stages draw their current. The kick on ``pcas`` and ``pbias`` decays with time constants
near 10 and 30 ns, so the ring first runs up to 3.2 % fast and comes within 0.1 % of its running
frequency after about 60 ns (scratch runs of the extracted ring, band 0, DAC 40). The model's
ring points therefore wait 60 ns, and the points that set the lane's codes 80 ns. Its
gains points now wait 60 ns too. The CI run of ``d520f7e`` that the tables quote read them
10-16 ns after release, where K_int reads about 14 % high at ss, 110 C.

The phases swing from 0 V to ``vring``, and a phase is above its own mid-swing for only 42-46 %
of the period, so a clock buffer cannot decide at a threshold. It decides where a phase crosses
its complement instead (``ck0`` and ``ck180`` for ``ckb0``). Each buffer has two copies of one
differential amplifier with the phases swapped, and their first inverters are tied, which puts
both edges at the mean of the two crossings and holds the duty cycle near 50 % whatever the
edge shapes (rows ``ring_duty`` and ``ring_range_duty``, 48-52 %). A taper, a predrive and the
final inverter follow on ``vdd``.

The DAC's and V-to-I's outputs are cascoded on low-threshold devices, and so is every copy of
the bias cell, so that the ``ictl`` current itself moves little with ``vdd``. The charge pump
keeps its integral path only.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ck0``, ``ck90``, ``ck180``, ``ck270``
     - out
     - phases, swinging from ``vss`` to ``vring``; ``ck0`` and ``ck180`` from stage 0, ``ck90``
       and ``ck270`` from stage 2
   * - ``ictl``
     - in
     - control current, the DAC's and V-to-I's outputs summed; the feed gives ``vring`` ten
       times this current at rest
   * - ``early``, ``late``
     - in
     - first detector pair: ``early`` steers its early slice into the dump, ``late`` steers its
       late slice into ``vring``
   * - ``early2``, ``late2``
     - in
     - second detector pair, as the first
   * - ``prop_gear``
     - in
     - adds the four gear slices to the same decisions; tied to ``vss`` in the lane
   * - ``band3`` .. ``band0``
     - in
     - band capacitors on every clock output, band 0 the fastest
   * - ``rst_n``
     - in
     - low stops stages 0 and 3, presets the ring and turns on the reset load
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V +-5 %; ``vring`` is internal

The ring's figures in the design failures ("Current-fed ring") and in the design review (cases
23 to 29) come from ``signoff run signoff/lane.toml`` on the working tree of this ring before
it was committed, whose spec benches took 52 minutes, and from ``signoff sim`` runs of single
benches after it. That
is not a CI run on a clean clone, and the tables below do not quote it.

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
     - 93-252
     - 93-252
     - 92-251
   * - Data clock within 0.1 UI of its lock point from bit
     - before the eye's bits
     - 53
     - 43 (height run), 40 (width run)
     - 6
   * - Transitions of the quieter aggressor
     - at least 60
     - 81
     - 81
     - 77
   * - Eye height at the slicer inputs (mV)
     - at least 70 at ss
     - 333.1
     - 327.0
     - 297.5
   * - Eye width at the slicer inputs (UI)
     - at least 0.45 at ss
     - 0.701
     - 0.642 (width run)
     - 0.785
   * - Model eye against the transistors (%)
     - at most 20
     - 6.0
     - 11.0
     - 2.9
   * - Model ring against the ring in the lane (%)
     - at most 0.1
     - 0.003
     - 0.049
     - 0.053
   * - Energy (pJ/bit, every supply and reference)
     - at most 40 at tt
     - 9.52
     - 8.64
     - 10.72
   * - Recovered clock dither over the eye's bits (UIpp)
     - (plan: 0.1)
     - 0.065
     - 0.126
     - 0.094
   * - ``v_int`` drift over the eye's bits (mV)
     -
     - 6.1
     - 7.0
     - 2.7
   * - Sampling instant from the eye's centre (UI)
     -
     - -0.009
     - -0.042
     - -0.007
   * - Codes: CTLE, band, DAC (trained on the RTL around the model)
     -
     - 4, 4, 35
     - 3, 0, 46
     - 4, 10, 30
   * - ``v_int`` preset (V)
     -
     - 0.943
     - 0.947
     - 0.945
   * - Aggressor lags and launch offset, height run
     -
     - 57, 57 at 0.75 UI
     - 57, 57 at 0.75 UI
     - 34, 34 at 0.75 UI

The slow corner's second run takes the aggressor pairing worst for width, and the width row is set
by the worse of the two runs (lags 112 and 112 at 0 UI, 532.9 mV and 0.642 UI, against 327.0 mV and
0.706 UI in the height run). The model's eye in the agreement row is the exact eye of the same
pairing where the model's loop samples it, spread by the model's dither. The ring row compares the
model's ring at the lane's codes and mean ``v_int`` with the lane's mean ring frequency over the
eye's bits; the proportional path's mean share, which follows from the slope of ``v_int``, is
included. The dither is taken over the eye's bits, and the settled clock follows the PRBS7 pattern's
edge positions.

The eye below is that of the slow corner's height run in the CI run of ``d520f7e``.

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
ss_110C_1v71 against 4 pF drawn, CI run of ``95d59c9``; the cell has not changed). The slicer
offset spread is fixed at 5 mV, the bound of the slicer's offset row: a corner run has no
mismatch, and the row's fixed-seed samples run at the typical corner only, so the model takes
the bound that every slicer passing sign-off meets. The ring table is simulated at the bands
that the band search reads, band 0 and the acquired band, with the exact points around the
acquired codes; the other bands are interpolated and are never used at that corner.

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
     - 59.79
     - 55.38
   * - Jitter tolerance at 1 MHz, estimate at 1e-12 (UIpp)
     - at least 0.35
     - 2.50
     - 2.25
     - 2.25
   * - Eye with aggressors over the quiet eye (%)
     - stretch: at least 55
     - 55.4
     - 56.2
     - 53.3
   * - Horizontal margin at 1e-12 (UI)
     - stretch: at least 0.2
     - 0.421
     - 0.419
     - 0.320
   * - Dither after lock (UIpp)
     - stretch: at most 0.2
     - 0.123
     - 0.130
     - 0.143
   * - Pull-in from half a UI (UI)
     - stretch: at most 60
     - 123
     - 104
     - 116
   * - Loop delay taken from bench ``latency`` (clocks)
     -
     - 1.39
     - 1.55
     - 1.19
   * - ``v_int`` settled, far end +1000 / -1000 ppm (V)
     - 0.7-1.1
     - 0.901 / 0.828
     - 0.909 / 0.827
     - 0.906 / 0.845
   * - Best CTLE code by worst eye (bench ``ctle_pick``)
     - 2-5, 3-4 at tt
     - 3
     - 2
     - 5

The bathtub below is the model bench's at tt_27C_1v80 in the CI run of ``d520f7e``. It is open at
1e-12 from 1.285 to 1.706 UI.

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
     - 4, 35 / 4, 35
     - 0, 46 / 0, 46
     - 10, 30 / 10, 30
   * - Code mismatches (limit 0)
     - 0
     - 0
     - 0
   * - ``v_int`` at the chosen code, model / RTL (V)
     - 0.980 / 0.980
     - 0.988 / 0.988
     - 0.976 / 0.976

At tt and ff code 0 does not relock and every other code counts no error, so the passing range is
1-7 and its middle is code 4. At ss every code passes, and the middle of 0-7 is code 3. The model's
acquisition follows the RTL's timing exactly, so both trainings acquire the same codes.

The sweep below is the training bench's at tt_27C_1v80 in the same run.

.. image:: training_tt.png

Logic results
-------------

Bench ``logic``, RTL of ``rx_logic`` in Icarus with cocotb around the model and its typical
parameter set (``rtl/cocotb/typical_params.json``, made by ``make typical-params``, remade on the
current-fed ring). 60 cases: lock at +1000 and -1000 ppm (55.4 us), the target moved across one DAC
step in 16 positions at both signs, the target moved across a band boundary in 8 positions at both
signs (the band search keeps the nearer of the two bands around 625 MHz), a ring that cannot reach
625 MHz (error state, result 2), drift past each window threshold (the DAC steps the right way and
``v_int`` returns), the model's ring temperature ramped 27 to -40 to 110 to 27 C after lock (the
centring loop follows with the DAC alone, no relock), a drift that drives the DAC to code 63 and to
code 0 in tracking (status bit ``DAC_LIMIT`` set and a relock with a new band search), a CTLE code
whose eye is closed in the middle of a sweep (that code alone times out, the acquired DAC code
stays), reset during the sweep, and the target at the edge of what acquisition accepts at both
signs. In the last, the ring is scaled so that the kept code counts 1.99 from 640 at an end of its
range and the far end adds 1000 ppm the same way, a residual of 0.411 %: ``v_int`` settles at 1.049
and 0.748 V at +1000 and -1000 ppm, which must lie inside the 0.7-1.1 V window with no centring step
over 1024 window-clock periods. The meter reads to one cycle, so a ring up to about 2.6 counts away
can still be accepted (0.51 % with the far end), and that residual needs about 0.57 % of window. The
Icarus reset test finds no unknown output after reset. In the CI run 59 of the 60 cases passed, and
``temperature_ramp`` lost lock at the hot end (see "Known limits"). The rows are in "Margins".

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

Every figure is from the schematic, except the ring, loop-delay and quadrature rows, which are
from the extracted ring, and from the CI run named at the top; the ring-alone row is from
``signoff run signoff/ring.toml`` in the same CI run. The termination, slicer and window
comparator rows are from the CI run of ``95d59c9``, since their netlists and decks have not
changed. The quadrature rows run 10 fixed-seed mismatch samples at tt and at ss_110C_1v71.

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
     - 9.85-9.86
     - 9.84-9.85
     - 9.85-9.86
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
     - 325.4
     - 165.5
     - 436.6
   * - Kickback at the other slicers' sampling instants, edge slicer at 1 mV (mV)
     - at most 3
     - 1.87
     - 1.55
     - 2.04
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
     - **1.39**
     - **1.55**
     - 1.19
   * - Early against late phase step of the running ring, of their mean (%, bench ``latency``)
     - at most 5
     - 0.88
     - 0.74
     - 1.34
   * - Integral pump up / down at 0.9 V (uA)
     - 4-6
     - 4.96 / 5.05
     - 4.97 / 5.02
     - 4.95 / 5.06
   * - Proportional step, both pairs late against rest (%)
     - 1.0-1.5
     - 1.193
     - 1.244
     - 1.246
   * - Proportional step down, both pairs early (%)
     -
     - 1.182
     - 1.233
     - 1.251
   * - Current gain d ln f / d ln I (printed, no row)
     -
     - 0.629
     - 0.658
     - 0.653
   * - Supply pushing, every supply 50 mV up (%/V)
     - -10 to +10
     - +1.56
     - -4.47
     - +2.01
   * - Feed margin at the peak of ``vring`` (mV)
     - at least 50
     - 171.2
     - 63.0
     - 234.3
   * - ``vring`` mean / peak (V)
     -
     - 1.107 / 1.112
     - 1.193 / 1.199
     - 1.030 / 1.034
   * - Duty cycle of the buffered clocks, farthest from 50 % (%)
     - 48-52
     - 51.16
     - 51.54
     - 50.99
   * - K_int through the V-to-I (%/V)
     - 1.5-4
     - 2.73
     - 2.45
     - 3.30
   * - DAC step (%)
     - at most 0.28
     - 0.2275
     - 0.2348
     - 0.2338
   * - Band step (%)
     - at most 6
     - 2.92
     - 3.15
     - 2.67
   * - Band margin / DAC half span of the best band (%)
     - at least 2 / 4
     - 6.08 / 6.63
     - 5.80 / 7.11
     - 7.18 / 6.94
   * - Best band and DAC code
     -
     - 4, 34
     - 0, 38
     - 10, 31
   * - Drift room at -40 and 110 C (DAC codes)
     - at least 1
     - **-0.45**
     - 1.95
     - **-23.36**
   * - Ring start from a supply ramp, from the latched state and from both halves equal
     - all start
     - yes
     - yes
     - yes
   * - Preset farthest from its rail 1 ns before release (% of vdd)
     - at most 10
     - 0.0
     - 0.0
     - 0.0
   * - Ring alone, band 8 at 220 uA, each phase into two clock-buffer inputs (MHz)
     - 469-781
     - 612.9
     - 541.3
     - 700.7
   * - Quadrature error, 10 fixed-seed samples (deg)
     - at most 4
     - 1.08-2.33
     - 1.12-2.58
     -
   * - Bands 0, 8 and 11 start in every sample
     - all
     - all 10
     - all 10
     -
   * - Deserializer errors over two divider start phases
     - 0
     - 0
     - 0
     - 0
   * - Deserializer setup / hold margin (ps)
     - at least 150
     - 664 / 607
     - 604 / 534
     - 677 / 695
   * - Clock buffer edge / skew (ps)
     - at most 80 / 10
     - 48.3 / 1.96
     - 59.3 / 2.43
     - 39.7 / 1.49

Figures in bold miss their rows and are on the pending list. The band, DAC and drift rows are read
3-12.5 ns after reset's release and the K_int and proportional step rows 10-16 ns after it, before
the ring settles. At ss, 110 C the ring then still runs up to 3.2 % fast, so the fast-side band
margin there is smaller by up to that much, and K_int and the steps read high (settled figures in
"Known limits"). The loop delay contains the detector's retiming, the slice switches and ``vring``'s
settling. The step symmetry is read with the test decision 30 ns after ``rst_n`` is released, once
the dump has settled.

Supply current at tt from the block benches of the same run: CTLE 1.30 mA, four slicers 0.38 mA,
extracted ring with feed, DAC and V-to-I 2.54 mA, four clock buffers 1.75 mA, and deserializer with
dividers 0.39 mA. The lane bench's 9.52 pJ/bit at tt corresponds to 11.9 mW from every supply at 1.25 Gb/s.

Ring layout
-----------

The ring is drawn by one Magic script (``layout/ring.tcl``, built by ``make layout``) that places
the kit's device generators and draws every wire. It is 286.2 um by 80.0 um (22,892 um2), and
``signoff run signoff/ring.toml`` checks it in Magic's full rules and the KLayout deck and matches
it in LVS against the ring's schematic with its stage and feed. The extraction is capacitance only.

The four stages are drawn once and placed in one row in the same orientation, in the order x0,
x1, x3, x2, so that the ring folds back on itself. A stage holds, from the bottom, its footer
and reset nfets, the core nfets, the core pfets and its header and preset pfets, between a
``vss`` rail and a ``vring`` rail, with one well on ``vring`` for all its pfets. ``vring`` and
``vss`` run along the row as metal 5 straps tapped in every stage. Every stage-to-stage wire
climbs on metal 3, runs on its own metal 4 track over the stages and drops to the next input,
and all are drawn as long as the longest, the shorter ones with metal 3 detours. The band
capacitors are one bank cell placed four times, in mirrored pairs about the centre lines of x0
and x2, and each clock output drops straight down into its bank's trunk.

The feed takes a 179 x 55 um region left of the stage row, its top level with the ring's. The
cascode band runs along its top. Under it the mirror holds 888 fingers of 4 um in eight rows: the
101 fixed units, the two reference units and the eight slices, one slice a row down the middle. The
slices' switches and gates stand left of the mirror, then the inputs' channel, the bias legs and the
dump follower with its averaging resistor. The two MIM capacitors (``vring``'s mean and the dump)
lie over the mirror. The reset load sits right of the feed's supply columns, and the reset inverter
and run buffer beside the lines that carry ``vdd``, ``vss`` and the reset nets to the stage row.

Every bench simulates the ring's merged extraction (``build/layout/ring.spice``, made by ``make
layout``). Magic's flat extraction (``layout/extract.tcl``, with the settings of signoff's own)
writes every finger and MIM unit as its own device, and ``rxlane.netcap`` merges parallel fingers
and units, keeping each net's junction area and perimeter (1,890 devices in the flat netlist and 207
in the merged one, with the same 1,102 wiring capacitors). Signoff matches the merged netlist in LVS
through the ring cell's ``extracted`` key, and ``tests/test_extraction.py`` holds every net's
wiring, gate, junction and MIM totals within 1 % of the flat netlist. ``make compare-extraction``
has not been run on the current-fed ring. On the earlier ring (sources of ``c86e6d0``) the two
netlists gave the same figures to within one unit of the last printed digit.

The extracted clock nodes carry 67-68 fF and the inner nodes 49-51 fF of wiring, which with the band
banks is the ring's whole load.

Bench ``quad`` measures the quadrature at the slicer clock pins, behind the extracted ring and
its four clock buffers with the slicers, the detector and the first divider as loads, at the
middle band 8 and at bands 0 and 11, in ten fixed-seed mismatch samples at tt and ten at
ss_110C_1v71, where a sample once stopped the earlier ring in band 0. Every band must start in
every sample. The figures are in "Block results". The planted layout fault, ``ck0`` drawn with a
400 um spur, must raise the quadrature error past its limit.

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

Bench ``ring_range`` (extracted ring; bias, DAC, V-to-I and clock buffers schematic) runs at the
12 points in the CI run. It sweeps every band at mid DAC code and both DAC ends in the two
bands nearest 625 MHz, and reads the loop gains, the feed margin and the duty cycle at the band
and DAC code chosen at that point. Drift room is the DAC codes left once the DAC has brought
that band back to 625 MHz at the other end of the temperature range (acquired at -40 C, the
ring is taken to 110 C and the other way round). Bands 0, 8 and 15 start from a supply ramp,
from the latched state and from both halves equal at every point (at least 20 full-swing
cycles within 24 periods).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Over the 12 points
     - Worst at
   * - Band margin (%)
     - at least 2
     - 4.49-7.18
     - ss 110 C 1.89 V
   * - DAC half span (%)
     - at least 4
     - 6.26-7.31
     - tt 110 C 1.89 V
   * - Band step (%)
     - at most 6
     - 2.32-3.56
     - ss -40 C 1.71 and 1.89 V
   * - DAC step (%)
     - at most 0.28
     - 0.2137-0.2479
     - ss -40 C 1.71 V
   * - Proportional step, both pairs late (%)
     - 1.0-1.5
     - 1.074-1.280
     - tt 110 C 1.71 V
   * - K_int (%/V)
     - 1.5-4
     - 2.23-3.30
     - ff -40 C 1.71 V
   * - Supply pushing (%/V)
     - -10 to +10
     - -4.47 to +2.01
     - ss 110 C 1.71 V
   * - Feed margin at the peak of ``vring`` (mV)
     - at least 50
     - 63.0-234.3
     - ss 110 C 1.71 V
   * - Duty cycle farthest from 50 % (%)
     - 48-52
     - 50.97-51.84
     - ss -40 C 1.71 V
   * - Preset farthest from its rail (% of vdd)
     - at most 10
     - 0.0-0.2
     - ff 110 C 1.71 and 1.89 V
   * - Drift room (DAC codes)
     - at least 1
     - **-24.90 to +1.95**, 10 of 12 under 1
     - **ff 110 C 1.89 V**
   * - Start of bands 0, 8 and 15
     - all start
     - all start, 22-23 full-swing cycles
     - 22 cycles at six points (band 0 or 8)

The band and DAC code chosen at each point are 5 / 26 and 6 / 35 at tt -40 C (1.71 and 1.89 V), 1 /
31 and 1 / 32 at tt 110 C, 3 / 36 and 3 / 35 at ss -40 C, 0 / 38 and 0 / 41 at ss 110 C, 10 / 31 and
10 / 31 at ff -40 C, and 3 / 27 and 3 / 26 at ff 110 C, so the range uses bands 0, 1, 3, 5, 6 and
10. The drift room misses at 10 of the 12 points (bold in the table) and is on the pending list (see
"Known limits"). The sweep, and with it the band margin, DAC span, steps and drift room, is read
3-12.5 ns after reset's release and the gains 10-16 ns after it, before the ring settles. At ss,
110 C, 1.71 V the ring then still runs up to 3.2 % fast, so the fast-side band margin there is
smaller by up to that much (see "Known limits").

Current control over the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same runs print how far the frequency follows the control current and the supply, at the
chosen codes: the current gain d ln f / d ln I for a test current of 4 uA added to the DAC's and
V-to-I's current into ``ictl``, and the pushing for every supply 50 mV up with codes, ``v_int``
and the bias current held. The pushing is split into the move of the ``ictl`` current itself
(the DAC, V-to-I and bias output conductance) and the ring's own pushing at fixed current (the
pushing less the gain times that move). The feed margin is the least of the feed mirror's and
cascode's drain-source voltage over its saturation voltage at the peak of ``vring`` over the
settled window. The locked corners add three points, two of which coincide with range points.

.. list-table::
   :header-rows: 1

   * - Figure
     - Over the 15 points
     - Worst at
   * - Current gain (printed, no row)
     - 0.573-0.673
     - tt 110 C 1.71 V
   * - Supply pushing (%/V)
     - -4.47 to +2.01
     - ss 110 C 1.71 V
   * - Of which the ``ictl`` current (%/V)
     - +0.34 to +0.59
     - ss -40 C 1.71 V
   * - Of which the ring at fixed current (%/V)
     - -4.81 to +1.76
     - ss 110 C 1.71 V
   * - Feed margin, cascode / mirror (mV)
     - 63.0-390.3 / 90.3-234.3
     - ss 110 C 1.71 V
   * - ``vring`` mean / peak (V)
     - 0.996-1.199 / 1.000-1.206
     - ss -40 C 1.71 V
   * - Preset farthest from its rail (% of vdd)
     - 0.0-0.2
     - ff 110 C 1.71 and 1.89 V

A current-fed ring's step is g times the slices' share, so its spread over the range follows
the spread of g. The starved ring's figures at these points, and the stage variants that led to
feeding the ring on its own node, are in the design failures ("Ring current control").

Other blocks over the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The short block benches were run at the 12 range points and the crossed corners (120 runs, ``signoff
sim`` with ``--at``, schematic) before the ring, its feed, the clock buffers, the bias cell and the
pump were changed, and each row got an own row at the point where its figure was worst
(``signoff/rows``): the retiming slack at ss -40 C 1.71 V, the loop delay and pump compliance there,
the pump mismatch at ff -40 C 1.71 V, the CTLE common mode at ff 110 C 1.89 V and ss -40 C 1.71 V,
the code-7 peaking at ff 110 C 1.71 V, the bias currents at both ends, and the slicer's current and
kickback at ff 110 C 1.89 V. The deserializer and window comparator kept at least 3.5 times their
limits everywhere in that sweep, so they have no extra rows. CI runs every such row. The slicer's
current misses at ff 110 C 1.89 V (108.0 uA against 100 uA; slicer bench, schematic) and is on the
pending list with three attempts. The kickback at the other slicers' sampling instants there, behind
the new clock buffers, is 3.31 mV against 3 mV, so it still misses and is on the pending list too.
The retiming slack at ss -40 C 1.71 V is 142.2 ps against 100 ps.

The lane at the range's extremes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossed-lane`` runs the whole lane bench (transistors, extracted ring, codes from the C
training on the RTL around the model) at the two extremes of the range, outside CI. It has not
been run on the current-fed ring. The runs below are of 2026-12-22 on the sources of
``9b83f79``, the last starved ring, both corners with their passives at the same extreme,
18 minutes for the two side by side.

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

Every lane row was met at both points. The dither at ss cold was above the plan's 0.1 UIpp, as
at the locked slow corner of that time.

Supply ripple
~~~~~~~~~~~~~

``make supply`` runs the whole lane bench at tt_27C_1v80, outside CI, with ripple on the lane's
``vdd``. The source is an ideal 1.8 V plus a 15 mV sine at 10 MHz (30 mVpp), behind 1 nH and
0.5 ohm. The drivers, references and code levels stay ideal. It has not been run on the
current-fed ring. The runs below are on the starved ring, whose supply pushing was the reason
for feeding the ring on its own node. The run of 2026-12-21 was made on
the working tree of bcb6e60, which holds the sources of b964791 with the ripple option added to
the lane bench (transistors, merged extracted ring, codes from the C training on the RTL around
the model). The lane drew 5.76 mA from ``vdd`` on average, so its supply sat 2.9 mV below the
source. The column without ripple is the typical corner of the CI run of b964791.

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

The lane made no errors with the ripple, and the ripple cost 0.056 UI of eye width and raised
the dither from 0.114 to 0.176 UIpp. The model has no supply ripple, and its ring differed from
the lane's by 0.155 %, so the ring row (at most 0.1 %) was missed and ``make supply`` ended in
an error. Every other lane row was met. The target also checks that the bench printed each of
its figures as a number, and all of them were.

The run of 2026-12-22 on the sources of ``9b83f79`` (the last starved ring, codes 4, 5, 35)
made no errors in 160 bits from bit 92 either, but its clock stayed within 0.1 UI of its lock
point only from bit 161, which leaves 91 bits for the eye against the
bench's 127, so the bench printed no eye and ``make supply`` ended in an error. Read from the
run's own waveforms with the bench's phase functions (a scratch script), the clock's phase over
the compared bits spans 0.191 UIpp, against 0.073 UIpp without ripple in the CI run of
``95d59c9`` and 0.176 UIpp with ripple in the run on bcb6e60.

Bench time
----------

Every command bench prints its own CPU seconds with its ngspice runs (``bench_cpu_s``); for the
deck benches the table gives the span of their run folder's file times. The whole of ``.ci/run``
took 48 minutes in the CI run named at the top (44 minutes in the run of ``a0e51b5``), against
an aim of 30 minutes, and the lane configuration's spec benches took 2,706 s and its planted
faults 139 s. The lane, model and training benches wait 60-80 ns in each of their ring points for
the ring to settle after reset. The last column is the CI run of
``95d59c9`` on the starved ring (22.5 minutes in all), whose order the table keeps.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s a run
     - In all
     - CPU s a run, ``95d59c9``
   * - ``lane``
     - 3 corners
     - 1,377 / 1,748 / 1,537 (tt / ss / ff)
     - 4,662
     - 642 / 1,073 / 704 (tt / ss / ff)
   * - ``ring_range``
     - 12 points
     - 198-353
     - 2,898
     - 136-174
   * - ``flow``
     - 1
     - 619 (526 s wall)
     - 619
     - 548 (315 s wall on four threads)
   * - ``ring``
     - 3 corners
     - 595 / 512 / 1,082
     - 2,189
     - 178 / 168 / 203
   * - ``training``
     - 3 corners
     - 776 / 623 / 895
     - 2,294
     - 156 / 152 / 176
   * - ``model``
     - 3 corners
     - 758 / 597 / 859
     - 2,214
     - 158 / 149 / 166
   * - ``slicer_quad``
     - 3 corners, 2 points
     - 79 / 80 / 83, own points 66.7 and 67.2
     - 376
     - 78 / 74 / 86, own points 65 and 72
   * - ``latency``
     - 3 corners, 1 point
     - 184 / 178 / 204, own point 195
     - 761
     - 55 / 52 / 57, own point 55
   * - ``quad``
     - 10 samples at tt, 10 at ss_110C_1v71
     - 40-45 at tt, 28-35 at ss
     - 727
     - 16-24
   * - ``cdr`` (deck)
     - 3 corners, 2 points
     - 14-35 s wall
     - 110 s wall
     - 23-64 s wall
   * - ``deser``
     - 3 corners
     - 73 / 67 / 84
     - 225
     - 60 / 51 / 63
   * - ``slicer_offset`` (deck)
     - 10 samples at tt
     - 18-28 s wall
     - 220 s wall
     - 14-22 s wall
   * - ``logic``
     - 1
     - 164
     - 164
     - 162
   * - ``wincmp`` (deck)
     - 3 corners
     - 34-37 s wall
     - 106 s wall
     - 31-37 s wall
   * - ``ctle_pick``
     - 3 corners
     - 35 / 41 / 146
     - 222
     - 29 / 32 / 41
   * - ``channel``
     - 1
     - 22
     - 22
     - 26
   * - ``ctle_ac``, ``slicer``, ``ctle_op``, ``bias``, ``term`` (decks)
     - 22 in all
     - up to 13 s wall, and 120 s for ``ctle_ac`` at ff
     - 188 s wall
     - under 12 s wall each

Margins
-------

Every row of both configurations, at the corner nearest its limit, with the room to the limit in %
of the limit (blank where the limit is zero). The table is made by ``doc/margins.py`` from the
values that ``signoff run`` wrote for each row, here those of the CI run of ``d520f7e`` for both
configurations. The missed spec rows are those of "Known limits", and three stretch rows are missed
as well. The ring rows are read before the ring settles after reset, where at ss, 110 C it still
runs up to 3.2 % fast, so the fast-side margin behind the 5.803 % of ``band_margin`` is smaller by up
to that much (see "Known limits").

.. include:: margins.rst

Known limits
------------

Every item below is on the pending list. The slicer items, the dither, the pull-in, the eye
with aggressors and the lane's CPU time have three recorded attempts each in the design
failures document.

- The loop delay is 1.389, 1.549 and 1.189 clocks at tt, ss and ff and 1.533 clocks at ss,
  -40 C, 1.71 V against 1.3 (CI run of ``d520f7e``, extracted ring). The slices switch within about 40 ps of a decision, but the detector still retimes
  both triplets a whole clock after their first sample. The decision path is the next change
  (design review, case 25).
- At fixed codes the ring runs slower at 110 C than at -40 C by more than the DAC span of about
  7 % each side, so codes acquired at one end of the range run out at the other. The ring bench
  read a drift room of -23.4 codes at ff_n40C_1v89, 1.95 at ss and -0.45 at tt, and the range
  bench -24.9 codes at worst, with 10 of the 12 points under 1 code (CI run of ``d520f7e``,
  extracted ring). The fix is an ``ictl`` that rises with temperature (design failures, "Drift
  over temperature beyond the DAC span"). Two attempts are recorded there: an ideal share, and a
  PTAT cell in the DAC that met the rows but was taken out. The two failures that came with the
  cell were later traced to the latency bench's stop time and to the kit's mismatch draw order,
  not to the cell.
- The ring settles for about 60 ns after reset's release (see "Current-fed ring"), and the ring
  and range benches still read their sweeps 3-12.5 ns after release, where the ring runs up to
  3.2 % fast at ss, 110 C, 1.71 V and 1.06 % at tt (scratch runs of the extracted ring). Their
  codes, band margins, DAC spans and drift room are read on that early ring, so at ss, 110 C the
  fast-side band margin, the room for a bias current that runs low, is smaller than the tables show
  by up to 3.2 %. The settled ring has not been read at the other range points. The benches read
  K_int and the proportional steps 10-16 ns after release: at ss, 110 C, 1.71 V, band 0, DAC 43 the
  late step read 1.156 % there against 1.105 % settled (60-72 ns) and K_int 2.45 against 2.14 %/V
  (design failures, "Model ring read before the feed settled"). The fix is a release that holds
  ``vring``.
- Read after the feed settles, the model's ring at tt, band 4, code 63 reaches only 619.0 MHz at
  110 C, so the logic case ``temperature_ramp`` runs the DAC to its end and loses lock at the
  hot end, and ``logic_failures`` reads 1 of 60. This is the drift beyond the DAC span above.
- The feed adds 0.38-0.58 pF on ``vring`` (AC, schematic) and the extracted ring carries 630 fF
  of wiring on it, against about 1 pF in all that the loop-delay budget allows (design review,
  case 25). The whole has not been measured yet.
- The slice cascodes leave saturation at ss, 110 C, 1.71 V at 280 uA of ``ictl`` (by 34 mV, in a
  scratch run), since the switch drops about 70 mV.
- A band capacitor whose switch is off leaves its bottom plate floating, and its DC level
  depends on the start-up history: at 1.75 mA, tt, band 8 settled at 592-643 MHz in scratch runs
  with different starts (schematic ring, ideal feed). The benches start from a fixed operating
  point, so their figures repeat, but a real start may not.
- The band capacitors load only the four output nodes of the ring, so its inner nodes are not at
  45 degrees. The outputs are in quadrature by symmetry.
- The integral pump's charge per pulse moves with ``v_int`` (8.3 up and 7.1 down fC at 0.7 V,
  6.6 and 8.1 fC at 1.1 V, scratch toggling run at tt), because its switched source nodes swing
  between its dump and ``v_int``. No row covers it.
- The window must hold the 0.41 % that acquisition may leave, which needs K_int of at least 2.1 %/V,
  and the meter accepts a code up to about 2.6 counts from 640 (0.51 % with the far end), which
  needs about 0.57 % of window. K_int is 2.23 %/V at its lowest (ss, 110 C, 1.89 V), read before
  the ring settles. At ss, 110 C, 1.71 V the early reading was 14 % above the settled one (above),
  so the settled figure at the lowest point may be under 2.1 %/V. The V-to-I keeps its own gain
  rather than a fixed share of the ring's current (design review, case 27).
- A DAC step while running led the sampling phase by 0.18-0.25 UI within 6 ns in the review of
  the signed-off lane. There are no current-steering DAC cells and no DAC-step bench yet.
- The slicer's single-ended kickback is 78-109 mV through 400 ohm, mostly common mode, and gone
  within about 100 ps. The differential kick is within budget, and so is the kick at the sampling
  instants except at ff, 110 C, 1.89 V (below). Input switches that open during the decision brought
  the single-ended kick to 7-9 mV but could not follow the input in the four-slicer bench.
- The slicer's supply current misses at ff, 110 C, 1.89 V (108.0 uA against 100 uA, slicer bench).
  The kickback at the sampling instants missed there too before the clock buffers changed (3.85 mV
  against 3 mV, four-slicer bench), and still misses behind the present ones at 3.31 mV (CI run of
  ``d520f7e``). See "Other blocks over the range".
- On the starved ring the recovered clock's dither in the lane was 0.073, 0.113 and 0.119 UIpp at
  tt, ss and ff (CI run of ``95d59c9``), above the plan's 0.1 UIpp at ss and ff, because the settled
  clock follows the PRBS7 pattern's edge positions. On this ring it is 0.065, 0.126 and 0.094 UIpp
  (CI run of ``d520f7e``), above the plan at ss only. In the model 0.1 UIpp needs a tracking step
  near 0.9-0.95 %, below the 1.0 % of ``ring_prop_step``.
- The model pulled in from half a UI in 117-153 UI against the plan's 60 UI in the CI run of
  ``95d59c9`` (123, 104 and 116 UI at tt, ss and ff on this ring). The ring has gear slices for
  pull-in (``prop_gear``), but the lane ties them to ``vss`` and the sequencer raises no gear
  after ``cdr_en`` yet. No lane run yet starts half a UI from its lock point, the worst start
  for pull-in.
- The eye with aggressors was 53.3 % of the quiet eye at ff on the model in the CI run of
  ``95d59c9``, below the 55 % stretch row (53.3 % on this ring too). Only a band-limited CTLE (about
  115 fF on each output) reached 56.8 % in the model, at 9-20 % of the eye height. The model's
  aggressor search steps launch offsets by 1/8 UI, which reads this ratio about a point high at ff.
- The lane bench took 1,377, 1,748 and 1,537 CPU s at tt, ss and ff with its block simulations,
  model and training in the CI run of ``d520f7e`` (642-1,073 CPU s on the starved ring in the CI
  run of ``95d59c9``), against the plan's 400 s aim for a run. Its ring points now wait 60-80 ns
  for the ring to settle after reset. The lane configuration's spec benches took 2,706 s in that
  run and the whole run 48 minutes, over CI's 30-minute aim (see "Bench time").
- Over 30 mismatch samples of another seed at tt (``signoff sim`` of the quad bench with
  ``--samples 30 --seed 2`` on ``a0e51b5``, outside CI), the current-fed ring started in every
  sample and its quadrature error read 1.05-3.47 degrees against the 4-degree limit. On the
  starved ring the same seed had put 1 of 30 samples on the merged extraction and 2 of 30 on the
  flat one over the limit.
- Two CI runs of the same benches on the starved ring (``95d59c9`` and ``9b83f79``) agreed at tt
  and ss to every printed digit, but not at ff: the ff simulations were not bit-identical from
  run to run, for a cause not found.
