remnull atest: disturbance of Vd by the test-pad mux at its supported load
* The core holds code 63, where a current drawn from the string or a tree moves Vd most, and
* the pad carries the fixture's probe, the supported load's worst end. The mux steps as in test
* mode once DONE is high: TEN low, TEN rising with VP selected, the selection stepping VP, VN,
* T63, T0 while the tester picks it through CODE[1:0], then TEN low again. Each state is held
* for dwell. TEN rises with VP selected, so that the pad, discharged by the probe, takes its
* charge through a tree: the slowest of the four to settle.
* Vd is read at the end of each state. Prints disturb_lsb, the worst |Vd(enabled) - Vd(disabled)|
* over the four selections and both disabled states, in LSB of 312.5 uV, and drift_lsb, the
* worst change of Vd over the last quarter of a state (the readings' own settling). For
* information, each selection's disturbance in LSB, its pad voltage less the node it reads, and
* that node's shift when read, both in uV.
* integrate by Gear
* The trapezoidal rule rang by 50 uV from point to point at the string's end after each
* selection step, more than the figures that the bench reads
.options bypass=0 klu method=gear
.include $ROOT/tb/fixture.sp
.include $ROOT/cir/core.sp

* hold each state 2 us
* The slowest, TEN rising with VP selected, settles to 0.01 LSB in 0.8 us at tt
.param dwell=2u tedge=1n tend={6*dwell}
.csparam dwell={dwell} tend={tend} lsb=312.5u

* code 63
VB0 B0SRC 0 {vdd}
RB0 B0SRC B0 1k
VB1 B1SRC 0 {vdd}
RB1 B1SRC B1 1k
VB2 B2SRC 0 {vdd}
RB2 B2SRC B2 1k
VB3 B3SRC 0 {vdd}
RB3 B3SRC B3 1k
VB4 B4SRC 0 {vdd}
RB4 B4SRC B4 1k
VB5 B5SRC 0 {vdd}
RB5 B5SRC B5 1k

* comparator idle, as once DONE is high
VSWAP SWAPSRC 0 0
RSWAP SWAPSRC SWAP 1k
VCMPCLK CMPCLKSRC 0 0
RCMPCLK CMPCLKSRC CMPCLK 1k

* mux enable: on from dwell to 5 dwell
VTEN TENSRC 0 pwl(0 0 {dwell} 0 {dwell+tedge} {vdd} {5*dwell} {vdd} {5*dwell+tedge} 0)
RTEN TENSRC TEN 1k

* selection 2 (VP), 3 (VN), 0 (T63), 1 (T0), one a dwell from dwell on
VTS0 TS0SRC 0 pwl(0 0 {2*dwell} 0 {2*dwell+tedge} {vdd} {3*dwell} {vdd} {3*dwell+tedge} 0
+ {4*dwell} 0 {4*dwell+tedge} {vdd})
RTS0 TS0SRC TS0 1k
VTS1 TS1SRC 0 pwl(0 {vdd} {3*dwell} {vdd} {3*dwell+tedge} 0)
RTS1 TS1SRC TS1 1k

XCORE VDD VSS VCM IBIAS OUTP OUTN OUTP OUTN ATEST B0 B1 B2 B3 B4 B5 SWAP CMPCLK TEN TS0 TS1 CMPQ core

.control
set num_threads=1

* simulate the six states, saving the nodes read
save v(outp) v(outn) v(atest) v(xcore.vp) v(xcore.vn) v(xcore.t63) v(xcore.t0)
echo "transient of 6 states of $&dwell s"
tran 10n $&tend 0 50n
let vd = v(outp) - v(outn)

* read 10 ns before each edge
let guard = 10e-9
let settle = dwell / 4

* read Vd at the end of each state, and a quarter of a state before
* A failed measure would leave the last state's value behind: each reading is dropped after
* use and counted, and the figures are printed only if all six were read.
let vdstate = vector(6)
let readings = 0
let drift = 0
let state = 0
while state < 6
  let ended = (state + 1) * dwell - guard
  let earlier = ended - settle
  meas tran vdend find vd at=$&ended
  meas tran vdearlier find vd at=$&earlier
  let vdstate[state] = vdend
  let drift = max(drift, abs(vdend - vdearlier))
  let readings = readings + 1 + 0 * vdend * vdearlier
  let vdend_mv = 1e3 * vdend
  echo "state $&state: Vd $&vdend_mv mV"
  unlet vdend vdearlier
  let state = state + 1
end

* compare each enabled state with both disabled ones
let vdoff = vdstate[0]
let vdoffagain = vdstate[5]
let before = dwell - guard
let disturb = 0
let state = 1
foreach node vp vn t63 t0
  let ended = (state + 1) * dwell - guard
  let vdon = vdstate[state]
  let {$node}_disturb_lsb = max(abs(vdon - vdoff), abs(vdon - vdoffagain)) / lsb
  let disturb = max(disturb, {$node}_disturb_lsb)
  meas tran pad find v(atest) at=$&ended
  meas tran read find v(xcore.$node) at=$&ended
  meas tran unread find v(xcore.$node) at=$&before
  let {$node}_error_uv = 1e6 * (pad - read)
  let {$node}_shift_uv = 1e6 * (read - unread)
  unlet pad read unread
  let state = state + 1
end

* print the figures only from six readings
if readings = 6
  let disturb_lsb = disturb
  let drift_lsb = drift / lsb
  print disturb_lsb drift_lsb
  print vp_disturb_lsb vn_disturb_lsb t63_disturb_lsb t0_disturb_lsb
  print vp_error_uv vn_error_uv t63_error_uv t0_error_uv
  print vp_shift_uv vn_shift_uv t63_shift_uv t0_shift_uv
else
  echo "error: $&readings of 6 states read"
end
.endc
.end
