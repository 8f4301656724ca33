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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
We timed each ngspice run of the testbench at tt_27C_1v80 (schematic). The two data runs
spend about 100 CPU s each evaluating some 530 transistors, so they alone are over the 150 s
budget. Splitting the flip-flop sweep into four decks cut its subcircuit expansion from 65 s to
28 s, but the flops share a clock node driven through 10 ohm, so fewer flops per deck sharpened
the clock and moved the hold time by one 25 ps step. Device bypass saved 18 % at tt but moved
the slacks by 16-24 ps at ss_110C_1v71. Neither was kept, and the bench still takes about
315-330 CPU s a corner on a loaded machine.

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
