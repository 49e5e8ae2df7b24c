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
| bias | cir/bias.sp, layout/bias.py | cascoded NMOS and PMOS mirrors from the 10 uA reference, and the two n-well biases NW and NWC; 35.0 x 92.3 um |
| dac | cir/dac.sp, layout/dac.py | 64-segment res_generic_po string of 156 ohm units, 1 uA from a cascoded source to a cascoded sink, centred on VCM; 323.1 x 16.7 um |
| tree | cir/tree.sp, layout/tree.py | 6-level transmission-gate selector, placed twice; tree P reads T[code], tree N reads T[63 - code]; 234.9 x 67.3 um |
| buf | cir/buf.sp, layout/buf.py | unity-gain buffer, PMOS-input folded cascode and class-A second stage, 5 pF MIM Miller capacitor, placed twice; 116.4 x 199.8 um |
| cmp | cir/cmp.sp, layout/cmp.py | swap switch, five-stage static preamplifier, PMOS-input StrongARM, NOR SR latch; 81.5 x 232.2 um |
| tmux | cir/tmux.sp, layout/tmux.py | 4:1 test-pad multiplexer, off unless TEST and DONE; 36.1 x 18.4 um |
| core | cir/core.sp | the analog top that wires the blocks, with the estimated wire loads between them |
| seq | rtl/seq.sv | the sequencer: code register in normal mode, the two swapped searches in test mode |

Every cell is drawn by its own klayout.db script (layout/CELL.py, sharing the device-drawing
functions of layout/devices.py), extracted by Magic (layout/extract.tcl, capacitance only,
identical fingers merged, shorted dummies dropped), and simulated as extracted in every bench.
Only the wiring between the cells stays an estimate, the capacitors at the end of cir/core.sp.
The schematics remain the source of the sizes.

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
clone of commit ae2d112 (spec/table.md of that run); each is the same as in the runs of 29c997e
and 146c3bd.
Every bench simulates all six cells as extracted; rows marked model come from model/remnull.py, fitted from block runs at the same
corner. The run ended SIGNOFF OPEN: every row is met except the project's own supply_rejection,
which stands in signoff/pending with its cause. The cells' own configurations ended SIGNOFF PASS
for bias, buf, cmp, dac and tmux, and SIGNOFF OPEN for tree, whose tree_settle stands in
signoff/pending.

| row | limit | worst | where | from |
|---|---|---|---|---|
| offset_untrimmed, mean -/+ 3 sigma of Vd at mid-scale | -5 to 5 mV | 2.19 mV | ss_cold, 30 samples | extracted |
| dnl, worst \|DNL\| | 0.5 LSB | 0.046 LSB | ss_cold sample 5 | extracted |
| loop_gain, lower buffer | 66 dB min | 101.1 dB | ff_hot | extracted |
| phase_margin, lower buffer | 55 deg min | 73.4 deg | ff_hot | extracted |
| settling, full-scale code step to 0.5 LSB | 0.8 us | 0.377 us | ss_hot | extracted |
| null_code, N less Vd's zero crossing | +/-1 code | 0.50 code | ff_cold | extracted |
| null_code_mismatch | +/-1 code | 0.69 code | tt sample 6 | extracted |
| search_headroom | 1 code min | 31 codes | tt | extracted |
| search_headroom_mismatch | 1 code min | 26 codes | tt sample 9 | extracted |
| trim_residual, worst \|Vd\| after trim | 1 mV | 0.400 mV | tt sample 23 | extracted |
| power, test mode off | 1.2 mW | 0.725 mW | tt | extracted |
| main_typical, worst \|Vd - ideal\| over 64 codes | 1 LSB | 0.031 LSB | tt | extracted |
| main_monotonic, least step | 0.5 LSB min | 0.996 LSB | ss_hot | extracted |
| model_match, model against the transistor sweep | 0.1 LSB | 0.0023 LSB | tt | model against extracted |
| model_match_mismatch, each sample's model against its own sweep | 0.1 LSB | 0.015 LSB | tt sample 1, 3 samples | model against extracted |
| logic_bench, failed checks of the sequencer's bench | 0 | 0 of 656 | Icarus | RTL |
| logic_reset, unknown output bits after reset | 0 | 0 | Icarus | RTL |
| flow_violations, routing DRC and antenna | 0 | 0 | sky130hd | OpenROAD flow |
| flow_setup, worst setup slack, 5 % derate | 0 ns min | 63.6 ns | slow library | OpenROAD flow |
| flow_hold, worst hold slack, 5 % derate | 0 ns min | 0.120 ns | fast library | OpenROAD flow |
| noise at 1 MHz (stretch) | 40 nV/rtHz | 30.1 nV/rtHz | tt | extracted |
| feedthrough of the trimmed residual (stretch) | -45 dBc | -50.6 dBc | tt | model |
| comparator noise (stretch, .noise estimate) | none | 0.049 LSB | ss_hot | extracted |
| model_lsb, the model's fitted LSB | 238 to 400 uV | 255.4 to 384.4 uV | ff_cold, ss_hot | model |
| cmp_decisions, wrong out of 17, through both buffers | 0 | 0 | every corner | extracted |
| cmp_well_current | 100 nA | 13.8 nA | ss_hot | extracted |
| cmp_offset_ff_cold, mean -/+ 3 sigma | -2.5 to 2.5 mV | -1.08 mV | ff_cold, 10 samples | extracted |
| power_up, Vd settled after a 10 us VDD ramp from zero | 0.8 us | 0 us | ss_cold, ff_hot | extracted |
| power_up_level, Vd after power-up against an operating point | 0.5 LSB | 0.038 LSB | ss_cold | extracted |
| power_up_decisions, wrong out of 2 | 0 | 0 | ss_cold, ff_hot | extracted |
| atest_disturb, Vd moved by the test mux at the supported load | 0.1 LSB | 0.016 LSB | tt | extracted |
| supply_rejection, Vd at code 63 against VDD, 1 kHz to 10 MHz | 60 dB min | 49.9 dB, missed | ss_cold | extracted |

Each cell passes its own configuration's drc (zero errors in the kit's KLayout deck
sky130A_mr.drc and in Magic's full rules), lvs and pex, with its row on the extracted netlists at
all five corners:

| configuration | row | limit | worst | where |
|---|---|---|---|---|
| signoff/bias.toml | bias_copy_current, copies as drawn against their nominal | +/-10 % | -7.9 % | ss_hot |
| signoff/buf.toml | buf_loop_gain, buf_phase_margin | 66 dB, 55 deg min | 101.1 dB, 67.3 deg | ff_hot |
| signoff/dac.toml | dac_dnl, T[k] - T[63 - k] | 0.5 LSB | 0.044 LSB | ss_hot sample 5 (10 samples a corner) |
| signoff/tree.toml | tree_settle, both trees into both buffers | 0.2 us | 0.296 us, missed | ss_hot |
| signoff/cmp.toml | cmp_wrong_decisions, through both drawn buffers | 0 | 0 | every corner |
| signoff/tmux.toml | tmux_off_leakage, with every selection read within 3 uV | 1 nA | 0.035 nA | ff_hot |

sky130A_mr.drc has no licon.15 (NPC at least 0.1 um round each licon on poly); pytest checks
that rule on every drawn cell (tests/test_cmp_layout.py).

The two rows missed are open in signoff/pending with their cause and what was tried;
tree_settle is out of reach, its three attempts recorded in doc/attempts/. All five planted
faults are caught: the string source's width, in the schematic and the layout script
(model_lsb); the comparator's first-stage load length, in both as well (cmp_wrong_decisions in
signoff/cmp.toml); the sequencer's keep rule (logic_bench); and the buffer pair's well ring on
the tail net (lvs of buf), each in tests/faults/.

The crossed corners (process against the resistor corner, sf and fs, fast transistors at 105 C
and 1.6 V) are run outside CI by `make crossed`; doc/crossed.rst has the table, on schematics
of an earlier commit.

## Model, studies and datasheet

model/remnull.py is the behavioural model: Vd at every code from the string's tap voltages and
each buffer's offset and gain, over a grid of -40, 27 and 105 C by 1.6, 1.8 and 1.95 V, with the
two swapped searches on the comparator's trip points and noise, the null code and the trim. The
model bench, tb/model_fit.py, fits it at each corner from block runs (tb/model_string.sp,
tb/model_buffer.sp, tb/model_cmp.sp: the string with its source and sink, both buffers into
their load, the comparator's trip points and its noise from .noise), prints the model's LSB at
every corner (row model_lsb), and at tt runs the transistor sweep of all 64 codes (tb/dc.sp)
and prints the model's worst error against it (model_match) and the feedthrough of the trimmed
residual. The model never takes a parameter from the sweep. The modelmatch bench holds the model
to three mismatch samples at tt: ngspice draws each device's mismatch in netlist order, so one
run reads a sample's string taps and each buffer's offset and gain (at codes 10 and 53) and then
sweeps the same die's 64 codes (row model_match_mismatch).

`make studies` runs the model bench over 30 mismatch samples at tt, ss_cold and ff_cold
(outside CI, about 25 CPU-minutes) and writes doc/yield.rst and doc/feedthrough.rst with
model/study.py. The last results, from the samples of commit 21bfd49: untrimmed Vd at ss_cold
with sigma 0.73 mV (mean -/+ 3 sigma -2.21 to +2.19 mV); N within one code of the zero crossing
in 99.76 % of 60 000 searches at tt with the comparator's own noise (the buffers' output noise is
not drawn) and in all at ss_cold and ff_cold; trimmed |Vd| at most 0.38 mV; carrier
feedthrough at or below -45 dBc for 97.8 % of trims over supply and temperature, -43.4 dBc at
worst.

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
sign-off run of commit 146c3bd (`make datasheet RUN=... RUN_NAME=...`, which needs matplotlib).

## Cost of CI

CI runs `make test`: pytest, then `signoff run` on each of the seven configurations in signoff/,
then the pending list. Machines of this kind have 2 cores and differ by 2x in speed, so
`make test` must stay under 120 CPU-minutes as .ci/run prints it, and each new piece of work
pays for its cost with measured cuts.

| run | commit | cores | wall time | `make test` CPU time | top at tt (machine's speed) |
|---|---|---|---|---|---|
| `bash .ci/run`, clean clone, empty HOME | 146c3bd | 8 | 1091 s (18 min) | 109.4 CPU-min (106.8 user, 2.6 system) | 3.5 min |
| `taskset -c 0,1 bash .ci/run`, clean clone, empty HOME | c8a47ad | 2 | 3249 s (54 min) | 104.4 CPU-min (102.1 user, 2.3 system) | 2.6 min |
| `bash .ci/run`, clean clone, empty HOME | 29c997e | 8 | 1824 s (30 min) | 203.5 CPU-min (200.1 user, 3.4 system) | 5.6 min |
| `bash .ci/run`, clean clone, empty HOME | ae2d112 | 8 | 866 s (14 min) | 93.7 CPU-min (91.1 user, 2.6 system) | 2.2 min |

The first two runs were made on one machine, the third on another whose top run at tt took
5.6 CPU-minutes against 2.6 to 3.5, and the fourth on a third machine, faster than both (top at
tt 2.2 CPU-minutes), where `make test` printed 93.7 CPU-minutes. On the slow machine of the
third run `make test` printed 203.5 CPU-minutes, over the 120 that it must stay under: the
whole took 1.86 times its time on the first machine (the benches 1.4 to 2.6 times), where the
same work comes to about 107 (109.4 less about half the net cut of 4.4 minutes measured there,
below). The two-core run was not repeated; on two cores of the slow machine CI would take about
105 minutes by the ratio of wall time to CPU time of the first machine's two-core run.

The ledger gives each bench's runs in the run of ae2d112 (the fastest of the three machines)
and their cost, taken as the wall time of each run from its deck to its last file: every ngspice
run is one thread, and no more runs than cores were in flight, so the sum (89.0 minutes) is
close to the CPU time that .ci/run printed. On the slow machine, in the run of 29c997e, the same
benches took 197.7 minutes: dc 64.4, top 50.5, trim 25.6. The OpenROAD flow uses two cores, so
its CPU time exceeds its wall time.

| configuration | bench | runs | min a run | min |
|---|---|---|---|---|
| remnull | dc | 50 (10 samples at 5 corners) | 0.53 | 26.7 |
| remnull | top | 5 corners, whole sweep and search | 2.47 | 12.4 |
| remnull | top | 10 samples at tt, search only | 0.97 | 9.7 |
| remnull | trim | 30 samples at tt | 0.41 | 12.4 |
| remnull | cmpoffset | 10 samples at ff_cold | 0.60 | 6.0 |
| remnull | offset | 30 samples at ss_cold | 0.16 | 4.8 |
| remnull | loop | 5 | 0.67 | 3.4 |
| remnull | flow (OpenROAD, wall) | 1 | 2.1 | 2.1 |
| remnull | modelmatch | 3 samples at tt | 0.70 | 2.1 |
| remnull | model | 5 corners; the transistor sweep at tt | 0.25 | 1.2 |
| remnull | powerup | 2 | 0.74 | 1.5 |
| remnull | psrr | 5 | 0.19 | 0.9 |
| remnull | settle | 5 | 0.12 | 0.6 |
| remnull | cmpcheck, atest, noise, cmpnoise, logic | 5, 1, 1, 5, 1 | | 0.8 |
| remnull | fault dac_source_width (rebuild, model again) | 5 | | 1.0 |
| remnull | fault seq_keep_rule (logic again) | 1 | | 0.02 |
| dac | dacdnl | 50 (10 samples at 5 corners) | 0.02 | 1.2 |
| tree | treesettle | 5 | 0.24 | 1.2 |
| cmp | cmpcheck, cmpnoise; fault cmp_load_length (rebuild, cmpcheck again) | 5, 5, 5 | | 0.7 |
| tmux, bias, buf | tmuxleak, biascopy, bufloop; layout fault | 5, 5, 5; 1 | | 0.3 |
| | runs in all | | | 89.0 |

pytest (273 tests, 30 s), the layout scripts, the extractions, and each configuration's drc,
lvs and pex (13 cells across the analog configurations, KLayout's deck on one thread) take the
rest; drc is the largest, 6 to 25 s a configuration.

The cuts, each measured on the machine that made it against the ledger before it:

| cut or cost | before | after |
|---|---|---|
| offset_untrimmed reads its own two-code bench: dc's 20 extra runs at ss_cold gone, offset's 30 runs of 8 s added (first machine) | dc 70 runs, 68.2 min | dc 50 runs, 33.6 min; offset 3.8 min |
| top: 20 ns maximum step (cmpcheck decides alike at 20 ns and 5 ns at every corner) and no capacitor on the sine clock's pin, about 11,000 time points a run instead of 17,000 to 18,800 (first machine) | 60.8 min | 31.4 min |
| trim: the code bits as pulse sources, not behavioural ones (first machine) | 24.5 min | 18.6 min |
| dac_dnl's ten samples at every corner, as the lock now holds them (slower machine) | 10 runs at tt, about 0.5 min | 50 runs, 2.2 min |
| cmpoffset: 12 bisection trials from +/-10 mV in place of 16, a 4.9 uV window against the row's 2.5 mV; each sample's offset moves by under 2.4 uV (slower machine, the CI runs of e25f1ce and 29c997e) | 16.5 min | 10.4 min |

## Set-up

The project needs ngspice 45 with d_cosim and Icarus Verilog 13 (both built with the shared
libraries that d_cosim loads), the sky130A kit under `$PDK_ROOT`, Magic and KLayout, Yosys and
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, pytest and the
klayout module (matplotlib too for `make datasheet`), and `signoff`, the project's sign-off
command, which judges every configuration. The specification names SciPy for the model; the model and its studies need only NumPy
and the standard library, so SciPy is not installed. Only a
run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed stands in signoff/pending.

    make sim      # the whole circuit at typical: Vd at every code and the null code
    make layout   # every cell drawn by layout/CELL.py into build/gds/
    make extract  # their extraction, fingers merged, into build/extracted_merged/
    make test     # what CI runs: pytest, then signoff run on each configuration in signoff/
    make crossed  # each block's shortest bench at the crossed corners (doc/crossed.rst)
    make studies  # the model's yield and feedthrough studies (doc/yield.rst, doc/feedthrough.rst)
    make datasheet RUN=build/signoff/remnull  # the datasheet's curves and table from a sign-off run

`make bench B=dc C=ss_cold` runs one bench at one corner (`S=10` adds mismatch samples).
`python3 layout/CELL.py --png doc` redraws a cell's layout picture doc/layout_CELL.png, which
that script made. `make sim` and `make bench` build the RTL, the layouts and the extractions
first, so they run in a fresh clone. `bash .ci/run` installs what CI uses and runs
`make test`.

The test pad ATEST reads the string and the buffer inputs through the mux alone. Its load must
be at least 1 Gohm to ground in parallel with at most 5 pF, with at most 1 nA of DC current in
all (a voltmeter in its high-impedance mode, not its 10 Mohm setting): then the held Vd moves
by at most 0.03 LSB and the pad reads each node within 3 uV. A 10 Mohm meter moves Vd by up to
3 LSB.

tb/bufop.sp reads device currents by instance name and so runs on schematics only
(`signoff sim signoff/remnull.toml bufop --schematic`); no row reads it.
