Design failures
===============

Each failure met while designing the lane, with its cause and the fix. The newest entries of a
block come last.

Channel
-------

Channel loss rose as f squared
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first table put the skin corner (R_s / 2 pi L_s) at 0.8 GHz and the dielectric corner
(1 / 2 pi R_d C_d) at 2.5 GHz. Below its corner each single branch gives loss rising as f
squared, so S21 went from -4 dB at 300 MHz to -57 dB at 2 GHz, far steeper than a cable.
We moved the corners to 300 MHz and 1.2 GHz, which gives -6.8, -14.5 and -24.6 dB at 312.5 MHz,
625 MHz and 1.25 GHz.

Ladder delay counted at low frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the loss of a long cable packed into a short ladder, the skin inductance and dielectric
capacitance make the line 2.5 times slower at low frequency than at the edge rate. The first
generator counted sections against the delay at 3.5 GHz (0.57 ns, so 12 sections), which
meets the section rule only at high frequency. It now counts against the slowest delay from
10 MHz to 3.5 GHz, 1.45 ns, and the ladder has 30 sections. The loss, FEXT and pulse rows
moved by less than 0.11 dB and 0.01 %.

Low differential impedance at Nyquist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Below its corner the dielectric branch adds capacitance, which pulled the odd-mode impedance
down to 43 ohm at 625 MHz. Scaling every capacitance by 0.75 (dielectric resistance up in
proportion) brought it to 50 ohm at 625 MHz, 46-52 ohm from 0.6 to 3.5 GHz and 66 ohm at DC.

Front end
---------

**Termination read 249 ohm instead of 50 ohm.** The fixed-width resistor
symbols (``res_high_po_2p85``) put ``m=5`` on a subcircuit inside another
subcircuit, and ngspice dropped the multiplier there, so one segment was
simulated. Each side is now five separate instances with ``mult=1``.

**CTLE common mode drifted 90 mV over corners.** The replica amplifier had a
pfet_01v8_lvt input pair, whose tail node sat near 0.9 V, so its output could
not lift the tail gates to the 1.0-1.2 V they need and the loop stayed
unregulated. A regular pfet_01v8 pair puts the tail node near 1.45 V and the
loop now holds the replica resistor within 2 mV of ``vref_ir``.

**Tail current 1.7 % above its replica.** With 32-64 um tails the tail
transistors had 0.21-0.26 V of Vds and worked at the edge of triode, so they
did not copy the replica. Tails are 128 um wide (0.5 um long), and the tail
and replica degeneration voltages now agree within 0.5 mV at every corner.

**Bias copies 7 % low.** The input diode was one 8 um device and the mirror
a 4 um device, and the narrow-width shift of the threshold broke the ratio.
Every mirror side is now built from the same unit (nfet 4/4 um, pfet 16/4 um)
and the copies are within 2 % of 10 uA.

**CTLE code 0 peaked 2.6 dB at ff_n40C_1v89.** R_s (res_high_po) and C_s
(MIM) move together with the corner, so the zero moves and peaking spreads
by about 2.7 dB between the slow and fast corners. The code range was
narrowed (R_s 1.35-2.0 kohm, C_s 250-430 fF) so that code 0 stays above
3 dB at ff and code 7 below 12 dB at ss.

**Best eye at CTLE code 7 at every corner.** The range of the first cut (R_s
1.35-2.0 kohm, C_s 250-432 fF) peaked at most 11.4 dB, and the channel wants about
9-12 dB with the zero near 150 MHz, so the best worst-case eye sat at code 7 with
the eye still rising. Training takes the middle of the passing range, which would
have set an under-equalised code. C_s is now 150 fF to 1.55 pF in 200 fF steps and
R_s 1.1-2.0 kohm, and the best code is 3 at tt, 2 at ss and 5 at ff. The entry above
on code 0 at ff describes the old range.

**Enlarged capacitors on their old switches.** The first try of the new range kept
the 1-4 um capacitor switches, about 1 kohm in series with 200-800 fF, which put
poles near 0.5-1 GHz and cut the best typical eye from 357 to 269 mV. Each switch
now scales with its capacitor (8 um for each 200 fF, RC near 40 ps).

Slicers and window comparators
------------------------------

NAND SR latch straight on the StrongARM outputs
   The first slicer fed its core outputs into the NAND gates of the SR latch. The gate load of
   a NAND input depends on the state of the latch (its stack node floats or not), so the core saw
   unequal loads that favoured the held state, and it decided wrong even at 50 mV. Two equal
   inverters now isolate the core, and both of them are in the same state during precharge.

Output pull-ups gated by the core outputs
   A faster output stage pulled q up with a pfet gated directly by the core output. The drain of
   that pfet swings only when the state changes, so the core got a state-dependent Miller load
   and every decision at 1-2 mV repeated the previous one. The set/reset devices are now nfets
   driven by the isolation inverters, and a cross-coupled keeper pulls the other output up.

Incomplete precharge at the slow corner
   With 0.5 um output precharge pfets the losing output was still 10-20 mV below vdd when the
   next evaluation began at ss_110C_1v71, which gave about 1.5 mV of memory and failed the 1 mV
   level. The precharge pfets are 1 um now, and the sensitivity bench alternates the sign every
   clock to expose such memory.

Current-limited StrongARM tail
   A weak tail (0.6 um / 0.3 um) reduced the common-mode kickback to 23 mV, but the whole latch
   current of the regeneration flows through the tail, so the 5 mV decision missed the half
   period at ss. The tail is 1 um / 0.15 um, and the common-mode kick (about 40 mV single-ended
   through 400 ohm, 6 mV differential) is reported as an open item.

Ratioed output latch too slow at the slow corner
   The set and reset pull-downs fought 1.5 um keeper pfets, so q took about 200 ps at
   ss_110C_1v71 after the isolation inverter, and clock to q at 5 mV was 0.57 ns. The first
   lane's detector closes its retiming about 0.44 ns after the slicer's clock. The output
   stage is now push-pull (pull-down from set or reset, pull-up through a second inverter)
   with minimum keepers, and the tail is 5/0.15 um. Clock to q at 5 mV is 252, 322 and
   193 ps at tt, ss and ff, and the slack to the detector's retiming is 106 ps at ss.

Common-mode kick from the tail turning on (second attempt)
   The input pair draws about 17 fC from each input as the tail turns on and returns it at
   precharge, which gives 78-109 mV single-ended through 400 ohm. We fed that charge back
   through a 10 fF MIM capacitor on each input, driven by a copy of the clock delayed through
   two 1 kohm sections around 20 fF. In ``signoff sim`` of the slicer benches (schematic) the
   kick fell to 35, 28 and 40 mV at tt, ss and ff with every met row still met, but the
   retiming slack at ss fell from 105.7 to 101.2 ps against 100 ps, and each input carried
   10 fF more for the CTLE. Capacitors straight on the clock, transistor dummies and a single
   RC section put the charge in 30-60 ps before the tail falls and did less (40-84 mV). The
   change was not kept, because it still misses 10 mV and leaves 1.2 ps on a binding row.

Common-mode kick from the tail turning on (third attempt)
   This time we tried to keep the pair's channel charge off the inputs instead of feeding it
   back. Most variants were run in the deck of the ``slicer`` bench with the schematic's
   transistor netlist edited by hand (ngspice, schematic level), where the unchanged slicer
   gives 94.1 mV and 251.8 ps clock to q at 5 mV at tt_27C_1v80 and 77.8 mV and 321.9 ps at
   ss_110C_1v71.

   Keeping the channel formed through precharge removes most of the kick. With no tail device,
   the pair's sources on vss and clocked 3-12 um switches between the x nodes and the pair's
   drains, the kick was 16.5-18.5 mV at tt (16.4 mV at ss and 20.6 mV at ff with 8 um). The
   pair then works in triode during integration and the first stage has little gain, so clock
   to q at 5 mV rose to 268-281 ps at tt and 335.5 ps at ss, and the offset bench gave 17.0 and
   -3.9 mV on seeds 1 and 2 (-0.8 and 4.2 mV before), and 8.6, -0.5 and -22.5 mV on seeds 1, 2
   and 7 with 16 um switches. Keeping the clocked tail under the pair as well left its drains
   near vss, and gave 46-60 mV and 304-309 ps.

   Series PMOS track switches gated by the clock isolate the gates during evaluation. On the
   always-on pair above they gave 5.0, 9.4 and 17.3 mV with 1, 2 and 4 um switches, with the
   same offset problem (with 1 um, 21.4, -5.8, 11.3 and 6.4 mV on four seeds, the other six
   outside the 25 mV ramp). On the present core the isolated gate must supply the pair's
   channel charge. Without a hold capacitor clock to q at 5 mV was 421 ps. With 50 fF on each
   gate it was 253 ps, but the kick was 16 mV, made of the switch's own channel charge at the
   rising edge (+10 mV) and a refill of the gate in precharge (-11 to -16 mV), because the
   switch closes before the tail has risen and given the charge back. Hvt switches open earlier
   and close later. With hvt switches of 1.2 um and 4.6 um square MIM hold capacitors,
   ``signoff sim`` of the ``slicer`` bench (schematic) gave 7.74, 7.12 and 8.66 mV at tt, ss
   and ff, clock to q at 5 mV of 262.8, 337.3 and 200.4 ps, 88.8, 90.9 and 87.6 uA, and the
   ``slicer_offset`` bench 4.17 mV sigma at tt. The differential kick fell to 0.17-0.22 mV,
   which signoff reports as not measured for the ``slicer_kickback`` row. The ``slicer_quad``
   bench at tt failed outright (e1 decided wrong on +5 mV at 5.71 ns), because the gate follows
   the input with a time constant of a few hundred ps. In the ``slicer`` deck a 2 um hvt switch
   with 30 fF reached 92 % of a step 630 ps old and a 1 um switch 69 %. A PMOS switch's on
   resistance times its channel charge is fixed by its length, so a switch fast enough for the
   200 ps that the four-slicer bench leaves puts more than 10 mV of its own charge on the
   input. Dummy switches of 1-1.5 um on an internal inverted clock (13.5-14.7 mV), and an ideal
   late-closing gate signal from behavioral sources with or without an ideal inverted dummy
   (11.3-16.6 mV), did not change that. The dummy turns on at a different point of the clock
   swing than the switch turns off, because the inputs sit at 1.35 V and not at mid-rail. A
   skewed inverter pair for a late closing gave 15.8 mV at 99.7 uA, or did not track at all.

   Neutralising dummies as large as the pair, whose channel node was charged from the clock
   through a diode and discharged by a pull-down gated by the tail or the x nodes, gave 62-85
   mV, because that node could not follow the tail and loaded the clock. A 5/0.3 um pair gave
   67 mV and 5.92 mV offset sigma over the ten samples at tt, and a 3.5/0.4 um pair 69.8 mV.

   Nothing was kept. The schematic is unchanged and the stretch row stays unmet.

Kick at the clock's fall from a small x-node precharge
   At 0.42 um the winning side's x node recharged through its latch nfet before the losing
   side's, which gave about 6 mV of differential kick when the clock fell, right at the
   opposite slicer's sampling instant. The x-node precharge is 1.5 um now (0.5 mV).

Sizes judged in a bench without the real loads
   Clock buffer edges and the detector and deserializer loads add 30-40 ps at ss to what the
   single-slicer bench shows, so the sizes are now judged in the four-slicer bench with the
   real clock buffers, detector and deserializer.

Window comparator kickback through the reference
   With short tails both window comparators tripped 17-25 mV from their references. When the
   tail turns on, the input gates draw their channel charge; v_int sits on 4 pF and hardly moves,
   while the reference behind 1 kohm dips. The tails are now 0.42 um / 4 um (a few uA), the
   charge is drawn over nanoseconds, and the trip error is below 1 mV.

Phantom glitches from a coarse time step
   The window comparator bench first ran with a 1 ns maximum step. The keepers flipped and
   recovered between time points, which read as output glitches and as late trips. The bench
   now limits the step to 0.1 ns during the whole run.

Oscillator
----------

Ring reset lost against the stage tails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first reset pulled ck0 up and ck180 down with small devices while stage 0 kept running.
Its tails carry about 1 mA at the band edges, so the presets settled near 0.5 V and the ring
fell into the latched equal-node state on release. Stage 0 is now gated by a footer and a
header in reset, so the presets fight nothing.

Shared tail shorted the preset nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the footer off, ck0 and ck180 were still joined through the two core NMOS devices and
their shared tail node whenever stage 0 saw equal inputs, and the DC solution sat at mid rail.
Stage 3 is now gated and preset as well (na3 low, nb3 high), so stage 0 always sees
complementary inputs in reset and the short path is open.

Gated bias lines released unevenly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Gating the stage-0 tails through switches on their gate lines left the n side charging
through a pass device near its threshold and the p side dumping charge onto pbias. The halves
restarted hundreds of picoseconds apart and the ring latched, and the slow gate charge also
drifted the frequency for 20 ns. Footer and header switches on the tail sources replaced them.

Weak cross-coupling let the ring latch at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With latch tails at a quarter of the main tails the ring started and then collapsed into the
equal-node state after a few cycles at ff_n40C_1v89 on the heavier bands. The latch tails are
now 3/8 of the main tails and the latch cores a quarter of the cores; every band runs at every
corner.

Core devices limited the frequency instead of the tails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With cores only as strong as their tails, 4 uA more into ictl moved the frequency by 0.3 % at
ss_110C_1v71 and 0.8 % at ff_n40C_1v89, because the delay stopped following the tail current.
The cores are now about three times stronger than their tails, which brought the step to
1.1-1.4 % over the corners.

DAC mirrors of unequal width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The DAC base leg drawn as wide 8/1 devices gave a third of its nominal current, because the
1/1 reference units sit near threshold, where width changes the current density. Every leg now
uses the same 1/1 unit, and the series switches are PMOS, since NMOS switches passing a node
near 1 V starved the largest bits.

Short runs read slow rings low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first period after reset runs about 1.5 % slow, and with 8 ns runs and a 2 ns wait the
rings below about 520 MHz were measured on that period. The band table had steps of up to
0.6 % in its shape at low DAC codes. Sweep points now run 10.5 ns, wait 3 ns and use a 20 ps
step, which reads 0.02 % fast against a 10 ps step.

Codes changed inside one transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The DAC's internal nodes are still 1 % off 10 ns after a code change, so points measured in
one transient with stepped codes were wrong. Every point restarts from its own operating point.

Extracted ring 28 % slower than its schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first extraction of the drawn ring put 55-58 fF of wiring on each clock node and 35-37 fF
on each inner node, where the schematic had estimated 11 fF and 2 fF. At band 8 with 220 uA
in ``ictl`` the ring fell from 670 to 480 MHz at tt (``ring_alone`` deck), and the ``ring``
bench at ss_110C_1v71 found no band that reached 625 MHz (band 0 at DAC 63 gave 583 MHz,
band margin -6.4 %). Most of the wiring is the equal-length hops and the buses that join the
sixteen MIM top plates of each bank. The fixed 4x4 um MIM on each clock node was there to keep
the band-0 step under 6 %, which the wiring now does, so it was removed from the schematic and
the layout. The ss corner then reached 625 MHz on band 1 with a margin of 4.0 %. A 2x2 um
fixed unit came back later (next entry).

Extracted ring latched in common mode at the top of its range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Without any fixed capacitor, the model's ring table at ss_110C_1v71 stopped at band 0 and
DAC 63: after one period both halves of every stage settled to the same level (ck0 and ck180
at 1.50 V, na1 and nb1 at 0.10 V), the static state of eight inverters in a loop. The ring
bench had passed, because it skips a band that does not run at all three DAC points. A latch n
tail of 9/16 of the main tail instead of 3/8, or a p latch tail 1.5 times wider, kept the ring
running there, but both raised the ring's gain from current at ff_n40C_1v89 (4 uA gave 1.66 %
and 1.56 % against 1.49 %, over the 1.5 % of ``ring_prop_step``) and the DAC step with it. One
2x2 um MIM (about 9.5 fF) on each clock node keeps band 0 at DAC 63 and ss running at 637 MHz
in the same deck and leaves the gains as they were, so the fixed capacitor is one band unit now.

Extracted ring at the fast end of its bands at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the 2x2 um fixed unit, the ``ring`` bench at ss_110C_1v71 found 625 MHz only on band 0 at
DAC 53, with a band margin of 1.95 % against 2 % and a proportional step of 0.99 % against
1.0 %, because that DAC code puts more current in ``ictl`` and the 4 uA step is a smaller share
of it. A narrower ``ictl`` diode mirrors more current into the stage tails for the same
``ictl`` and moves every band up. At 2.2 um (tails at 7.3 times ``ictl``) band 0 at DAC 63 fell
into the common-mode latch at ss again, so the diode is 2.4 um (6.7 times), with which that
code runs at 669 MHz in the deck of the previous entry.

DAC step over the limit on the extracted ring at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With wiring that does not scale with current, the extracted ring moves 0.78 % for 1 % of
current at ff_n40C_1v89 (0.56 % at ss), and one DAC code moved it 0.285 % against 0.28 %.
Narrowing the bit units to 0.95/1 um lowered the step at tt by 2 % but not at all at ff,
because that width takes another model bin with the same current there (a DC deck of 64 units
gave 24.5 uA for both widths). The bit units are now 1/1.05 um, 6 % under the base unit at ff,
while the proportional step and K_int, which are set by the total current, stay as they were.

Phase detector and charge pump
------------------------------

Detector output too slow for the latency budget
   The first detector gated each flop output with a NOR of two series 1.26 um PMOS. Into the
   pump input and wire its rising edge took 250-300 ps, and the latency from the first sample
   of a triplet to half the ictl step was 1.27 clocks at tt. The output is now a NAND with
   cdr_en followed by a 2 um driver, and the slave gate of each flop is 0.84/1.26 um, which
   brings the latency to 1.15 clocks at tt and 1.18 clocks at ss.

Detector set-up failure at the slow corner
   The decisions first came from one complex gate per output (two series PMOS of 1 um over
   three-high NMOS stacks) behind two minimum inverters. At ss_110C_1v71, with the slicer
   outputs 290 ps after their clock, the gate was still rising when the master latch closed,
   and the flop held a mid-rail level that resolved wrongly. The new bit now only steers a
   transmission-gate mux between two NANDs of the old bit and the edge, which settle 0.4 ns
   earlier. The detector now works up to 440 ps of slicer delay at ss.

Dummy switch made the latency look shorter than it was
   A half-size dummy on ictl driven straight from the late input switched one inverter
   before the PMOS switch it cancels. Its gate step reached ictl first, in the direction of
   the step, and the mirrored current crossed its half-way point before the switch had turned
   on. The dummy is now driven one stage after the switch, so the first gate step on ictl
   points against the step and the crossing is never taken early.

Bench expected codes garbled by negative numbers
   ``compose code_a values 0 -1 ...`` reads ``0 -1`` as the expression 0-1, so the vector
   came out three entries short and every check after the first early case was misaligned.
   The bench now codes early as 2 and late as 1.

Recovered clock dither over the plan's rule (first attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The lane measured 0.105, 0.119 and 0.109 UIpp at tt, ss and ff against the 0.1 UIpp of the
(2D+1) rule. The detector's latency is 1.147, 1.184 and 1.124 clocks (``signoff sim`` of the
``cdr`` bench at each corner, schematic). The rule allows D up to 1.295 clocks at tt's
1.393 % step, 1.83 at ss's 1.075 % and 1.21 at ff's 1.46 %, and with the measured D it predicts
0.092, 0.072 and 0.095 UIpp, so latency is not what exceeds the rule. We shortened D in the
model, with the typical set and the runs of the pull-in record above. At the typical step the
dither is 0.138-0.142 UIpp at D 1.3 clocks, 0.138-0.140 at 1.188, 0.137 at 1.0, 0.131-0.132 at
0.9, 0.127-0.128 at 0.75 and 0.130-0.131 at 0.6. Without aggressors it is 0.107-0.108 at 1.141
and 0.083-0.092 at 0.6, against 0.091 and 0.061 by the rule. Most of the dither is the loop
walking across the edges' spread from ISI and crosstalk, and that walk scales with the step
but hardly with D. Even at 0.6 clocks, less than the detector can reach, the typical step stays
at 0.13 UIpp. At the slow corner's step, D 0.6 gives 0.101-0.102 UIpp, still just over the
limit. The detector itself cannot go much lower. Triplet a's newest bit is sampled half a
clock after its first, and the slicer adds about 0.155 clock (248 ps) before it settles. The
next edge the detector has is ck0 at one clock, because it gets only ck0 and ck180. Only the
flop and the pump switch, about 0.12-0.18 clock, could be cut, and D 1.0 gives 0.137 UIpp in
the model. Retiming on ck270 would need a new port, and it would leave only about 150 ps after
a typical slicer decision at tt, before the mux delay and the slower decisions at ss, against
the 100 ps the plan asks for. Nothing was changed in ``pd.sch``.

Recovered clock dither over the plan's rule (second attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Next we tried a smaller proportional step, in the model with the runs above. The dither at D
1.141 clocks is 0.105-0.106 UIpp at 1.0 %, 0.109-0.112 at 1.075 %, 0.117-0.118 at 1.15 %,
0.126-0.128 at 1.25 %, 0.131-0.132 at 1.3 % and 0.138-0.139 at 1.393 %, while pull-in grows
from 100-103 to 141-150 UI. A 0.95 % step with D 0.6 or 0.9 gives 0.090-0.095 UIpp, and a
0.9 % step with D 1.188 gives 0.094-0.098 UIpp (158 UI pull-in). The slow-corner setting
(1.075 %, D 1.188) gives 0.111-0.112 UIpp, and the fast-corner setting (1.46 %, D 1.125) gives
0.142-0.144 UIpp. Between 1.0 and 1.5 % the dither rises by about 0.084 UIpp per % of step.
The ring can give up only 7 % of its step, because the slow corner sits at 1.075 % against the
1.0 % minimum. Scaled by the step, the lane's 0.119 UIpp at ss comes to about 0.111-0.113,
which is an estimate and not a run. The loop's step is the ring's gain times ``I_p``, and the
pump's ``cdr_ip_up`` and ``cdr_ip_down`` rows allow 3.4 uA against the present 3.96-4.13 uA
(``cdr`` bench, three corners, schematic). That gives a second lever of up to 15 %. At 3.4 uA
the model gives 0.121-0.122 UIpp and 112-130 UI at tt. Scaled, the lane at ss would read about
0.100-0.104 UIpp (again an estimate). It would also lose hold-in at ss, where the proportional
path now holds about 0.56 % against a residual near 0.33 % and would hold about 0.48 %. That is
no clear pass, each corner's lane run takes 2,000-3,300 CPU s, and the slow corner runs two
lanes side by side, so ``cp.sch`` was not changed. A step small enough to meet 0.1 UIpp with
margin is below what ``ring_prop_step`` and the ``I_p`` rows allow.

Recovered clock dither over the plan's rule (third attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The last variant drives the proportional path from a majority of early and late over two UI,
meaning the two triplets of one clock, in the model with the runs above and the typical step.
In the first form the path moves the full step for one clock only when both triplets agree,
and otherwise it is idle. With no added latency this gives 0.122-0.140 UIpp and 196-231 UI of
pull-in. With the half clock that combining the ck0 and ck180 triplets would add, it gives
0.123-0.143 UIpp and 161-198 UI. The result moves with the seed, and the pull-in doubles
because near lock the two triplets of a clock seldom agree. In the second form the sign of the
two votes drives the full step. It gives 0.231-0.241 UIpp (46-78 UI) with no added latency and
0.245-0.250 UIpp (72-79 UI) with the half clock, because a single transition now moves the
whole step. Neither form meets 0.1 UIpp, and both need new gates in the detector, so neither
was built. Taken with the first two attempts, the limit comes from the edges' spread times the
step. The 0.1 UIpp of the rule needs a tracking step near 0.9 % at the slow corner, and the
plan's 60 UI then needs a gear shift on top of it.

Clocking and deserializer
-------------------------

Deserializer testbench too slow to run at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first deserializer testbench ran four divider start phases of 150 ns each with a 5 ps
step limit and the default sparse solver. The short clock run alone took 80 s, which put the
bench near 40 minutes a corner. We moved to KLU and a 20-40 ps step limit, kept two start
phases (0 and 3 clocks, which put each divider in both of its states), left the unused ckb90
and ckb270 buffers out of the long runs and coarsened the msff setup and hold sweep to 25 ps.
The bench now takes about 5 minutes a corner.

Deserializer testbench still over its CPU budget (second attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
We timed each ngspice run of the testbench at tt_27C_1v80 (schematic). The two data runs
spend about 100 CPU s each evaluating some 530 transistors, so they alone are over the 150 s
budget. Splitting the flip-flop sweep into four decks cut its subcircuit expansion from 65 s to
28 s, but the flops share a clock node driven through 10 ohm, so fewer flops per deck sharpened
the clock and moved the hold time by one 25 ps step. Device bypass saved 18 % at tt but moved
the slacks by 16-24 ps at ss_110C_1v71. Neither was kept, and the bench still takes about
315-330 CPU s a corner on a loaded machine.

Deserializer testbench still over its CPU budget (third attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
We reran each ngspice deck of the unchanged testbench at tt_27C_1v80 (schematic) with its
statistics printed. The clock run took 39 CPU s in 8,736 Newton iterations, the msff sweep 25 s
in 2,027, and the two data runs about 91 s and 95 s in 25,500 and 26,356. Subcircuit expansion
was only 2-5 s a deck, and the device load took three quarters of every run, so the cost follows
the iterations. A uniformly coarser step did not hold the figures: with a 200 ps step limit
instead of 40 ps, data run 0 took 28 % less CPU, but its worst setup slack fell from 819.5 ps to
790.6 ps and the ck2i and ck4q edges moved by up to 18 ps. We then cut only simulated time that
no check reads. The word at the first clk_word edge after the reset is released still holds
reset zeros, and the second is already right, so the data runs now start checking 1.5 words
after the release instead of 16 ns and stop after 15 words (120 bits) instead of 16. This took
10.5 % of the iterations out of each data run (22,801 and 23,636). The clock run ends at 19.2 ns
instead of 22.4 ns (7,460 iterations). Its figures computed from the old waveforms cut at
19.2 ns agreed within 0.01 ps at tt and ss. Every deck now saves only the vectors that the bench
reads back. In the clock deck this gave identical output and took about 2 s off a 30 s run. With
these changes ``signoff sim`` gave setup and hold margins of 668.4 / 615.1 ps at tt (unchanged)
and 611.0 / 548.2 ps at ss_110C_1v71 (610.3 / 548.2 from the unchanged bench). dout setup and
hold were 2917 / 3439 ps at tt (2915 / 3439 before) and 2791 / 3528 ps at ss (unchanged), with
no errors and 120 bits in each start phase. At ff_n40C_1v89 the margins were 669.5 / 704.2 ps
(669.9 / 704.2 from the unchanged bench) and dout 2998 / 3372 ps (unchanged). The whole bench
took 226 CPU s at tt (255 s before), 206 s at ss and 296 s at ff. The machine was more heavily
loaded during these runs (load average 5-7 against 2-4), so the roughly 11 % fewer iterations is
the fairer measure of the saving. The changes are kept, but the bench is still well over its
150 s budget.

Clock buffer edges too slow for the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first clkbuf ended in an 8/18 um inverter and gave 66 ps rising edges at the typical corner
into its 90 fF load, with rising edges 30 % slower than falling ones. It was not run at the
slow corner, but the usual loss of drive there puts it near 90 ps, over the 80 ps limit. The
final stage is now 10/30 um with stages of 1.5/4 and 4/10 um before it, which gives 60 ps at
ss_110C_1v71.

Clock buffer mismatch broke quadrature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first ``quad`` runs (schematic ring, tt_27C_1v80) gave 2.5 degrees without mismatch and
7.3-7.8 degrees in two mismatch samples, against 4 degrees. The ring's own outputs were within
1.3 degrees. The rest came from the clock buffers: the 0.64 um input nfet's threshold mismatch
against the slow rising edge of the ring moved each rising output edge by up to 30 ps, and the
detector and first divider made the ckb0 and ckb180 buffers 8.5 ps slower than the other two.
The input stage became 3/2 um, and dummy gates on ckb90 and ckb270 as wide as twice the
detector and divider clock gates (sized in the ``quad`` bench, because those inputs also carry
their wiring and Miller charge) brought the nominal error to 0.7 degrees and four mismatch
samples to 2.1-3.4 degrees (schematic ring). The stronger input nfet lowered the buffer's
threshold, and the changed duty cycle cost the slicer's retiming slack 5.4 ps at ss (99.2 ps
against 100 in the first signoff run with it). The input stage is now 3.5/1.5 um, the old
p to n ratio on about the same gate area: 103.3 ps of slack at ss and 1.2-3.1 degrees over the
ten mismatch samples with the extracted ring.

Proportional step just over its limit at ff (first attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the extracted ring the proportional step spans 1.08 % at ss to 1.50 % at ff, because the
ring's gain from current grows from 0.55 to 0.78 %/% while the 4 uA step stays a fixed share of
``ictl``. The 3.5/1.5 um clock-buffer input stage moved ff to 1.503 % in the CI run on a fresh
clone (1.500 % with the 3/2 um stage before it). Not fixed yet: the window of 1.0-1.5 % leaves
under 1 % of room at both ends, so the fix has to narrow the spread of the gain over corners,
not move the step.

Proportional step just over its limit at ff (second attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the extracted ring the last CI run gave a proportional step of 1.398 % at tt, 1.075 % at
ss and 1.503 % at ff, so ff was over the 1.5 % limit. The step is about the ring's gain from
current times 4 uA over the current in ``ictl`` (about 205 uA at the chosen codes), and the
gain grows from 0.55 %/% at ss to 0.78 %/% at ff. We moved the whole step down instead of
narrowing its spread. The ``ictl`` diode in the ring went from 2.4 to 2.5 um (drawn and in the
schematic, same model bin), so the tails mirror 6.4x instead of 6.7x. The DAC's p reference went
from 26 to 25 units, which raises every DAC output by 4 %, and the V-to-I output went from 4 to
4.16 um against its 4 um diode (same bin). The same tail current now needs 4 % more in ``ictl``,
and the fixed 4 uA becomes a smaller share of it. The ring configuration run passed DRC and LVS,
and ring alone at 220 uA fell to 529.6 MHz at tt, 487.8 MHz at ss and 600.5 MHz at ff
(extracted), inside 469-781 MHz. The fall is expected because that deck's current is fixed. The
ring bench (extracted ring, schematic bias, DAC, V-to-I and clock buffers) met every row at all
three corners. This change is kept. In the CI run that followed, the quad and lane rows held at every corner (quadrature 3.00 degrees worst of ten samples, eye 327.1 mV and 0.633 UI at ss), and training at tt split on a near tie of two DAC codes until the model's acquisition was made cycle-exact (logic data path, below). The step is now 1.339 % at tt, 1.030 % at ss and 1.443 % at ff (``signoff sim`` of the ``ring`` bench at each corner, extracted ring), with band margins of 7.3, 5.6 and 8.2 % and K_int of 2.59, 1.70 and 3.35 %/V.
The ss step keeps only 0.03 % of room above 1.0 %, and ff keeps 0.057 % below 1.5 %. A ratio
nearer 3.7 % would split the room more evenly, but the step's spread over corners is still
about 0.41 %. It takes up most of the 0.5 % window, as noted in the first attempt.

Command benches binned multi-finger devices by total width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Our ngspice runs wrote a start-up file with only ``num_threads``, while the kit's own start-up
file and signoff's decks set ``ngbehavior=hsa``. Without it a 30 um pfet of six fingers took the
model bin of a 30 um device instead of a 5 um one. The start-up file now sets ``hsa`` too, so
the command benches simulate what the deck benches do.

Logic data path
---------------

Icarus takes every branch on $isunknown
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The data path testbench reported unknown outputs on every falling edge although
every output bit was 0 or 1. In Icarus 13 an ``if`` whose condition holds
``$isunknown(...)`` is taken whatever the function returns. The testbench now
tests ``(^{outputs}) === 1'bx`` instead, and a test feeds an ``xx`` byte to show
that the check still fires.

PRBS alignment margin too wide
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The word comparison takes the offset with the largest correlation over the
whole overlap, because a periodic image of PRBS7 covers fewer good bits. The
first cut asked for a margin of 40 over every other offset, and a clean stream
that started 100 bits into a 300-bit sequence was rejected as ambiguous, since
its image scored 173 against 200. The margin is now 16 bits. A true tie (a
short stream inside a long periodic sequence) still raises and names both
offsets, so that the caller can give a latency range.

Instance named ``checker``
~~~~~~~~~~~~~~~~~~~~~~~~~~
``checker`` is a SystemVerilog keyword, so slang and Icarus rejected the top level. The
PRBS checker instance is ``prbs_checker``.

Reset from time zero is no reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The flops reset asynchronously on the falling edge of their reset, and ``clk_word`` is
stopped while the lane is in reset, so a bench that held ``rst_n`` low from time zero left the
recovered domain unknown and lock timed out. The benches now lower ``rst_n`` after time zero.

Relock time-out read as a lost lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first training code took TRACK with LOCKED clear as a garbled status. LOCKED is the
checker's live lock, which drops on any bit error, so a marginal code would have ended
training. A code counts as relocked when the sequencer is in TRACK.

Two harnesses in one cocotb test
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A second harness started in the same test left the first one's clock coroutines running, so
two drivers fought over ``clk_word`` and the -1000 ppm case read wrong. Each test has one
harness now, and ``begin(model)`` swaps the model and pulses reset.

A ring scaled to 0.7 still reached 625 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The case where calibration cannot succeed first scaled the typical ring by 0.7, but its fastest
code runs at 920 MHz, and band 0 with DAC 27 locked. The scale is now the smaller of 0.7 and the
one that leaves the fastest code 3 % short of 625 MHz.

Model and RTL acquisition split by one count
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the CI run after the ring's ``ictl`` mirror changed, training at tt_27C_1v80 acquired band 2
and DAC 29 on the model and band 2 and DAC 28 on the RTL (CTLE code 4 on both), so
``training_agreement`` read one code. The model's ring runs at 624.16 and 625.72 MHz on DAC 28
and 29, which gives 639.14 and 640.74 counts in the 128-period gate. Each count is exact to one
cycle and falls to the integer below or above with the ring's phase at the gate's opening. We
logged every count of both trainings on the tt parameters of that run: 4 of the 12 differed by
one, and the last pair read 639 and 640 on the model and 639 and 641 on the RTL, a tie that keeps
the lower code. Two things put the gates at different ring phases. The model measured every 144
reference periods and the RTL every 138, and the cocotb harness started the ring at its first
8 ns poll after ``lane_rst_n`` rose, while the model starts it on the release. The model now
opens its first gate 38 periods after the release and measures every 138, as the RTL does, and
the harness starts the ring on the edge of ``lane_rst_n``. All twelve counts then agree at tt, ss
and ff on the parameters of that run, and both trainings acquire the same codes. In the next CI
run ``training_agreement`` read 0 at every corner (DAC 28 on both at tt).

Error count too slow for the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first run of the logic through the OpenROAD flow had -7.03 ns of setup slack at the slow
Liberty corner (ss_100C_1v60) after global routing. The PRBS checker counted the 40 mismatch
bits of a word and added them to its 16-bit total within one 6.4 ns ``clk_word`` cycle, and the
flow mapped every adder to a ripple chain of the kit's full-adder cells at about 1.1 ns a sum.
A word arrives only every fifth cycle, so the count now takes four steps (ones in each byte,
sums of byte pairs, the word's sum, then the totals a byte at a time with the carry a cycle
later), and the flow leaves adders to ABC. On the way, the kit's adders with the byte counts left
-2.06 ns after the clock tree, ABC's adders with the byte counts 0.05 ns, and a 16-bit total in
one cycle 0.03 ns after global routing. With all four steps the routed logic has 0.488 ns of
setup slack at the slow corner after the flow's extraction (``signoff sim`` of the ``flow``
bench).

Model
-----

Pull-in slower than the plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model pulls in from half a UI in 77-144 UI against the plan's 60 UI (own stretch row).
From exactly 0.5 UI the edge slicers sit in the eye's centre and the detector has no preferred
direction, so the loop first leaves by random walk; from 0.4 UI it takes 49-60 UI. The plan's
figure also assumed a full step every clock, while decisions come only at transitions and each
triplet drives half the current. Not fixed; the row is a stretch row.

Pull-in slower than the plan (second attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The pull-in rate of a bang-bang loop is its proportional step times the transition density,
so we tried the step on the typical model (``rtl/cocotb/typical_params.json``, band 8, DAC 24,
CTLE code 3, no aggressors, +-1000 ppm), with the proportional step scaled by hand. At the
ring's 1.39 % it takes 75 UI from half a UI, at 1.5 % (the top of ``ring_prop_step``) 71 UI,
at 2 % 58 UI and at 3 % 46 UI. The 60 UI of the plan needs about 2 %, which breaks the
``ring_prop_step`` row and raises the model's dither from 0.11 to 0.14 UIpp. Not changed; the
stretch row stays unmet.

Pull-in slower than the plan (third attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Every run below is the model's own settling and pull-in, done the way the model bench's loop
figures do them, on the typical parameter set (``rtl/cocotb/typical_params.json``). The codes
are band 8, DAC 23 and CTLE code 3, and the aggressors sit at code 3's worst pairing for width
(both at lag 45, offset 0 UI). Each case runs at -1000, 0 and +1000 ppm with seeds 1-3. Pull-in
is the worst of the 11 start phases from -0.5 to +0.5 UI with ``v_int`` preset. Dither is taken
over 16384 bits after 20000 settling cycles. Variants of the proportional path were run in a
copy of the model's cycle loop. The project's model was not changed. The present loop
(proportional step 1.393 %, D 1.141 clocks) pulls in within 100-103 UI with 0.138-0.139 UIpp of
dither. With no aggressors it takes 75 UI, as in the second attempt. From 0.4 UI it takes 49-52
UI (seed 1), so most of the figure is spent leaving the exact half-UI start.

A fixed step cannot give 60 UI. At 1.0, 1.5, 2.0, 2.5 and 3.0 % the loop takes 147-150, 94-98,
80, 60-74 and 56-70 UI, while the dither grows to 0.105, 0.146-0.148, 0.200-0.209, 0.213-0.252
and 0.256-0.288 UIpp. Above about 2 % the settled dither itself reaches the 0.1 UI tolerance.
Latency barely matters here (94-99 UI at D 0.6 clocks). We then tried a gear shift, which
multiplies the proportional step for a while after ``cdr_en`` and then drops back to the normal
step. Tripling the step for the first 128 UI pulls in within 33-48 UI at the typical step
(seeds 1-5), 37-52 UI at 1.075 % with D 1.188 (the slow corner's ring step and latency) and
32 UI at 1.46 % with D 1.125 (fast corner). The settled dither is the same as without the gear
at each step. The step drops back after 32, 64 or 128 transitions, or after 128 UI, and each
gives the same figures. A gear of 1.5, 2 or 2.5 times gives 79, 41-72 and 36-50 UI. At a
1.0 % step three times takes up to 70 UI and four times 33-49 UI. In the lane the gear would
need new transistors in the pump, namely a second proportional branch of two to three times
``I_p`` and a one-shot of about 100 ns started when ``int_hold`` falls (it falls with
``cdr_en``, so no new port). It was not built. It meets the pull-in row only, does nothing for
the dither, and its figures come from the model alone.

Both targets cannot be met with one fixed step inside the ``ring_prop_step`` window. Pull-in
falls and dither rises with the step, so the model gives 94-150 UI and 0.105-0.148 UIpp across
1.0-1.5 %, and no single step gives 60 UI and 0.1 UIpp together. With a gear the pull-in no
longer depends on the tracking step. A gear of three times meets 60 UI from 1.075 to 1.46 %,
and four times does so at 0.9 and 1.0 %. The dither then depends on the tracking step alone,
and 0.1 UIpp needs that step near 0.95 % in the model (see the dither records below). For the
lane's slow corner it needs about 0.90 %. Both lie below the 1.0 % that ``ring_prop_step``
allows.

BLAS threads in the eye search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The eye search of every code took about 16 CPU s with numpy's eight BLAS threads and about
1 s with one, and a matrix product took 24 s across threads where an FFT circular
convolution takes 1 s. The benches set one BLAS thread before numpy loads, and the search
uses the FFT.

The worst eye is a bound
~~~~~~~~~~~~~~~~~~~~~~~~
Each side of the worst eye (lowest one, highest zero) takes its own worst victim bit and each
aggressor's worst lag and offset, and the pairing returned reaches the bound on one side only.
Its own exact eye is larger (386 against 350 mV at tt, code 3), so the lane is compared with
the exact eye of the pairing it runs, never with the bound.

Training under-equalised at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the first CTLE range every code passed 2^15 bits at every corner, so training took code
3, the middle of 0-7, while the best eye was at code 7 (5 at ss). The fix is the new CTLE
range (front end, above), not a change to training.

Eye with aggressors under the stretch row at ff (first attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ``model`` bench at ff_n40C_1v89 (``signoff sim signoff/lane.toml model --corner
ff_n40C_1v89 --out build/work/xtalk_ff``, schematic cells with the extracted ring, 582 CPU s,
566 s of them block simulations) gave 53.3 % (model): 315.5 mV with both aggressors against a
quiet eye of 592.1 mV at CTLE code 5, the code with the largest worst eye. The bench leaves its
parameters in ``params.json`` of its run folder, and the bench's ``--params`` option, which
the tests' ``model_figures`` call has since replaced, reran the model alone on them. The cause is the code. From code 3 to 5 the quiet eye grows by
83 mV but the eye with aggressors by only 36 mV, because the extra peaking lifts the crosstalk
from 1 to 3 GHz (-21 to -26 dB at the CTLE output against -11 to -31 dB for the victim).
Training on the model with the same parameters passes codes 1 to 7 and takes code 4 (4.5 CPU
s). We reran the bench with its figures at the trained code instead of the best one
(``benches/model.py`` changed for this run only, 17 CPU s). At code 4 the ratio is 54.8 %
(309.0 against 563.8 mV). The quiet eye loses 28 mV and the eye with aggressors 6.5 mV, and the
loop figures improve: eye width 0.625 against 0.550 UI, horizontal margin 0.423 against 0.302
UI, dither 0.116 against 0.162 UIpp, pull-in 70 against 103 UI, jitter tolerance 3.25 against
2.75 UIpp, lock time unchanged at 55.38 us. Code 3 gives 55.0 % (279.9 against 508.9 mV), but
training has no reason to take it, and it gives up 29 mV of the eye with aggressors against
code 4 for 0.2 points of ratio. The row is still missed at the trained code, so the bench
change was undone.

Eye with aggressors under the stretch row at ff (second attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The crosstalk that the peaking lifts lies mostly above the victim's useful band, so we tried a
lower CTLE bandwidth, as a load capacitor on ``eqp`` and ``eqn``. This was not built. An ideal
first-order pole applied to the ff ``.ac`` gains of the first attempt's run (model, about 20
CPU s) raised the ratio to 55.2 % with the pole at 2 GHz (code 5) and 58.6 % at 1.5 GHz (code
4). We then copied the bench's ``.ac`` deck of channel, termination, bias, CTLE and four
slicers and added one cap_mim_m3_1 from each CTLE output to ground (schematic ``.ac``, about 60
CPU s a run, eyes from the model's eye search with the ff slicer kickback). The copies without
the capacitor gave 55.3 % at tt and 56.1 % at ss, within 0.1 point of the CI run. With 6 x 6 um
the best code at ff stays 5 and the ratio is 53.9 % (55.9 % at code 4). With 8 x 8 um (115 fF
at ff and 152 fF at ss in a one-device ``.ac``) the best code at ff moves to 4 and the ratio is
56.8 % (287.1 against 505.8 mV, width 0.642 UI), 57.3 % at tt (code 3) and 57.4 % at ss (code
2). The cost is eye height: the best eye with aggressors drops by 9 % at ff (315.5 to 287.1
mV), 12 % at tt (339.2 to 298.0 mV) and 20 % at ss (348.4 to 280.1 mV), and at ss the training
code 3 keeps 267 mV of exact pairing eye (349 mV now). Because the load resistors and the MIM
both rise at ss, the pole sits lowest at the corner of the binding eye rows and costs most
there. The change belongs to the CTLE schematic and is recorded for the front end, not made.

Eye with aggressors under the stretch row at ff (third attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
We checked whether the figure follows the row. The bench divides the worst eye at its best
instant (1.539 UI after launch at code 5) by the quiet eye at its own best instant (1.516 UI).
We reran the bench on the ff parameters with the quiet eye taken at the worst eye's instant
(``benches/model.py`` changed for this run only, 23 CPU s), which gave 53.6 % (588.2 mV quiet)
with every other figure unchanged. The best instant for the ratio alone gives 53.9 % at code 5
and 55.6 % at code 4, but the loop does not sample there. The loop samples near the centre of
the width pairing's eye (about 1.44 UI), where the ratio is 51.5 % at code 5 and 53.0 % at code
4. The eye with aggressors is the bound of the worst victim pattern with each aggressor's worst
lag and offset, and no single pairing reaches it on both sides. The height pairing at code 5
has 346 mV of its own eye, but its highest zero sits at -157.6 mV, within 0.2 mV of half the
315.5 mV bound. Against the slicer's fixed threshold the bound is the margin, so it is the
right figure. The search also takes launch offsets in 1/8 UI steps. With 1/32 UI steps (no
change at 1/64) the bound at ff falls to 309.4 mV at code 5 (52.3 %), 302.6 mV at code 4 (53.7
%) and 271.6 mV at code 3 (53.4 %), so the 1/8 UI grid misses the peak of the sharp crosstalk
pulse at the fast corner. With the 8 x 8 um load of the second attempt the finer grid changes
nothing (56.8 % at code 4). Without the load it gives 54.9 % at tt (code 3) and 56.0 % at ss
(code 2) (scratch ``.ac`` runs, model). None of these changes was kept. The same-instant ratio
only moves the figure, and the finer grid is more accurate but lowers it at every corner and
departs from the search that the plan sets.

The FEXT is locked at -29.5 dB at 625 MHz, and the 100 ps edges carry the aggressors' coupling
up to 3 GHz, where this CTLE still has gain. With the present CTLE no code reaches 55 % at ff
once the launch offsets are searched finely. On the 1/8 UI grid the largest ratio is 55.0 % at
code 3, with 36 mV less eye than code 5. On the 1/32 UI grid it is 53.7 % at code 4. The
trained code gives 54.8 % and the code with the best eye 53.3 %. The figure follows the row,
and taking the quiet eye at the same instant moves it by 0.3 points only. The only lever found
is the CTLE's bandwidth. About 115 fF (8 x 8 um MIM) on each output gives 56.8 % at ff (57.3 %
at tt, 57.4 % at ss), and at ff it holds on the finer grid, at 9-20 % of the eye height. So 55
% at ff is out of reach of the CTLE as it is and in reach of a band-limited CTLE, which is a
front-end change. Nothing was changed in the model or the benches.

Layout
------

Rules met while drawing the ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Magic's full rules and the KLayout deck found these in the first drafts of the layout script,
each fixed in the script:

- gate bars of the header row 0.13 um from the vdd rail (met1.2); the rails moved out to 0.18 um,
- the lone gate contact pad of a single-finger device under the metal 1 minimum area (met1.6);
  such pads are painted to 0.4 x 0.23 um,
- single-finger devices have their diffusion strips 0.44 um apart, not the 0.48 um of the
  multi-finger pitch, which put side-by-side metal 2 pads 0.12 um apart (met2.2),
- MIM capacitors of abutted banks closer than 1.34 um to the other bank's metal 3 (capm.11);
  the bank cell is 17.2 um wide,
- a drawn n-well that stopped short of a generator's own well (nwell.2a).

Magic names a cell saved with a path after that path, which reached the extracted netlist, so
the script works inside ``build/layout`` and saves by name. ``port NAME makeall`` on a new label
fails with "not a port"; ``port make INDEX`` works.

End of a transient on ideal band sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ``ring_alone`` deck ran to its stop time on the extracted ring and then failed with
"timestep too small" on the branch of a 0 V band source, at every corner, while the schematic
ran. The extraction couples the band lines to each other and to the clock nodes. With the band
codes through 1 kohm, as from a logic driver, the deck ran, until a later version of the ring
failed the same way on the reset source at tt. The reset now comes through 1 kohm as well, and
the deck runs at every corner; we did not find why ideal sources fail only at the stop time.

Lane
----

Ring codes chosen with the wrong load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first closed lane at tt gave 35 % wrong bits. The recovered clock ran at 1.64 ns instead of
1.60 ns and slipped against the data all through the run. The ring sweep had loaded each phase
with a 1/2 um inverter and 5 fF, lighter than the real clock buffer with its wire, so the codes it
chose left the lane's ring 1.3 % slow, beyond what the proportional path can hold. The sweep
now loads the ring with the four real clock buffers, and the lane bench measures five DAC codes
around the interpolated pick and keeps the nearest to 625 MHz. The lane then locked with zero
errors.

Current of a current source asked from ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A 20-minute lane run ended with nothing written, because the list of saved vectors held
``i(ibias_supply)`` and ngspice only gives branch currents of voltage sources. The bias source
feeds from ``vdd``, so its current is in ``i(vdd_supply)`` already. The deck now saves only the
vectors it needs with ``.save``, and the bench was checked on a 30-bit run before the long one.

Device names of two drivers clashed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The left aggressor's source resistor and the far-end load of the same pin were both named
``rlp``, and ngspice stopped at parse time. The far-end loads are ``rload_*`` now.

Operating point under KLU
~~~~~~~~~~~~~~~~~~~~~~~~~
A short deck of the ring, DAC, V-to-I and clock buffers found no operating point with
``.option klu`` (gmin and source stepping both failed) and ran without it. The lane deck uses
KLU, which saved about a quarter of its time, and its operating point converges; if it ever
fails, the bench exits non-zero and the fix is to drop KLU from the deck.

Slow-corner lane does not lock (first attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss_110C_1v71 the recovered clock drifts through the data over the whole run and ``v_int``
wanders around 0.9 V without a trend, so the detector gives no net correction. The block
benches show the likely cause: the slicer's clock-to-q there is 0.47-0.57 ns, while the detector
resolves only up to 0.44 ns of slicer delay before its retiming flops close. Not fixed yet. The
fix will either speed up the slicer's output stage or retime the detector later in the clock.

Slow-corner lane does not lock (second attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first attempt blamed the slicer, but the lane's own waveforms showed another cause. With
``cdr_en`` held low the ring in the lane ran 0.87 % (tt) and 0.92 % (ss) slower than the sweep
put its code, because the sweep fed the DAC and V-to-I from ideal 10 uA sources while the lane
feeds them from the bias cell's 9.82-9.88 uA copies. The ring moves about 0.6-0.75 % for each
1 % of bias current. At ss the proportional path corrects about half of its 1.13 % step on
average, so 0.92 % was beyond hold-in and the data slipped through the whole UI. Every ring
simulation that feeds codes or the model now takes its bias from the bias cell with the lane's
loads, the codes come from acquisition on that model, and the model's ring at the chosen codes
is simulated exactly. The slicer was made faster as well (slicers, above), as a margin item.
With these the ss lane locks on the trained codes (band 6, DAC 30, CTLE 3): 0 errors in
200 compared bits, 343.7 mV and 0.632 UI at the two worst pairings, ``signoff sim`` of the
``lane`` bench. After acquisition at most one DAC step (0.23 % at ss) and the far end's
0.1 % are left, and the proportional path holds about 0.56 % at ss on average, which leaves
about 0.2 % of hold-in before the integrator takes over.

Model eye compared at its best instant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first comparison of the model with the transistor lane took the model's eye at its best
sampling instant, while the lane's eye is read at the recovered clock's own instants, dither
included. The model read 6-20 % high (19.7 % at ff). The model's eye is now read where its own
loop samples, over the span of its own dither, and agrees within 6-10 % at the three corners.

Ring comparison with the proportional path in it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
While ``v_int`` moves, early and late are out of balance by C_int dv/dt over the pump current,
and the proportional path adds that share of its step to the ring's mean frequency. Compared
without it, the model's ring read 0.105 % slow at ff against the lane. The model's ring now
includes that share from the measured slope of ``v_int``, and agrees within 0.011-0.033 %.

Transistor lane over its CPU budget (first attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
We timed the lane deck on its own for 40 bits at tt_27C_1v80 (schematic blocks with the
extracted ring, codes 4, 2 and 27, lags 57 and 57 at 0.75 UI, v_int preset 0.914 V, block
netlists as signoff built them at 09:50 with the present clock buffer). With the 10 ps step
limit it took 3,449 time points, 13,449 Newton iterations and 141-155 CPU s in three runs of the
same deck on the shared machine. About three quarters of the analysis is device evaluation, and
the mean step of 9.3 ps shows that the step limit, not the truncation error, sets the step
almost everywhere. Raising the limit cut the work as expected: 20 ps took 8,773 iterations (97
CPU s), 15 ps 9,997 (78 s) and 12 ps 11,616 (133 s). The waveforms stayed accurate, since at the
sampling instants of the 10 ps run the eye of the 20 ps run was 117.3 mV against 117.5 mV and
v_int agreed within 0.03 mV. The free-running ring, however, ran slower with a longer step, by
0.018 % at 20 ps, 0.013 % at 15 ps and 0.005 % at 12 ps, so after 30 ns its edges lay 6.3, 4.2
and 1.4 ps late. On its own sampling instants the eye read 123.1, 123.2 and 119.8 mV against
117.5 mV, and at 20 ps the first word, captured before cdr_en, read 0 instead of 64. The 30
later decisions and v_int agreed at every limit. To see whether the locked loop hides the slower
ring we ran the whole 400-bit lane at tt_27C_1v80 with the 20 ps limit and the unchanged deck
(same codes, pairing and 0.884 V preset). The lane transient took 1,060 CPU s against 1,520 s,
and both compared 160 bits with no error, but the eye fell from 327.5 mV and 0.669 UI to 315.5
mV and 0.683 UI, the mean v_int rose from 0.867 V to 0.871 V, its drift from 5.4 to 7.2 mV, and
the ring row read 0.018 % against 0.006 % in the CI run at tt, whose eye, width, drift and
dither the unchanged run repeated. The model's ring table is measured with the 10 ps limit, so
the slower lane ring shows in that row. Not kept: 15 and 20 ps move the eye by more than 5 mV
(12 mV on the whole lane at 20 ps), and 12 ps saves about 14 % of the iterations, which leaves a
400-bit run near 1,300 CPU s, over the 1,000 s budget. Even 20 ps stays just over that budget.

Transistor lane over its CPU budget (second attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
We tried device bypass (``.option bypass=1``) on the same 40-bit run with the 10 ps limit. It
took 117 CPU s against 141 s for the unchanged deck, with the same 3,449 time points and 13,583
iterations, so the saving comes from skipped device evaluations. Skipping them changed the
result: the ring's edges lay 85 ps late after 30 ns, 3 of 30 decisions and one word changed, the
eye on the lane's own sampling instants closed to -79 mV, and v_int ended 3.7 mV higher. Not
kept.

Transistor lane over its CPU budget (third attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At about four Newton iterations a time point we tried looser convergence tolerances on the same
40-bit run, abstol 1e-10 A and vntol 10 uV instead of 1 pA and 1 uV, with reltol kept at 1e-3.
The result was unchanged for our purposes (edges within 0.2 ps, the same decisions and words,
eye 117.1 mV against 117.5 mV, v_int within 1 uV), but the iterations fell only from 13,449 to
13,131, and the run took 159 CPU s on a loaded machine. Not kept.

Crossed corners
---------------

Ring too slow at ss when cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``make crossed`` (each block's shortest bench at four crossed corners, outside CI) showed that at
ss_n40C_1v71 the ring's fastest code, band 0 at DAC 63, runs at 571 MHz (``ring`` bench,
extracted ring, band margin -8.57 % against 2 %), so the loop cannot reach 625 MHz there. The
same point runs at 668 MHz at 110 C. The control current is only about 5 % lower when cold, but
the stage's thresholds rise from 0.65 to 0.78 V (nfet) and 0.67 to 0.99 V (pfet), together above
the 1.71 V supply. The locked slow corner is hot, so CI does not see this case. About 42 uA
(18 %) more into ``ictl`` would reach 637.5 MHz. Not mended yet: lvt devices in the stage cores
(with the bands centred again and the layout extracted again), or a DAC base current that rises
when cold, are the candidates. A plain 18 % more current would push ``ring_prop_step`` under
1.0 % at the hot slow corners unless the proportional current follows it.

Retiming slack at ss when cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss_n40C_1v71 the ``slicer_quad`` bench gave 58.3 ps of retiming slack against 100 ps
(schematic). Every capture still held the right triplet. Of the 800 ps from sampling to the
detector's master closing, the slicer took 353 ps and the path into the master 389 ps, against
317-335 and 356-376 ps at ss_110C_1v71 with R and C low. The loss is split about evenly between
the slicer and the detector's input gates, for the same threshold reason as the ring. Not
mended yet: about 50 ps has to come off this path.

Kickback at the sampling instants at ff when hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ff_110C_1v71 the ``slicer_quad`` bench gave 3.33 mV against 3 mV. The worst disturbance falls
on an edge slicer as the other edge slicer's clock falls and its x nodes precharge, 6 ps after
the victim's instant at this corner against 18-25 ps at the others, so more of the precharge
kick lands inside the -10/+40 ps window. Not mended yet: a more symmetric precharge (an
equaliser across the x nodes) or a slightly later falling clock edge, each to be checked at
this corner and the locked ones.

The ring over the supply and temperature range
----------------------------------------------

Start-up reset pulse too short for the heaviest band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Running the latched start-up in every band (``ring_range`` bench, extracted ring of d60a979, ss
with -40 C and 1.71 V) with a 3 ns ``rst_n`` pulse left ``ck0`` of band 15 at DAC 32 at only
0.37 V when ``rst_n`` rose, and the ring fell back into the equal-node state. The sequencer
never resets the lane for less than 8 reference periods (256 ns), so the bench now pulses
``rst_n`` for that long; every band then starts.

Start-up window too short for the slow bands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The start-up check counted 20 cycles in a fixed 40 ns, which band 15 at about 300-330 MHz
cannot reach at any corner; it had only ever been run at the chosen codes. The window is now
counted in periods of each band's own swept frequency (20 full-swing cycles on ``ck0`` and
``ck180`` within 24 periods), so the count of 20 is kept for every band.

Start-up ramp hold was the costly part
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The supply-ramp start held ``rst_n`` for 2.5 us at a 0.2 ns step, about 57 CPU s at tt for one
band alone. At ss, -40 C and 1.71 V the bias, DAC and V-to-I settle within 0.3 mV about 510 ns
after the ramp, so the hold is now 1 us and the step in the quiet reset phase is left to the
simulator's truncation error.

Typical set refused while a ring source moved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``make typical-params`` refused its own result ("sources changed during the model run") because
``rxlane/ringsweep.py``, which the digest covers through the model's block simulations, was
edited during the run. The set was made again from an unchanged tree; the refusal is the digest
check doing its work.

Block benches over the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The short block benches (``slicer_quad``, ``slicer``, ``cdr``, ``wincmp``, ``ctle_op``,
``ctle_ac``, ``term``, ``bias``, ``deser``) were run at the 12 range points and the crossed
corners (``signoff sim`` with ``--at``, schematic, 120 runs). Three rows miss at points that the
locked corners do not reach, and each now has its own row at its worst point:

- Retiming slack 58.3 ps against 100 ps at ss, -40 C, 1.71 V. The slicer takes about 340 ps and
  the detector's input gates and retiming master about 390 ps of the 800 ps; slow pfets against
  1.71 V cost both. Attempts: isolation pfets 1.5 to 3 um with output pull-ups 3.5 to 7 um gave
  87.1 ps but 127.5 uA of slicer current at ss_110C_1v71; lvt isolation pfets gave a 14 ps
  faster decision at 115 uA; output pull-ups of 5 um alone gave about 5 ps. None kept: the
  slicer current row has 4.5 % of room at ss_110C_1v71, so the detector's retiming path is the
  lever left. Mended there: the path from the new bit into the master took 389 ps, most of it in
  the mux and master switch (two switches in series from a 0.84 um nand) driving a
  1.68/0.84 um master inverter. Low-threshold nfets on that path (input inverters, mux, master
  switch) and the master inverter at half size give 142.5 ps at ss, -40 C, 1.71 V and 166.6 ps
  at ss_110C_1v71 (``slicer_quad``, schematic), with the detector's input load unchanged; the
  detector's latency in the ``cdr`` bench rises by 0.012-0.030 clocks (1.226 at ss, -40 C,
  1.71 V against 1.3).
- Kickback at the sampling instants up to 3.85 mV against 3 mV at ff, 110 C, 1.89 V (3.24 mV at
  tt 110 C 1.89 V, 3.33 mV at ff 110 C 1.71 V). An edge slicer's precharge starts as the other
  edge slicer samples. Attempts: an equaliser across the x nodes gave 3.29 mV; a clock buffer
  falling edge 25-45 ps later (third-stage pfet 10 to 6 um, or second-stage nfet 1.5 to 1 um)
  gave 1.11-1.27 mV but cost the locked ss corner's retiming slack (98.2-98.6 ps against
  100 ps); adding 5 um output pull-ups gave 97.3 ps. None kept.
- Slicer supply current 108.0 uA against 100 uA at ff, 110 C, 1.89 V (106.5 at tt, 104.7 at ss
  at 110 C and 1.89 V). The current follows the supply. Attempts: latch nfets 2 to 1.5 um gave
  103.9 uA; with smaller precharge devices 103.1 uA; with output pull-ups of 2.5 um 102.1 uA
  and a 14 ps slower decision. None kept, since the slower decision costs the retiming slack.

Ring for the whole range: what did not work
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ring was redesigned with low-threshold devices for the 15 points of the range (schematic with
the present extraction's wiring added as lumped capacitors, which reads band 8 within 0.5 % of
the extracted ring). Variants that failed on the way:

- lvt n cores alone: 11 % faster, but the fixed-code drift stayed 13 % from -40 to 110 C. The
  standard p core's threshold (about 1 V at ss when cold) still limits.
- lvt n tails and ``ictl`` diode: about 1 % faster and no change in drift; the n tails were not
  the limit.
- lvt p cores with a standard p latch: band 15 ran faster than band 8 at tt, -40 C, and with lvt
  n cores too it stopped at tt and ss at -40 C. The standard latch is too weak against lvt cores
  when cold; an lvt p latch mends it.
- p core 33/0.35 with standard tails: stopped in some bands when cold, and the DAC span shrank to
  -2.8/+3.4 %.
- Enable switches four times wider: the ring did not run at 5 of 6 points; not pursued.
- Weak cores (p 15/0.35 or 11/0.35, n 10): reach and drift met, but at ss 110 C the DAC half
  span was 3.3-3.8 % against 4 % and the proportional step 0.70 %: part of the delay no longer
  follows the current. p 22/0.35 and n 14/0.15 mend it.
- lvt p tail 48/0.35 (today's footprint): band 0 at DAC 63 reached only 598-605 MHz at ss 110 C
  1.71 V, proportional step 0.83-0.98 %. Tail headroom at ss hot; the tail is 84/0.35.
- More tail current for speed (``ictl`` diode 2.1-2.3 um): reach improved, but the proportional
  step at ss 110 C fell to 0.74-0.91 %: more tail current against the same cores lowers the gain.
- The first drawn lvt ring (``ictl`` diode 2.4 um, DAC base 490 units) needed 7-8 more DAC codes
  than its schematic with the wiring estimate: the extracted clock nodes carry 58-60 fF against
  55 fF estimated, the inner nodes 39-42 fF against 36 fF. At ss, -40 C, 1.71 V its band margin
  was 1.28 % against 2 % (``ring_range``, extracted). The ``ictl`` diode at 2.3 um, a 1.5 um
  pbias mirror (the p side limits the ring at ss and 110 C) and a DAC base of 453 units move the
  bank up and make the proportional path's 4 uA a larger share of ``ictl``.
- Judging the proportional step at fixed codes misled: a smaller ``ictl`` diode or a wider pbias
  mirror lowered it at fixed codes but raise it at the codes acquired, where the ring sits at
  625 MHz. A weaker latch tail raised the frequency 2 % at ss hot but 10.5 % at ff cold; a
  stronger one widened the proportional step's spread over the range. Neither was kept.

Drawing the lvt stage
~~~~~~~~~~~~~~~~~~~~~
Moving the p devices to L = 0.35 um gave metal-1 minimum-area and spacing errors in the stage:
at a finger pitch of 0.64 um the kit's generator contacts every gate finger at top and bottom,
while the script's gate joiner assumed alternate contacts, which left an isolated end pad and a
pad 0.035 um from the latch gate's jog. For pitches over 0.6 um both contact rows now run over
every finger (a first test of ``>= 0.64`` missed, because 0.35 + 0.29 evaluates just under
0.64). The stage grew from 18.0 x 34.7 um to 22.2 x 36.0 um; the 84/0.35 um p tail does not fit
the old 5 um header row.

Proportional step at ss when hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the lvt ring the step for 4 uA more into ``ictl`` is lowest at ss, 110 C, 1.71 V, where the
ring's frequency follows its current with a gain of only about 0.49 (0.76 at ff cold). Three
recorded attempts to bring it to 1.0 % while keeping 1.5 % at the cold points:

1. k4 (the first lvt ring, ``ictl`` diode 2.4 um, DAC base 490 units, V-to-I output 4.16 um):
   0.835 % at ss hot (schematic with the wiring estimate).
2. A stronger p side (``ictl`` diode 2.3 um, pbias mirror 1.7 um, DAC base 424 units, V-to-I
   output 4.6 um): 0.990 % at ss hot but 1.503 % at ff, -40 C, 1.71 V and a DAC step of
   0.278 %/code (schematic with the wiring estimate).
3. The kept ring (``ictl`` diode 2.3 um, pbias mirror 1.5 um, DAC base 453 units, V-to-I output
   4.6 um): 0.988 % at ss hot and 1.424 % at tt, -40 C, 1.89 V (``ring_range``, extracted).
   An ``ictl`` diode of 2.25 um with a DAC base of 443 units would raise the step about 2 %, but
   its drawn diode broke metal-2 spacing and the DAC step at ss, -40 C, 1.89 V would reach about
   0.275 %/code against 0.28; not pursued.

The spread over the range, about 1.44 at best, leaves almost no room in the 1.0-1.5 % window
for a fixed current. The design review's fix, a proportional current that is a fixed fraction
of a replica of the ring's starving current, belongs to the loop's redesign and is not built
yet.

Lane at ff cold pulls in late on the lvt ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the CI run of 4ad3bb9 the lane bench at ff_n40C_1v89 (band 11, DAC 32, ctle 4 from the C
training on the RTL, ``v_int`` preset to 0.896 V) compared 200 bits from bit 91 with 0 errors,
but its data clock stayed more than 0.1 UI from its lock point until bit 183, which leaves 108
bits for the eye against the 127 the bench needs, so the bench failed at that corner. The same
ring pulled in by bit 47-53 at ss_n40C_1v71 and ff_110C_1v89 (``make crossed-lane``).

Cause: the bench's lock point. The run's sampling phase (both data clocks, read from the run's
waveform afterwards) reaches about -0.06 UI by bit 30 and then follows the PRBS7 pattern with
its 127-bit period, about 0.13 UIpp: near -0.11 UI over bits 118-160 and 246-290, near +0.02 UI
at bits 174-190. The bench took the lock point as the median of the last 64 sampling
instants, which all fall in the pattern's low part (-0.078 UI), so the high part at bit 182
lay 0.10 UI from it.

First fix, the median over the last whole PRBS7 period (127 instants): pull-in at bit 27 at
ff_n40C_1v89 (``signoff sim signoff/lane.toml lane --corner ff_n40C_1v89``, every lane row
met), but the width run at ss_n40C_1v71 (``make crossed-lane``, aggressors at lags 112 and 112
at 0 UI) then failed as not settled, although it had 0 errors in 200 bits from bit 91: its
settled phase covers -0.161 to -0.004 UI over the last period and sits low for most of it, so
the median (-0.048 UI) lies 0.11 UI from the lowest instants.

Fix: the lock point is the centre of the band of phases that the settled clock covers over the
last whole PRBS7 period, and pull-in is the first instant from which the clock stays within
0.1 UI of it. Recomputed on the waveforms of both runs and of the CI run's other corners:
pull-in at bit 25 (ff_n40C_1v89), 51 (tt), 91 and 83 (ss_110C_1v71 height and width), 47 and
51 (ss_n40C_1v71), 47 (ff_110C_1v89); the band is 0.075-0.147 UI wide. ``tests/test_pullin.py``
has a pattern-following case for the whole period and one where the median would lean to the
side the clock sits at longest. The pattern-following phase itself, larger at the cold corners
where the proportional step is 1.37-1.42 %, stays on the pending list as the dither item.

Sign-off time
-------------

Magic's merge keeps one finger's junction area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Magic's ``ext2spice merge aggressive`` (and ``conservative``) writes the ring's 338 devices as
155, each with ``M``, but every merged device carries the drain and source area and perimeter
of its first finger. The outer fingers of a row have the larger diffusions, so the tail nets
lost up to 23 % of their junction area (8.97 against 6.94 um2 on one n tail node) and others
gained up to 15 %, and the ring's frequencies moved by -0.065 to -0.075 % (design review, "Review
of the lane over the range"). We now merge Magic's flat netlist ourselves (``rxlane.netcap``):
fingers with the same model, size, gate and bulk, drain and source either way round, become one
device whose areas and perimeters are each net's sums shared out evenly. That gives 111
devices, every net's wiring, gate, junction and MIM totals unchanged (``tests/test_extraction.py``),
and the ring bench's frequencies within 0.00015 % of the flat netlist's (``make
compare-extraction``).

Merged devices mismatched as one finger
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first CI run on the merged ring (``8b4eb66``) read the quadrature error over the ten
fixed-seed mismatch samples at tt as 1.40-3.94 degrees, against 1.13-2.90 on the flat netlist,
1.5 % from the 4 degree limit. The kit's models draw one threshold mismatch per instance and
scale it by 1/sqrt(w l mult), and an instance multiplier ``m`` leaves ``mult`` at 1, so a device
merged from eight fingers mismatched as much as one finger. The merged netlist now gives every
device ``mult`` equal to its ``m``, which matches the spread of the mean of its fingers and
leaves the nominal simulation and LVS as they were (``signoff run signoff/ring.toml`` passes).

Quadrature run restarted from zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The quadrature bench now pauses at every ckb0 crossing and ends once the counted edges are in.
In ngspice a ``resume`` after the transient has reached its stop time starts the whole run
again, so a ring too slow for the counted edges ran twice. The loop now ends half a step short
of the stop time, and the bench's period check fails such a run.

Coarser steps that moved a figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Tried while cutting bench time and not kept: a 50 ps step in the deserializer's data runs moved
the setup margin by 4-8 ps and ``dout_setup`` by 9 ps (100 ps: 15 ps); a 20 ps step in its
clock run moved the buffer edge by 3.3 ps; a 10 ps step in the four-slicer bench moved the
kickback at the sampling instants at tt from 1.044 to 0.832 mV, because the largest sample sits
on the victim's own kick at the aperture's edge. Those steps stay at 40, 10 and 5 ps.

Kickback read only at the simulated points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The kickback at the other slicers' sampling instants took the largest simulated point inside
the -10/+40 ps aperture. The largest value often lies on the victim's own kick, still rising at
the aperture's closing edge, so the figure depended on where the 5 ps time points fell (about
1.5 mV at +40 ps at tt against the 1.044 mV read). Both ends of the aperture are now
interpolated: 1.515, 2.157 and 1.184 mV at tt, ss and ff, where tt read 1.044 mV before and ss
1.869 mV in the CI run of 8ccfe94, and 1.250 and 3.851 mV at the two own points as before
(four-slicer bench, schematic; limit 3 mV).

Ring current control
--------------------

Shared tails give way into triode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ring bench now prints the current gain (d ln f / d ln I for the proportional step's 4 uA
over the DAC and V-to-I current into ``ictl``), the supply pushing (every supply 50 mV up, codes,
``v_int`` and the bias current fixed) and, for each kind of tail, the share of the period that
its least saturated finger is saturated. On the drawn ring (extracted) ``signoff sim ...
ring_range`` at ss, 110 C, 1.71 V gave a gain of 0.523 and 35.6 %/V, and ``signoff sim ... ring``
at tt 0.677 and 17.8 %/V. The p and n tails read 0 % at both, because the latch tails are in
triode all the time and the main tails most of it. The two halves of a stage share one p tail
and one n tail, so both tails carry the same mean current and whichever is mirrored stronger
leaves saturation. Over the 15 points the CI run of ``984b86f`` gives a gain of 0.52-0.73 and
pushing of 9.9-39.9 %/V, with no tail finger saturated for more than 8 % of the period (the
datasheet of that run, "Current control over the range"). Five attempts follow, none of them drawn, and
then the reason that the rows for the gain (at least 0.8) and the pushing (at most 15 %/V)
cannot both be met by a stage of this kind on the lane's supply.

Servo on the shared tail node (first attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
An ideal servo on ``pbias`` (a transconductance with a zero, in a scratch deck of the schematic
stage, not kept) held the mean of the four p tail nodes at a fixed 1.2 V. The ring became a
ring on a regulated supply: its n tails went into triode and the gain fell to -0.04 to -0.11.
Holding the mean n tail node at 0.25-0.3 V instead left the p tails saturated for 0-68 % of
the period, with gains of 0.3-0.9 and pushing of -150 to +45 %/V over tail widths of 4-16 um
(runs of 40-80 ns, not all settled), and with today's n tails the servo ran ``pbias`` to the
rail because the cores could not pass their current.
On a node that both tails feed, one of them always takes up the difference between the two
currents, so a servo only chooses which.

Split tails (second attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each half of a stage gets its own p and n tail, so each tail carries current only during its
own output's transition and no tail has to match the other's mean current. Stages 0 and 3 are
gated through their bias lines (low-threshold pass gates, since standard ones barely conduct at
``ictl``'s 1.0 V at ss when cold, where the ring stopped), and each tail has two switched slices
for the proportional step. The stage study of that time (``make ring-study``, since removed; schematic, band 5, DAC 32, at the three corners
and ss, -40 C, 1.71 V) gives for the ``split`` variant a gain of 0.70-0.79, pushing -7 to
+17 %/V and a slice step of 1.16-1.59 %. The gain is lowest at ss hot, where the p tails are
saturated for only 15 % of their charge: part of each transition is limited by the cores, whose
delay does not follow the current.

Latch on a fixed current and wider p cores (third attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Feeding the latch tails from a fixed current (300 uA into a diode like ``ictl``'s, an ideal
source in the study) instead of from ``ictl`` raised the gain to 0.77-0.90, since the latch's
hold no longer scales with the current that has to overcome it. P cores of 33/0.35 um instead
of 22/0.35 um took it to 0.81-0.93 with pushing of -13 to +10 %/V, and p tails twice as wide at
the same current (``wide_p_tails``) to 0.81-0.92 with -12.5 to +12.1 %/V: both rows would be
met at the four points. Both run band 5 at only 432-562 MHz on the schematic, without the
45-60 fF a node that the drawn ring's wiring adds, and band 0 at 542-623 MHz. The wider cores
load every node. A quarter more tail current (``wide_p_tails_more_current``) reaches 567-699 MHz
but lowers the gain at ss hot to 0.78 and raises the pushing at ss cold to 16.8 %/V.
Standard-threshold p cores at L = 0.15 um (``std_p_cores``) carry less gate for their drive and
run band 5 at 514-748 MHz, but their threshold at ss cold makes the pushing 40 %/V there. With
cores twice and tails 2.5 times as large and 50 fF of wiring a node (``scaled_wired``) the ring
draws 5-7 mA and still runs band 5 at only 493-552 MHz, with a gain of 0.77 at ss hot. A
random search over eight sizes with 50 fF of wiring a node (about 190 candidates at the four
points, a scratch script not kept; its best is the study's ``searched`` variant) found lvt and
standard p cores side by side, wide p tails and the latch on a fixed 780 uA: a gain of
0.81-0.87 in runs of 30 ns (0.70-0.85 settled, see below), band 5 at 521-658 MHz and
3.8-5.4 mA, but pushing of 20.1 %/V at ss cold, and its slices give only 0.57-0.93 %.

After these three attempts a stage that followed its current at ss hot was too slow for
625 MHz once drawn, and the faster stages lost either the gain at ss hot or the pushing at ss
cold.

Gains read before the bias lines settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ring bench took its loop gains from runs of 8 ns, over the last two periods. After reset
``pbias`` settles for about 10 ns at ss when hot, so the drawn ring read 621.2 MHz there
against 626.3 MHz at 70 ns (band 1, DAC 35) and its proportional step 0.988 % against 0.996 %
(scratch runs of the ring sweep's deck at 8, 16, 30 and 70 ns, extracted). At tt and ff the
step moved by 0.002-0.007 %. The ring bench's gain points, the model's gains deck and the
latency bench's static step now run 16 ns and the model's refined points 20 ns. ``signoff sim
... ring`` then gave 0.995 % at ss, still under 1.0, and 1.311 % at tt. The stage study's
30 ns runs read the variants with wide p tails high, because those tails load ``pbias`` with
several pF: ``searched`` gave 0.81 at ss when hot against 0.70 settled. The study now runs
60 ns. The study left the tree with the current-fed ring, and its figures stay here.

Lengthened n tails (fourth attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A short n tail's current rises with its drain voltage and so with the supply. A second random
search over ten sizes with 50 fF of wiring a node, now with the n tails' length free (scratch
script, not kept), settled on n tails and their mirrors at 0.49 um (the study's
``long_n_tails``). It runs band 5 at 570-608 MHz at the four study points with a gain of
0.86 at tt and 1.01 at ff, but 0.69 at ss when hot, and pushes +7.3 %/V at ss when cold and
-30.4 %/V at ff. The same stage with its tails in fingers of one slice each, at the 15 points
in scratch runs of 70 ns, gave a gain of 0.68-0.98, pushing of -29.6 to +6.8 %/V and a slice
step of 0.94-1.55 % (the study's ``long_n_tails_fingered`` at its four points: 0.68-0.99).
At ss when hot, half the wiring (25 fF a node) raised band 5 by 11 % and left the gain at 0.68,
cores half as wide again moved it by 0.01-0.05 and a latch current 0.7 or 1.5 times as large
by 0.01 (scratch runs of 70 ns), and low-threshold n tails (``long_n_tails_lvt``) gave 0.69.

Two stages (fifth attempt)
~~~~~~~~~~~~~~~~~~~~~~~~~~
Two stages of a quarter period each, crossed once, give quadrature directly and need half the
current for the same node capacitance (``two_stage``). Its latch must carry about as much as
the tails: narrower latch tails stopped it, and a latch on a fixed current made the frequency
race the latch, with gains of 1.1-1.5. Mirrored from ``ictl`` it gives a gain of 0.96-1.08 at
the four study points with 1.6-2.1 mA and band 5 at 554-614 MHz with 50 fF a node, but pushes
-25 to -48 %/V.

Why the gain and the pushing pull apart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ``long_n_tails`` stage at ss, 110 C gave a gain of 0.62, 0.75, 0.85 and 0.93 at 1.6, 1.8,
2.0 and 2.2 V (scratch runs, schematic with 50 fF a node), and at 1.71 V its p tails were
saturated for none of their charge. A stage held by its latch switches when its outputs cross
at half the supply. Until then the tail's saturation voltage, the core's threshold and
overdrive and the swing to the crossing must fit into vdd/2, and at ss when hot they need more
than 0.86 V, so the end of every transition is set by the supply.

The ring bench now splits the pushing into the ``ictl`` current's own move (the DAC and V-to-I
output conductance, +17.3 %/V at ss and +17.5 %/V at tt) and the rest at fixed current. A ring
that follows its current crosses after C vdd / 2I, so at fixed current it slows as the supply
rises, towards -1/vdd (-53 %/V at 1.89 V). The fingered ``long_n_tails`` stage reads -7.6 to
-47.1 %/V at fixed current over the 15 points, and the drawn ring, whose tails give way to the
supply, +5.5 %/V at tt and +27.2 %/V at ss. The current's own move cancels part of either.

A stage that follows its current with a gain of 0.8 at ss when hot therefore pushes about
-30 %/V at ff, and a stage that pushes less than 15 %/V everywhere is partly limited by its
supply at ss when hot. Both together need a crossing level that does not follow vdd, which a
regulated ring supply gives and which the plan leaves for later. The drawn ring is kept, and
the gain and pushing stay on the pending list with these figures.

Presets held off their rails by the latch tails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In reset ``ck0`` sat 18.6-23.6 % of vdd below its rail. An operating point of the schematic
ring in reset (scratch deck, 210 uA into ``ictl``) shows the path: ``ck0`` drives stage 0's
core n through ``nb3``, which stage 3 presets high, into the n tail node that the latch n tail
shared, and from there the latch n tail and the latch device gated by ``ck0`` lead to
``ck180``, which the clear holds low; the p side had the mirror path through the latch p tail.

The first attempt gave each latch tail a bias pin of its own and fed stages 0 and 3 from lines
switched by low-threshold pass gates with clamps, drawn between bank b0b and the support
devices. The presets sat at their rails and DRC and LVS passed, but the drawn ring did not
start: in the ``ring_alone`` deck at tt, band 8, it settled within 6 ns into a state with all
four clocks at 1.61 V and the inner nodes at 0.11 V, and with pass gates up to four times as
wide it still stopped in band 0 at tt, ss, ff and ss -40 C (scratch copies of the extracted
netlist). While their bias lines charged through the pass gates, stages 0 and 3 had no latch
and lost their differential state.

Kept: the latch tails' sources go straight to the rails instead of to the header and footer
nodes, so the tail node that the cores share is cut off in reset while every latch keeps its
current, and the presets are 2/0.15 um (p) and 1/0.15 um (n). With the latch held in reset the
presets must flip it when reset arrives in the opposite state: in a scratch deck of the
schematic that resets the running ring and releases it again (bands 0, 8 and 15 at tt, ss,
ss -40 C, ff and ff 110 C 1.89 V) 0.84/0.42 um left it in the wrong state at seven of the 15
runs, 1.5/0.75 um was the least that always flipped it, and 2/1 um did so on the extracted
ring too, with every preset within 0.4 % of its rail and every run restarting.
``signoff sim ... ring`` and ``ring_range`` (extracted) then met every ring row at the 15
points, among them the proportional step at 1.013-1.435 %; the latch tails no longer drop
their current across the header and footer, so the ring runs about 1 % slower and the slow
corner picks band 0 at DAC 28, where 4 uA is a larger share of ``ictl``.

The same extracted ring, old or new, stays in the state with all clocks high and equal when a
scratch deck starts it there with 0.1 V between the halves: it is a stable state of the stage,
because its p tails are in triode there and the latch has too little gain. Start-up from reset
does not reach it at any point the ring bench runs; it is on the pending list.

Supply ripple moves the clock past the eye's window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``make supply`` on the ring with its latch tails on the rails (sources of ``9b83f79``) made no
errors, but the clock's phase spanned 0.191 UIpp over the compared bits and stayed within
0.1 UI of its lock point only from bit 161, so the lane bench had 91 bits for the eye against
127 and gave no eye. At 17.4 %/V of pushing at tt, 30 mVpp moves the ring by about 0.5 %pp at
10 MHz, a period of 125 UI that the loop only partly follows. The ring before gave 0.176 UIpp
with ripple and kept enough bits. The cause is the pushing, which needs a regulated ring supply
(see above); the run stays recorded as a failure in the datasheet.

Loop delay on the running ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``cdr_latency`` is now read from the running extracted ring's phase response to one late
decision held one clock (bench ``latency``). It gives 1.77, 2.01 and 1.55 clocks at tt, ss and
ff and 1.76 clocks at ss, -40 C, 1.71 V, against 1.3. The pump's current step into a stand-in
diode, the old figure (now ``cdr.pump_step_clocks``), read 1.14-1.23. The difference is the
``ictl`` pole near 200 MHz and the ``pbias`` pole behind it, which the ring's p tails see. The
phase step of one decision is also 6-26 % smaller than the static proportional step held one
clock, since those poles have not settled within it. The fix is the tail slices of the split
stage, whose gates are a few fF; it comes with that ring. The model takes the measured delay.

Three times the ``pbias`` branch current, through a diode and mirror three times as wide so
the tails keep their current, cut the delay only to 1.70, 1.90 and 1.51 clocks and to 1.61 at
ss, -40 C, 1.71 V, for 0.25 mA more (scratch runs of the latency bench on the drawn ring's
netlist with the two devices scaled). The pump's own delay into a diode, 1.14-1.23 clocks,
leaves the ring about 0.1 clock of the 1.3, so the row needs the decision to reach the tails
without the pump. Not kept.

Current-fed ring
----------------

The ring now runs on its own node ``vring``, fed by one cascoded source with the proportional
slices steered at its drain. The figures below come from scratch decks on the schematic stage
with an ideal feed, from the drawn ring's extraction with that feed, and from ``signoff sim`` runs
of the ring bench while the blocks were drawn; each says which.

Both halves equal with a weak latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The tail-less stage with the old latch (a quarter of the cores) holds a state with every clock
low and every inner node high: from there a 10 mV difference between the halves decays at ss,
110 C in bands 0 and 15 (scratch decks, ideal feed, 62 fF of wiring a node). With no tails the
common mode sees four inversions round the ring and latches unless the cross-coupled pair wins.
A latch of 12/6 um against cores of 34/22 um let a 4 mV difference grow at all five corners;
14/7 um is kept for margin, and the ring bench now starts the ring from that state with rst_n
high and 10 mV between the halves (start mode ``held``).

Wiring of the drawn ring slowed it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The stage was sized on 10 fF of wiring a node; the redrawn ring carries 79-83 fF on each clock
node and about 54 fF on the inner ones, so at 1.8 mA band 0 only reached 594 MHz at tt
(scratch, 70 fF a node). Wider cores lower ``vring`` at a given current but add as much gate as
they save, so the cores went from 44/28 to 34/22 um and the band unit from 3 x 3 to
2.5 x 2.5 um, which with shorter bank wiring brought the clock nodes to 67 fF. The extracted
ring then reached 625 MHz in band 5 or 6 at tt at 2.2 mA with an ideal feed.

Presets against the latch in reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the stages stopped nothing draws the feed current, so ``vring`` climbed to about 1.6 V in
reset, and presets of 2 and 1 um could not flip a latch of 14/7 um held in the wrong state
(ck0 at 0.06 V with ``vring`` at 1.62 V in the ring bench's ramp start). With ``vring`` held at
1.65 V, 4/2 um lost at ss, 110 C and 6/3 um won at all five corners (scratch decks); 6/3 um is
kept. The reset load below also keeps ``vring`` near its running level in reset.

Feed bias knocked out in reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With ``vring`` at the supply in reset the feed left saturation, its drain stepped by several
hundred millivolts and pulled ``pbias`` (about 14 pF of mirror gate on a 40 uA leg) and ``pcas``
with it. After release the feed carried 3.6 mA instead of 2.0 mA and took about 50 ns to settle
(extracted ring with the schematic feed, tt), so the ring bench's gain points, taken 10-16 ns
after release, read the settling ring: band 15 chosen at tt, a negative current gain and
-32 %/V of pushing. A reset load (a low-threshold nfet diode behind a switch on ``rst``) now
draws the feed current at about the running ``vring`` while the ring is stopped; ``vring``
then sits near 1.3 V in reset, ``pbias`` does not move, and the ring settles within about 6 ns.

A feed that could stay off
~~~~~~~~~~~~~~~~~~~~~~~~~~
The first feed biased its nfet cascodes (``ncas``) from a pfet on ``pbias``, while the
``pbias`` leg itself runs through one of those cascodes, so a state with no current in either
held: from the supply ramp ``vring`` stayed at 0.2-0.4 V and the ring never started (ring
bench, ss, 110 C). ``ncas`` now comes from a small copy of the ``pcas`` diode, whose leg is
driven by ``ictl`` alone.

Feed out of saturation at ss when hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the feed at 12 times ``ictl`` (2.5 mA at the typical mid code) the typical corner sat in
band 9, but at ss, 110 C, 1.71 V ``vring`` ran at 1.26 V and the feed's cascode was 21 mV into
triode, so the supply pushing read -13.6 %/V (ring bench, extracted ring). At 10 times
``ictl`` ``vring`` fell to 1.19 V there, the cascode kept 63 mV and the pushing was -4.5 %/V;
at ss, -40 C, 1.71 V the cascode kept 108 mV (ring_range bench).

Drift over temperature beyond the DAC span
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At a fixed current the current-fed ring runs about 10 % slower at 110 C than at -40 C (the
extracted ring with an ideal feed: 717 and 642 MHz in band 0 at 2.2 mA at ss), while the DAC
spans about 7 % each side, so codes acquired at one end of the range run out at the other:
``ring_range_drift_room`` reads -8.4 codes at ss, -40 C, 1.71 V (ring_range bench). The DAC step
row (at most 0.28 %) caps the span at about 9 % each side, so the fix is an ``ictl`` that rises
with temperature by about that much, for example a share of the feed from a PTAT source.

At band 8 and DAC code 32 with the lane's bias cell and DAC, the ring at 1.8 V runs 590.2,
568.5 and 540.1 MHz at -40, 27 and 110 C at tt (555.9 to 518.8 MHz at ss, 626.3 to 561.4 MHz
at ff), while ``ictl`` stays at 0.210 mA, a drift of -8.5, -6.7 and -10.4 % over the range. A
current gain near 0.67 then asks about +860 ppm/C of ``ictl``. With an ideal source adding that
share to ``ictl`` the drift reads -0.7, +1.7 and -2.8 % at tt, ss and ff, inside the DAC
span left after acquisition (scratch runs of the extracted ring, ideal share through the
bench's ``iprop`` source). A temperature-rising current now sinks 40 % of the DAC's p
reference, so that the base and every code unit scale with it: a weak-inversion beta
multiplier (I = n VT ln 8 / R, 7.9 uA at tt, 27 C) whose share rises 35 % from -40 to 110 C.
The code-32 current then rises 13.1, 14.2 and 12.2 % over the range at tt, ss and ff, moves
at most 0.52 %/V with the supply (0.36-0.49 %/V before), and the cell starts from a 5 ns
supply ramp within 94 ns and lands on its running state in every operating point of the
sweep (scratch benches of the bias cell and DAC). At band 8 and code 32 the drift becomes
-1.3, +1.7 and -4.1 % at tt, ss and ff (scratch runs of the extracted ring). The cell's own
output moves 0.43 %/V at ss, -40 C, where the DAC holds it only 0.56 V above ``vss``.
The cell was a weak-inversion beta multiplier: an 8/1 um n diode against 8 x 8/1 um with
9.5 um of 0.35 um high-po (10.4 kohm) in its source, a 4 x 12/1 um p mirror with low-threshold
6/1.5 um cascodes, 4/2 um n cascodes biased by two stacked low-threshold diodes, a 12/6 um
output cascode, and a start-up that pulls the p gates low until both n gate lines are up. The
n copy of the DAC fell to 4 x 2.48 um (11.9 uA) so that code 32 stayed at 203.3 uA at tt.

In the CI run of ``.ci/run`` on a fresh clone of ``dafc079`` the drift room read 16.5, 26.1
and 15.5 codes at tt, ss and ff, but the lane at ss, 110 C, 1.71 V found no alignment (178 of
240 bits at the best offset), the latency bench stopped at tt on a too-small time step in a
clock buffer at the end of its run, and the planted long ``ck0`` wire no longer moved the
quadrature row. The CI run of ``a9f8203``, without the cell, gave the same ss lane failure, so
that one does not come from the cell (its cause is in "Model ring read before the feed
settled"); the other two were not found out in time, so the DAC went back to its constant
reference and the cell left the tree. Two of the three attempts are recorded (the ideal share
and this cell).

Later scratch runs of the cell at tt found that neither of those two failures comes from it. The
latency run's early decision stopped on ngspice's smallest step exactly at its 50 ns stop time:
its last source corner lay 17.2675 ns before the stop, so the 5 ps steps that follow a corner's
0.5-4 ps ramp landed on the stop time itself and left a gap of about one ulp. Every node of the
cell was flat to five digits from 5 to 50 ns, the same deck with its last corner 10 fs later
ran to the end, and the deck without the cell failed the same way once its last corner was moved
onto the grid. The cell had only moved the ring 0.1 % (621.18 against 621.78 MHz, band 4, mid
code) and with it the decision by about 33 ps. The long ``ck0`` wire adds 1.9 degrees without
mismatch with and without the cell (0.79 to 2.71 degrees), but the kit draws mismatch from one
stream in netlist order, and the cell's 19 devices inside the DAC shift the draws of every block
expanded after it. Over the ten samples of seed 1 the fault read 4.27 degrees at most without
the cell (one sample over) and 3.92 with it; a cell whose output feeds nothing gave 3.94, and
seed 2 gave 4.03 and 4.80. The fault is caught by one sample that clears the limit by 0.27
degrees, so its catch rests on the draw (pending list, ``ck0_fault_margin``).


Charge pump without its proportional path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Removing the proportional branches took the pump's dump bias with them, but the integral
pump's own idle current also flows into that node: without its 20 uA bias and diode the dump
swung from 0.01 to 1.88 V in a toggling run and the charge per pulse split 7.31 fC up against
7.80 fC down (scratch, tt, v_int 0.9 V). The bias and diode stay, and the pulses read 7.87 and
7.86 fC.

DAC and V-to-I still following the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Cascoding the DAC's and V-to-I's outputs cut their own share of the ``ictl`` current's move with
the supply to +0.2..+0.4 %/V with an ideal 10 uA bias, but with the lane's bias cell it still
moved +4.4..+11.5 %/V, because the bias cell's outputs moved +4..+11 %/V (its 16/4 um pfet
diode leaves its n copy near triode at ss, -40 C, 1.71 V). The bias cell now cascodes every copy
on low-threshold devices, and the ``ictl`` current moves +0.3..+0.6 %/V at five corners
(scratch benches of the DAC and V-to-I with the bias cell).

Early and late steps apart in the latency bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The latency bench's early decision moved the ring's phase 25-29 % less than its late one at
ss, 110 C, 1.71 V (0.455 against 0.609 % of a clock, band 0), while the static steps of the
ring bench agree within 1-3 %. The triplet came 4.5 ns after reset's release, when the dump
still sat about 160 mV above the running ``vring``: reset leaves ``vring`` near 1.4 V, and the
follower brings the dump down with a time constant near 5 ns. A slice steered from the dump
into ``vring`` then empties its drain node into ``vring`` and one steered the other way fills
it from its own current, so both directions add charge to ``vring``. The triplet now comes
30 ns after release, and the steps read 0.511 and 0.508 % (0.7 % apart; 2.9 % at 18 ns;
scratch runs of the latency bench, extracted ring). The same runs showed ``early`` coupled to
``ictl`` by 1.7 fF in the drawn feed against 0.4 fF for ``late``; cutting it alone moved the
early step by 4 %, and it is inside the symmetry row.

Model ring read before the feed settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The lane at ss, 110 C, 1.71 V found no alignment in the CI runs of ``dafc079`` and ``a9f8203``
(178 of 240 bits at the best offset). Its ring ran 614-622 MHz from 20 ns on and never locked,
while the model had put 625 MHz at band 0, DAC 40 and a v_int preset of 0.952 V. The model's
refined points ran 20 ns and read the last 5 periods, and its table read 3-12.5 ns after reset.
A 250 ns run of the same deck at DAC 40 showed the ring settling: 631 MHz over the first 10
periods, +1.27 % over 10-20 ns, +0.13 % over 50-60 ns and 617.6 MHz from 100 ns on (+3.2 % over
3-12.5 ns). At the release of reset ``vring`` leaves the reset load's 1.34 V, rises to 1.51 V
within a nanosecond and falls to its running 1.19 V; the kick takes ``pcas`` 64 mV up, then 30
mV under its value, and ``pbias`` 10 mV up, then 3.5 mV under, and they return with time
constants near 10 and 30 ns (``pbias`` carries about 13 pF of feed mirror gates, by hand
estimate, from a 40 uA diode). Their values in reset and running agree within 0.02 mV, so the
drift is the kick's recovery alone. At tt (band 4, DAC 34) the two early windows read +1.06 %
and +0.16 %, at ff (band 12, DAC 32) +0.15 % and +0.06 %; the tt figure is close to the 0.170 %
of ``lane_ring_model_error`` at tt in the CI run of ``dafc079``.

The model's table points now wait 60 ns and its refined points 80 ns (scratch runs of the lane
bench's refined-point deck). With that change ``signoff sim`` of the lane bench found band 0,
DAC 46 at ss, 110 C, 1.71 V and made 0 errors in 160 bits from bit 80, the clock in from bit 43,
ring model error 0.049 %; at tt band 4, DAC 35, 0 errors, 0.003 %. The release kick itself is
still in the drawn ring, and the ring bench's sweep still reads 3-12.5 ns after release (pending
list, ``ring_release_settling``).

The gains were read over 10-16 ns after reset as well, and the kick reaches them too. At ss,
110 C, 1.71 V, band 0, DAC 43 the gains deck read K_int 2.45 %/V, a late step of 1.156 % and an
early one of -1.266 % over 10-16 ns, against 2.14 %/V, 1.105 % and -1.113 % over 60-72 ns (a
72 ns run of the lane bench's gains deck). The model's gains points now wait 60 ns as well, and
with them the latency bench's static step, which only checks the scale of its phase step. The
ring bench's ``ring_k_int`` and ``ring_prop_step`` still read 10-16 ns.

The settled table also moves the model's temperature points. At tt, band 4, code 63 now reaches
619.0 MHz at 110 C against 624.4 MHz read early, so the logic case ``temperature_ramp`` runs the
DAC to 63 and loses lock at the hot end (``signoff sim`` of the logic bench on the remade typical
set). That is the drift beyond the DAC span of "Drift over temperature beyond the DAC span", now
seen by the logic bench too, and ``logic_failures`` is on the pending list with it.
