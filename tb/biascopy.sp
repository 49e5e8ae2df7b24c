remnull biascopy: copies of the bias mirror against the reference
* The bias cell with the copies that the circuit makes of it, drawn as the cells draw them and
* each at the drain voltage it sees there: a buffer tail on PB (four 25 um fingers) feeding a
* replica of the buffer's input pair (24 fingers a side, gates at VCM, drains at the folding
* nodes' 0.35 V); the well-bias sink on NB and NC, half the reference (drain at VDD - 0.55 V);
* and the string's own source and sink stacks, each at its end of the string (T63 and T0,
* VCM -/+ 5 mV), whose 1 uA is a tenth of the reference. Prints error_pct, the copy furthest from
* its nominal current (10, 5 or 1 uA), in per cent.
VDD VDD 0 {vdd}
VVCM VCM 0 {vcm}
IREF 0 IBIAS 10u
CIBIAS IBIAS 0 2p
XDUT VDD 0 IBIAS PB PC NB NC NW NWC bias

* buffer tail and input pair replica
VTAILMETER VDD TAILSUPPLY 0
XTAIL1 TAIL PB TAILSUPPLY VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=3.75 as=7.5 pd=25.3 ps=50.6
XTAIL2 TAIL PB TAILSUPPLY VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=3.75 as=3.75 pd=25.3 ps=25.3
XTAIL3 TAIL PB TAILSUPPLY VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=3.75 as=3.75 pd=25.3 ps=25.3
XTAIL4 TAIL PB TAILSUPPLY VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=3.75 as=7.5 pd=25.3 ps=50.6
XPAIRA FOLDA VCM TAIL NW sky130_fd_pr__pfet_01v8 w=26.25 l=0.63 ad=3.9375 as=3.9375 pd=26.55 ps=26.55 m=24
XPAIRB FOLDB VCM TAIL NW sky130_fd_pr__pfet_01v8 w=26.25 l=0.63 ad=3.9375 as=3.9375 pd=26.55 ps=26.55 m=24
VFOLDA FOLDA 0 0.35
VFOLDB FOLDB 0 0.35

* cascoded sink at the well-bias level
VWELL WELLSUPPLY 0 {vdd - 0.55}
VWELLMETER WELLSUPPLY WELLDRAIN 0
XWELLC WELLDRAIN NC WELLMID 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWELLA WELLMID NB WELLLOW 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XWELLB WELLLOW NB 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* string source into T63: five 43/1 pfets in series and the 5/0.5 cascode
VTOP TOPLEVEL 0 {vcm + 5m}
VSOURCEMETER SOURCEDRAIN TOPLEVEL 0
XSOURCE1 SOURCE1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=43 l=1 ad=12.47 as=12.47 pd=86.58 ps=86.58
XSOURCE2 SOURCE2 PB SOURCE1 VDD sky130_fd_pr__pfet_01v8 w=43 l=1 ad=12.47 as=12.47 pd=86.58 ps=86.58
XSOURCE3 SOURCE3 PB SOURCE2 VDD sky130_fd_pr__pfet_01v8 w=43 l=1 ad=12.47 as=12.47 pd=86.58 ps=86.58
XSOURCE4 SOURCE4 PB SOURCE3 VDD sky130_fd_pr__pfet_01v8 w=43 l=1 ad=12.47 as=12.47 pd=86.58 ps=86.58
XSOURCE5 SOURCETOP PB SOURCE4 VDD sky130_fd_pr__pfet_01v8 w=43 l=1 ad=12.47 as=12.47 pd=86.58 ps=86.58
XSOURCECAS SOURCEDRAIN PC SOURCETOP VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* string sink out of T0: the 0.8/2 cascode and ten 9.1/2 nfets in series
VBOTTOM BOTTOMLEVEL 0 {vcm - 5m}
VSINKMETER BOTTOMLEVEL SINKDRAIN 0
XSINKCAS SINKDRAIN NC SINKTOP 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
XSINK1 SINKTOP NB SINK1 0 sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK2 SINK1 NB SINK2 0 sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK3 SINK2 NB SINK3 0 sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK4 SINK3 NB SINK4 0 sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK5 SINK4 NB SINK5 0 sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK6 SINK5 NB SINK6 0 sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK7 SINK6 NB SINK7 0 sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK8 SINK7 NB SINK8 0 sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK9 SINK8 NB SINK9 0 sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK10 SINK9 NB 0 0 sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78

.control
set num_threads=1
op
let tail_pct = 100 * (i(vtailmeter) / 10e-6 - 1)
let well_pct = 100 * (i(vwellmeter) / 5e-6 - 1)
let source_pct = 100 * (i(vsourcemeter) / 1e-6 - 1)
let sink_pct = 100 * (i(vsinkmeter) / 1e-6 - 1)
let worst = tail_pct
if abs(well_pct) > abs(worst)
  let worst = well_pct
end
if abs(source_pct) > abs(worst)
  let worst = source_pct
end
if abs(sink_pct) > abs(worst)
  let worst = sink_pct
end
let error_pct = worst
print tail_pct well_pct source_pct sink_pct
print error_pct
.endc
.end
