Design review
=============

Findings against the architecture and against the first-cut circuits. Each names the failing case, its
severity, the fix or the reason for none, and the bench or run that covers it. Runs named here
are schematic runs of the project's benches through ``signoff sim`` unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - PMOS input pairs have no headroom at ss_cold: pfet_01v8 \|Vth\| is near 1.15 V, so a
       W/L 250 pair needs Vsg 0.96 V at 5 uA and leaves 0.04 V for the tail at 1.6 V.
     - high
     - Pairs at W/L 1000 to 2000 in weak inversion on a well forward-biased about 0.4 V
       (buffer 630/0.63 on NW; the comparator's first preamplifier pair 1000/0.5 on its own
       NWC); single uncascoded tails.
     - ``bufop`` at ss_cold: tail Vsd 148 mV, pair 4.96 uA. ``cmpnoise`` at ss_cold: tail
       Vsd 166 mV, pair 7.53 uA. Every row runs at ss_cold.
   * - R2
     - A NAND latch on low-resting StrongARM outputs loses the decision at every reset, and
       CMPQ sampled as the reset starts gives c1 = 0, c2 = 63, N = 32 on every die.
     - high
     - NOR SR latch on the low-resting outputs; CMPCLK high in clock 8 of each slot, CMPQ
       sampled at the slot's closing edge (rtl/seq.sv).
     - ``top`` null_code at every corner; the logic bench's sampling-edge case (not built).
   * - R3
     - Trim budget without the poly LSB's temperature coefficient and with nearest-code trim
       gives 1.13 mV after trim.
     - medium
     - The trim bench trims with both codes around the 27 C crossing and reports the worse.
     - ``trim`` (30 mismatch samples at tt).
   * - R4
     - Untrimmed offset budget of 1.41 mV sigma fails the 30-sample statistic in 15 % of seed
       sets; the folded cascode's PMOS sources were left out.
     - medium
     - Buffer pair at 397 um2, folding sources at 2 uA and L 4, degenerated NMOS sink mirror:
       0.52 mV sigma per buffer over 40 seeds at ss_cold (buffer alone).
     - ``dc`` offset_untrimmed, 30 samples at ss_cold.
   * - R5
     - B never shows a pass's final code, so the headroom read from B can pass a saturated
       search or fail a good one.
     - medium
     - NULL shows c1 through pass 2, c2 for one slot, then N with DONE.
     - ``top`` headroom_codes, read from NULL.
   * - R6
     - A MOS Miller capacitor has no channel between 0.64 V and 0.6 V: phase margin near 7 deg.
     - medium
     - Cc is a 5 pF cap_mim_m3_1, bottom plate on OUT, with a 6.2 kohm res_high_po zero.
     - ``loop`` phase_margin at every corner (84.7 deg at tt).
   * - R7
     - c1 = c2 = 63 wraps N to 0 in six bits: Vd -19.8 mV where 63 gives -0.16 mV.
     - low
     - N computed in 8 bits before the halving and clamped to 63.
     - A throwaway Icarus run with an ideal comparator and a crossing at code 70 gave N = 63;
       the logic bench's saturated cases are not built.
   * - R8
     - The ideal search bounds \|N - c0\| by 1 only, so comparator noise of 0.1 LSB puts
       about 0.24 % of parts outside +/-1 code.
     - medium
     - Comparator noise held under 0.1 LSB (0.037 to 0.064 LSB estimated from .noise); 0.8 us
       of settling before every decision; the model's distribution of N - c0 (not built).
     - ``top`` null_code and null_code_mismatch; ``cmpnoise``.
   * - R9
     - The whole-circuit bench could cost 10 CPU-minutes a run.
     - medium
     - A maximum step instead of the print step, and a short code dwell; the time is measured
       and recorded in the README.
     - CI wall time in the README.
   * - C1
     - After a plain StrongARM decides, its common source and winning drain sit at VDD,
       0.55 V above the well, and at 105 C the p+ junctions conduct into NW (61 uA average at
       ss_hot with a stiff well), disturbing the buffers' shared well bias.
     - medium
     - The comparator has its own well bias (NWC, its own res_high_po and sink in the bias
       cell). The StrongARM pair's well is on VDD, so nothing is forward-biased when its
       common source rises to VDD; NWC feeds only the static preamplifier's first pair.
     - ``cmpcheck`` well_na at every corner, row cmp_well_current (at most 100 nA); 25 nA at
       ss_hot, under 1 nA elsewhere.
   * - C2
     - The saturation budget uses the nominal LSB. At ff_cold the LSB is 0.257 mV (measured,
       string and trees), so full scale is +/-8.1 mV; a driver offset of -5 mV and a
       comparator offset of 4 mV saturate pass 2 and give N 1.4 codes off.
     - medium
     - Comparator offset budget set from the ff_cold span: 30 LSB (7.5 mV) less the driver's
       5 mV leaves the comparator 2.5 mV at 3 sigma. The preamplifier's first pair (500 um2)
       gives 0.47 mV sigma over 30 seeds at every corner (cell design runs).
     - ``cmpoffset`` at ff_cold, 10 mismatch samples, row cmp_offset_ff_cold.
   * - C3
     - The comparator decided correctly only with a 100 ps simulation step; in the whole
       circuit's 5 ns step its regeneration reversed and its internal latches flipped, and the
       null search returned N 12.6 codes off.
     - high
     - A static five-stage preamplifier (82.6 dB at ss_cold, 42 uA at tt) between the swap
       switch and the StrongARM, so the latch starts fully steered; the self-timed reset is
       removed.
     - ``cmpcheck`` wrong_decisions at every corner, row cmp_decisions; ``top`` null_code.
   * - C4
     - A VCM source resistance Rv closes a second loop around each buffer through its load
       and the string; a single-buffer loop break reads at most 10 kohm / Rv (60 dB at 10 ohm).
     - low
     - None needed in the circuit: the two load currents cancel for differential Vd and the
       common-mode loop gain is 2 Rv / 10 kohm. The loop bench drives VCM stiffly, as the
       specification's bench does, and the datasheet will state the effect.
     - ``loop``: 107.8 dB with a stiff VCM, 60.0 dB with 10 ohm (one run each at tt).
   * - L1
     - The top bench read each code 138 ns after B changed (0.2 us dwell), so every read after
       code 0 lagged by about 0.17 LSB at ss_hot: main_monotonic's 0.84 LSB was that lag, and
       the crossing behind null_err_codes came out 0.17 code late, on the side that has no
       margin.
     - medium
     - A 0.4 us dwell, each code read 340 ns after B changes. The bench prints settle_lsb, the
       change of Vd over the last 100 ns of a dwell, which bounds the lag left by any tail
       faster than 140 ns.
     - ``top`` main_monotonic and null_code at every corner; settle_lsb at most 0.0086 LSB (ss_hot) in
       the sign-off run of commit 957346a; main_monotonic at least 0.996 LSB.
   * - L2
     - The test mux read the string without a stated load: a 1 Mohm probe drew 0.6 uA from T63,
       which read 60 % low, and moved the held Vd(N) by 4.9 mV (15.7 LSB).
     - medium
     - The supported ATEST load is at least 1 Gohm in parallel with at most 5 pF, at most 1 nA
       in all (pin table, README). The fixture's probe is that load. A follower was not taken:
       its own offset would add onto the buffer-offset reading OUTx - Vx that the pad serves.
     - ``atest`` bench, row atest_disturb (at most 0.1 LSB at tt): 0.016 LSB at tt, 0.030 at
       ss_cold, 0.014 at ff_hot (extracted buf and bias); 15.7 LSB with the old 1 Mohm probe.
   * - L3
     - The comparator's recovery from a large input was checked only with a 4 ns input edge;
       in the chip its input follows the buffers' 77 ns tail, and without mismatch every
       corner's crossing sits at 31.5, so no whole-circuit run made a small decision after a
       large opposite one.
     - medium
     - cmpcheck drives the comparator through both real buffers (20 kohm source, 10 kohm //
       20 pF load), with 17 decisions including the ss_hot case of a search crossing at code
       47.9 (-6.2 mV, then +39 uV 0.8 us later) in both SWAP states. Top runs with
       off-centre mismatch samples at ss_hot and ff_cold record N against the crossing.
     - ``cmpcheck`` row cmp_decisions, 0 of 17 wrong at every corner and at 18 crossed corners;
       ``top`` with three mismatch samples at ss_hot and at ff_cold
       (``--corner tt,ss_hot,ff_cold --samples 3``, extracted buf and bias, recorded once):
       crossings 29.92, 32.15 and 32.85 at ss_hot gave N 30, 32 and 33 (N less the crossing
       +0.09, -0.15, +0.15 code); 28.77, 32.72 and 33.34 at ff_cold gave 29, 33 and 34 (+0.23,
       +0.28, +0.66), with comparator offsets of up to 3.5 codes (c1 36, c2 29).
   * - L4
     - The bare StrongARM decided wrongly at a 5 ns step and rightly at 100 ps; no run showed
       that the preamplified comparator no longer depends on the step.
     - medium
     - cmpcheck takes its largest step as a parameter (``--at maxstep=0.1n``).
     - Four recorded runs of the 13-decision deck and four of the 17-decision deck, ss_cold
       and ff_hot at 5 ns and 0.1 ns: the same decisions, none wrong, each Q a full level
       (below 30 nV or at the rail); well_na 0.59 and 0.58 nA at ss_cold, 0.55 and 0.56 nA at
       ff_hot (13 decisions, schematic).
   * - L5
     - CI took 75 minutes of its 120 on a machine of this kind (554 CPU-minutes: top 205, trim
       216, dc 133), with layout, model, flow and faults still to add, and a later machine may
       have 2 cores.
     - high
     - KLU in every transient bench (about 1.8 times faster); the clock given to the sequencer
       as logic (d_osc), so that its 600 edges add no analog time points; a mismatch sample of
       top stops once the search is done and takes the crossing from the codes that the two
       searches tried; the trim bench in one transient a temperature with a secant search
       (6.7 to 0.75 CPU-minutes a sample) and the dc bench with KLU and source stepping (1.7 to
       0.88 CPU-minutes a run), both moving no figure by more than 0.11 uV; the extracted cells simulated with their identical fingers
       merged. No check, sample or corner was dropped.
     - README table of each bench's runs and CPU time, measured as CI runs them: 175
       CPU-minutes and 24 minutes of wall time on 8 cores in the run of commit bc7496f (138
       CPU-minutes and 19 minutes for the same benches in that of 957346a).
   * - L6
     - No run showed the chip coming up from power-on; every bench starts from an operating
       point.
     - medium
     - None needed: the powerup bench ramps VDD from 0 in 10 us with IBIAS flowing, from
       all-zero nodes (uic), and shows the bias, both well biases, both buffers and the latch
       up: Vd within 0.5 LSB of its code's value before the ramp ends, both decisions right.
     - ``powerup`` rows power_up (at most 0.8 us) and power_up_decisions at ss_cold and ff_hot.
   * - D1
     - The bias cell's NMOS reference drawn in interdigitated 2 um fingers carried 17 % less
       current per um than the single-finger copies it feeds.
     - medium
     - The NMOS reference and its copies are single fingers of the schematic's widths, side by
       side with a shared source, not interdigitated; the PMOS reference and its copies are
       interdigitated in 25 um fingers, as is the buffer tail that copies them.
     - ``biascopy`` row bias_copy_current (at most 10 %): -3.8 % worst, at ss_cold,
       extracted.
   * - D2
     - The buffer's analog row would be judged on a schematic bias cell once the bias cell is
       drawn: signoff holds an analog row to the extracted netlist of every cell its bench uses.
     - low
     - bufloop biases the buffer from the drawn, extracted bias cell.
     - ``bufloop`` rows buf_loop_gain and buf_phase_margin at every corner.
   * - D3
     - In the comparator's layout, NPC enclosed the licons of the widened poly bars on its
       0.15 um gates by 0.07 um at the bars' ends, where licon.15 asks 0.1 um (40 edges). The
       KLayout deck that signoff's drc runs (sky130A_mr.drc) has no licon.15, so drc passed.
     - medium
     - The widened bar's NPC is 0.37 um wide, 0.1 um past its licon each side. The extracted
       netlist is unchanged.
     - ``tests/test_cmp_layout.py``: licon.15 on every drawn cell; the kit's sky130A.lydrc
       with its FEOL rules on, run on cmp.gds: no licon.15.
   * - M1
     - The model's yield study over 30 mismatch samples at tt, 2000 noisy searches each, puts
       N 1.005 to 1.032 codes above Vd's zero crossing in 0.24 % of searches (3 of 30 dies).
       Those dies have one pass's crossing within 0.12 LSB of a code, where the comparator's
       0.05 LSB rms noise moves that pass by one code.
     - low
     - None: two searches quantised to whole codes bound N - c0 to (-1, 1] without noise, so
       any noise at a code boundary can cross 1 code; the comparator noise is half the 0.1 LSB
       of the plan's budget (R8). The trimmed residual of those searches stays within 0.38 mV.
       The datasheet gives the null code's accuracy with this share.
     - ``make yield`` (doc/yield.rst). The null_code rows are judged on transistors, where the
       transient has no noise.
   * - M2
     - TEN is a register cleared through the TEST synchroniser, so the test mux stays on for up
       to three clock periods after TEST falls, where the plan writes TEN = TEST and DONE.
     - low
     - None: the mux is on only after DONE, when no search runs, and TEST is synchronised for
       every other output as well. The datasheet states the three periods.
     - ``logic`` bench: the abort cases accept TEN within three clocks of TEST falling.
   * - M3
     - The reset test cannot show that an unknown input stays contained after reset: Icarus
       takes the else branch of an if whose condition is unknown, so an unknown TEST leaves
       every output known in simulation where gates would not.
     - low
     - None in the RTL. The test checks every output bit for X or Z during and after reset with
       the inputs known, and with TEST, CODE and CMPQ unknown during reset; its file states the
       limit.
     - ``logic`` row logic_reset.
   * - M4
     - The yield study's noisy searches draw the comparator's own noise alone, not the
       buffers' output noise that also reaches it.
     - low
     - None in the circuit; the datasheet, README and yield study say so.
     - No run draws it.
   * - Q1
     - The CI budget of 160 CPU-minutes does not hold with the savings first named: from the
       landed 184 to 190 CPU-minutes, less the dc bench's 20 extra runs, plus the drawn cells'
       configurations, their faults, the model's mismatch samples and the half-step search,
       about 200 before the extracted cells make the whole-circuit benches dearer.
     - high
     - offset_untrimmed reads its own two-code bench (``offset``, 30 runs of about 13 s in
       place of 20 dc runs of 1 min). top runs with a 20 ns maximum step and no capacitor on
       the sine clock's pin, which cut its time points from about 18,800 to 11,000 (cmpcheck
       gives the same decisions at 20 ns and 5 ns at every corner). trim's code bits are pulse
       sources (behavioural ones stalled Newton on the extracted cells). ``make test`` took
       109.4 CPU-minutes on 8 cores and 104.4 on 2 (54 minutes of wall time).
     - The README's ledger, from the clean-clone CI runs of 146c3bd (8 cores) and c8a47ad
       (2 cores).
   * - Q2
     - One tree stepping into one buffer measures the buffer's well, not the tree: the pair
       pumps NW, whose recovery holds VP off by more than 31 uV for 0.45 to 0.85 us.
     - medium
     - ``treesettle`` steps both trees at once in opposite directions into both drawn buffers on
       one NW, as in the core. The trees then settle in 0.145 to 0.297 us; the tail above
       0.2 us at tt and the slow corners is the buffer's input pair drawing a few nA through
       the string's end and the switches while it settles, and stands in signoff/pending.
     - ``treesettle`` row tree_settle (signoff/tree.toml), every corner; signoff/pending.
   * - Q4
     - tmux_off_leakage and dac_dnl pass a dead block: a switch that never turns on leaks pA,
       and a dead sink leaves T[k] - T[63 - k] linear over half the span, hidden by the scaling
       to its own span.
     - medium
     - ``tmuxleak`` first reads each selection with the four inputs at four levels 2.5 mV
       apart and fails the run unless the pad reads its own input within 3 uV; ``dacdnl``
       fails the run unless T63 - VCM and VCM - T0 agree within 10 % and T63 - T0 lies
       between 15 and 26 mV.
     - ``tmuxleak`` and ``dacdnl`` at every corner; their post scripts' tests feed a dead
       switch, a wrong input, a dead source and a dead sink.
   * - E1
     - model_match could not see the buffer terms: on the nominal die both buffers' offsets
       cancel, and a model with offset_n's sign flipped still scored 0.049 LSB.
     - medium
     - ``modelmatch`` reads one mismatch sample's taps and each buffer's offset and gain in the
       same ngspice run as that sample's 64-code sweep (codes 10 and 53 for the buffers), so the
       model and the sweep describe one die.
     - Own row model_match_mismatch, 3 samples at tt, at most 0.1 LSB.
   * - E2
     - power_up accepted a final Vd anywhere within 30 % of its nominal value, 2.5 LSB either
       way at code 40.
     - medium
     - The same run starts a second transient from an operating point at the corner's supply
       with code 40, and the powered-up Vd must lie within 0.5 LSB of it.
     - Own row power_up_level at ss_cold and ff_hot.
   * - E3
     - bias_copy_current measured copies that are not the design's: the tail as one finger, the
       pair in 8 fingers, no string source or sink.
     - low
     - ``biascopy`` replicates the tail in four 25 um fingers, the pair in 24 a side, the
       string's source and sink stacks at the string's ends, and the well-bias sink. The
       well-bias sinks, drawn 4/2 for half the reference, carried 9 % to 12 % less than half;
       they are now two 8/2 devices in series (5 % to 8 % low).
     - ``biascopy`` row bias_copy_current, every corner.
   * - E4
     - The datasheet labelled every whole-circuit figure "schematic" although the benches
       simulated the extracted buffers and bias cell.
     - low
     - doc/datasheet.py labels the figures from the configuration's layout keys; with every
       cell drawn they read "extracted".
     - tests/test_datasheet.py.
   * - E5
     - The extracted buffer counted the pair's TAIL junction twice: a dummy whose drain, gate
       and source are on TAIL kept the junction of the strip it shares with a real finger.
     - low
     - layout/extract.tcl drops every dummy whose drain, gate and source are one net.
     - tests/test_extraction.py: the pair's TAIL junction within 85 to 100 % of the drawn
       strips.
   * - E6
     - ``make sim`` stopped in a fresh clone: it built the RTL but not the extraction that the
       configuration names.
     - high
     - Every simulating target depends on the layout and extraction files of every cell, each
       rebuilt when its script, the shared drawing functions, its schematic or extract.tcl
       changes.
     - tests/test_extraction.py runs ``make -n sim`` in a fresh clone.
   * - E7
     - Vd followed supply ripple at full scale: 40 dB at 10 MHz, ss_cold.
     - medium
     - The buffers' well decoupling returned to VDD and carried ripple onto NW and through the
       pair's well into VP and VN; it returns to VSS now (51.2 dB, and 49.9 dB once the routes from
       the string to the trees were estimated in the core). The rest comes through the
       trees' pfet wells and select drivers on VDD (57.9 dB with both quiet) and through the
       PMOS reference's current, which follows VDD by 4 % per volt. Open.
     - Own row supply_rejection (``psrr``), every corner; signoff/pending.
   * - N1
     - The locked dac_dnl row held its 10 mismatch samples at tt alone (it named no corners),
       while its text says every corner under mismatch; and its "T63 - T0 between 15 and
       26 mV" was the span of T[k] - T[63 - k], twice T63 - T0.
     - low
     - The lock's owner changed the row: it runs at all five corners and names the span of
       D[k]. Its 40 extra runs cost 1.7 CPU-minutes; the cmpoffset bisection's 12 trials in
       place of 16 (a 4.9 uV window) save 6.1 (CI runs of e25f1ce and 29c997e, one machine).
     - ``dacdnl`` row dac_dnl, 10 samples at each of five corners: 0.0442 LSB at ss_hot
       sample 5.
