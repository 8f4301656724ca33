Design review
=============

The plan of the lane was reviewed twice before design work, once by reading it against the
specification and the locked rows, and once more against the plan alone. Each fault below was
shown by a worked case. The table keeps the case, its severity, the fix taken into the plan or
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
       ``dither_uipp`` over the compared bits. The model's pull-in sweep is not built yet.
   * - 2
     - Two aggressors each reach the slicers at 0.158 of the victim, so at a half-UI launch
       offset they take up to 32 % of the 1010 eye. At 0 UI they move the crossings by about
       0.2 UI, which a bench fixed at half a UI never shows.
     - Margin
     - Quiet-eye target of 150 mV at the slow corner. The model sweeps the launch offset and
       the lane runs the worst offsets for height and width.
     - Not covered yet. The transistor lane runs at the typical corner with the aggressors at
       half a UI. The model and its offset sweep are pending.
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
     - DAC step by the ``ring`` bench at three corners. The acquisition logic and its bench are
       not built yet.
   * - 7
     - A PMOS-input StrongARM comparing ``v_int`` with 1.1 V works in weak inversion and
       decides far too slowly, so the upper side of the centring loop is dead.
     - Margin
     - NMOS-input StrongARM for ``vref_hi`` and pfet_01v8_lvt-input StrongARM for ``vref_lo``.
     - ``wincmp`` bench: ``v_int`` ramped +-30 mV around each threshold on the integrator at
       the window clock, three corners. The logic case with drift is not built yet.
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
     - Not covered yet. The logic and the training code are pending.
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
     - Not covered yet. The lane runs the aggressors at lags of 42 and 85 bits and half a UI.
       The model is pending.
