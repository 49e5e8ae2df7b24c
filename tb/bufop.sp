* bufop: buffer operating point
VDD VDD 0 {vdd}
VCM VCM 0 {vcm}
IB 0 IBIAS 10u

* buffer supply sense
VSUP VDD VDDBUF 0

* bias
XB VDD 0 IBIAS PB PC NB NC NW NWC bias

* follower driven from the string's impedance
RSRC VCM INP 20k
XDUT VDDBUF 0 INP OUT OUT PB PC NB NC NW buf

* output load, comparator and wiring
RL OUT VCM 10k
CL OUT 0 20p
CX OUT 0 50f

.control
set num_threads=1
op
let tail_vsd_mv = (v(vdd) - v(xdut.tail))*1000
let pair_ua = abs(@m.xdut.xinp.msky130_fd_pr__pfet_01v8[id])*1e6
let supply_ua = i(vsup)*1e6
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "pair_ua = $&pair_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
