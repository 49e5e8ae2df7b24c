Design failures
===============

Each entry is a failure met while designing, with its cause and its fix. Figures are from
schematic runs of the named deck at the named corner.

Bias
----

PMOS reference out of headroom at ss, -40 C
   The PMOS reference at W/L 10 and L 2 needed Vsg = 1.28 V at 10 uA, so PB sat at 0.32 V
   and PC at 0.10 V. The NMOS sink under PC went triode and the PMOS copies carried 7.9 uA
   instead of 10 uA. Cause: pfet_01v8 has \|Vth\| near 1.15 V at ss, -40 C. Fix: W/L 100 at
   L 1 (Vsg 1.1 V) and a 0.15 V drop from PB to PC, so PC stays near 0.29 V. The copies now
   carry 10.0 uA +/- 0.5 % at all five corners (bias operating-point deck).

NC depended on the PMOS mirror, which depended on NC
   Generating the NMOS cascode gate from a PMOS current whose own reference sink needed that
   cascode gate made a loop with a zero-current state. Fix: the reference pin itself is the
   cascode gate of the reference branches, and NC is a replica of the pin fed from the PMOS
   mirror, which no longer depends on NC.

Buffer
------

Folding sources and sinks dominated the offset
   PB-biased PMOS sources at 5 uA have the same gm/I as the weak-inversion pair, and sinks at
   the NB current density have gm/gm1 near 1.1, so each would have added about 1 mV sigma
   unless it were over 1000 um2. Fix: folding sources at 2 uA with L 4, and the
   single-ended mirror moved into the NMOS sinks with 17 kohm of degeneration.

A 1500 um load device failed model binning
   ngspice reported "could not find a valid modelname": the pfet bins end at W = 1010 um and
   ngspice picks the bin on total W even with nf. Fix: two 750 um instances with nf = 15.

Sinks at the edge of saturation at the hot corners
   With 12/6 sinks and 10/1 cascodes, Vds - Vdsat was -3 mV at ff_hot: the sinks' overdrive
   rises to 0.23 V at 105 C while the folding nodes sat at 0.35 V with 0.15 V across the
   degeneration. Fix: sinks at W/L 3 (15/5) and 20 um cascodes, at least 59 mV of margin.

Slow settling tail through the well bias
   A 9.84 mV input step took 0.66 us to settle to 78 uV at ss_cold. NW is fed through
   110 kohm; the step pumps it through the pair's gate and source capacitance, and its
   recovery pulls INP through the 20 kohm source (grounding NW for AC cut the time to
   0.26 us). Fix: 2 pF of MIM from NW to VDD in each buffer, 0.42 us.

Offset sigma 0.89 mV with a 450/0.45 pair
   Ten seeds at ss_cold gave 0.89 mV sigma: the pair alone is 0.58 mV at 202 um2. Fix: a
   630/0.63 pair (397 um2), 0.65 mV over seeds 1 to 10 and 0.52 mV over seeds 1 to 40.

Phase margin 55.7 deg at ff_hot
   The sinks' gate capacitance on the mirror node lowered the mirror pole. Fix: smaller sinks
   (15/5) and the zero resistor raised from 4.9 to 6.2 kohm, 68.9 deg.

A four-finger tail carried 3 % more current
   A tail of four 25 um fingers carried about 3 % more than the single-finger 100 um bias
   reference, a narrow-width effect of the model. Fix: the tail stays single-finger like the
   reference.

String and trees
----------------

Unit resistor sized from the wrong width correction
   A unit sized from r = 48.2 l / (w + 0.056) came out 4 % off. Cause: the kit's
   res_generic_po subtracts 0.056 um from the drawn width, r = 48.2 l / (w - 0.056). Fix:
   units of 3 x 9.525 um sized from the kit's formula and checked in a one-resistor run.

The 1 uA source and sink missed 1 uA
   Scaling the bias unit by one tenth gave 1.09 uA for one pfet 10/1, 1.19 uA for five stacked
   pfets, 0.79 uA for a narrow nfet 0.8/2 and 0.88 uA for ten stacked nfets 8/2. Cause: stacks
   and narrow devices do not follow W/L against the single unit (weak-inversion stacks, short
   channel and halo effects). Fix: W set by simulation, five pfets of 42/1 and ten nfets of
   9.1/2, 1.005 and 0.998 uA at tt; the remaining +/-3 % over corners only scales the LSB.

Test-mux pfet leakage into the buffer inputs
   An off pfet at L 0.15 leaked 35 nA into its input at ff_hot with the pad at VDD, 0.7 mV
   through the tree. Cause: drain-induced barrier lowering with 1.35 V across the device.
   Fix: switch length 0.5 um, 0.4 pA; the nfet leaks 17 pA with the pad at 0.

Comparator
----------

Noise 0.43 LSB with bare drains
   The first cut (pair 400/0.5, switch tail 8/0.5, no drain capacitors) integrated for about
   2 ns, about 0.2 pC. Fix: 2.45 pF of MIM on each drain and a wider pair.

Swap switches as half of the noise
   With 2 um gates each switch added 34 uV at ss_hot: the 0.6 V nfet's channel noise passes for
   the whole evaluation. Fix: 40 um gates.

Six-fold tail current spread
   A plain clock-switch tail sized for ss_cold headroom passed 31 uA a side at ss_cold and
   181 uA at ff_hot, shortening the integration at ff. Fix: a clocked tail mirrored from a
   resistor-set reference.

Well bias pushed up during evaluation
   NW rose 0.37 to 0.41 V at ss_cold and decisions took 80 to 94 ns. Cause: displacement charge
   from the tail step and the drain ramp into a well fed through 110 kohm. Fix: 3.2 pF of MIM
   from the comparator's well to VDD.

Latch too slow at ss, -40 C
   Cross-coupled pfets at L 0.5 need more than the 1.3 V that the drains reach, so the latch
   regenerated in weak inversion. Fix: L 0.25.

Decision remembered the previous one
   A 30 uV input after a -20 mV one decided wrongly at ff_hot: the SR latch and the detector
   loaded the two latch outputs differently, depending on the held state. Fix: equal inverter
   buffers between the StrongARM outputs and the latch.

Offset sigma 0.69 mV
   Cross-coupled pfets of 6/0.25 added 0.39 mV through an integration gain of about 17. Fix:
   16/0.25, 0.56 mV.

Junction current into the well after each decision
   The plain StrongARM left the common source and the winning drain at VDD, 0.55 V above NW,
   for the rest of CLK high: 61 uA average, 108 uA peak at ss_hot with a stiff well. Fix: a
   self-timed reset that turns the tail off once the latch holds the decision (27 nA with a
   stiff well, 4 nA from the bias cell's well bias).

Decisions wrong in the whole circuit
   In the top bench the null search returned c1 = 62, c2 = 12, then c1 = 4, c2 = 31, with
   Vd's crossing at code 31.5. Cause: the comparator had been checked with a 100 ps maximum
   step only. With the whole circuit's 5 ns step an implicit step across the StrongARM's
   regeneration, much faster than 5 ns, reversed or damped the growing difference; its
   self-timed reset and state latches also flipped by themselves about 12 ns into evaluation.
   The cell's own 10-decision deck with a 5 ns step got 4 decisions wrong, some at 20 mV.
   Fix: a static five-stage preamplifier behind the swap switch (82.6 dB at ss_cold), so the
   StrongARM starts fully steered; the self-timed reset is gone. Checked by the cmpcheck bench
   at every corner and by the top bench.

Four preamplifier stages gave too little gain
   Four stages gave 63.6 dB at ss_cold, so 30 uV reached the StrongARM as 45 mV. Cause: at
   -40 C the pfets reach only about 20 gm/I (slope factor near 2.5). Fix: five stages and
   wider pairs, 82.6 dB.

A band-limiting capacitor slowed the overload recovery
   180 fF at the second stage set a 1.3 MHz bandwidth; recovery from a 20 mV overload would
   have taken about 640 ns of the 790 ns between an input change and CLK. Fix: removed; the
   stages' own poles give 2.1 to 2.7 MHz and noise of at most 0.064 LSB.

Well current 52 nA at ss_hot
   With a 560/0.56 first pair the source sat 0.24 V forward of NW at 105 C. Fix: a 1000/0.5
   pair with a lower Vsg, 24 nA.

SR latch metastable after the operating point
   At tt the latch drew 58 uA at the operating point and Q sat at 0.55 V until the first
   decision. Fix: latch devices at L 1 (3 uA), which fall to a state within 0.6 us; the first
   decision sets it.

Small decisions wrong with device bypass on
   With ngspice's BSIM4 bypass on, 1 to 10 uV decisions were wrong at four corners: bypass
   skips a device whose gate moved by less than about 50 uV in weak inversion. Fix: the top
   and cmpcheck benches run with bypass off.

Benches
-------

Sequencer counted both clock edges
   In the first whole-circuit run each slot lasted 0.5 us instead of 1 us. Cause: the
   adc_bridge on the logic inputs had in_low 0.6 V and in_high 1.0 V, so every clock edge
   passed through the unknown state, and Icarus takes 0 to x and x to 1 each as a rising edge.
   Fix: one threshold, in_low = in_high = 0.9 V.

Operating points of the core need gmin stepping
   Every .op of the core takes 13 to 17 s (about 2000 Newton iterations of dynamic gmin
   stepping), so 64 operating points would cost 15 minutes a run, and the trim bench's 26
   operating points cost 7.7 CPU-minutes a sample. Cause: direct Newton iteration from zero
   fails in the bias cell (its NC replica branch), the string's source and sink stacks, the
   buffers and the comparator, each alone; the trees converge directly, since each of their
   nodes is driven through an on switch. ``.options rshunt`` and larger iteration limits do
   not help, and a dc sweep of the code falls back to gmin stepping at every point. A
   ``.nodeset`` of every node from a converged point converges in 7 iterations, but only at
   the same code and temperature. Fix: the dc bench steps the code in a transient whose
   operating point starts from source stepping (about 450 iterations); the trim bench runs one
   transient a temperature and steps the code and the supply inside it with stop, alter and
   resume. Source stepping failed at -40 C after an earlier analysis in the same run, so only
   the trim bench's first operating point uses it.

Whole-circuit transient held to the print step
   ngspice limits the step to the print step when no maximum is given, so the 6 us settle run
   took 55 s. Fix: an explicit maximum step; 10 s with the same result to 2 ns.

VCM source resistance capped the measured loop gain
   With 10 ohm in series with VCM the loop bench read 60 dB, where the buffer alone gives
   108 dB. Cause: the load current returns into VCM, which also centres the string, so the
   VCM resistance closes a second loop through the load and the string that the break at FB
   does not open. It cancels for differential Vd. Fix: the bench's VCM source is stiff, as the
   specification's bench provides it; the effect is listed in the design review.

Whole-circuit bench cost 13 CPU-minutes
   One run of the top bench took 13 CPU-minutes at tt for 30 us: 24,000 time points, about
   67 in every 100 ns clock period, each costing about 30 ms. Cause: every edge of the pulse
   clock (a 1 ns ramp through 1 kohm into the pin) starts a cascade of short steps after its
   breakpoints, and the default sparse solver took half of each point's time. Fix: KLU, and
   the clock, which reaches only the sequencer's threshold bridge, given as a 10 MHz sine
   through the pin's 1 kohm: a quiet period now costs about 20 points, the 5 ns step's floor.

Logic clock voided runs
   A logic clock (d_osc) into the sequencer was as cheap as the sine, but at ss_hot and ff_cold
   Icarus reported time stepping back by 0.1 to 1.2 ns ("time reversal") at slot boundaries,
   which voids the run. Cause: the logic was advanced to a clock event at a time point that
   the analog solver then rejected; Icarus cannot step back. The figures of such a run equalled
   those of a clean one, but the run is void. Fix: the sine clock through the threshold bridge,
   whose events follow accepted analog points (no reversal at the failing sample).

Top bench read codes before they settled
   With a 0.2 us dwell each code was read 138 ns after B changed, so every read after code 0
   lagged by about 0.17 LSB at ss_hot (main_monotonic 0.84 LSB, and the zero crossing behind
   null_err_codes 0.17 code late). A 0.4 us dwell still left 0.018 LSB at ss_hot, where the
   last of the tail decays with about 84 ns. Fix: a 0.45 us dwell, each code read 390 ns after
   B; the bench prints settle_lsb, the tail left at each read as extrapolated from Vd's changes
   over the last two 50 ns (at most 0.0086 LSB, ss_hot).

Test pad loaded the string
   A 1 Mohm probe on ATEST drew 0.6 uA of the string's 1 uA through the mux and moved the held
   Vd by 4.9 mV (15.7 LSB) with T63 selected. Cause: the mux reads the string and the buffer
   inputs without a follower, and no load limit was stated. Fix: the supported load is at
   least 1 Gohm in parallel with at most 5 pF, at most 1 nA in all; the fixture's probe is that
   load, and the atest bench holds the disturbance under 0.1 LSB (0.016 LSB at tt).

Trapezoidal ringing on the test pad
   The first atest runs showed T63 ringing by +/-50 uV from point to point after each selection
   step. Cause: the trapezoidal rule rings on the 5 pF pad behind the switch. Fix: Gear
   integration in that bench; a run with reltol 1e-5 agreed within 1e-5 LSB.

A failed measure kept the previous state's value
   With a read node missing, the atest deck still printed a figure from the last good reading.
   Fix: each reading is dropped after use and figures print only when all six were read.

Layout
------

Bias copies 18 % high on the first extraction
   The NMOS mirror was drawn in 2 um fingers, while the copies it drives (the string's sink,
   the benches' sinks) are single fingers of 8 to 9 um, and the kit's nfet carries 17 % less
   current per um in 2 um fingers. Fix: the NMOS mirror and its cascodes are drawn as single
   fingers of the schematic's widths, next to each other with a shared source, and the PMOS
   reference in 25 um fingers like the buffer tail that copies it (12.5 um fingers gave
   -3.7 % at tt, 25 um fingers -0.14 %).

String current 1.2 % low after the bias cell was redrawn
   With the PMOS reference in four 25 um fingers the string's 42 um source carried 2.4 % less
   and the LSB fell from 312.4 to 308.6 uV at tt (main_typical 0.39 LSB). Cause: the same
   finger-width dependence of the pfet's current per um. Fix: source fingers widened to 43 um,
   312.2 uV at tt.

Fingers too tall for the tap rule
   Fingers of up to 79 um would leave diffusion more than 15 um from a tap (Magic's full
   rules). Fix: more, shorter fingers (input pair 24 x 26.25 um, loads 30 x 25 um, folding
   sources 8 x 16.25 um), with the schematics' nf and junction areas changed to match.

NPC short of the comparator's widened poly bars
   The poly bars of the comparator's 0.15 um gates are widened to 0.27 um to hold their licons,
   and their NPC was 0.31 um wide: 0.07 um past the licon at each bar's ends, where licon.15
   asks 0.1 um (40 edges in KLayout's report). Cause: the NPC was sized from the poly bar, not
   from the licon; the deck that signoff's drc runs has no licon.15. Fix: NPC 0.37 um wide.

Metal rules at the first DRC
   mcon sat 0.01 um from the edge of metal 1 on the 2 um resistor heads (791_m1.4, met1.4),
   and single-track metal-3 columns were under the minimum area (m3.6). Fix: contacts inset to
   0.1 um, columns given a minimum length.

Magic's merged fingers carried the wrong junctions
   ``ext2spice merge conservative`` gave the buffer's tail 1.5 times its junction area (667
   against 443 um2) and TOPL 2 % less. Cause: it keeps one finger's ad, as, pd and ps and
   multiplies them, and the tail's dummy held the net's remainder. Fix: layout/extract.tcl
   merges only fingers whose junctions are identical too.

A merged device had the mismatch of one finger
   A kit device written with ``m=N`` alone showed sqrt(N) times the mismatch of N separate
   fingers (2.05 % against 0.99 % for four 25 um pfet fingers, 400 draws). Cause: the kit divides
   each mismatch draw by sqrt(w l mult), and ngspice's m does not set mult. Fix: merged devices
   carry ``m=N mult=N`` (0.96 %).

Wiring capacitance 1000 times too large
   After ``extract no all``, turning capacitance, coupling and adjust back on gave 3.76 pF from
   INM to INP, where Magic's default gives 3.69 fF. Fix: the script keeps Magic's default
   extraction options.

Bias-line wire loads dropped with the drawn cell
   Removing the bias cell's estimated wire loads also removed the loads of the bias lines that
   run between cells (PB, PC, NB, NC, NW, NWC to the buffers, the string and the comparator),
   which no extraction covers. Fix: those six loads moved to cir/core.sp with the other wires
   between blocks; settling at ss_hot 0.386 to 0.384 us, loop at ff_hot unchanged.


Comparator noise of 11.7 LSB in a mismatch sample
   The model's comparator block run first took the cmpnoise bench's .noise at balanced inputs,
   which gave 0.05 LSB without mismatch and up to 11.7 LSB in a mismatch sample. Cause: a die's
   offset of a few tenths of a millivolt drives the 96 dB preamplifier to its rails at balance,
   so its small-signal gain collapses. Fix: tb/model_cmp.sp finds the trip point first and takes
   .noise there (0.048 to 0.051 LSB over 30 samples at tt).

Block runs that ignored temperature and supply
   A first block run changed the input with alterparam and reset between operating points, and
   every point came out at 27 C and the corner's supply. Cause: reset re-reads the circuit and
   undoes alter and option temp. Fix: the inputs are voltage sources changed by alter, with no
   reset.

A bisection that always went one way
   The comparator's trip point came out at the end of its range. Cause: in a .control section
   ``<`` redirects output, so the comparison never ran. Fix: ``lt``. The noise plot then could
   not be found by name, since plots are numbered on from the operating points before them; the
   deck steps back to it with ``setplot previous``.

The model bench hid the model
   A bench script named tb/model.py stopped ``from model import remnull`` with a circular
   import, since a script's folder comes first on Python's path. Fix: the script is
   tb/model_fit.py.

Ports buffered with delay cells
   The flow's buffer_ports put sky130_fd_sc_hd__clkdlybuf4s15_1 on all 27 ports, CMPCLK
   included, and Magic then found 54 licon.8a errors in the routed block. Fix: flow/config.mk
   names sky130_fd_sc_hd__buf_2 for the ports.

Drawn string, trees, comparator and test mux
--------------------------------------------

Halves of the drawn string apart at the cold corners
   4 of 50 dacdnl runs at the cold corners failed the check that T63 - VCM and VCM - T0 agree
   within 10 %. Cause: from 27 C to -40 C the five-pfet source loses 7 % against the ten-nfet
   sink, so the halves sat 6.5 % apart before mismatch, on the schematic too. Fix: source W
   43 to 43.5 um and sink W 9.1 to 9.0 um, which hold the ratio within 0.957 to 1.042 at the
   same LSB; the worst sample is 8.3 % apart.

Source stack taller than the string
   Drawn as a row of 43 um fingers the source stood 43 um tall beside a 15 um string. Fix: the
   row is drawn on its end, its fingers along the string; the cell is 323 x 17 um.

Fault patch broke the string's DRC
   With the 4.35 um source of the planted fault, the source row shrank and its T63 track landed
   0.15 um from T63's jog on the string (via2 spacing). Fix: each stack is placed so that its
   end tap's track runs at the jog's height whatever the width.

Trees' outputs settle in 0.30 us at ss_hot
   treesettle gave 0.210 us at tt and 0.297 us at ss_hot against 0.2 us. Cause: while the
   buffer settles, its input pair draws a few nA (7.5 nA at 200 ns, ss_hot) through the
   string's end and the six switches (about 15 kohm), holding VP 108 uV off. With the tree as a
   schematic among the extracted cells, switches 6 um and 12 um wide gave 0.262 and 0.268 us,
   and ideal switches, the string's end alone, 0.203 us. Out of reach; the three attempts are
   recorded in doc/attempts/ and the row stays in signoff/pending.

Trapezoidal drift in the tree bench
   The trees' outputs kept a tail of about 6 uV drifting for microseconds after each step, a
   fifth of the band. Fix: the deck integrates by Gear; a 5 ns maximum step agrees with 2 ns
   within 0.5 ns.

Extraction refused the tree's ports
   extract.tcl read the schematic's ports from the .subckt line alone, without its
   continuation lines. Fix: it joins them first.

Test mux read its input 3.5 uV low
   With 2 um switches the enabled mux read its input 3.5 uV low at ss_hot, because the pad's
   1 Gohm draws 0.6 nA through 5.8 kohm. Fix: switches of 4 um in two fingers (1.76 uV); the
   off leakage stays at 35 pA.

Overlapping via2 on the comparator's VSS
   The dummy tracks of the first and second preamplifier stages' resistor arrays landed
   0.125 um apart, and their vias merged. Cause: resistor_array places its top tracks from each
   array's tallest strip. Fix: the second stage's dummies reach VSS one track higher.

Segmented comparator loads 2.3 to 2.7 % high
   Eight strips of 39.375 um gave 52.7 kohm against 51.3 kohm for one 315 um strip, because
   each strip carries its own contact heads. Fix: shorter strips; the extracted preamplifier's
   gain equals the schematic's.

cmpnoise stopped on the drawn comparator
   The bench probed a device by instance name, which the extraction renumbers. Fix: it reads
   node voltages only, and the layout names the comparator's inner nets with text labels.

resistor_array reported a wrong right edge
   Its loop over the tracks reused the name of the array's right edge. Fix: the loop has names
   of its own; the bias cell's layout is unchanged by it.

Bias and buffer, after the review
---------------------------------

Well-bias sinks 12 % short of half the reference
   Replicated as drawn in biascopy, the 4/2 well-bias sinks carried 9 % less than half the
   reference at tt and 12 % less at ss, -40 C. Cause: the narrow finger carries less current
   per um than the reference's 8 um. Fix: two 8/2 devices in series with a 4/1 cascode, 5 % to
   8 % low.

Vd followed the supply through the well decoupling
   At code 63, Vd moved by 8.6 mV per volt of VDD ripple at 10 MHz, ss_cold (40 dB). Cause: the
   2 pF well capacitor tied NW to VDD, so supply ripple reached the input pairs' wells and,
   through their gate-to-well capacitance, VP and VN. Fix: the capacitor returns to VSS (51 dB).
   Moving it, its bottom plate first touched the VDD rail and shorted VDD to VSS, and then sat
   under 1.34 um from unrelated third metal (capm.11); it sits 1.34 um below the rail now.

Trim bench stalled on the extracted cells
   With every cell extracted, a trim sample ran for over 12 CPU-minutes instead of 0.8, at about
   30 Newton iterations a time point from the first nanoseconds on, the upper taps jumping by
   0.3 mV between points. Cause: the code bits were behavioural sources, each a logic level
   times VDD; with plain sources in their place the same circuit took two iterations a point.
   Fix: each bit is a pulse source re-aimed at every step from its old level times the old
   supply to its new level times the new one (20 s a sample at tt).
