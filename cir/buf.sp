* buf: unity-gain buffer
.subckt buf VDD VSS INP INM OUT PB PC NB NC NW

* tail
* Leave the tail uncascoded, because only 0.15 V is left for it at 1.6 V and -40 C
XTAIL TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* input pair, weak inversion on the forward-biased well
* W L is 397 um2 a side to hold the pair's offset to 0.41 mV sigma
XINM FOLDM INM TAIL NW sky130_fd_pr__pfet_01v8 w=630 l=0.63 ad=91.35 as=114.188 pd=632.32 ps=790.4 nf=8
XINP FOLDP INP TAIL NW sky130_fd_pr__pfet_01v8 w=630 l=0.63 ad=91.35 as=114.188 pd=632.32 ps=790.4 nf=8

* folding sources
* Run them at 2 uA with L 4. PB holds them in weak inversion like the pair, so their
* offset share grows with their current, and 2 uA keeps it to 0.16 mV sigma
XSRCM TOPM PB VDD VDD sky130_fd_pr__pfet_01v8 w=130 l=4 ad=18.85 as=28.275 pd=131.16 ps=196.74 nf=4
XSRCP TOPP PB VDD VDD sky130_fd_pr__pfet_01v8 w=130 l=4 ad=18.85 as=28.275 pd=131.16 ps=196.74 nf=4
XSRCCM MIR PC TOPM VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSRCCP STG1 PC TOPP VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* folding cascodes, wide so FOLDx sits near 0.35 V
XCASM MIR NC FOLDM VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCASP STG1 NC FOLDP VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sink mirror, low-voltage cascode
* Degenerate the sinks by 16.9 kohm to cut their gm to a third of the pair's. Their offset
* share is then 0.2 mV sigma with a gate small enough to keep the mirror pole at about
* twice the crossover
XSINKM FOLDM MIR DEGM VSS sky130_fd_pr__nfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XSINKP FOLDP MIR DEGP VSS sky130_fd_pr__nfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XDEGM DEGM VSS VSS sky130_fd_pr__res_high_po w=2 l=103
XDEGP DEGP VSS VSS sky130_fd_pr__res_high_po w=2 l=103

* output stage, 150 uA
XDRV OUT STG1 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=8.7 as=13.05 pd=61.16 ps=91.74 nf=4
XLOADA TOPL PB VDD VDD sky130_fd_pr__pfet_01v8 w=750 l=1 ad=116 as=116 pd=804.64 ps=804.64 nf=15
XLOADB TOPL PB VDD VDD sky130_fd_pr__pfet_01v8 w=750 l=1 ad=116 as=116 pd=804.64 ps=804.64 nf=15
XLOADC OUT PC TOPL VDD sky130_fd_pr__pfet_01v8 w=750 l=0.5 ad=116 as=116 pd=804.64 ps=804.64 nf=15

* Miller compensation, 5 pF
* RZ is 6.2 kohm, far above 1/gm2, to put the zero below the output pole of the 20 pF load
XRZ STG1 ZERO VSS sky130_fd_pr__res_high_po w=1 l=18
XCC ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* well decoupling
* Decouple NW, which is fed through 110 kohm. An input step pumps it through the pair's
* gate and source capacitance, and its recovery pulls INP through the string's 20 kohm
* (without it, a 9.84 mV step took 0.66 us to settle to 78 uV at 1.6 V, -40 C)
XCW NW VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* estimated wire load
CWTAIL TAIL VSS 20f
CWFOLDM FOLDM VSS 10f
CWFOLDP FOLDP VSS 10f
CWMIR MIR VSS 10f
CWSTG1 STG1 VSS 10f
CWOUT OUT VSS 20f
.ends buf
