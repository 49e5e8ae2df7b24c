Design failures
===============

Each entry is a failure met while designing, with its cause and its fix. Figures are from
schematic runs of the named deck at the named corner.

Bias
----

PMOS reference out of headroom at ss, -40 C
   The PMOS reference at W/L 10 and L 2 needed Vsg = 1.28 V at 10 uA, so PB sat at 0.32 V
   and PC at 0.10 V. The NMOS sink under PC went triode and the PMOS copies carried 7.9 uA
   instead of 10 uA. Cause: pfet_01v8 has |Vth| near 1.15 V at ss, -40 C. Fix: W/L 100 at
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
