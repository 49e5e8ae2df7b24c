remnull biascopy: copies of the bias mirror against the reference
* The bias cell with the copies that the circuit makes of it, each at the drain voltage it sees
* there: a buffer tail on PB feeding a replica of the buffer's input pair (gates at VCM, drains
* at the folding nodes' 0.35 V), and cascoded NMOS sinks on NB and NC like the string's sink
* (drain at VCM) and the well-bias sinks (drain at VDD - 0.55 V). Prints error_pct, the copy
* furthest from the 10 uA into IBIAS, in per cent.
VDD VDD 0 {vdd}
VVCM VCM 0 {vcm}
IREF 0 IBIAS 10u
CIBIAS IBIAS 0 2p
XDUT VDD 0 IBIAS PB PC NB NC NW NWC bias

* buffer tail and input pair replica
VTAILMETER VDD TAILSUPPLY 0
XTAIL TAIL PB TAILSUPPLY VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XPAIRA FOLDA VCM TAIL NW sky130_fd_pr__pfet_01v8 w=630 l=0.63 ad=91.35 as=114.188 pd=632.32 ps=790.4 nf=8
XPAIRB FOLDB VCM TAIL NW sky130_fd_pr__pfet_01v8 w=630 l=0.63 ad=91.35 as=114.188 pd=632.32 ps=790.4 nf=8
VFOLDA FOLDA 0 0.35
VFOLDB FOLDB 0 0.35

* cascoded sink at the string's sink level
VSINKMETER VCM SINKDRAIN 0
XSINKC SINKDRAIN NC SINKMID 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSINK SINKMID NB 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascoded sink at the well-bias level
VWELL WELLSUPPLY 0 {vdd - 0.55}
VWELLMETER WELLSUPPLY WELLDRAIN 0
XWELLC WELLDRAIN NC WELLMID 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWELLS WELLMID NB 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
op
let tail_pct = 100 * (i(vtailmeter) / 10e-6 - 1)
let sink_pct = 100 * (i(vsinkmeter) / 10e-6 - 1)
let well_pct = 100 * (i(vwellmeter) / 10e-6 - 1)
let worst = tail_pct
if abs(sink_pct) > abs(worst)
  let worst = sink_pct
end
if abs(well_pct) > abs(worst)
  let worst = well_pct
end
let error_pct = worst
print tail_pct sink_pct well_pct
print error_pct
.endc
.end
