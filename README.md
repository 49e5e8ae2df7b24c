# remnull

remnull is a carrier-leakage nulling bias driver for one baseband port pair of a D-band
direct-conversion transmitter, on SKY130 (sky130A) at transistor level. It adds a coded
differential DC offset Vd = (code - 31.5) x 312.5 uV, codes 0 to 63 (+/-9.84 mV), to the
Gilbert-cell up-converter's baseband inputs around their common mode VCM = 0.6 V, to cancel the
mixer's LO leakage. In test mode it finds, with a swapped-input binary search, the code that
zeroes its own offset and reports it with a done flag, so that the tester can store it as the
zero reference.

```
 IBIAS -> [bias] --PB PC NB NC, NW (buffers), NWC (comparator)--+
                                |           |                   |
        VDD -[src 1uA]- T63 ... T32 -R/2- VCM -R/2- T31 ... T0 -[snk 1uA]- VSS     [dac]
             T[c] -> [tree P] --VP--> [buf P] --> OUTP ---+--> 10k // 20p, cmp INA
          T[63-c] -> [tree N] --VN--> [buf N] --> OUTN ---+--> 10k // 20p, cmp INB
                       ^ B[5:0]                              |
 CODE,TEST,CLK,RST_N -> [seq] --B, SWAP, CMPCLK, TEN, TSEL--> [cmp] swap + StrongARM + SR latch
                       <------------------ CMPQ ------------------'
 ATEST <- [tmux] <- T63, T0, VP, VN
```

| block | file | what it is |
|---|---|---|
| bias | cir/bias.sp | cascoded NMOS and PMOS mirrors from the 10 uA reference, and the two n-well biases NW and NWC; drawn, 30.4 x 90.7 um |
| dac | cir/dac.sp | 64-segment res_generic_po string of 156 ohm units, 1 uA from a cascoded source to a cascoded sink, centred on VCM |
| tree | cir/tree.sp | 6-level transmission-gate selector; tree P reads T[code], tree N reads T[63 - code] |
| buf | cir/buf.sp | unity-gain buffer, PMOS-input folded cascode and class-A second stage, 5 pF MIM Miller capacitor; drawn, 115.4 x 199.8 um |
| cmp | cir/cmp.sp | swap switch, five-stage static preamplifier, PMOS-input StrongARM, NOR SR latch |
| tmux | cir/tmux.sp | 4:1 test-pad multiplexer, off unless TEST and DONE |
| core | cir/core.sp | the analog top that wires the blocks |
| seq | rtl/seq.sv | the sequencer: code register in normal mode, the two swapped searches in test mode |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.6 to 1.95 V | one supply for analog and logic |
| VCM | in | 0.6 V | common mode from the mixer bias; string centre and load return |
| IBIAS | in | 10 uA into the pin, 0.89 to 1.03 V | temperature-stable reference current |
| OUTP, OUTN | out | VCM +/- Vd/2 | each drives 10 kohm to VCM in parallel with 20 pF |
| CODE[5:0] | in | CMOS | offset code, taken on the rising edge of CLK |
| TEST | in | CMOS, asynchronous | high runs the null search; synchronised by two flip-flops |
| CLK | in | 10 MHz | sequencer clock |
| RST_N | in | CMOS, asynchronous | low resets at once; release is synchronised to CLK |
| NULL[5:0], DONE | out | CMOS | null code N, valid while DONE is high; during the search NULL shows c1 and then c2 |
| ATEST | out | analog, load at least 1 Gohm // at most 5 pF | test-pad mux output, enabled only when TEST and DONE are high; CODE[1:0] selects T63, T0, VP or VN |

## Results

Figures from the sign-off run `signoff run signoff/remnull.toml` made by `.ci/run` in a clean
clone of commit bc7496f (spec/table.md of that run; an earlier run of commit 957346a, with the
same circuits and benches, gave the same figures). Every bench of the whole circuit simulates
the drawn buffers and bias cell as extracted (capacitance, identical fingers merged); the
string, trees, comparator and test mux are schematics with estimated wire loads, so signoff
prints each row as met on the schematic. No figure comes from the model.

| row | limit | worst | where | buf and bias |
|---|---|---|---|---|
| offset_untrimmed, mean -/+ 3 sigma of Vd at mid-scale | -5 to 5 mV | -1.98 mV | ss_cold, 30 samples | extracted |
| dnl, worst \|DNL\| | 0.5 LSB | 0.062 LSB | ff_cold sample 6 | extracted |
| loop_gain, lower buffer | 66 dB min | 101.1 dB | ff_hot | extracted |
| phase_margin, lower buffer | 55 deg min | 73.5 deg | ff_hot | extracted |
| settling, full-scale code step to 0.5 LSB | 0.8 us | 0.386 us | ss_hot | extracted |
| null_code, N less Vd's zero crossing | +/-1 code | 0.50 code | ff_cold | extracted |
| null_code_mismatch | +/-1 code | 0.77 code | tt sample 6 | extracted |
| search_headroom | 1 code min | 31 codes | tt | extracted |
| search_headroom_mismatch | 1 code min | 27 codes | tt sample 6 | extracted |
| trim_residual, worst \|Vd\| after trim | 1 mV | 0.364 mV | tt sample 20 | extracted |
| power, test mode off | 1.2 mW | 0.722 mW | tt | extracted |
| main_typical, worst \|Vd - ideal\| over 64 codes | 1 LSB | 0.037 LSB | tt | extracted |
| main_monotonic, least step | 0.5 LSB min | 0.996 LSB | tt | extracted |
| noise at 1 MHz (stretch) | 40 nV/rtHz | 30.1 nV/rtHz | tt | extracted |
| comparator noise (stretch, .noise estimate) | none | 0.065 LSB | five corners | extracted bias |
| cmp_decisions, wrong out of 17, through both buffers | 0 | 0 | every corner | extracted |
| cmp_well_current | 100 nA | 24.6 nA | ss_hot | extracted bias |
| cmp_offset_ff_cold, mean -/+ 3 sigma | -2.5 to 2.5 mV | -1.27 mV | ff_cold, 10 samples | extracted bias |
| power_up, Vd settled after a 10 us VDD ramp from zero | 0.8 us | 0 us | ss_cold, ff_hot | extracted |
| power_up_decisions, wrong out of 2 | 0 | 0 | ss_cold, ff_hot | extracted |
| atest_disturb, Vd moved by the test mux at the supported load | 0.1 LSB | 0.016 LSB | tt | extracted |

The drawn cells pass their own configurations, both ending SIGNOFF PASS: zero DRC errors in
the kit's KLayout deck and Magic's full rules, an LVS match, and their rows on the extracted
netlists at all five corners (`signoff/buf.toml`: loop gain at least 101.1 dB and phase margin
at least 67.0 deg, at ff_hot; `signoff/bias.toml`: copies within -3.8 % of the reference, at
ss_cold). The comparator fault (tests/faults/cmp_load_length.patch) and the layout fault
(tests/faults/layout_pair_well_on_tail.patch) are both caught.

Not measured yet, and listed in signoff/pending: model_match and the feedthrough stretch row
(the model), logic_bench and logic_reset (the logic's own bench), flow_violations, flow_setup
and flow_hold (the OpenROAD flow). The whole-circuit run ended SIGNOFF OPEN.

The crossed corners (process against the resistor corner, sf and fs, fast transistors at 105 C
and 1.6 V) are run outside CI by `make crossed`; doc/crossed.rst has the table, on schematics.

## Cost of CI

`.ci/run` in the clean clone of commit bc7496f took 24 minutes of wall time (1433 s) on 8 cores,
and `make test` with everything it ran used 176 CPU-minutes (173.7 user, 2.4 system), against a
budget of 200. The table gives each bench's runs as CI makes them and their CPU time, taken as
the wall time of each run (deck written to log closed): every ngspice run is one thread, and no
more runs than cores were in flight. The same benches cost 138 CPU-minutes in the run of commit
957346a on the same machine, so expect a spread of 25 % between runs.

| configuration | bench | runs | CPU-min a run | CPU-min |
|---|---|---|---|---|
| remnull | dc | 70 (10 samples at 5 corners, 20 more at ss_cold) | 1.04 | 72.5 |
| remnull | top | 5 corners, whole sweep and search | 6.8 | 33.9 |
| remnull | top | 10 samples at tt, search only | 2.4 | 24.4 |
| remnull | trim | 30 samples at tt | 0.74 | 22.2 |
| remnull | cmpoffset | 10 samples at ff_cold | 0.75 | 7.5 |
| remnull | loop | 5 | 1.45 | 7.3 |
| remnull | powerup | 2 | 0.93 | 1.9 |
| remnull | settle | 5 | 0.30 | 1.5 |
| remnull | cmpcheck | 5 | 0.18 | 0.9 |
| remnull | fault cmp_load_length (cmpcheck again) | 5 | 0.18 | 0.9 |
| remnull | atest | 1 | 0.40 | 0.4 |
| remnull | noise, cmpnoise | 1 and 5 | 0.29, 0.02 | 0.4 |
| buf | bufloop | 5 | 0.02 | 0.1 |
| bias | biascopy | 5 | 0.01 | 0.05 |
| buf, bias | drc, lvs, pex, layout fault | | | about 1 |
| | simulation in all | | | 175 |

## Set-up

The project needs ngspice 45 with d_cosim and Icarus Verilog 13 (both built with the shared
libraries that d_cosim loads), the sky130A kit under `$PDK_ROOT`, Magic and KLayout, Python 3
with NumPy, pytest and the klayout module, and `signoff`, the project's sign-off command. Only a
run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed stands in signoff/pending.

    make sim      # the whole circuit at typical: Vd at every code and the null code
    make layout   # buf and bias drawn by layout/draw.py into build/gds/
    make extract  # their extraction, fingers merged, into build/extracted_merged/
    make test     # what CI runs: pytest, then signoff run on each configuration in signoff/
    make crossed  # each block's shortest bench at the crossed corners (doc/crossed.rst)

`make bench B=dc C=ss_cold` runs one bench at one corner (`S=10` adds mismatch samples).
`python3 layout/draw.py --png doc` redraws the layout pictures doc/layout_buf.png and
doc/layout_bias.png, which that script made. `bash .ci/run` installs what CI uses and runs
`make test`.

The test pad ATEST reads the string and the buffer inputs through the mux alone. Its load must
be at least 1 Gohm to ground in parallel with at most 5 pF, with at most 1 nA of DC current in
all (a voltmeter in its high-impedance mode, not its 10 Mohm setting): then the held Vd moves
by at most 0.03 LSB and the pad reads each node within 3 uV. A 10 Mohm meter moves Vd by up to
3 LSB.

tb/bufop.sp reads device currents by instance name and so runs on schematics only
(`signoff sim signoff/remnull.toml bufop --schematic`); no row reads it.
