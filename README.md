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
| bias | cir/bias.sp | cascoded NMOS and PMOS mirrors from the 10 uA reference, and the two n-well biases NW and NWC |
| dac | cir/dac.sp | 64-segment res_generic_po string of 156 ohm units, 1 uA from a cascoded source to a cascoded sink, centred on VCM |
| tree | cir/tree.sp | 6-level transmission-gate selector; tree P reads T[code], tree N reads T[63 - code] |
| buf | cir/buf.sp | unity-gain buffer, PMOS-input folded cascode and class-A second stage, 5 pF MIM Miller capacitor |
| cmp | cir/cmp.sp | swap switch, PMOS-input StrongARM, NOR SR latch |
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
| ATEST | out | analog | test-pad mux output, enabled only when TEST and DONE are high; CODE[1:0] selects T63, T0, VP or VN |

## Results

Figures from the sign-off run `signoff run signoff/remnull.toml` made by `.ci/run` on commit
7066009 (spec/table.md of that run). Every figure comes from the schematic netlists with
estimated wire loads: no block is drawn and extracted yet, and no figure comes from the model.

| row | limit | worst | where |
|---|---|---|---|
| offset_untrimmed, mean -/+ 3 sigma of Vd at mid-scale | -5 to 5 mV | 2.71 mV | ss_cold, 30 samples |
| dnl, worst \|DNL\| | 0.5 LSB | 0.045 LSB | ss_cold sample 9 |
| loop_gain, lower buffer | 66 dB min | 101.3 dB | ff_hot |
| phase_margin, lower buffer | 55 deg min | 75.2 deg | ff_hot |
| settling, full-scale code step to 0.5 LSB | 0.8 us | 0.375 us | ss_hot |
| null_code, N less Vd's zero crossing | +/-1 code | 0.46 code | ff_cold |
| null_code_mismatch | +/-1 code | 0.66 code | tt sample 2 |
| search_headroom | 1 code min | 31 codes | tt |
| search_headroom_mismatch | 1 code min | 25 codes | tt sample 10 |
| trim_residual, worst \|Vd\| after trim | 1 mV | 0.45 mV | tt sample 10 |
| power, test mode off | 1.2 mW | 0.727 mW | tt |
| main_typical, worst \|Vd - ideal\| over 64 codes | 1 LSB | 0.112 LSB | tt |
| main_monotonic, least step | 0.5 LSB min | 0.84 LSB | ss_hot |
| noise at 1 MHz (stretch) | 40 nV/rtHz | 30.1 nV/rtHz | tt |
| comparator noise (stretch, .noise estimate) | none | 0.065 LSB | five corners |
| cmp_decisions, wrong out of 13 | 0 | 0 | every corner |
| cmp_well_current | 100 nA | 25 nA | ss_hot |
| cmp_offset_ff_cold, mean -/+ 3 sigma | -2.5 to 2.5 mV | 0.67 mV | ff_cold, 10 samples |

Not measured yet, and listed in signoff/pending: model_match and the feedthrough stretch row
(the model), logic_bench and logic_reset (the logic's own bench), flow_violations, flow_setup
and flow_hold (the OpenROAD flow). The run ended SIGNOFF OPEN. `.ci/run` took 24 minutes of
wall time on 8 cores; one run of the top bench costs 4.5 CPU-minutes at tt.

## Set-up

The project needs ngspice 45 with d_cosim and Icarus Verilog 13 (both built with the shared
libraries that d_cosim loads), the sky130A kit under `$PDK_ROOT`, Python 3 with NumPy and
pytest, and `signoff`, the project's sign-off command. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

    make sim     # the whole circuit at typical: Vd at every code and the null code
    make test    # what CI runs: pytest, then signoff run on each configuration in signoff/

`make bench B=dc C=ss_cold` runs one bench at one corner. `bash .ci/run` installs what CI uses
and runs `make test`.
