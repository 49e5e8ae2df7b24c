Crossed corners
===============

The locked corners tie the poly resistors and capacitors to the transistors' corner and pair
the slow transistors with 1.6 V, the fast ones with 1.95 V. This page gives each block's
shortest bench at the crossings that the specification's ranges allow (1.6 to 1.95 V, -40 to
105 C), so that you can see how far each block stays from its rows away from the locked
corners. Every figure here comes from the schematic, without mismatch samples.

Running it
----------

``make crossed`` runs the benches and prints their figures; ``J`` sets how many simulations
run at once (2 by default). It runs ``biascopy`` through ``signoff/bias.toml``, ``bufloop``
through ``signoff/buf.toml``, and ``cmpcheck``, ``cmpoffset``, ``dc`` and ``settle`` through
``signoff/remnull.toml``, all with ``--schematic``, at ss_cold as locked and at ff_hot with
``--at vdd=1.6``. It then runs all six benches at the eight corners of
``signoff/crossed/crossed.toml``, each at 1.6 V and at 1.95 V. CI does not run that
configuration, and it judges nothing: hold its figures to the rows below yourself. The runs
land in ``build/signoff/crossed/`` (``bias``, ``buf``, ``locked`` and ``crossed``), one folder
a bench and crossing, such as ``crossed/spec/settle/ff_high_hot_vdd_1.6``. One whole run
costs about 57 CPU-minutes, 29 minutes with two simulations at once.

The crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - Temperature
     - Supply
   * - ss_cold (locked)
     - ss
     - high
     - -40 C
     - 1.6 V
   * - ff_hot at 1.6 V
     - ff
     - low
     - 105 C
     - 1.6 V
   * - ss_low_cold, ss_low_hot
     - ss
     - low
     - -40 C, 105 C
     - 1.6 V and 1.95 V
   * - ff_high_cold, ff_high_hot
     - ff
     - high
     - -40 C, 105 C
     - 1.6 V and 1.95 V
   * - sf_cold, sf_hot, fs_cold, fs_hot
     - sf, fs
     - typical
     - -40 C, 105 C
     - 1.6 V and 1.95 V

The benches stand for the blocks as follows: ``biascopy`` for the bias cell, ``bufloop`` for
the buffer, ``cmpcheck`` and ``cmpoffset`` for the comparator, ``dc`` (the whole core, test
mux off) for the string, the trees and the test mux, and ``settle`` for the whole core.

Results
-------

Each figure below is the worst of the 18 crossings, with the crossing that gave it. Rows that
the specification judges over mismatch samples (``dnl``, ``offset_untrimmed``,
``cmp_offset_ff_cold``) are held here on the figure without mismatch.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figure
     - Row and its limit
     - Met
     - Run (under ``build/signoff/crossed/``)
   * - biascopy
     - sf_cold, 1.6 V
     - error_pct -4.89 %
     - bias_copy_current, -10 to 10 %
     - yes
     - ``crossed/spec/biascopy/sf_cold_vdd_1.6``
   * - bufloop
     - ss_low_hot, 1.95 V
     - gain_db 97.0 dB
     - buf_loop_gain, at least 66 dB
     - yes
     - ``crossed/spec/bufloop/ss_low_hot_vdd_1.95``
   * - bufloop
     - ss_low_hot, 1.6 V
     - pm_deg 67.3 deg
     - buf_phase_margin, at least 55 deg
     - yes
     - ``crossed/spec/bufloop/ss_low_hot_vdd_1.6``
   * - cmpcheck
     - all 18
     - wrong_decisions 0 of 17
     - cmp_decisions, at most 0
     - yes
     - ``crossed/spec/cmpcheck/*``, ``locked/spec/cmpcheck/*``
   * - cmpcheck
     - ff_high_hot, 1.6 V
     - well_na 35.4 nA
     - cmp_well_current, at most 100 nA
     - yes
     - ``crossed/spec/cmpcheck/ff_high_hot_vdd_1.6``
   * - cmpoffset
     - all 18
     - \|vos_mv\| 0.00015 mV, the bisection's last step
     - cmp_offset_ff_cold, -2.5 to 2.5 mV
     - yes
     - ``crossed/spec/cmpoffset/*``, ``locked/spec/cmpoffset/*``
   * - dc
     - ff_high_cold, 1.95 V
     - dnl_lsb 0.0084 LSB
     - dnl, at most 0.5 LSB
     - yes
     - ``crossed/spec/dc/ff_high_cold_vdd_1.95``
   * - dc
     - ff_high_hot, 1.6 V
     - offset_mv -0.0004 mV
     - offset_untrimmed, -5 to 5 mV
     - yes
     - ``crossed/spec/dc/ff_high_hot_vdd_1.6``
   * - settle
     - ff_high_hot, 1.6 V
     - t_us 0.382 us
     - settling, at most 0.8 us
     - yes
     - ``crossed/spec/settle/ff_high_hot_vdd_1.6``

Every block works at every crossing, and every figure meets its row. Each crossing's figures:

.. list-table::
   :header-rows: 1

   * - Crossing
     - error_pct (%)
     - gain_db
     - pm_deg
     - well_na (nA)
     - dnl_lsb
     - t_us
   * - ss_cold, 1.6 V
     - -3.95
     - 111.9
     - 84.8
     - 0.43
     - 0.0021
     - 0.351
   * - ff_hot, 1.6 V
     - 0.25
     - 101.9
     - 68.6
     - 2.69
     - 0.0006
     - 0.209
   * - ss_low_cold, 1.6 V
     - -4.28
     - 108.0
     - 70.0
     - 3.49
     - 0.0020
     - 0.192
   * - ss_low_cold, 1.95 V
     - 0.20
     - 105.6
     - 69.2
     - 0.88
     - 0.0024
     - 0.187
   * - ss_low_hot, 1.6 V
     - 0.62
     - 99.2
     - 67.3
     - 2.38
     - 0.0011
     - 0.187
   * - ss_low_hot, 1.95 V
     - 2.48
     - 97.0
     - 67.9
     - 0.49
     - 0.0005
     - 0.199
   * - ff_high_cold, 1.6 V
     - -3.72
     - 113.3
     - 85.6
     - 0.93
     - 0.0048
     - 0.355
   * - ff_high_cold, 1.95 V
     - -1.11
     - 114.0
     - 85.7
     - 0.39
     - 0.0084
     - 0.338
   * - ff_high_hot, 1.6 V
     - -0.42
     - 105.3
     - 83.5
     - 35.42
     - 0.0019
     - 0.382
   * - ff_high_hot, 1.95 V
     - 1.03
     - 104.3
     - 84.2
     - 0.96
     - 0.0015
     - 0.374
   * - sf_cold, 1.6 V
     - -4.89
     - 109.9
     - 78.7
     - 0.78
     - 0.0024
     - 0.278
   * - sf_cold, 1.95 V
     - -0.80
     - 110.5
     - 78.3
     - 0.12
     - 0.0030
     - 0.264
   * - sf_hot, 1.6 V
     - 0.15
     - 101.4
     - 75.8
     - 21.42
     - 0.0013
     - 0.293
   * - sf_hot, 1.95 V
     - 1.54
     - 100.9
     - 76.5
     - 0.48
     - 0.0013
     - 0.287
   * - fs_cold, 1.6 V
     - -3.11
     - 112.6
     - 77.6
     - 0.40
     - 0.0014
     - 0.267
   * - fs_cold, 1.95 V
     - -0.60
     - 112.3
     - 77.4
     - 0.15
     - 0.0047
     - 0.260
   * - fs_hot, 1.6 V
     - 0.14
     - 104.3
     - 75.7
     - 4.02
     - 0.0008
     - 0.287
   * - fs_hot, 1.95 V
     - 1.62
     - 103.3
     - 76.3
     - 0.64
     - 0.0014
     - 0.288

The slowest settling comes with high resistors, where the string and trees feed the buffers
through more resistance, and not with slow transistors: ss with low resistors settles in
0.19 us, ff with high ones in 0.38 us. The comparator's well current peaks at 105 C and
1.6 V, where NWC sits lowest and the first preamplifier pair's sources forward-bias its well.
