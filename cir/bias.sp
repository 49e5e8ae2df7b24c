* bias: cascoded mirror and n-well bias
.subckt bias VDD VSS IBIAS PB PC NB NC NW NWC

* NMOS reference: the pin is the cascode gate, RN drops 0.25 V to NB
* W/L 4 at L 2 for Vov ~0.12 V, so the pin stays under 1.2 V at ss -40 C
* RN is drawn as two strips in series. Each strip carries its own contact heads, so two of
* 12.465 um give the 26.7 kohm of one 25.9 um strip
XRN1 IBIAS RNM VSS sky130_fd_pr__res_high_po w=0.35 l=12.465
XRN2 RNM NB VSS sky130_fd_pr__res_high_po w=0.35 l=12.465
XMN1C NB IBIAS N1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The NMOS mirror is drawn in single fingers like its copies elsewhere: this kit's nfet
* carries 17 % less current per um in 2 um fingers than in one of 8 um
XMN1 N1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sink of the PMOS reference, 10 uA, a copy of the reference branch
XMN2C PC IBIAS N2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 N2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS reference: RP drops 0.15 V from PB to PC. Vsg is 1.1 V at ss -40 C even at W/L 100,
* so PC sits near 0.33 V there and the cascoded sink below it keeps just enough headroom
* MP2 and MP3 are drawn as 25 um fingers, pair by pair in common centroid, so that no
* diffusion lies more than 15 um from a tap; the buffer tails are drawn in the same fingers
XMP2 P2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=15 as=15 pd=101.2 ps=101.2
XMP2C PB PC P2 VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=2 ad=7.5 as=15 pd=50.6 ps=101.2
XRP PB PC VSS sky130_fd_pr__res_high_po w=0.35 l=15.1

* NC replica of the pin, fed from the PMOS mirror; nothing loops back, so no start-up state
XMP3 P3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=15 as=15 pd=101.2 ps=101.2
XMP3C NC PC P3 VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=2 ad=7.5 as=15 pd=50.6 ps=101.2
* RN3 matches RN strip for strip
XRN31 NC RN3M VSS sky130_fd_pr__res_high_po w=0.35 l=12.465
XRN32 RN3M N3B VSS sky130_fd_pr__res_high_po w=0.35 l=12.465
XMN3C N3B NC N3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 N3 N3B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* buffer well bias: 5 uA through RW, NW = VDD - 0.55 V; forward-biases the input pairs at ss
* RW is drawn as nine strips in series, 12.25 um each for the 118.4 kohm of one 118 um strip
XRW1 VDD RW1 VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XRW2 RW1 RW2 VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XRW3 RW2 RW3 VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XRW4 RW3 RW4 VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XRW5 RW4 RW5 VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XRW6 RW5 RW6 VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XRW7 RW6 RW7 VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XRW8 RW7 RW8 VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XRW9 RW8 NW VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
* Half the reference is drawn as two of its 8/2 devices in series, not as one 4/2: the narrower
* finger carried 9 % less than half at tt and 12 % less at ss -40 C; the stack is 5 % to 7 % low
XMN4C NW NC N4 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4A N4 NB N4L VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN4B N4L NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* comparator well bias, apart so that its junction current at a decision stays off NW
* RWC matches RW strip for strip
XRWC1 VDD RWC1 VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XRWC2 RWC1 RWC2 VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XRWC3 RWC2 RWC3 VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XRWC4 RWC3 RWC4 VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XRWC5 RWC4 RWC5 VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XRWC6 RWC5 RWC6 VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XRWC7 RWC6 RWC7 VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XRWC8 RWC7 RWC8 VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XRWC9 RWC8 NWC VSS sky130_fd_pr__res_high_po w=0.35 l=12.25
XMN5C NWC NC N5 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN5A N5 NB N5L VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN5B N5L NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends bias
