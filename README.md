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
clone of commit 47d9f8b (spec/table.md of that run). Every bench of the whole circuit simulates
the drawn buffers and bias cell as extracted (capacitance, identical fingers merged); the
string, trees, comparator and test mux are schematics with estimated wire loads, so signoff
prints each such row as met on the schematic. Rows marked model come from model/remnull.py,
fitted from block runs at the same corner. The run ended SIGNOFF PASS, as did those of
signoff/buf.toml and signoff/bias.toml, and signoff/pending holds no item.

| row | limit | worst | where | from |
|---|---|---|---|---|
| offset_untrimmed, mean -/+ 3 sigma of Vd at mid-scale | -5 to 5 mV | -1.98 mV | ss_cold, 30 samples | extracted buf and bias |
| dnl, worst \|DNL\| | 0.5 LSB | 0.062 LSB | ff_cold sample 6 | extracted buf and bias |
| loop_gain, lower buffer | 66 dB min | 101.1 dB | ff_hot | extracted buf and bias |
| phase_margin, lower buffer | 55 deg min | 73.5 deg | ff_hot | extracted buf and bias |
| settling, full-scale code step to 0.5 LSB | 0.8 us | 0.384 us | ss_hot | extracted buf and bias |
| null_code, N less Vd's zero crossing | +/-1 code | 0.50 code | ff_cold | extracted buf and bias |
| null_code_mismatch | +/-1 code | 0.77 code | tt sample 6 | extracted buf and bias |
| search_headroom | 1 code min | 31 codes | tt | extracted buf and bias |
| search_headroom_mismatch | 1 code min | 27 codes | tt sample 6 | extracted buf and bias |
| trim_residual, worst \|Vd\| after trim | 1 mV | 0.364 mV | tt sample 20 | extracted buf and bias |
| power, test mode off | 1.2 mW | 0.722 mW | tt | extracted buf and bias |
| main_typical, worst \|Vd - ideal\| over 64 codes | 1 LSB | 0.037 LSB | tt | extracted buf and bias |
| main_monotonic, least step | 0.5 LSB min | 0.996 LSB | tt | extracted buf and bias |
| model_match, model against the transistor sweep | 0.1 LSB | 0.0017 LSB | tt | model against extracted buf and bias |
| logic_bench, failed checks of the sequencer's bench | 0 | 0 of 656 | Icarus | RTL |
| logic_reset, unknown output bits after reset | 0 | 0 | Icarus | RTL |
| flow_violations, routing DRC and antenna | 0 | 0 | sky130hd | OpenROAD flow |
| flow_setup, worst setup slack, 5 % derate | 0 ns min | 63.6 ns | slow library | OpenROAD flow |
| flow_hold, worst hold slack, 5 % derate | 0 ns min | 0.120 ns | fast library | OpenROAD flow |
| noise at 1 MHz (stretch) | 40 nV/rtHz | 30.1 nV/rtHz | tt | extracted buf and bias |
| feedthrough of the trimmed residual (stretch) | -45 dBc | -50.6 dBc | tt | model |
| comparator noise (stretch, .noise estimate) | none | 0.065 LSB | ss_hot | extracted bias |
| model_lsb, the model's fitted LSB | 238 to 400 uV | 255.4 to 384.4 uV | ff_cold, ss_hot | model |
| cmp_decisions, wrong out of 17, through both buffers | 0 | 0 | every corner | extracted buf and bias |
| cmp_well_current | 100 nA | 24.6 nA | ss_hot | extracted bias |
| cmp_offset_ff_cold, mean -/+ 3 sigma | -2.5 to 2.5 mV | -1.27 mV | ff_cold, 10 samples | extracted bias |
| power_up, Vd settled after a 10 us VDD ramp from zero | 0.8 us | 0 us | ss_cold, ff_hot | extracted buf and bias |
| power_up_decisions, wrong out of 2 | 0 | 0 | ss_cold, ff_hot | extracted buf and bias |
| atest_disturb, Vd moved by the test mux at the supported load | 0.1 LSB | 0.016 LSB | tt | extracted buf and bias |

The drawn cells pass their own configurations: zero DRC errors in the kit's KLayout deck and
Magic's full rules, an LVS match, and their rows on the extracted netlists at all five corners
(`signoff/buf.toml`: loop gain at least 101.1 dB and phase margin at least 67.0 deg, at ff_hot;
`signoff/bias.toml`: copies within -3.8 % of the reference, at ss_cold). All four planted
faults are caught: the comparator's load length (cmp_decisions), the string source's width
(model_lsb), the sequencer's keep rule (logic_bench), the buffer pair's well on the tail net
(lvs of buf), each in tests/faults/.

The crossed corners (process against the resistor corner, sf and fs, fast transistors at 105 C
and 1.6 V) are run outside CI by `make crossed`; doc/crossed.rst has the table, on schematics.

## Model, studies and datasheet

model/remnull.py is the behavioural model: Vd at every code from the string's tap voltages and
each buffer's offset and gain, over a grid of -40, 27 and 105 C by 1.6, 1.8 and 1.95 V, with the
two swapped searches on the comparator's trip points and noise, the null code and the trim. The
model bench, tb/model_fit.py, fits it at each corner from block runs (tb/model_string.sp,
tb/model_buffer.sp, tb/model_cmp.sp: the string with its source and sink, both buffers into
their load, the comparator's trip points and its noise from .noise), prints the model's LSB at
every corner (row model_lsb), and at tt runs the transistor sweep of all 64 codes (tb/dc.sp)
and prints the model's worst error against it (model_match) and the feedthrough of the trimmed
residual. The model never takes a parameter from the sweep.

`make studies` runs the model bench over 30 mismatch samples at tt, ss_cold and ff_cold
(outside CI, about 25 CPU-minutes) and writes doc/yield.rst and doc/feedthrough.rst with
model/study.py. The last results, from the samples of commit 21bfd49: untrimmed Vd at ss_cold
with sigma 0.73 mV (mean -/+ 3 sigma -2.21 to +2.19 mV); N within one code of the zero crossing
in 99.76 % of 60 000 noisy searches at tt and in all at ss_cold and ff_cold; trimmed |Vd| at
most 0.38 mV; carrier feedthrough at or below -45 dBc for 97.8 % of trims over supply and
temperature, -43.4 dBc at worst.

The sequencer's bench (tb/logic.py with tb/logic/*.sv, Icarus) runs 46 cases around a
behavioural analog part whose Vd table, comparator offset and noise are the model's typical
ones (`remnull.nominal()`): crossings over the whole range and beyond both ends, offsets that
saturate either pass, both passes at 63 (N clamped to 63), a latch that changes after the
strobe, the NULL sequence c1, c2, N, TEST dropped and raised again, RST_N mid-search, and
normal-mode codes; a reset test checks every output bit for X or Z. flow/run.py takes
rtl/seq.sv through the kit's OpenROAD-flow-scripts on sky130hd (flow/config.mk,
flow/constraint.sdc) and times the routed block with each library alone (flow/sta.tcl).

doc/datasheet.rst is the user guide: pins, operating conditions, the characteristics table
(doc/characteristics.rst) and the curves (doc/*.png), all made by doc/datasheet.py from the
sign-off run of commit 47d9f8b (`make datasheet RUN=... RUN_NAME=...`, which needs matplotlib).

## Cost of CI

`.ci/run` in the clean clone of commit 47d9f8b took 27 minutes of wall time (1644 s) on 8 cores,
and `make test` with everything it ran used 184 CPU-minutes (181.5 user, 2.8 system), against a
budget of 200 CPU-minutes of simulation. The table gives each bench's runs as CI makes them and
their CPU time, taken as the wall time of each run (its first file written to its last): every
ngspice run is one thread, and no more runs than cores were in flight. The OpenROAD flow uses
up to two cores, so its CPU time (about 5 minutes in a run of its own) exceeds its wall time.
Earlier runs of the same benches differed by up to 25 % on the same machine (138 and 176
CPU-minutes for the benches before the model, logic and flow were added), so the margin under
200 is thin; dc, 68 CPU-minutes, is the largest bench.

| configuration | bench | runs | CPU-min a run | CPU-min |
|---|---|---|---|---|
| remnull | dc | 70 (10 samples at 5 corners, 20 more at ss_cold) | 0.97 | 68.2 |
| remnull | top | 5 corners, whole sweep and search | 7.0 | 35.1 |
| remnull | top | 10 samples at tt, search only | 2.6 | 25.7 |
| remnull | trim | 30 samples at tt | 0.82 | 24.5 |
| remnull | cmpoffset | 10 samples at ff_cold | 0.92 | 9.2 |
| remnull | loop | 5 | 1.36 | 6.8 |
| remnull | model | 5 corners, block runs; the transistor sweep at tt | 0.49 | 2.4 |
| remnull | powerup | 2 | 1.0 | 2.0 |
| remnull | settle | 5 | 0.30 | 1.5 |
| remnull | cmpcheck | 5 | 0.25 | 1.2 |
| remnull | atest | 1 | 0.49 | 0.5 |
| remnull | noise, cmpnoise | 1 and 5 | 0.46, 0.03 | 0.6 |
| remnull | logic (Icarus) | 1 | 0.02 | 0.02 |
| remnull | fault cmp_load_length (cmpcheck again) | 5 | 0.16 | 0.8 |
| remnull | fault dac_source_width (model again) | 5 | 0.37 | 1.8 |
| remnull | fault seq_keep_rule (logic again) | 1 | 0.01 | 0.01 |
| buf, bias | bufloop, biascopy, drc, lvs, pex, layout fault | | | about 1 |
| | simulation in all | | | 181 |
| remnull | flow (OpenROAD, not simulation) | 1 | 4.5 wall | 4.5 |

## Set-up

The project needs ngspice 45 with d_cosim and Icarus Verilog 13 (both built with the shared
libraries that d_cosim loads), the sky130A kit under `$PDK_ROOT`, Magic and KLayout, Yosys and
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, pytest and the
klayout module (matplotlib too for `make datasheet`), and `signoff`, the project's sign-off
command. The specification names SciPy for the model; the model and its studies need only NumPy
and the standard library, so SciPy is not installed. Only a
run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed stands in signoff/pending.

    make sim      # the whole circuit at typical: Vd at every code and the null code
    make layout   # buf and bias drawn by layout/draw.py into build/gds/
    make extract  # their extraction, fingers merged, into build/extracted_merged/
    make test     # what CI runs: pytest, then signoff run on each configuration in signoff/
    make crossed  # each block's shortest bench at the crossed corners (doc/crossed.rst)
    make studies  # the model's yield and feedthrough studies (doc/yield.rst, doc/feedthrough.rst)
    make datasheet RUN=build/signoff/remnull  # the datasheet's curves and table from a sign-off run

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
