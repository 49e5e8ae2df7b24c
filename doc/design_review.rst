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
