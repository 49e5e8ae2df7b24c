Design review
=============

Findings against the plan and against the first-cut circuits. Each names the failing case, its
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
     - Pairs at W/L 1000 in weak inversion on a well forward-biased about 0.4 V by NW
       (buffer 630/0.63, comparator 1000/0.35 on its own NWC); single uncascoded tails.
     - ``bufop`` at ss_cold: tail Vsd 148 mV, pair 4.96 uA. ``cmpnoise`` prints the
       comparator's tail Vsd and pair current (113 mV and 95 uA at ss_cold in the cell's own
       deck); every row runs at ss_cold.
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
     - Comparator noise held under 0.1 LSB (0.04 to 0.085 LSB estimated); 0.8 us of settling
       before every decision; the model's distribution of N - c0 (not built).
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
       cell), and turns its tail off once the latch holds the decision: 27 nA with a stiff
       well, 4 nA from NWC at ss_hot.
     - The comparator's own decision decks at ss_hot and ff_hot (cell design runs, not a
       project bench yet); listed in signoff/pending.
   * - C2
     - The saturation budget uses the nominal LSB. At ff_cold the LSB is 0.257 mV (measured,
       string and trees), so full scale is +/-8.1 mV; a driver offset of -5 mV and a
       comparator offset of 4 mV saturate pass 2 and give N 1.4 codes off.
     - medium
     - Comparator offset budget set from the ff_cold span: driver plus comparator 3-sigma
       offsets under 30 measured LSBs (7.5 mV). Estimates: driver 3 sigma 2.2 mV (0.52 mV
       per buffer), comparator 3 sigma 1.7 to 2.1 mV (0.56 mV at tt, 0.69 mV at ff_hot).
     - Not yet covered by a run at ff_cold under mismatch; listed in signoff/pending.
   * - C3
     - The comparator decided correctly only with a 100 ps simulation step; in the whole
       circuit its internal latches flipped by themselves and the null search failed.
     - high
     - Comparator reworked for decisions that hold with the whole circuit's 5 ns step.
     - ``top`` null_code.
   * - C4
     - A VCM source resistance Rv closes a second loop around each buffer through its load
       and the string; a single-buffer loop break reads at most 10 kohm / Rv (60 dB at 10 ohm).
     - low
     - None needed in the circuit: the two load currents cancel for differential Vd and the
       common-mode loop gain is 2 Rv / 10 kohm. The loop bench drives VCM stiffly, as the
       specification's bench does, and the datasheet will state the effect.
     - ``loop``: 107.8 dB with a stiff VCM, 60.0 dB with 10 ohm (one run each at tt).
