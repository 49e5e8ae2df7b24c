* cmp: swapped-input comparator
.subckt cmp VDD VSS INA INB SWAP CLK Q NW

* swap control
XSWAPINVP SWAPB SWAP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XSWAPINVN SWAPB SWAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* swap switch
* 40 um gates: the nfet passes 0.6 V, and at 2 um its channel noise was half the comparator's.
* Four 10 um fingers each, the input on the two inner strips, drawn as mirror images.
XPASSA1N INA SWAPB GATE1 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=6 as=9 pd=41.2 ps=61.8 nf=4
XPASSA1P INA SWAP GATE1 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=6 as=9 pd=41.2 ps=61.8 nf=4
XPASSB2N INB SWAPB GATE2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=6 as=9 pd=41.2 ps=61.8 nf=4
XPASSB2P INB SWAP GATE2 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=6 as=9 pd=41.2 ps=61.8 nf=4
XCROSSA2N INA SWAP GATE2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=6 as=9 pd=41.2 ps=61.8 nf=4
XCROSSA2P INA SWAPB GATE2 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=6 as=9 pd=41.2 ps=61.8 nf=4
XCROSSB1N INB SWAP GATE1 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=6 as=9 pd=41.2 ps=61.8 nf=4
XCROSSB1P INB SWAPB GATE1 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=6 as=9 pd=41.2 ps=61.8 nf=4

* current reference
* The reference carries (VDD - Vsg)/R, 1.4 uA at ss -40 C to 3.6 uA at ff 105 C. Each preamplifier
* output sits at I R and so follows VDD - Vsg as well, which is the headroom the next pfet pair needs.
* The mirror is drawn in 10 um fingers, those of XREF, since this kit's current per um moves with
* the finger width. XREFR is eight strips in series; each strip carries its own contact heads, so
* eight of 36.655 um give the 299 kohm of one 300 um strip.
XREF REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=3 as=1.5 pd=20.6 ps=10.3
XREFR1 REF REFR1 VSS sky130_fd_pr__res_high_po w=0.35 l=36.655
XREFR2 REFR1 REFR2 VSS sky130_fd_pr__res_high_po w=0.35 l=36.655
XREFR3 REFR2 REFR3 VSS sky130_fd_pr__res_high_po w=0.35 l=36.655
XREFR4 REFR3 REFR4 VSS sky130_fd_pr__res_high_po w=0.35 l=36.655
XREFR5 REFR4 REFR5 VSS sky130_fd_pr__res_high_po w=0.35 l=36.655
XREFR6 REFR5 REFR6 VSS sky130_fd_pr__res_high_po w=0.35 l=36.655
XREFR7 REFR6 REFR7 VSS sky130_fd_pr__res_high_po w=0.35 l=36.655
XREFR8 REFR7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=36.655

* preamplifier
* The decision follows the sign of a static five-stage preamplifier, 82 dB at ss -40 C, so 30 uV
* reaches the StrongARM as 0.4 V and steers its tail fully to one side. A StrongARM resolving a few
* millivolts by itself decided either way in a transient with 5 ns steps: an implicit step longer
* than the regeneration time constant reverses the sign of the growing difference.

* first stage, 12 units
* W/L 2000 in weak inversion with the well forward-biased on NW: Vsg 0.84 V at 7.5 uA (ss -40 C)
* leaves the tail 0.17 V. W L of 500 um2 gives 0.37 mV offset sigma.
* The pair is drawn in 25 um fingers, pair by pair in ABBA order with a dummy at each end, on its
* own well; each load is eight strips of 38.295 um, interleaved with the other's in blocks of two,
* for the 51.3 kohm of one 315 um strip.
XTAIL1 TAIL1 REF VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 ad=18 as=18 pd=123.6 ps=123.6 nf=12
XPAIR1A STAGE1A GATE1 TAIL1 NW sky130_fd_pr__pfet_01v8 w=1000 l=0.5 ad=150 as=150 pd=1012 ps=1012 nf=40
XPAIR1B STAGE1B GATE2 TAIL1 NW sky130_fd_pr__pfet_01v8 w=1000 l=0.5 ad=150 as=150 pd=1012 ps=1012 nf=40
XLOAD1A1 STAGE1A LOAD1A1 VSS sky130_fd_pr__res_high_po w=2 l=38.295
XLOAD1A2 LOAD1A1 LOAD1A2 VSS sky130_fd_pr__res_high_po w=2 l=38.295
XLOAD1A3 LOAD1A2 LOAD1A3 VSS sky130_fd_pr__res_high_po w=2 l=38.295
XLOAD1A4 LOAD1A3 LOAD1A4 VSS sky130_fd_pr__res_high_po w=2 l=38.295
XLOAD1A5 LOAD1A4 LOAD1A5 VSS sky130_fd_pr__res_high_po w=2 l=38.295
XLOAD1A6 LOAD1A5 LOAD1A6 VSS sky130_fd_pr__res_high_po w=2 l=38.295
XLOAD1A7 LOAD1A6 LOAD1A7 VSS sky130_fd_pr__res_high_po w=2 l=38.295
XLOAD1A8 LOAD1A7 VSS VSS sky130_fd_pr__res_high_po w=2 l=38.295
XLOAD1B1 STAGE1B LOAD1B1 VSS sky130_fd_pr__res_high_po w=2 l=38.295
XLOAD1B2 LOAD1B1 LOAD1B2 VSS sky130_fd_pr__res_high_po w=2 l=38.295
XLOAD1B3 LOAD1B2 LOAD1B3 VSS sky130_fd_pr__res_high_po w=2 l=38.295
XLOAD1B4 LOAD1B3 LOAD1B4 VSS sky130_fd_pr__res_high_po w=2 l=38.295
XLOAD1B5 LOAD1B4 LOAD1B5 VSS sky130_fd_pr__res_high_po w=2 l=38.295
XLOAD1B6 LOAD1B5 LOAD1B6 VSS sky130_fd_pr__res_high_po w=2 l=38.295
XLOAD1B7 LOAD1B6 LOAD1B7 VSS sky130_fd_pr__res_high_po w=2 l=38.295
XLOAD1B8 LOAD1B7 VSS VSS sky130_fd_pr__res_high_po w=2 l=38.295

* second stage, 2 units
* Pairs at W/L 160 keep gm/I high; loads of about 205 kohm set a gain near 12 with the output at
* the next pair's headroom. Offsets from here on reach the input divided by the first stage's gain.
* The pair is drawn in 20 um fingers in ABBA order, so XPAIR2A holds both outer source strips.
* Each load is eight strips of 38.58 um, for the 212 kohm of one 316 um strip.
XTAIL2 TAIL2 REF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=3 as=3 pd=20.6 ps=20.6 nf=2
XPAIR2A STAGE2A STAGE1A TAIL2 VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=12 as=18 pd=81.2 ps=121.8 nf=4
XPAIR2B STAGE2B STAGE1B TAIL2 VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=12 as=12 pd=81.2 ps=81.2 nf=4
XLOAD2A1 STAGE2A LOAD2A1 VSS sky130_fd_pr__res_high_po w=0.5 l=38.58
XLOAD2A2 LOAD2A1 LOAD2A2 VSS sky130_fd_pr__res_high_po w=0.5 l=38.58
XLOAD2A3 LOAD2A2 LOAD2A3 VSS sky130_fd_pr__res_high_po w=0.5 l=38.58
XLOAD2A4 LOAD2A3 LOAD2A4 VSS sky130_fd_pr__res_high_po w=0.5 l=38.58
XLOAD2A5 LOAD2A4 LOAD2A5 VSS sky130_fd_pr__res_high_po w=0.5 l=38.58
XLOAD2A6 LOAD2A5 LOAD2A6 VSS sky130_fd_pr__res_high_po w=0.5 l=38.58
XLOAD2A7 LOAD2A6 LOAD2A7 VSS sky130_fd_pr__res_high_po w=0.5 l=38.58
XLOAD2A8 LOAD2A7 VSS VSS sky130_fd_pr__res_high_po w=0.5 l=38.58
XLOAD2B1 STAGE2B LOAD2B1 VSS sky130_fd_pr__res_high_po w=0.5 l=38.58
XLOAD2B2 LOAD2B1 LOAD2B2 VSS sky130_fd_pr__res_high_po w=0.5 l=38.58
XLOAD2B3 LOAD2B2 LOAD2B3 VSS sky130_fd_pr__res_high_po w=0.5 l=38.58
XLOAD2B4 LOAD2B3 LOAD2B4 VSS sky130_fd_pr__res_high_po w=0.5 l=38.58
XLOAD2B5 LOAD2B4 LOAD2B5 VSS sky130_fd_pr__res_high_po w=0.5 l=38.58
XLOAD2B6 LOAD2B5 LOAD2B6 VSS sky130_fd_pr__res_high_po w=0.5 l=38.58
XLOAD2B7 LOAD2B6 LOAD2B7 VSS sky130_fd_pr__res_high_po w=0.5 l=38.58
XLOAD2B8 LOAD2B7 VSS VSS sky130_fd_pr__res_high_po w=0.5 l=38.58

* third stage, 1 unit
* Loads of about 410 kohm; five stages because four gave only 63.6 dB at ss -40 C.
* Each load of stages 3 to 5 is twelve strips of 36.115 um, for the 443 kohm of one 444 um strip.
XTAIL3 TAIL3 REF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=3 as=1.5 pd=20.6 ps=10.3
XPAIR3A STAGE3A STAGE2A TAIL3 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=6 as=6 pd=40.6 ps=40.6
XPAIR3B STAGE3B STAGE2B TAIL3 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=6 as=6 pd=40.6 ps=40.6
XLOAD3A1 STAGE3A LOAD3A1 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3A2 LOAD3A1 LOAD3A2 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3A3 LOAD3A2 LOAD3A3 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3A4 LOAD3A3 LOAD3A4 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3A5 LOAD3A4 LOAD3A5 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3A6 LOAD3A5 LOAD3A6 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3A7 LOAD3A6 LOAD3A7 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3A8 LOAD3A7 LOAD3A8 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3A9 LOAD3A8 LOAD3A9 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3A10 LOAD3A9 LOAD3A10 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3A11 LOAD3A10 LOAD3A11 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3A12 LOAD3A11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3B1 STAGE3B LOAD3B1 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3B2 LOAD3B1 LOAD3B2 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3B3 LOAD3B2 LOAD3B3 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3B4 LOAD3B3 LOAD3B4 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3B5 LOAD3B4 LOAD3B5 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3B6 LOAD3B5 LOAD3B6 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3B7 LOAD3B6 LOAD3B7 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3B8 LOAD3B7 LOAD3B8 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3B9 LOAD3B8 LOAD3B9 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3B10 LOAD3B9 LOAD3B10 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3B11 LOAD3B10 LOAD3B11 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD3B12 LOAD3B11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=36.115

* fourth stage, 1 unit
XTAIL4 TAIL4 REF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=3 as=1.5 pd=20.6 ps=10.3
XPAIR4A STAGE4A STAGE3A TAIL4 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=6 as=6 pd=40.6 ps=40.6
XPAIR4B STAGE4B STAGE3B TAIL4 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=6 as=6 pd=40.6 ps=40.6
XLOAD4A1 STAGE4A LOAD4A1 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4A2 LOAD4A1 LOAD4A2 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4A3 LOAD4A2 LOAD4A3 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4A4 LOAD4A3 LOAD4A4 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4A5 LOAD4A4 LOAD4A5 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4A6 LOAD4A5 LOAD4A6 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4A7 LOAD4A6 LOAD4A7 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4A8 LOAD4A7 LOAD4A8 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4A9 LOAD4A8 LOAD4A9 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4A10 LOAD4A9 LOAD4A10 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4A11 LOAD4A10 LOAD4A11 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4A12 LOAD4A11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4B1 STAGE4B LOAD4B1 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4B2 LOAD4B1 LOAD4B2 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4B3 LOAD4B2 LOAD4B3 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4B4 LOAD4B3 LOAD4B4 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4B5 LOAD4B4 LOAD4B5 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4B6 LOAD4B5 LOAD4B6 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4B7 LOAD4B6 LOAD4B7 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4B8 LOAD4B7 LOAD4B8 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4B9 LOAD4B8 LOAD4B9 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4B10 LOAD4B9 LOAD4B10 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4B11 LOAD4B10 LOAD4B11 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD4B12 LOAD4B11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=36.115

* fifth stage, 1 unit
XTAIL5 TAIL5 REF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=3 as=1.5 pd=20.6 ps=10.3
XPAIR5A STAGE5A STAGE4A TAIL5 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=6 as=6 pd=40.6 ps=40.6
XPAIR5B STAGE5B STAGE4B TAIL5 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=6 as=6 pd=40.6 ps=40.6
XLOAD5A1 STAGE5A LOAD5A1 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5A2 LOAD5A1 LOAD5A2 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5A3 LOAD5A2 LOAD5A3 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5A4 LOAD5A3 LOAD5A4 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5A5 LOAD5A4 LOAD5A5 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5A6 LOAD5A5 LOAD5A6 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5A7 LOAD5A6 LOAD5A7 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5A8 LOAD5A7 LOAD5A8 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5A9 LOAD5A8 LOAD5A9 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5A10 LOAD5A9 LOAD5A10 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5A11 LOAD5A10 LOAD5A11 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5A12 LOAD5A11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5B1 STAGE5B LOAD5B1 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5B2 LOAD5B1 LOAD5B2 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5B3 LOAD5B2 LOAD5B3 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5B4 LOAD5B3 LOAD5B4 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5B5 LOAD5B4 LOAD5B5 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5B6 LOAD5B5 LOAD5B6 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5B7 LOAD5B6 LOAD5B7 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5B8 LOAD5B7 LOAD5B8 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5B9 LOAD5B8 LOAD5B9 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5B10 LOAD5B9 LOAD5B10 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5B11 LOAD5B10 LOAD5B11 VSS sky130_fd_pr__res_high_po w=0.35 l=36.115
XLOAD5B12 LOAD5B11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=36.115

* clock
XCLKINVP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XCLKINVN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* StrongARM tail, 2 units while CLK is high
* Current-limited to about 5 uA at tt, as the preamplifier has already made the decision large.
* XSATAIL is drawn in two fingers of 10 um, those of the mirror's reference.
XSATAIL SASOURCE REF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=3 as=3 pd=20.6 ps=20.6 nf=2
XSASWITCH SATAIL CLKB SASOURCE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6

* StrongARM pair, crossed after five inverting stages
* Its well is on VDD. After a decision the common source and the winning drain rise to VDD, where
* no junction is forward-biased, so the tail needs no self-timed reset. With the gates at the
* preamplifier's 0.31 V (ss -40 C) the pair needs no forward body bias.
XSAPAIR1 DRAIN1 STAGE5B SATAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
XSAPAIR2 DRAIN2 STAGE5A SATAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6

* cross-coupled latch
* Small devices: the preamplifier steers the inputs by hundreds of mV, so the latch needs no
* matching of its own.
XLATCHP1 OUT1 OUT2 DRAIN1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
XLATCHP2 OUT2 OUT1 DRAIN2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
XLATCHN1 OUT1 OUT2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.3 as=0.15 pd=2.6 ps=1.3
XLATCHN2 OUT2 OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.3 as=0.15 pd=2.6 ps=1.3

* reset switches, minimum size: they only discharge a few tens of fF within the 900 ns of reset
XRESETD1 DRAIN1 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.075 pd=1.6 ps=0.8
XRESETD2 DRAIN2 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.075 pd=1.6 ps=0.8
XRESETO1 OUT1 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.075 pd=1.6 ps=0.8
XRESETO2 OUT2 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.075 pd=1.6 ps=0.8

* output buffers
* Equal inverters isolate the latch outputs from the SR latch, whose held state loaded them
* unequally and biased small decisions.
XBUF1AP OUT1B OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.252 as=0.252 pd=2.28 ps=2.28
XBUF1AN OUT1B OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.126 as=0.126 pd=1.44 ps=1.44
XBUF2AP OUT2B OUT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.252 as=0.252 pd=2.28 ps=2.28
XBUF2AN OUT2B OUT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.126 as=0.126 pd=1.44 ps=1.44
XBUF1BP SET1 OUT1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XBUF1BN SET1 OUT1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XBUF2BP SET2 OUT2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XBUF2BN SET2 OUT2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* NOR SR latch
* The DC operating point leaves the latch metastable. At L 0.15 it stayed there until the first
* decision and drew 58 uA at tt, so the latch and the output are 1 um long: 3 uA, and the latch
* falls to either state within 0.6 us of the start of a transient.
XSTATEP1 STATEMID SET1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.3 as=0.6 pd=2.3 ps=4.6
XSTATEP2 STATE STATEB STATEMID VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.6 as=0.3 pd=4.6 ps=2.3
XSTATEN1 STATE SET1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.075 as=0.15 pd=0.8 ps=1.6
XSTATEN2 STATE STATEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.075 as=0.15 pd=0.8 ps=1.6
XSTATEBP1 STATEBMID SET2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.3 as=0.6 pd=2.3 ps=4.6
XSTATEBP2 STATEB STATE STATEBMID VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.6 as=0.3 pd=4.6 ps=2.3
XSTATEBN1 STATEB SET2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.075 as=0.15 pd=0.8 ps=1.6
XSTATEBN2 STATEB STATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.075 as=0.15 pd=0.8 ps=1.6

* output
XQP Q STATEB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XQN Q STATEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
.ends cmp
