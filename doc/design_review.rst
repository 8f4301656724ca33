Design review
=============

The plan of the lane was reviewed twice before design work, once by reading it against the
specification and the locked rows, and once more against the plan alone. After the first lane
the changed parts of the plan were reviewed again, and the first lane's waveforms gave three
more cases. The signed-off lane was reviewed once more against the whole specified range, and
again after the ring was redesigned for that range. The plan that moved the ring onto its own
supply node was read once more (cases 23 to 29). Each fault below was shown by a worked case. The table keeps the case, its severity, the fix taken into the plan or
the design, and the bench or test that covers it now. "Not covered yet" means no run of this
project shows the fix, and the part stays on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A proportional step of 2 % held for a 1.6 ns clock, with a two-clock detector latency,
       dithers the recovered clock by about 0.2 UIpp and takes the slow-corner eye width to
       0.45 UI or below.
     - Binding row
     - Early and late come from the SR-latch outputs and are retimed once, so the latency to
       ring current is at most 1.3 clocks. The proportional step is 1.25 % (4 uA into the
       ring's control node).
     - ``cdr`` bench prints ``latency_clocks`` at three corners. The ``lane`` bench prints
       ``dither_uipp`` over the compared bits, and the ``model`` bench prints the model's
       dither and its worst pull-in from start phases up to 0.5 UI.
   * - 2
     - Two aggressors each reach the slicers at 0.158 of the victim, so at a half-UI launch
       offset they take up to 32 % of the 1010 eye. At 0 UI they move the crossings by about
       0.2 UI, which a bench fixed at half a UI never shows.
     - Margin
     - Quiet-eye target of 150 mV at the slow corner. The model sweeps the launch offset and
       the lane runs the worst offsets for height and width.
     - ``model`` and ``ctle_pick`` benches: worst eye over lags and offsets for every code at
       three corners. The ``lane`` bench runs the worst pairings for height (and for width at
       ss_110C_1v71) of the trained code.
   * - 3
     - The locked FEXT row bounded only the weaker neighbour.
     - Margin
     - One locked row for each neighbour.
     - ``channel`` bench, rows ``channel_fext_left`` and ``channel_fext_right``.
   * - 4
     - A tail mirrored from the fixed 20 uA into res_high_po loads moves the CTLE output
       common mode by about +-0.2 V over corners, so no design meets a 1.2-1.45 V window.
     - Margin
     - The tail current is ``vref_ir`` across a res_high_po replica of the load, so the load
       drop is twice ``vref_ir`` at every corner and the common mode moves with the supply
       only, 1.25-1.45 V.
     - ``ctle_op`` bench, codes 0 and 7 with four slicer loads, three corners.
   * - 5
     - Contact heads and body of res_high_po move apart over corners, so a practical 50 ohm
       array reaches 58.8 ohm at ss and 42.1 ohm at ff.
     - Cosmetic
     - Budget of 50 ohm +18/-17 %.
     - ``term`` bench, three corners.
   * - 6
     - A binary search stops up to one DAC step from the target, so a good answer can read
       3 counts off and be rejected, and an accepted one can leave ``v_int`` outside the window.
     - Binding row
     - The logic measures the kept code and the next one up and keeps the nearer. DAC half span
       of 8-9 %, a step of at most 1.8 counts.
     - DAC step by the ``ring`` bench at three corners. ``logic`` bench: the target moved across
       one DAC step in 16 positions at +1000 and -1000 ppm, every case locks with a residual of
       at most 0.4 %, and the ring that cannot reach 625 MHz ends in the error state.
   * - 7
     - A PMOS-input StrongARM comparing ``v_int`` with 1.1 V works in weak inversion and
       decides far too slowly, so the upper side of the centring loop is dead.
     - Margin
     - NMOS-input StrongARM for ``vref_hi`` and pfet_01v8_lvt-input StrongARM for ``vref_lo``.
     - ``wincmp`` bench: ``v_int`` ramped +-30 mV around each threshold on the integrator at
       the window clock, three corners. ``logic`` bench: drift past each threshold, and the
       centring loop steps the DAC the right way.
   * - 8
     - The plan called +-0.5 % of window at least two DAC steps, which is false.
     - Cosmetic
     - One step moves ``v_int`` by at most 0.11 V, with the DAC span capped at 9 %.
     - ``ring`` bench prints the DAC step and K_int at three corners.
   * - 9
     - A 40-section ladder resolves 100 ps edges only below about 2 ns of delay, and three
       serial corners of the lane take over 30 minutes.
     - Margin
     - At least 20 sections per ns of ladder delay, at most 1.5 ns of ladder, and corners
       side by side.
     - ``channel`` bench, row ``channel_pulse``. The generator refuses a table with too few
       sections for the slowest delay of the ladder. CI time is in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With one crossover the two four-inverter chains form one loop of eight inverters. The
       state with both nodes of each stage equal is a stable DC state, a supply ramp can
       settle there, and nothing in the plan's ports can leave it.
     - Binding row
     - The ring has a reset on ``rst_n`` that forces complementary levels and holds the ring
       still. Releasing ``rst_n`` starts the ring and the dividers together.
     - ``ring`` bench prints ``start_ok`` at three corners, from a supply ramp with no initial
       conditions and from the latched state.
   * - 2
     - The CTLE sweep in training never relocks, so a code that closes the eye lets ``v_int``
       walk out of the window and spoils the codes after it.
     - Binding row
     - For each code the training restores the acquired DAC code, presets ``v_int``, restarts
       the CDR and waits for lock with a time-out before counting. The sweep starts after
       frequency acquisition.
     - ``logic`` bench case ``ctle_sweep_closed_eye`` and the ``training`` bench at three
       corners, on the model and on the RTL around it.
   * - 3
     - No edge is agreed for ``dout``, so clock-tree delay in the logic can capture it during
       its transition.
     - Binding row
     - ``dout`` changes on the falling edge of ``clk_word`` and is captured on the rising edge.
     - ``deser`` bench, rows ``dout_setup`` and ``dout_hold``: ``dout`` settled at least 1.6 ns
       before and held at least 1.6 ns after the rising edge, three corners. The flow's input
       delays from the deserializer bench are pending with the flow.
   * - 4
     - All drivers send the same 127-bit sequence, so each victim pattern always meets the
       same aggressor bits. A fixed start state can miss the worst pairing.
     - Margin
     - The model combines the victim's ISI with each aggressor's crosstalk independently over
       whole-bit lags and fractional offsets, and the transistor lane runs the worst pair.
     - The model's worst eye over lags 0-126 and offsets 0 to 7/8 UI for every code
       (``model`` and ``ctle_pick`` benches). The ``lane`` bench runs the chosen code's worst
       pairings and names them in its log.

Review of the corner, model and training plan
---------------------------------------------

The changed plan (slow-corner timing, relock in training, the model's aggressor search, lock
time from the RTL, benches and CPU) was read against the specification and the first lane's
measured figures. Nothing was simulated for this review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A relock time-out before a CTLE code ended in the error state, so a closed code ended
       training, and a reset in between could keep another DAC code.
     - Blocks training
     - A relock time-out in the sweep fails that code alone (state HOLD, result 5), asserts
       ``int_hold``, drops ``cdr_en``, and the sweep goes on against the same acquisition.
     - ``logic`` bench case ``ctle_sweep_closed_eye``: the closed code fails, later codes lock
       with zero errors and ``ACQ_DAC`` stays. ``training`` tests with a closed code on the
       model and on the RTL.
   * - 2
     - The (2D+1) rule gives 0.093 UIpp, but the first lane measured 0.126-0.189 UIpp while
       ``v_int`` pulled in during the compared bits.
     - Margin
     - The width budget takes the measured dither, and the lane presets ``v_int`` where the
       model's loop settles for its codes.
     - ``lane`` bench prints ``dither_uipp`` and ``vint_drift_mv`` at three corners; the lane log
       gives the preset.
   * - 3
     - An edge slicer resolving a small input at ss regenerates after the next data clock edge,
       and its kickback reaches the other slicers' sampling instants.
     - Eye height and agreement
     - Kickback at the other slicers' sampling instants at most 3 mV; the model's slicer takes
       the kickback.
     - ``slicer_quad`` bench, row ``slicer_kickback_at_sampling`` at three corners.
   * - 4
     - The worst pairing was searched before the code was chosen, so training and the lane could
       judge a code on another code's pairing.
     - Margin
     - The model finds the worst pairing of each code, training counts each code at its own, and
       the lane runs the chosen code's.
     - ``training`` and ``lane`` logs name each code's pairing.
   * - 5
     - A lane run cost about 3.1 CPU s a bit, and the slow-corner bench ran its two runs in series
       after the model, about 21 minutes.
     - CI time
     - Lane runs of 330 bits, the two slow-corner runs side by side, lane benches listed first.
     - CPU seconds of each bench in the closing record of the run; ``lane_cpu_time`` stays on the
       pending list.

Findings from the first lane's waveforms
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ring in the lane ran 0.87-0.92 % slower than the sweep put its code, because the sweep
       fed the DAC and V-to-I from ideal 10 uA sources. At ss this was beyond the proportional
       hold-in and the lane did not lock.
     - Blocks every ss row
     - Every ring simulation that feeds codes or the model takes its bias from the bias cell
       with the lane's loads; the slicer was made faster as a margin item.
     - Row ``lane_ring_model_error`` (at most 0.1 %) at three corners; rows
       ``slicer_retime_slack`` and ``slicer_kickback_at_sampling``; the lane's PRBS rows at ss.
   * - 2
     - The best eye was at CTLE code 7 at every corner, while training takes the middle of the
       passing range.
     - About a third of the eye
     - Boost range moved: best code 3 at tt, 2 at ss and 5 at ff.
     - Rows ``ctle_best_code`` and ``ctle_best_code_typical``; training trace.
   * - 3
     - The data slicers sampled about 0.15 UI after the eye's centre in the first typical lane.
     - Eye width and jitter tolerance margin
     - Measured again on the trained codes with the faster slicer: the sampling instant lies
       within 0.02 UI of the centre at three corners, so no skew was added.
     - ``lane`` bench prints ``sample_offset_ui``, the ``model`` bench its own.

Review of the signed-off lane
-----------------------------

After the lane was signed off at the three locked corners, its rows were read against the
specification, its netlists were read, and its ring, DAC and loop nodes were simulated at points
of the specified range that CI does not run. The changed plan was then read once more. Cases 1
to 8, 13 and the eye window of case 12 are closed. The others are open until the loop is
measured on its own nodes, and stay on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The PRBS rows count errors after 80 settling bits, but the lane compared from bit 190,
       so errors during pull-in were never counted.
     - Eases a binding row
     - Every lane run compares from the first word boundary at or after bit 80.
     - ``lane`` bench prints ``first_compared_bit`` and ``bits_compared``, and each run's log
       names the compared bits, at three corners.
   * - 2
     - The logic bench ran around a parameter set made before the ring was drawn, and nothing
       noticed.
     - Voids four logic rows
     - The set is remade from the model bench at tt and records a digest of the schematics,
       SPICE levels, layout script, channel and model sources. The logic bench refuses a set
       whose digest does not match the tree.
     - Tests: an unchanged tree passes, a changed schematic or a set without a digest fails.
   * - 3
     - The lane took its codes from training on the Python copy of the logic; the RTL's codes
       were compared only in the training bench.
     - Cosmetic
     - The lane bench runs the C training on ``rx_logic`` around the model and takes its codes.
       It fails when training on the Python copy chose other codes.
     - ``lane`` log names the RTL run and both runs' codes at three corners.
   * - 4
     - No test covered the worst-picks of the benches, so a ``min`` changed to ``max`` passed.
     - Trust in every worst-corner row
     - One helper picks every worst, tested with unequal values in both orders.
     - ``tests/test_worst.py`` and the tests of each bench's measurement.
   * - 5
     - The model's integrator capacitance was a fixed 4 pF and its slicer offset spread the
       row's 5 mV, while the datasheet said every parameter is simulated.
     - Cosmetic
     - The integrator capacitance is simulated at each corner. The offset spread stays the
       slicer row's bound, and the datasheet says so.
     - ``model`` bench's parameters; datasheet, "Model results".
   * - 6
     - The flow's input delays copied one deserializer run, so the slack rows would not follow
       a changed deserializer that still meets its rows.
     - Margin on the logic
     - Input delays from the bounds of rows ``dout_setup`` and ``dout_hold``.
     - ``flow`` bench.
   * - 7
     - At ss, -40 C and 1.71 V the ring's fastest code runs at 571 MHz.
     - Blocks the band and PRBS rows inside the range
     - One ring for the whole range: low-threshold cores, latch and p tails, redrawn and
       extracted; its band rows hold at all 15 points.
     - ``ring_range`` rows with ``at`` over -40/110 C and 1.71/1.89 V at each process, besides
       the ``ring`` bench's rows at the locked corners; ``make crossed-lane`` runs the lane at
       ss_n40C_1v71 and ff_110C_1v89 (datasheet, "Supply and temperature range").
   * - 8
     - At fixed codes the ring moves 582-669 MHz between -40 and 110 C, beyond the DAC span,
       and nothing re-selects the band in tracking.
     - Blocks lock over the range
     - A ring whose drift fits the DAC codes left after acquisition; relock with a new band
       search when the DAC reaches an end.
     - Rows ``ring_drift_room`` and ``ring_range_drift_room`` (DAC codes left after the DAC has
       brought the acquired band back to 625 MHz at -40 and 110 C); ``logic`` cases
       ``temperature_ramp``, ``dac_limit_high`` and ``dac_limit_low``.
   * - 9
     - A DAC step while running leads the phase 0.18-0.25 UI within 6 ns, because the switching
       drains pull the shared gate low.
     - Horizontal margin at each centring step
     - Current-steering DAC cells with a dump node and a stiff gate.
     - Not covered yet.
   * - 10
     - The latency row and the model's loop delay come from a pump loaded by an ideal source
       into a diode; on the ring's own ``ictl`` the latency reads about 0.45 clock longer.
     - Hides a budget miss
     - Latency measured on the ring's ``ictl`` with the ring running; the model takes it.
     - Bench ``latency``: the running extracted ring's phase response to one late decision,
       rows ``cdr_latency`` at three corners and ``cdr_latency_ss_cold``, and the model's loop
       delay from the same run at its corner. The rows read 1.55-2.01 clocks against 1.3 and
       are on the pending list until the tail slices of the redesigned ring.
   * - 11
     - The ring pushes 41 %/V at typical and every bench has an ideal supply.
     - Margin
     - Pushing printed at every corner; the lane run with supply ripple outside CI.
     - Benches ``ring`` and ``ring_range`` print ``pushing_pct_per_v`` at the 15 points;
       ``make supply`` runs the lane at tt with 30 mVpp at 10 MHz behind 1 nH and 0.5 ohm,
       recorded in the datasheet (no errors, dither 0.176 UIpp).
   * - 12
     - Pull-in from half a UI can take 184 bits, and a short run measured the eye over fewer
       than 127 bits after pull-in.
     - PRBS rows at the worst start; eye can read high
     - The eye is measured over at least 127 bits after the data clock has pulled in, and the
       bench fails when fewer follow. A worst-start run and an acquisition gear are still to
       come.
     - Eye window: ``lane`` bench prints ``pull_in_bit`` and ``eye_bits`` and logs the window
       at three corners. Worst start and gear: not covered yet.
   * - 13
     - The band search at mid-DAC can stop a whole band step from 625 MHz.
     - Margin; can block acquisition
     - After the binary search the band next to the kept one on the other side of the target
       has always been counted at mid-DAC already; the logic keeps whichever count lies nearer
       640 (RTL and the model's copy), and counts band 0 too when every band reads slow.
     - ``logic`` bench cases ``boundary_plus_p0`` to ``boundary_minus_p7`` (the target moved
       across a band boundary in 8 positions at both signs); training agreement in the
       ``training`` and ``lane`` benches.
   * - 14
     - With K_int of 1.70 %/V at ss the window holds less than the residual acquisition may
       leave, so the centring loop steps the DAC right after lock.
     - Margin
     - K_int of at least 2.1 %/V, or a tighter acceptance.
     - ``logic`` case ``residual_at_acceptance_edge``: with the typical set, ``v_int`` settles
       at 1.048 and 0.748 V for the 0.41 % residual with no centring step. K_int at ss is still
       1.77 %/V, and the meter accepts codes up to about 2.6 counts away (0.51 %), so the case
       stays open.
   * - 15
     - A fixed 4 uA proportional current gives 1.03 % at ss and 1.44 % at ff.
     - Margin
     - Proportional current a fixed fraction of a replica of the ring's starving current.
     - Not covered yet.

Review of the lane over the range
---------------------------------

After the ring was redesigned with low-threshold devices for the whole range, the lane was
reviewed again: a CI run on a clean clone, lane runs at points and start phases that CI does not
run, a reading of the changed ring, detector, pump, DAC and V-to-I netlists with hand
calculations, and simulations of the extracted ring outside the benches at the three corners.
The changed plan was then read once more (cases 20 to 22 and the second half of 16). Cases 16
and 22 are closed, and cases 10 and 11 of the review before are covered. The others are open
until the ring is redesigned so that its current controls it, and stay on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - CI took 70 minutes on 8 cores, about 31,000 CPU s of bench time, most of it the ring
       simulated device by device (338 instances) in the ring, range and quadrature benches.
     - Blocks every further drawn block
     - Every bench simulates the ring with parallel fingers and MIM units merged (111
       instances, the same capacitance on every net, ``mult`` following ``m`` so that mismatch
       scales with the fingers). Ring decks run on KLU and save only what
       they write, the full ring bench sweeps as the range bench does, and the other large
       benches are cut to what their rows need. Rows, corners and range points are unchanged.
     - Every command bench prints ``bench_cpu_s``. The datasheet's "Bench time" lists each
       bench's CPU a corner from the CI run of ``b964791`` on a clean clone: 25.7 minutes and
       about 10,000 CPU s of bench time.
   * - 17
     - The ring's p tails are mirrored for 15 % more current than the n tails and sit in
       triode at ss when hot, so the ring follows its supply (current gain 0.49, pushing
       36.9 %/V at ss, 110 C, 1.71 V).
     - Blocks ``ring_prop_step``; loop margin over the range
     - One tail sets the current and the other follows it, and the stages are gated through
       their biases.
     - Closed by the current-fed ring (case 23 onwards): the stages have no tails. The stage
       variants of the study and their figures stay in the design failures ("Ring current
       control"); the pushing is now a row at the 15 points (``ring_pushing``,
       ``ring_range_pushing``).
   * - 18
     - In reset ``ck0`` sits at 0.80 of vdd, because stage 0's preset fights a DC path through
       its latch tails.
     - Start-up margin
     - Every preset reaches its rail without a DC path.
     - The latch tails' sources go to the rails past the header and footer, and the presets are
       2 and 1 um. Rows ``ring_preset`` and ``ring_range_preset`` (at most 10 % of vdd at the
       15 points; 0.0-0.5 % in the ring benches of the CI run of ``95d59c9``). A state with both
       halves equal, found on the way, is left by the current-fed ring's stronger latch: the
       ring bench now also starts it there with 10 mV between the halves (start mode
       ``held``).
   * - 19
     - The proportional dump diode sits 0.15-0.4 V below ``ictl`` and shares about 1 fC with
       the switched sources on each toggle, an error that follows the transition density.
     - Margin; may feed the pattern-following dither
     - Proportional step by switched tail slices in each stage, or a dump into a buffer of
       ``ictl``.
     - Closed: the proportional path steers slices of the ring's feed inside the ring, and the
       pump keeps only its integral path (row ``cdr_step_symmetry``).
   * - 20
     - With saturated p tails half of each proportional step reaches the ring through
       ``pbias``, a pole near 95 MHz behind the 200 MHz ``ictl`` pole, so the loop delay passes
       its 1.3-clock budget.
     - Loop margin
     - Switched tail slices of about 1.25 % in every stage, with gates of a few fF.
     - Closed: the slices are steered at the feed's drain and pass no bias node;
       ``cdr_latency`` is read on the running ring (bench ``latency``).
   * - 21
     - K_int scales with the ring's current gain, so raising that gain to 0.8 takes K_int at
       ff cold to about 4.1 %/V.
     - Blocks ``ring_k_int`` at ff cold
     - V-to-I gain about 25 % lower; K_int at all 15 points.
     - Not covered yet.
   * - 22
     - Signoff holds a project's own extraction only to an LVS match and half of Magic's
       capacitance, so a merge that lost wiring or junction capacitance would pass and the
       band rows would read fast.
     - Could void every extracted figure
     - Magic's own merge keeps the first finger's junction area (up to 23 % off on the tail
       nets), so the project merges the flat extraction itself and keeps each net's totals.
     - ``tests/test_extraction.py`` holds every net's wiring, gate, junction and MIM totals
       within 1 % of Magic's flat extraction; ``make compare-extraction`` at three corners,
       recorded in the datasheet.

Review of the current-fed ring
------------------------------

The plan moved the ring onto its own node ``vring``, fed by one cascoded source, with the
proportional slices steered straight into that node. A review read the changed plan against
the specification (cases 23 to 27; a fix proposed for case 25 would have eased a row and was
replaced), cases 28 and 29 come from reading the landed lane against the changed plan, and
case 30 from the lane's loss of lock at ss in the CI runs of the current-fed ring, and case 31
from reading the documents' band margins against case 30. With
this ring, cases 17, 19 and 20 close: the stages have no tails, and the slices pass no bias
node. The figures below are from the ``signoff run signoff/lane.toml`` run on the working tree
described in the datasheet's "Current-fed ring".

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The step of a slice of share s is g s, and the current gain g of a current-fed ring still
       spreads over the range, so a fixed share might leave the step under 1.0 % where g is low.
     - Would block ``ring_prop_step``
     - Slices of the feed's own unit, two per decision (1.9 % of the feed), since ``vring`` sets
       itself to the current and g spreads little. A trim set by acquisition follows only if
       the drawn ring spreads more than 1.4 times.
     - ``ring_prop_step`` and ``ring_range_prop_step`` at the 15 points, with the current gain
       printed beside them (bench ``ring``).
   * - 24
     - A slice steered into a dump at ``vss`` swings its steering node on every steer, a bias of
       about -0.3 % of f that follows the transition density.
     - Loop margin
     - The dump is held at ``vring``'s level by a follower with a MIM on the dump node.
     - Row ``cdr_step_symmetry``: early and late phase steps of the running extracted ring
       equal within 5 % (bench ``latency``, three corners), met at 0.7-1.3 % once the
       triplet comes after the dump has settled (``signoff sim`` of the latency bench).
   * - 25
     - The decision reaches its switch 1.226 clocks after the first sample at ss, -40 C,
       1.71 V, which leaves ``vring`` too little of the 1.3-clock row.
     - Blocks ``cdr_latency``
     - Decision path at most 1.0 clock (the new data bit retimed earlier or a faster retiming
       flop) and ``vring`` at most 0.2 clock. The row is not eased.
     - Not covered yet: the detector is unchanged (pending ``lane:spec:cdr_latency``).
   * - 26
     - Each rising ring node draws about I T/8 from ``vring``, so its sawtooth can take the
       feed's cascode out of saturation at the peaks at ss, -40 C.
     - Pushing margin
     - The feed's saturation is judged at the peak of ``vring`` over the period.
     - Rows ``ring_feed_margin`` and ``ring_range_feed_margin`` (at least 50 mV at the peak) and
       ``ring_pushing`` and ``ring_range_pushing`` (at most 10 %/V) at the 15 points.
   * - 27
     - The V-to-I's gain spreads 1.41 times with res_high_po, so with g's spread on top K_int
       spans more than its 1.9 times window.
     - Blocks ``ring_k_int`` at ff cold
     - The V-to-I's output a fixed share of the ring's current for a volt of ``v_int``.
     - Not covered yet: the V-to-I keeps its gain; ``ring_k_int`` and ``ring_range_k_int`` are
       read at the 15 points.
   * - 28
     - A mismatch sample at ss, 110 C stopped the ring in band 0, and no row starts the ring
       under mismatch.
     - Could stop the lane on a real die
     - The current-fed ring starts in every sample of its draw at both points.
     - Rows ``quad_start`` (typical corner) and ``quad_start_ss_hot``, with the quadrature row
       at ss, 110 C too (``quadrature_error_ss_hot``), 10 fixed-seed samples each.
   * - 29
     - The ring's phases swing from 0 V to ``vring``, so an inverter on ``vdd`` decides late on
       every rising edge and not at all where ``vring`` is low.
     - Blocks every row
     - The clock buffer decides where its phase crosses the opposite one, with two swapped
       amplifiers whose outputs are tied.
     - Rows ``ring_duty`` and ``ring_range_duty`` (50 +- 2 % at the 15 points) and the
       quadrature rows.
   * - 30
     - Reset's release lifts ``vring`` by about 170 mV for a nanosecond, and the kick on the
       feed's ``pcas`` and ``pbias`` decays over 10-30 ns, so the ring runs up to 3.2 % fast
       and short runs read it so (found when the lane at ss, 110 C lost lock on the model's
       codes).
     - Blocked the lane at ss; the ring rows read the early ring
     - A release that holds ``vring`` at its running level; until then every frequency that
       sets codes waits for the settled ring.
     - Partly: the model's table and refined points wait 60 and 80 ns, and the lane rows at
       ss held with them in a ``signoff sim`` run of the lane bench; the ring benches' sweep
       and the release stay on the pending list (``ring_release_settling``). Figures from
       scratch runs of the extracted ring.
   * - 31
     - The band-margin row reads the ring up to 3.2 % fast at ss, 110 C (scratch runs), so the bias
       tolerance has less fast-side room than it shows.
     - Margin
     - Case 30's fix.
     - Not covered yet (``ring_release_settling``).
