* cmp: swapped-input comparator
.subckt cmp VDD VSS INA INB SWAP CLK Q NW

* swap control
XSWAPINVP SWAPB SWAP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWAPINVN SWAPB SWAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* swap switch
* 40 um gates: the nfet passes 0.6 V, and at 2 um its channel noise was half the comparator's.
XPASSA1N INA SWAPB GATE1 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=5.8 as=8.7 pd=41.16 ps=61.74 nf=4
XPASSA1P INA SWAP GATE1 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=5.8 as=8.7 pd=41.16 ps=61.74 nf=4
XPASSB2N INB SWAPB GATE2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=5.8 as=8.7 pd=41.16 ps=61.74 nf=4
XPASSB2P INB SWAP GATE2 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=5.8 as=8.7 pd=41.16 ps=61.74 nf=4
XCROSSA2N INA SWAP GATE2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=5.8 as=8.7 pd=41.16 ps=61.74 nf=4
XCROSSA2P INA SWAPB GATE2 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=5.8 as=8.7 pd=41.16 ps=61.74 nf=4
XCROSSB1N INB SWAP GATE1 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=5.8 as=8.7 pd=41.16 ps=61.74 nf=4
XCROSSB1P INB SWAPB GATE1 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=5.8 as=8.7 pd=41.16 ps=61.74 nf=4

* current reference
* The reference carries (VDD - Vsg)/R, 1.4 uA at ss -40 C to 3.6 uA at ff 105 C. Each preamplifier
* output sits at I R and so follows VDD - Vsg as well, which is the headroom the next pfet pair needs.
XREF REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XREFR REF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300

* preamplifier
* The decision follows the sign of a static five-stage preamplifier, 82 dB at ss -40 C, so 30 uV
* reaches the StrongARM as 0.4 V and steers its tail fully to one side. A StrongARM resolving a few
* millivolts by itself decided either way in a transient with 5 ns steps: an implicit step longer
* than the regeneration time constant reverses the sign of the growing difference.

* first stage, 12 units
* W/L 2000 in weak inversion with the well forward-biased on NW: Vsg 0.84 V at 7.5 uA (ss -40 C)
* leaves the tail 0.17 V. W L of 500 um2 gives 0.37 mV offset sigma.
XTAIL1 TAIL1 REF VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 ad=17.4 as=23.2 pd=121.74 ps=162.32 nf=6
XPAIR1A STAGE1A GATE1 TAIL1 NW sky130_fd_pr__pfet_01v8 w=1000 l=0.5 ad=145 as=152.25 pd=1011.6 ps=1062.18 nf=40
XPAIR1B STAGE1B GATE2 TAIL1 NW sky130_fd_pr__pfet_01v8 w=1000 l=0.5 ad=145 as=152.25 pd=1011.6 ps=1062.18 nf=40
XLOAD1A STAGE1A VSS VSS sky130_fd_pr__res_high_po w=2 l=315
XLOAD1B STAGE1B VSS VSS sky130_fd_pr__res_high_po w=2 l=315

* second stage, 2 units
* Pairs at W/L 160 keep gm/I high; loads of about 205 kohm set a gain near 12 with the output at
* the next pair's headroom. Offsets from here on reach the input divided by the first stage's gain.
XTAIL2 TAIL2 REF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPAIR2A STAGE2A STAGE1A TAIL2 VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=11.6 as=17.4 pd=81.16 ps=121.74 nf=4
XPAIR2B STAGE2B STAGE1B TAIL2 VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=11.6 as=17.4 pd=81.16 ps=121.74 nf=4
XLOAD2A STAGE2A VSS VSS sky130_fd_pr__res_high_po w=0.5 l=316
XLOAD2B STAGE2B VSS VSS sky130_fd_pr__res_high_po w=0.5 l=316

* third stage, 1 unit
* Loads of about 410 kohm; five stages because four gave only 63.6 dB at ss -40 C.
XTAIL3 TAIL3 REF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPAIR3A STAGE3A STAGE2A TAIL3 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPAIR3B STAGE3B STAGE2B TAIL3 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLOAD3A STAGE3A VSS VSS sky130_fd_pr__res_high_po w=0.35 l=444
XLOAD3B STAGE3B VSS VSS sky130_fd_pr__res_high_po w=0.35 l=444

* fourth stage, 1 unit
XTAIL4 TAIL4 REF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPAIR4A STAGE4A STAGE3A TAIL4 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPAIR4B STAGE4B STAGE3B TAIL4 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLOAD4A STAGE4A VSS VSS sky130_fd_pr__res_high_po w=0.35 l=444
XLOAD4B STAGE4B VSS VSS sky130_fd_pr__res_high_po w=0.35 l=444

* fifth stage, 1 unit
XTAIL5 TAIL5 REF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPAIR5A STAGE5A STAGE4A TAIL5 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPAIR5B STAGE5B STAGE4B TAIL5 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLOAD5A STAGE5A VSS VSS sky130_fd_pr__res_high_po w=0.35 l=444
XLOAD5B STAGE5B VSS VSS sky130_fd_pr__res_high_po w=0.35 l=444

* clock
XCLKINVP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLKINVN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* StrongARM tail, 2 units while CLK is high
* Current-limited to about 5 uA at tt, as the preamplifier has already made the decision large.
XSATAIL SASOURCE REF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSASWITCH SATAIL CLKB SASOURCE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* StrongARM pair, crossed after five inverting stages
* Its well is on VDD. After a decision the common source and the winning drain rise to VDD, where
* no junction is forward-biased, so the tail needs no self-timed reset. With the gates at the
* preamplifier's 0.31 V (ss -40 C) the pair needs no forward body bias.
XSAPAIR1 DRAIN1 STAGE5B SATAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSAPAIR2 DRAIN2 STAGE5A SATAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled latch
* Small devices: the preamplifier steers the inputs by hundreds of mV, so the latch needs no
* matching of its own.
XLATCHP1 OUT1 OUT2 DRAIN1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLATCHP2 OUT2 OUT1 DRAIN2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLATCHN1 OUT1 OUT2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLATCHN2 OUT2 OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches, minimum size: they only discharge a few tens of fF within the 900 ns of reset
XRESETD1 DRAIN1 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRESETD2 DRAIN2 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRESETO1 OUT1 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRESETO2 OUT2 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffers
* Equal inverters isolate the latch outputs from the SR latch, whose held state loaded them
* unequally and biased small decisions.
XBUF1AP OUT1B OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBUF1AN OUT1B OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF2AP OUT2B OUT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBUF2AN OUT2B OUT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF1BP SET1 OUT1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBUF1BN SET1 OUT1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBUF2BP SET2 OUT2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBUF2BN SET2 OUT2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NOR SR latch
* The DC operating point leaves the latch metastable. At L 0.15 it stayed there until the first
* decision and drew 58 uA at tt, so the latch and the output are 1 um long: 3 uA, and the latch
* falls to either state within 0.6 us of the start of a transient.
XSTATEP1 STATEMID SET1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTATEP2 STATE STATEB STATEMID VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTATEN1 STATE SET1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTATEN2 STATE STATEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTATEBP1 STATEBMID SET2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTATEBP2 STATEB STATE STATEBMID VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTATEBN1 STATEB SET2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTATEBN2 STATEB STATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output
XQP Q STATEB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQN Q STATEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
CWIREGATE1 GATE1 VSS 20f
CWIREGATE2 GATE2 VSS 20f
CWIRETAIL1 TAIL1 VSS 20f
CWIRESTAGE1A STAGE1A VSS 10f
CWIRESTAGE1B STAGE1B VSS 10f
CWIRESTAGE2A STAGE2A VSS 5f
CWIRESTAGE2B STAGE2B VSS 5f
CWIRESTAGE3A STAGE3A VSS 5f
CWIRESTAGE3B STAGE3B VSS 5f
CWIRESTAGE4A STAGE4A VSS 5f
CWIRESTAGE4B STAGE4B VSS 5f
CWIRESTAGE5A STAGE5A VSS 5f
CWIRESTAGE5B STAGE5B VSS 5f
CWIREREF REF VSS 10f
CWIRECLKB CLKB VSS 10f
CWIREOUT1 OUT1 VSS 5f
CWIREOUT2 OUT2 VSS 5f
CWIRESTATE STATE VSS 5f
CWIRESTATEB STATEB VSS 5f
CWIREQ Q VSS 10f
.ends cmp
