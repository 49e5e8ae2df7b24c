* buf: unity-gain buffer
.subckt buf VDD VSS INP INM OUT PB PC NB NC NW

* tail
* Leave the tail uncascoded, because only 0.15 V is left for it at 1.6 V and -40 C
* Draw it in 25 um fingers like the bias cell's PMOS reference, which it copies: the
* current per um of this kit's pfet moves by a few per cent with the finger width
XTAIL TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=15 as=22.5 pd=101.2 ps=151.8

* input pair, weak inversion on the forward-biased well
* W L is 397 um2 a side to hold the pair's offset to 0.41 mV sigma
* 24 fingers of 26.25 um each, pairs sharing a drain in ABBA order: no diffusion lies more
* than 15 um from the well's tap ring
XINM FOLDM INM TAIL NW sky130_fd_pr__pfet_01v8 w=630 l=0.63 nf=24 ad=94.5 as=94.5 pd=637.2 ps=637.2
XINP FOLDP INP TAIL NW sky130_fd_pr__pfet_01v8 w=630 l=0.63 nf=24 ad=94.5 as=94.5 pd=637.2 ps=637.2

* folding sources
* Run them at 2 uA with L 4. PB holds them in weak inversion like the pair, so their
* offset share grows with their current, and 2 uA keeps it to 0.16 mV sigma
* Eight fingers of 16.25 um in two rows, ABBA over BAAB, within 15 um of their taps
XSRCM TOPM PB VDD VDD sky130_fd_pr__pfet_01v8 w=130 l=4 nf=8 ad=19.5 as=19.5 pd=132.4 ps=132.4
XSRCP TOPP PB VDD VDD sky130_fd_pr__pfet_01v8 w=130 l=4 nf=8 ad=19.5 as=19.5 pd=132.4 ps=132.4
XSRCCM MIR PC TOPM VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSRCCP STG1 PC TOPP VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* folding cascodes, wide so FOLDx sits near 0.35 V
XCASM MIR NC FOLDM VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCASP STG1 NC FOLDP VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sink mirror, low-voltage cascode
* Degenerate the sinks by 16.9 kohm to cut their gm to a third of the pair's. Their offset
* share is then 0.2 mV sigma with a gate small enough to keep the mirror pole at about
* twice the crossover
* Two fingers of 7.5 um each, XSINKP's between XSINKM's
XSINKM FOLDM MIR DEGM VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=4.5 as=4.5 pd=31.2 ps=31.2
XSINKP FOLDP MIR DEGP VSS sky130_fd_pr__nfet_01v8 w=15 l=5 nf=2 ad=4.5 as=2.25 pd=31.2 ps=15.6
* Each degeneration resistor is four strips of 24.825 um in series, DEGM's round DEGP's.
* Each strip carries its own contact heads, so four of them give the 16.9 kohm of one
* 103 um strip
XDEGM1 DEGM DEGM1 VSS sky130_fd_pr__res_high_po w=2 l=24.825
XDEGM2 DEGM1 DEGM2 VSS sky130_fd_pr__res_high_po w=2 l=24.825
XDEGM3 DEGM2 DEGM3 VSS sky130_fd_pr__res_high_po w=2 l=24.825
XDEGM4 DEGM3 VSS VSS sky130_fd_pr__res_high_po w=2 l=24.825
XDEGP1 DEGP DEGP1 VSS sky130_fd_pr__res_high_po w=2 l=24.825
XDEGP2 DEGP1 DEGP2 VSS sky130_fd_pr__res_high_po w=2 l=24.825
XDEGP3 DEGP2 DEGP3 VSS sky130_fd_pr__res_high_po w=2 l=24.825
XDEGP4 DEGP3 VSS VSS sky130_fd_pr__res_high_po w=2 l=24.825

* output stage, 150 uA
XDRV OUT STG1 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=8.7 as=13.05 pd=61.16 ps=91.74 nf=4
* 25 um fingers, within 15 um of their taps
XLOADA TOPL PB VDD VDD sky130_fd_pr__pfet_01v8 w=750 l=1 nf=30 ad=112.5 as=112.5 pd=759 ps=759
XLOADB TOPL PB VDD VDD sky130_fd_pr__pfet_01v8 w=750 l=1 nf=30 ad=112.5 as=112.5 pd=759 ps=759
XLOADC OUT PC TOPL VDD sky130_fd_pr__pfet_01v8 w=750 l=0.5 nf=30 ad=112.5 as=120 pd=759 ps=809.6

* Miller compensation, 5 pF
* RZ is 6.2 kohm, far above 1/gm2, to put the zero below the output pole of the 20 pF load
XRZ STG1 ZERO VSS sky130_fd_pr__res_high_po w=1 l=18
XCC ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* well decoupling
* Decouple NW, which is fed through 110 kohm. An input step pumps it through the pair's
* gate and source capacitance, and its recovery pulls INP through the string's 20 kohm
* (without it, a 9.84 mV step took 0.66 us to settle to 78 uV at 1.6 V, -40 C). It returns to
* VSS, not VDD: tied to VDD it carried supply ripple onto NW and through the pair's well into
* VP and VN, and Vd at code 63 rejected VDD by only 40 dB at 10 MHz, ss -40 C (50 dB to VSS)
XCW NW VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends buf
