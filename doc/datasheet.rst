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

LANE_RESULTS

BLOCK_RESULTS
