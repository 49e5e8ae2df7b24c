remnull datasheet
=================

remnull cancels the LO leakage of a Gilbert-cell up-converter by putting a coded differential
DC offset on its baseband inputs. It serves one port pair (the I channel) of a D-band
direct-conversion transmitter on SKY130 (sky130A). You set a 6-bit code, and remnull holds

    Vd = V(OUTP) - V(OUTN) = (code - 31.5) x 312.5 uV, codes 0 to 63 (-9.84 to +9.84 mV),

centred on the common mode VCM that the mixer's bias provides. In test mode remnull finds the
code that zeroes its own offset, the null code N, and reports it with a done flag, so that the
tester can store N as the zero reference of the part.

A 64-segment polysilicon string carries 1 uA between a cascoded source and sink and is centred
on VCM. Two transmission-gate trees read it at mirror-image taps, T[code] and T[63 - code], and
two unity-gain buffers drive OUTP and OUTN. The null search uses a comparator on OUTP and OUTN
with an input swap switch: a sequencer runs a 6-bit binary search twice, the second time with
the comparator's inputs exchanged, and averages the two results, which cancels the comparator's
own offset.

Normal operation
----------------

With TEST low, remnull takes CODE[5:0] on every rising edge of CLK and sets Vd to that code's
value one clock later. Vd is monotonic in the code. A full-scale code step settles to 0.5 LSB
within the time given under electrical characteristics. The comparator, the sequencer and the
test mux are idle, and ATEST is disconnected.

Null search
-----------

Raise TEST to run the search. TEST passes two synchronising flip-flops, after which the
sequencer sets the code to 32 for one 1 us settling slot and then takes six decisions, one a
microsecond, with SWAP low. Each decision holds the trial code for eight clock periods, clocks
the comparator in the ninth and reads its latched output at the slot's closing edge. NULL[5:0]
then shows the first result c1. A settling slot and six more decisions follow with SWAP high,
and NULL shows their result c2 for one slot. The sequencer then sets

    N = min(63, (c1 + c2 + 2) / 2), integer division,

drives the code N, shows it on NULL and raises DONE. N and DONE hold until TEST falls, which
returns remnull to normal mode within three clock periods. Lowering TEST during the search
aborts it at once.

The difference (c2 - c1) / 2 is the comparator's offset in LSB, so you can log it with N. If
c1 or c2 reads 0 or 63, a search ran out of range and N is not valid. The characteristics give
the codes that the searches left to the range's ends.

.. list-table:: Test-mode timing at CLK = 10 MHz
   :header-rows: 1

   * - event
     - time after TEST rises
   * - TEST synchronised, code 32 driven
     - 0.2 to 0.3 us
   * - pass 1: six decisions, CMPCLK high in clock 8 of each 1 us slot
     - 1.3 to 7.3 us
   * - NULL shows c1
     - 7.3 us
   * - pass 2, SWAP high, after its settling slot
     - 8.3 to 14.3 us
   * - NULL shows c2
     - 14.3 to 15.3 us
   * - DONE rises, NULL and the code are N
     - 15.3 us (15.26 us in the whole-circuit run at tt)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 30 44

   * - pin
     - direction
     - level
     - function
   * - VDD, VSS
     - supply
     - 1.6 to 1.95 V
     - one supply for the analog part and the logic
   * - VCM
     - input
     - 0.6 V
     - common mode from the mixer's bias; the string's centre and the loads' return
   * - IBIAS
     - input
     - 10 uA into the pin, at 0.89 to 1.03 V
     - temperature-stable reference current
   * - OUTP, OUTN
     - output
     - VCM + Vd/2, VCM - Vd/2
     - each drives 10 kohm to VCM in parallel with 20 pF
   * - CODE[5:0]
     - input
     - CMOS
     - offset code, taken on the rising edge of CLK
   * - TEST
     - input
     - CMOS, asynchronous
     - high runs the null search
   * - CLK
     - input
     - 10 MHz
     - sequencer clock
   * - RST_N
     - input
     - CMOS, asynchronous
     - low resets at once; the release is synchronised to CLK
   * - NULL[5:0], DONE
     - output
     - CMOS
     - null code N, valid while DONE is high; c1 and then c2 during the search
   * - ATEST
     - output
     - analog; load at least 1 Gohm in parallel with at most 5 pF, at most 1 nA
     - test-pad mux, on only while TEST and DONE are high: CODE[1:0] = 0, 1, 2, 3 selects T63,
       T0, the P buffer's input and the N buffer's input

ATEST reads the string and the buffers' inputs without a follower, so use a voltmeter in its
high-impedance mode: at the supported load the held Vd moves by at most 0.03 LSB, where a
10 Mohm meter moves it by up to 3 LSB. The buffer's own offset is
V(OUTP) - V(ATEST) with the P input selected.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typical
     - max
   * - supply VDD
     - 1.6 V
     - 1.8 V
     - 1.95 V
   * - junction temperature
     - -40 C
     - 27 C
     - 105 C
   * - VCM
     -
     - 0.6 V
     -
   * - IBIAS, temperature-stable
     -
     - 10 uA
     -
   * - CLK
     -
     - 10 MHz
     -
   * - load on OUTP and on OUTN
     -
     - 10 kohm to VCM in parallel with 20 pF
     -

Electrical characteristics
--------------------------

The table gives each figure's least, typical (tt, 1.8 V, 27 C, without mismatch) and greatest
value over the sign-off run's corners and mismatch samples: tt, ss at 1.6 V and -40 C and at
105 C, ff at 1.95 V and -40 C and at 105 C, with the poly resistors and capacitors at the
matching corner. The last column says where each figure comes from: "extracted" means the whole
circuit with every cell simulated as its extracted layout, and only the wiring between the cells
estimated; "model" means the Python model, fitted from block runs at the same corner. The
untrimmed offset is judged at ss_cold over 30 mismatch samples, the trim residual at tt over 30,
the DNL at every corner over 10, and the null code and headroom at tt over 10.

.. include:: characteristics.rst

Each cell passes its own sign-off with zero DRC errors and an LVS match, and its own row on its
extracted netlist over the five corners: one buffer alone into its load keeps at least 101.1 dB
of loop gain and 67.3 degrees of phase margin, the bias cell's copies lie within -7.9 % to
-4.8 % of their nominal currents, the string's mirror-image tap difference has at most
0.044 LSB of DNL over 10 mismatch samples at each corner, the comparator makes no wrong
decision through both buffers, and the test mux draws at most 35 pA from any input when off.
The trees' outputs settle to 0.1 LSB in 0.146 to 0.296 us, over their own 0.2 us at tt and the
slow corners, because the buffer's input pair draws a few nA through the string and the switches
while it settles; the whole circuit's full-scale step settles to 0.5 LSB in at most 0.377 us.

Vd at full scale rejects ripple on VDD by 58.1 dB at best and 49.9 dB at ss_cold, from 1 kHz to
10 MHz (a 50 mV ripple then moves Vd at code 63 by up to 0.16 mV), short of the project's own
60 dB. Supply ripple reaches the string's taps through the trees' pfet wells and select drivers,
and the string's current follows VDD by about 4 % per volt. Mid-scale codes reject it by far
more.

The sequencer's self-checking bench reports no failed check and the reset test no unknown output
bit. Its layout through the kit's OpenROAD flow on sky130hd has no routing or antenna violation,
with 63.6 ns of setup slack and 0.120 ns of hold slack, the worse of the slow (ss, -40 C, 1.6 V)
and fast (ff, -40 C, 1.95 V) libraries with a 5 % derate.

Curves
------

.. figure:: vd_dnl.png

   Vd and DNL against code at tt, from the transistor sweep of the model bench, with the model
   fitted from the same corner's block runs.

.. figure:: loop.png

   The P buffer's loop gain and phase into its load at the five corners.

.. figure:: settle.png

   Vd after a code step from 0 to 63 at the five corners.

.. figure:: search.png

   The null search at tt: the code B driven to the trees, NULL, the comparator clock and DONE.

.. figure:: trim.png

   Vd after trim at 27 C and 1.8 V, at -40, 27 and 105 C and three supplies, for 30 mismatch
   samples at tt (transistors, the worse of the two codes around the zero crossing).

Model and studies
-----------------

model/remnull.py computes Vd from the string's tap voltages and the two buffers' offset and gain
at each point of a grid of -40, 27 and 105 C by 1.6, 1.8 and 1.95 V:

    Vd(k) = Vos,P + gP x (T[k] - VCM) - Vos,N - gN x (T[63 - k] - VCM)

and runs the two searches on Vd with the comparator's trip point and noise, then the trim.
Its parameters come from block runs that the model bench (tb/model_fit.py) makes at each corner:
the string with its source and sink, both buffers into their load, and the comparator, whose
noise is an estimate from .noise. At tt the bench also runs the transistor sweep of all 64
codes, and the model matches it within the figure given above.

Over mismatch, ``make studies`` fits the model to 30 samples at each of tt, ss_cold and
ff_cold and records the results in doc/yield.rst and doc/feedthrough.rst. All figures there
come from the model. The studies' searches draw the comparator's own noise alone, not the
buffers' output noise that also reaches it, so a part's share of searches beyond one code can be
larger.

The yield study (doc/yield.rst) over 30 mismatch samples a corner gives an untrimmed Vd at
ss_cold of mean -0.006 mV and sigma 0.73 mV, so mean -/+ 3 sigma spans -2.21 to +2.19 mV
against the 5 mV limit. Of 2000 noisy searches a die, all put N within one code of the zero
crossing at ss_cold and ff_cold, and 99.76 % at tt, where the rest lie at most 1.03 codes
above it (doc/design_review.rst, M1). No search comes closer than 23 codes to the range's end,
at ff_cold. After trim, \|Vd\| over supply and temperature stays at most 0.38 mV, with a 99th
percentile of 0.32 mV.

The feedthrough study (doc/feedthrough.rst) gives a median carrier feedthrough of -52.4 dBc
over supply and temperature, with 97.8 % of trims at or below -45 dBc and the worst at
-43.4 dBc. At the trim point (27 C, 1.8 V) 99.5 % reach -45 dBc. The limit is 0.315 mV, about
one LSB, so a die misses it when its null code lies nearly a whole code from the zero crossing
and the LSB has grown with temperature (7.5 % at 105 C), or when its buffers' offset drifts.

Area
----

.. list-table::
   :header-rows: 1

   * - block
     - area
     - from
   * - buf, two copies
     - 2 x 23 257 um2 (116.4 x 199.8 um)
     - drawn (layout/buf.py)
   * - bias
     - 3 231 um2 (35.0 x 92.3 um)
     - drawn (layout/bias.py)
   * - dac
     - 5 396 um2 (323.1 x 16.7 um)
     - drawn (layout/dac.py)
   * - tree, two copies
     - 2 x 15 809 um2 (234.9 x 67.3 um)
     - drawn (layout/tree.py)
   * - cmp
     - 18 924 um2 (81.5 x 232.2 um)
     - drawn (layout/cmp.py)
   * - tmux
     - 664 um2 (36.1 x 18.4 um)
     - drawn (layout/tmux.py)
   * - seq
     - 6 241 um2 core (2 938 um2 of cells, 377 cells with 77 taps), 8 100 um2 die
     - OpenROAD flow on sky130hd, the sign-off run of commit 47d9f8b
   * - in all
     - about 0.113 mm2 without the wiring between blocks
     -

doc/datasheet.py prints the drawn cells' areas from their outlines.

Power
-----

The whole circuit draws 0.725 mW from 1.8 V at tt and 27 C with test mode off, averaged over a
quiet window of the whole-circuit run (every cell extracted, the sign-off run of commit 146c3bd),
against the specification's 1.2 mW. The sequencer's own power is not in that figure, since it
runs as logic in the simulator; the OpenROAD flow's report gives 49 uW for it at 10 MHz with the
flow's default switching activity.

Integration
-----------

* Drive VCM from the mixer's bias. The string's centre and the loads' currents return into it,
  so give it a low impedance at DC; the differential load currents cancel.
* Sink a temperature-stable 10 uA into IBIAS. The LSB follows the string's polysilicon with
  temperature (about +7.5 % at 105 C and -5.6 % at -40 C against 27 C) and with the resistor
  corner (+15 % and -13 %), and scales with IBIAS.
* Write CODE on the rising edge of CLK, as the sequencer takes it on the same edge.
* At production test, hold RST_N high, raise TEST, wait for DONE (about 15.5 us), read
  NULL[5:0] as N, and optionally read c1 and c2 during the search for the comparator's offset.
  Store N in the companion chip's non-volatile memory, and write CODE relative to it:
  code = N + c, within 0 to 63, where c is the correction in LSB that the link's calibration
  asks for. Lower TEST before normal operation.
* A trimmed part keeps \|Vd\| within the trim residual given above over supply and temperature.
  The feedthrough study gives the share of parts that reach -45 dBc of carrier feedthrough.
* Keep ATEST's load within the pin table's limits, or leave it open.
