remnull powerup: the core coming up from no supply
* VDD ramps from 0 to its corner value in tramp (10 us), with IBIAS's 10 uA and VCM present from
* the start, and the transient starts from all-zero nodes (uic: no operating point). The code is
* fixed at 40 (101000, Vd +8.5 LSB); its high bits come from logic on the same supply and rise
* with it. After the ramp the comparator decides twice, each with CLK high for 100 ns and Q read
* 100 ns after CLK falls: 0.8 us after the ramp's end with SWAP low (Q = 1 expected), and 1 us
* later with SWAP high (Q = 0). SWAP rises at tswap, after Vd's settling window, because the swap
* switch kicks Vd by about 1.6 LSB for 0.2 us. A second transient in the same run starts from
* an operating point at the corner's VDD with the same code, and its Vd is the reference that
* the powered-up Vd must reach. powerup_post.py prints t_us, the time from the ramp's end until
* Vd stays within 0.5 LSB of its value at tswap, vd_mv, that value, level_err_lsb, its distance
* from the reference, and wrong_decisions, of the two decisions.
.options bypass=0 klu
.include $ROOT/tb/fixture.sp
.include $ROOT/cir/core.sp
.param tramp=10u tswap={tramp+1.5u} tend={tramp+2.1u} tedge=1n tref=1u
.csparam tramp={tramp} tswap={tswap} tend={tend} supply={vdd} tref={tref}

* code bits: 40 = 101000
VB0 B0SRC 0 0
RB0 B0SRC B0 1k
VB1 B1SRC 0 0
RB1 B1SRC B1 1k
VB2 B2SRC 0 0
RB2 B2SRC B2 1k
VB3 B3SRC 0 pwl(0 0 {tramp} {vdd})
RB3 B3SRC B3 1k
VB4 B4SRC 0 0
RB4 B4SRC B4 1k
VB5 B5SRC 0 pwl(0 0 {tramp} {vdd})
RB5 B5SRC B5 1k

* comparator controls: two decisions after the ramp, SWAP rising between them
VSWAP SWAPSRC 0 pwl(0 0 {tswap} 0 {tswap+tedge} {vdd})
RSWAP SWAPSRC SWAP 1k
VCMPCLK CMPCLKSRC 0 pulse(0 {vdd} {tramp+0.8u} {tedge} {tedge} {100n-tedge} 1u 2)
RCMPCLK CMPCLKSRC CMPCLK 1k

* test mux off
VTEN TENSRC 0 0
RTEN TENSRC TEN 1k
VTS0 TS0SRC 0 0
RTS0 TS0SRC TS0 1k
VTS1 TS1SRC 0 0
RTS1 TS1SRC TS1 1k

XCORE VDD VSS VCM IBIAS OUTP OUTN OUTP OUTN ATEST B0 B1 B2 B3 B4 B5 SWAP CMPCLK TEN TS0 TS1 CMPQ core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ramp the fixture's supply from 0
alter @vdd[pwl] = [ 0 0 $&tramp $&supply ]
echo "tramp = $&tramp tswap = $&tswap tend = $&tend supply = $&supply code = 40" > timing.txt
echo "power-up from all-zero nodes, VDD 0 to $&supply V in $&tramp s"
tran 10n $&tend 0 5n uic
linearize
let vd = v(outp) - v(outn)
let q = v(cmpq)
let supply_node = v(vdd)
let nw = v(xcore.nw)
let nwc = v(xcore.nwc)
let pb = v(xcore.pb)
let nb = v(xcore.nb)
wrdata powerup.txt vd q supply_node nw nwc pb nb

* start again from an operating point at full supply, code 40 held
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vb3[pwl] = [ 0 $&supply 1 $&supply ]
alter @vb5[pwl] = [ 0 $&supply 1 $&supply ]
echo "reference from an operating point at $&supply V, held $&tref s"
tran 10n $&tref 0 5n
linearize
let vd = v(outp) - v(outn)
wrdata reference.txt vd
.endc
.end
