* bias: cascoded mirror and n-well bias
.subckt bias VDD VSS IBIAS PB PC NB NC NW NWC

* NMOS reference: the pin is the cascode gate, RN drops 0.25 V to NB
* W/L 4 at L 2 for Vov ~0.12 V, so the pin stays under 1.2 V at ss -40 C
XRN IBIAS NB VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XMN1C NB IBIAS N1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 N1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sink of the PMOS reference, 10 uA, a copy of the reference branch
XMN2C PC IBIAS N2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 N2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS reference: RP drops 0.15 V from PB to PC. Vsg is 1.1 V at ss -40 C even at W/L 100,
* so PC sits near 0.33 V there and the cascoded sink below it keeps just enough headroom
XMP2 P2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMP2C PB PC P2 VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
XRP PB PC VSS sky130_fd_pr__res_high_po w=0.35 l=15.1

* NC replica of the pin, fed from the PMOS mirror; nothing loops back, so no start-up state
XMP3 P3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMP3C NC PC P3 VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
XRN3 NC N3B VSS sky130_fd_pr__res_high_po w=0.35 l=25.9
XMN3C N3B NC N3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 N3 N3B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* buffer well bias: 5 uA through RW, NW = VDD - 0.55 V; forward-biases the input pairs at ss
XRW VDD NW VSS sky130_fd_pr__res_high_po w=0.35 l=118
XMN4C NW NC N4 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 N4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator well bias, apart so that its junction current at a decision stays off NW
XRWC VDD NWC VSS sky130_fd_pr__res_high_po w=0.35 l=118
XMN5C NWC NC N5 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5 N5 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads: bias lines to both buffers, the string and the comparator
CWPB PB VSS 60f
CWPC PC VSS 60f
CWNB NB VSS 40f
CWNC NC VSS 40f
CWNW NW VSS 40f
CWNWC NWC VSS 20f
.ends bias
