* tmux: test-pad analog multiplexer
.subckt tmux VDD VSS EN S0 S1 IN0 IN1 IN2 IN3 OUT

* select complements
* The decoder's strips are 0.7 um wide, to keep each gate's contact on its line clear of the
* strips' risers beside it; its junctions are those drawn, shared strips counted half a side
XINVN0 S0B S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.35 as=0.175 pd=2.4 ps=1.2
XINVP0 S0B S0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.7 as=0.35 pd=3.4 ps=1.7
XINVN1 S1B S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.35 as=0.175 pd=2.4 ps=1.2
XINVP1 S1B S1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.7 as=0.35 pd=3.4 ps=1.7

* decoder, a NAND3 and an inverter per input
XNANDN0A SELECT0B EN NAND0A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.7 as=0.35 pd=3.4 ps=1.7
XNANDN0B NAND0A S1B NAND0B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.35 as=0.35 pd=1.7 ps=1.7
XNANDN0C NAND0B S0B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.35 as=0.7 pd=1.7 ps=3.4
XNANDP0A SELECT0B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.7 as=0.35 pd=3.4 ps=1.7
XNANDP0B SELECT0B S1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.35 as=0.35 pd=1.7 ps=1.7
XNANDP0C SELECT0B S0B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.35 as=0.7 pd=1.7 ps=3.4
XSELN0 SELECT0 SELECT0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.35 as=0.35 pd=2.4 ps=2.4
XSELP0 SELECT0 SELECT0B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4
XNANDN1A SELECT1B EN NAND1A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.7 as=0.35 pd=3.4 ps=1.7
XNANDN1B NAND1A S1B NAND1B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.35 as=0.35 pd=1.7 ps=1.7
XNANDN1C NAND1B S0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.35 as=0.7 pd=1.7 ps=3.4
XNANDP1A SELECT1B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.7 as=0.35 pd=3.4 ps=1.7
XNANDP1B SELECT1B S1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.35 as=0.35 pd=1.7 ps=1.7
XNANDP1C SELECT1B S0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.35 as=0.7 pd=1.7 ps=3.4
XSELN1 SELECT1 SELECT1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.35 as=0.35 pd=2.4 ps=2.4
XSELP1 SELECT1 SELECT1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4
XNANDN2A SELECT2B EN NAND2A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.7 as=0.35 pd=3.4 ps=1.7
XNANDN2B NAND2A S1 NAND2B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.35 as=0.35 pd=1.7 ps=1.7
XNANDN2C NAND2B S0B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.35 as=0.7 pd=1.7 ps=3.4
XNANDP2A SELECT2B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.7 as=0.35 pd=3.4 ps=1.7
XNANDP2B SELECT2B S1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.35 as=0.35 pd=1.7 ps=1.7
XNANDP2C SELECT2B S0B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.35 as=0.7 pd=1.7 ps=3.4
XSELN2 SELECT2 SELECT2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.35 as=0.35 pd=2.4 ps=2.4
XSELP2 SELECT2 SELECT2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4
XNANDN3A SELECT3B EN NAND3A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.7 as=0.35 pd=3.4 ps=1.7
XNANDN3B NAND3A S1 NAND3B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.35 as=0.35 pd=1.7 ps=1.7
XNANDN3C NAND3B S0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.35 as=0.7 pd=1.7 ps=3.4
XNANDP3A SELECT3B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.7 as=0.35 pd=3.4 ps=1.7
XNANDP3B SELECT3B S1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.35 as=0.35 pd=1.7 ps=1.7
XNANDP3C SELECT3B S0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.35 as=0.7 pd=1.7 ps=3.4
XSELN3 SELECT3 SELECT3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.35 as=0.35 pd=2.4 ps=2.4
XSELP3 SELECT3 SELECT3B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.7 as=0.7 pd=3.4 ps=3.4

* switches
* L 0.5 against the pad's swing when off: at ff 105 C an off pfet of L 0.15 leaks 35 nA
* with the pad at VDD, one of L 0.5 leaks under 1 pA; the nfet leaks 17 pA with the pad at 0.
* W 4 keeps the on resistance under 3 kohm at ss 105 C, so the 0.6 nA that the pad's 1 Gohm
* load draws drops under 2 uV: W 2 read 3.5 uV low there. Two fingers of 2 um each, sharing
* the input strip, the output strips shared with the neighbours
XSWITCHN0 OUT SELECT0 IN0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
XSWITCHP0 OUT SELECT0B IN0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
XSWITCHN1 OUT SELECT1 IN1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
XSWITCHP1 OUT SELECT1B IN1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
XSWITCHN2 OUT SELECT2 IN2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
XSWITCHP2 OUT SELECT2B IN2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
XSWITCHN3 OUT SELECT3 IN3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
XSWITCHP3 OUT SELECT3B IN3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.6 as=0.6 pd=4.6 ps=4.6

.ends tmux
