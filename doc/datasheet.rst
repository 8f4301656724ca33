Receive lane datasheet
======================

The lane receives 1.25 Gb/s NRZ from a short twinax channel and delivers 8-bit words on a
156.25 MHz clock to the logic, which builds 40-bit words. It runs from 1.8 V +-5 % on SKY130.
Every figure below names the run that made it and says whether it comes from the schematic
(transistors of the kit with junction areas and estimated wire loads), the model or an
extracted layout. No figure is extracted yet, because nothing is drawn, and the bit-by-bit
model does not exist yet.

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

Bring-up at the lane's ports is: hold ``rst_n`` low while the supply comes up (the ring is
held in a complementary state and the dividers in reset), set ``band`` and ``dac``, hold
``int_hold`` high so that ``v_int`` sits at ``vref_mid``, release ``rst_n``, then release
``int_hold`` and set ``cdr_en``. ``dout`` changes on the falling edge of ``clk_word`` and is
captured on the rising edge. Bit 0 of ``dout`` is the oldest bit.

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

Run: ``signoff run signoff/lane.toml`` on 2026-12-20, bench ``lane``, schematic. The lane bench
simulates 360 bits of PRBS7 from the far-end driver through the channel model, the pads and
the whole receiver with both aggressors switching half a UI after the victim, feeds the 8-bit
words to the data path RTL in Icarus and compares the 40-bit words with the sent bits from the
first word boundary at or after bit 80. A run of this length shows that the lane works, and
says nothing about its error rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_110C_1v71
     - ff_n40C_1v89
   * - Errors / bits compared
     - 0 / 240
     - does not lock
     - 0 / 240
   * - Eye height at the slicer inputs (mV)
     - 346.6
     - 
     - 216.7
   * - Eye width at the slicer inputs (UI)
     - 0.857
     - 
     - 0.752
   * - Recovered clock dither (UIpp)
     - 0.126
     - 
     - 0.189
   * - Energy (pJ/bit, every supply and reference)
     - 6.90
     - 
     - 8.00
   * - Codes: CTLE, band, DAC
     - 7, 9, 31
     - 7, 6, 26
     - 7, 15, 22

The codes come from the lane bench itself at each corner: the band and DAC from a short ring
sweep with the real clock-buffer loads (every band at mid code, the nearest three bands at three
codes, then five codes around the pick), and the CTLE code from the peak-distortion eye of the
channel, termination and CTLE responses. At the slow corner the loop does not lock. The
slicer's clock-to-q there (0.47-0.57 ns) is longer than the 0.44 ns the phase detector was
shown to tolerate, which is the likely cause and is not fixed yet.


Block results
-------------

Run: ``signoff run signoff/lane.toml`` on 2026-12-20, every figure from the schematic.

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
     - 3-12
     - 4.77 / 10.26
     - 6.23 / 11.43
     - 3.33 / 8.53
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
     - 433
     - 569
     - 335
   * - Slicer differential kickback (mV)
     - at most 10
     - 6.4
     - 5.5
     - 6.4
   * - Slicer offset sigma, 10 fixed-seed samples (mV)
     - at most 5
     - 4.3
     - 
     - 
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
   * - Detector latency to ring current (clocks)
     - at most 1.3
     - 1.15
     - 1.18
     - 1.12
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
   * - Ring frequency step for 4 uA into ictl (%)
     - 1.0-1.5
     - 1.39
     - 1.13
     - 1.38
   * - K_int through the V-to-I (%/V)
     - 1.5-4
     - 2.60
     - 1.80
     - 3.11
   * - DAC step (%)
     - at most 0.28
     - 0.273
     - 0.226
     - 0.269
   * - Band step (%)
     - at most 6
     - 4.16
     - 4.37
     - 3.69
   * - Ring start from a supply ramp and from the latched state
     - both start
     - yes
     - yes
     - yes
   * - Deserializer errors over two divider start phases
     - 0
     - 0
     - 0
     - 0
   * - Deserializer setup / hold margin (ps)
     - at least 150
     - 670 / 625
     - 608 / 534
     - 658 / 703
   * - Clock buffer edge / skew (ps)
     - at most 80 / 10
     - 48.9 / 1.9
     - 59.9 / 2.5
     - 38.9 / 1.4

Supply current at tt from the block benches of the same run: CTLE 1.30 mA, four slicers
0.33 mA, ring with DAC and V-to-I 1.97 mA, four clock buffers 0.82 mA, deserializer and dividers
0.39 mA, detector and charge pump 0.12 mA. The lane bench's 6.90 pJ/bit at tt is 8.6 mW from every supply.

Known limits of this first cut
------------------------------

- The slow-corner lane does not lock (see above).
- The slicer's single-ended kickback is 27-49 mV through 400 ohm, mostly common mode. The
  differential kick is within budget.
- The recovered clock's dither is 0.13 UIpp at tt and 0.19 UIpp at ff, above the plan's
  0.1 UIpp.
- Over the typical run ``v_int`` climbs from 0.90 V to about 1.04 V, so the ring in the lane runs
  about 0.4 % slower than in the sweep. The centring loop of the logic is meant to take this
  drift over, and it is not built yet.
- The band capacitors load only the four output nodes of the ring, so its inner nodes are not at
  45 degrees. The outputs are in quadrature by symmetry, and no mismatch run was done.

