* tree: 64 to 1 transmission-gate selector
* ports on one line: layout/extract.tcl reads the port order from the .subckt line alone
.subckt tree VDD VSS B0 B1 B2 B3 B4 B5 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16 IN17 IN18 IN19 IN20 IN21 IN22 IN23 IN24 IN25 IN26 IN27 IN28 IN29 IN30 IN31 IN32 IN33 IN34 IN35 IN36 IN37 IN38 IN39 IN40 IN41 IN42 IN43 IN44 IN45 IN46 IN47 IN48 IN49 IN50 IN51 IN52 IN53 IN54 IN55 IN56 IN57 IN58 IN59 IN60 IN61 IN62 IN63 OUT

* select drivers
* Both inverters of a level are sized for level 1, whose B and B_b nets each carry 64 gates
* and 0.36 pF: edges stay under 1 ns, and the input is a 10 fF load for the logic
* Each is drawn as two fingers sharing the output strip, to fit the tree's rows
XINVN0 B0B B0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.6 pd=2.6 ps=5.2
XINVP0 B0B B0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XBUFN0 B0T B0B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.6 pd=2.6 ps=5.2
XBUFP0 B0T B0B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XINVN1 B1B B1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.6 pd=2.6 ps=5.2
XINVP1 B1B B1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XBUFN1 B1T B1B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.6 pd=2.6 ps=5.2
XBUFP1 B1T B1B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XINVN2 B2B B2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.6 pd=2.6 ps=5.2
XINVP2 B2B B2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XBUFN2 B2T B2B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.6 pd=2.6 ps=5.2
XBUFP2 B2T B2B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XINVN3 B3B B3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.6 pd=2.6 ps=5.2
XINVP3 B3B B3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XBUFN3 B3T B3B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.6 pd=2.6 ps=5.2
XBUFP3 B3T B3B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XINVN4 B4B B4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.6 pd=2.6 ps=5.2
XINVP4 B4B B4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XBUFN4 B4T B4B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.6 pd=2.6 ps=5.2
XBUFP4 B4T B4B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XINVN5 B5B B5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.6 pd=2.6 ps=5.2
XINVP5 B5B B5 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2
XBUFN5 B5T B5B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.6 pd=2.6 ps=5.2
XBUFP5 B5T B5B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=4.6 ps=9.2

* switches
* The nfet carries the 0.6 V signal: W 3 gives 1.5 kohm at ss -40 C, 9.2 kohm for six in series,
* so with a 5.4 kohm string end the time constant into 1 pF is 17 ns. The pfet barely conducts at 0.6 V;
* it is drawn as wide as the nfet so that the two gates' overlap charges cancel at an edge
* The two gates of a kind that feed one node share its strip, so each drain has half a strip

* level 1, B0
XLOWN1_0 STAGE1_0 B0B IN0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_0 STAGE1_0 B0T IN0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_0 STAGE1_0 B0T IN1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_0 STAGE1_0 B0B IN1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_1 STAGE1_1 B0B IN2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_1 STAGE1_1 B0T IN2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_1 STAGE1_1 B0T IN3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_1 STAGE1_1 B0B IN3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_2 STAGE1_2 B0B IN4 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_2 STAGE1_2 B0T IN4 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_2 STAGE1_2 B0T IN5 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_2 STAGE1_2 B0B IN5 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_3 STAGE1_3 B0B IN6 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_3 STAGE1_3 B0T IN6 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_3 STAGE1_3 B0T IN7 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_3 STAGE1_3 B0B IN7 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_4 STAGE1_4 B0B IN8 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_4 STAGE1_4 B0T IN8 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_4 STAGE1_4 B0T IN9 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_4 STAGE1_4 B0B IN9 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_5 STAGE1_5 B0B IN10 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_5 STAGE1_5 B0T IN10 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_5 STAGE1_5 B0T IN11 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_5 STAGE1_5 B0B IN11 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_6 STAGE1_6 B0B IN12 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_6 STAGE1_6 B0T IN12 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_6 STAGE1_6 B0T IN13 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_6 STAGE1_6 B0B IN13 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_7 STAGE1_7 B0B IN14 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_7 STAGE1_7 B0T IN14 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_7 STAGE1_7 B0T IN15 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_7 STAGE1_7 B0B IN15 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_8 STAGE1_8 B0B IN16 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_8 STAGE1_8 B0T IN16 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_8 STAGE1_8 B0T IN17 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_8 STAGE1_8 B0B IN17 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_9 STAGE1_9 B0B IN18 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_9 STAGE1_9 B0T IN18 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_9 STAGE1_9 B0T IN19 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_9 STAGE1_9 B0B IN19 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_10 STAGE1_10 B0B IN20 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_10 STAGE1_10 B0T IN20 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_10 STAGE1_10 B0T IN21 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_10 STAGE1_10 B0B IN21 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_11 STAGE1_11 B0B IN22 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_11 STAGE1_11 B0T IN22 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_11 STAGE1_11 B0T IN23 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_11 STAGE1_11 B0B IN23 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_12 STAGE1_12 B0B IN24 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_12 STAGE1_12 B0T IN24 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_12 STAGE1_12 B0T IN25 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_12 STAGE1_12 B0B IN25 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_13 STAGE1_13 B0B IN26 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_13 STAGE1_13 B0T IN26 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_13 STAGE1_13 B0T IN27 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_13 STAGE1_13 B0B IN27 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_14 STAGE1_14 B0B IN28 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_14 STAGE1_14 B0T IN28 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_14 STAGE1_14 B0T IN29 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_14 STAGE1_14 B0B IN29 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_15 STAGE1_15 B0B IN30 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_15 STAGE1_15 B0T IN30 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_15 STAGE1_15 B0T IN31 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_15 STAGE1_15 B0B IN31 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_16 STAGE1_16 B0B IN32 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_16 STAGE1_16 B0T IN32 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_16 STAGE1_16 B0T IN33 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_16 STAGE1_16 B0B IN33 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_17 STAGE1_17 B0B IN34 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_17 STAGE1_17 B0T IN34 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_17 STAGE1_17 B0T IN35 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_17 STAGE1_17 B0B IN35 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_18 STAGE1_18 B0B IN36 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_18 STAGE1_18 B0T IN36 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_18 STAGE1_18 B0T IN37 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_18 STAGE1_18 B0B IN37 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_19 STAGE1_19 B0B IN38 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_19 STAGE1_19 B0T IN38 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_19 STAGE1_19 B0T IN39 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_19 STAGE1_19 B0B IN39 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_20 STAGE1_20 B0B IN40 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_20 STAGE1_20 B0T IN40 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_20 STAGE1_20 B0T IN41 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_20 STAGE1_20 B0B IN41 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_21 STAGE1_21 B0B IN42 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_21 STAGE1_21 B0T IN42 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_21 STAGE1_21 B0T IN43 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_21 STAGE1_21 B0B IN43 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_22 STAGE1_22 B0B IN44 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_22 STAGE1_22 B0T IN44 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_22 STAGE1_22 B0T IN45 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_22 STAGE1_22 B0B IN45 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_23 STAGE1_23 B0B IN46 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_23 STAGE1_23 B0T IN46 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_23 STAGE1_23 B0T IN47 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_23 STAGE1_23 B0B IN47 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_24 STAGE1_24 B0B IN48 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_24 STAGE1_24 B0T IN48 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_24 STAGE1_24 B0T IN49 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_24 STAGE1_24 B0B IN49 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_25 STAGE1_25 B0B IN50 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_25 STAGE1_25 B0T IN50 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_25 STAGE1_25 B0T IN51 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_25 STAGE1_25 B0B IN51 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_26 STAGE1_26 B0B IN52 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_26 STAGE1_26 B0T IN52 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_26 STAGE1_26 B0T IN53 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_26 STAGE1_26 B0B IN53 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_27 STAGE1_27 B0B IN54 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_27 STAGE1_27 B0T IN54 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_27 STAGE1_27 B0T IN55 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_27 STAGE1_27 B0B IN55 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_28 STAGE1_28 B0B IN56 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_28 STAGE1_28 B0T IN56 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_28 STAGE1_28 B0T IN57 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_28 STAGE1_28 B0B IN57 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_29 STAGE1_29 B0B IN58 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_29 STAGE1_29 B0T IN58 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_29 STAGE1_29 B0T IN59 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_29 STAGE1_29 B0B IN59 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_30 STAGE1_30 B0B IN60 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_30 STAGE1_30 B0T IN60 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_30 STAGE1_30 B0T IN61 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_30 STAGE1_30 B0B IN61 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN1_31 STAGE1_31 B0B IN62 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP1_31 STAGE1_31 B0T IN62 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN1_31 STAGE1_31 B0T IN63 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP1_31 STAGE1_31 B0B IN63 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6

* level 2, B1
XLOWN2_0 STAGE2_0 B1B STAGE1_0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP2_0 STAGE2_0 B1T STAGE1_0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN2_0 STAGE2_0 B1T STAGE1_1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP2_0 STAGE2_0 B1B STAGE1_1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN2_1 STAGE2_1 B1B STAGE1_2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP2_1 STAGE2_1 B1T STAGE1_2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN2_1 STAGE2_1 B1T STAGE1_3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP2_1 STAGE2_1 B1B STAGE1_3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN2_2 STAGE2_2 B1B STAGE1_4 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP2_2 STAGE2_2 B1T STAGE1_4 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN2_2 STAGE2_2 B1T STAGE1_5 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP2_2 STAGE2_2 B1B STAGE1_5 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN2_3 STAGE2_3 B1B STAGE1_6 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP2_3 STAGE2_3 B1T STAGE1_6 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN2_3 STAGE2_3 B1T STAGE1_7 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP2_3 STAGE2_3 B1B STAGE1_7 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN2_4 STAGE2_4 B1B STAGE1_8 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP2_4 STAGE2_4 B1T STAGE1_8 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN2_4 STAGE2_4 B1T STAGE1_9 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP2_4 STAGE2_4 B1B STAGE1_9 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN2_5 STAGE2_5 B1B STAGE1_10 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP2_5 STAGE2_5 B1T STAGE1_10 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN2_5 STAGE2_5 B1T STAGE1_11 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP2_5 STAGE2_5 B1B STAGE1_11 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN2_6 STAGE2_6 B1B STAGE1_12 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP2_6 STAGE2_6 B1T STAGE1_12 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN2_6 STAGE2_6 B1T STAGE1_13 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP2_6 STAGE2_6 B1B STAGE1_13 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN2_7 STAGE2_7 B1B STAGE1_14 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP2_7 STAGE2_7 B1T STAGE1_14 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN2_7 STAGE2_7 B1T STAGE1_15 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP2_7 STAGE2_7 B1B STAGE1_15 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN2_8 STAGE2_8 B1B STAGE1_16 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP2_8 STAGE2_8 B1T STAGE1_16 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN2_8 STAGE2_8 B1T STAGE1_17 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP2_8 STAGE2_8 B1B STAGE1_17 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN2_9 STAGE2_9 B1B STAGE1_18 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP2_9 STAGE2_9 B1T STAGE1_18 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN2_9 STAGE2_9 B1T STAGE1_19 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP2_9 STAGE2_9 B1B STAGE1_19 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN2_10 STAGE2_10 B1B STAGE1_20 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP2_10 STAGE2_10 B1T STAGE1_20 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN2_10 STAGE2_10 B1T STAGE1_21 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP2_10 STAGE2_10 B1B STAGE1_21 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN2_11 STAGE2_11 B1B STAGE1_22 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP2_11 STAGE2_11 B1T STAGE1_22 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN2_11 STAGE2_11 B1T STAGE1_23 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP2_11 STAGE2_11 B1B STAGE1_23 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN2_12 STAGE2_12 B1B STAGE1_24 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP2_12 STAGE2_12 B1T STAGE1_24 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN2_12 STAGE2_12 B1T STAGE1_25 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP2_12 STAGE2_12 B1B STAGE1_25 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN2_13 STAGE2_13 B1B STAGE1_26 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP2_13 STAGE2_13 B1T STAGE1_26 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN2_13 STAGE2_13 B1T STAGE1_27 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP2_13 STAGE2_13 B1B STAGE1_27 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN2_14 STAGE2_14 B1B STAGE1_28 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP2_14 STAGE2_14 B1T STAGE1_28 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN2_14 STAGE2_14 B1T STAGE1_29 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP2_14 STAGE2_14 B1B STAGE1_29 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN2_15 STAGE2_15 B1B STAGE1_30 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP2_15 STAGE2_15 B1T STAGE1_30 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN2_15 STAGE2_15 B1T STAGE1_31 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP2_15 STAGE2_15 B1B STAGE1_31 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6

* level 3, B2
XLOWN3_0 STAGE3_0 B2B STAGE2_0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP3_0 STAGE3_0 B2T STAGE2_0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN3_0 STAGE3_0 B2T STAGE2_1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP3_0 STAGE3_0 B2B STAGE2_1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN3_1 STAGE3_1 B2B STAGE2_2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP3_1 STAGE3_1 B2T STAGE2_2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN3_1 STAGE3_1 B2T STAGE2_3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP3_1 STAGE3_1 B2B STAGE2_3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN3_2 STAGE3_2 B2B STAGE2_4 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP3_2 STAGE3_2 B2T STAGE2_4 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN3_2 STAGE3_2 B2T STAGE2_5 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP3_2 STAGE3_2 B2B STAGE2_5 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN3_3 STAGE3_3 B2B STAGE2_6 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP3_3 STAGE3_3 B2T STAGE2_6 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN3_3 STAGE3_3 B2T STAGE2_7 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP3_3 STAGE3_3 B2B STAGE2_7 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN3_4 STAGE3_4 B2B STAGE2_8 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP3_4 STAGE3_4 B2T STAGE2_8 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN3_4 STAGE3_4 B2T STAGE2_9 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP3_4 STAGE3_4 B2B STAGE2_9 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN3_5 STAGE3_5 B2B STAGE2_10 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP3_5 STAGE3_5 B2T STAGE2_10 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN3_5 STAGE3_5 B2T STAGE2_11 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP3_5 STAGE3_5 B2B STAGE2_11 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN3_6 STAGE3_6 B2B STAGE2_12 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP3_6 STAGE3_6 B2T STAGE2_12 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN3_6 STAGE3_6 B2T STAGE2_13 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP3_6 STAGE3_6 B2B STAGE2_13 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN3_7 STAGE3_7 B2B STAGE2_14 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP3_7 STAGE3_7 B2T STAGE2_14 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN3_7 STAGE3_7 B2T STAGE2_15 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP3_7 STAGE3_7 B2B STAGE2_15 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6

* level 4, B3
XLOWN4_0 STAGE4_0 B3B STAGE3_0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP4_0 STAGE4_0 B3T STAGE3_0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN4_0 STAGE4_0 B3T STAGE3_1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP4_0 STAGE4_0 B3B STAGE3_1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN4_1 STAGE4_1 B3B STAGE3_2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP4_1 STAGE4_1 B3T STAGE3_2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN4_1 STAGE4_1 B3T STAGE3_3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP4_1 STAGE4_1 B3B STAGE3_3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN4_2 STAGE4_2 B3B STAGE3_4 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP4_2 STAGE4_2 B3T STAGE3_4 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN4_2 STAGE4_2 B3T STAGE3_5 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP4_2 STAGE4_2 B3B STAGE3_5 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN4_3 STAGE4_3 B3B STAGE3_6 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP4_3 STAGE4_3 B3T STAGE3_6 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN4_3 STAGE4_3 B3T STAGE3_7 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP4_3 STAGE4_3 B3B STAGE3_7 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6

* level 5, B4
XLOWN5_0 STAGE5_0 B4B STAGE4_0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP5_0 STAGE5_0 B4T STAGE4_0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN5_0 STAGE5_0 B4T STAGE4_1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP5_0 STAGE5_0 B4B STAGE4_1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWN5_1 STAGE5_1 B4B STAGE4_2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP5_1 STAGE5_1 B4T STAGE4_2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN5_1 STAGE5_1 B4T STAGE4_3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP5_1 STAGE5_1 B4B STAGE4_3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6

* level 6, B5
XLOWN6_0 OUT B5B STAGE5_0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XLOWP6_0 OUT B5T STAGE5_0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHN6_0 OUT B5T STAGE5_1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
XHIGHP6_0 OUT B5B STAGE5_1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.45 as=0.9 pd=3.3 ps=6.6
.ends tree
