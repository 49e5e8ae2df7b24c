remnull settle: full-scale code steps
* All six bits step together, 0 -> 63 at tup and 63 -> 0 at tdown, with 1 ns edges through
* 1 kohm. settle_post.py prints t_us, the slower of the two steps to 0.5 LSB of Vd. KLU solves
* the matrix about twice as fast as the default solver, with the same result.
.options klu
.include $ROOT/tb/fixture.sp
.include $ROOT/tb/static.sp
.include $ROOT/cir/core.sp
.param tup=2u tdown=4u tend=6u tedge=1n
.csparam tup={tup} tdown={tdown} tend={tend}

* code bits
VB0 B0SRC 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
RB0 B0SRC B0 1k
VB1 B1SRC 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
RB1 B1SRC B1 1k
VB2 B2SRC 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
RB2 B2SRC B2 1k
VB3 B3SRC 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
RB3 B3SRC B3 1k
VB4 B4SRC 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
RB4 B4SRC B4 1k
VB5 B5SRC 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
RB5 B5SRC B5 1k

XCORE VDD VSS VCM IBIAS OUTP OUTN OUTP OUTN ATEST B0 B1 B2 B3 B4 B5 SWAP CMPCLK TEN TS0 TS1 CMPQ core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "tup = $&tup tdown = $&tdown tend = $&tend" > timing.txt
tran 2n $&tend 0 50n
linearize
let vd = v(outp) - v(outn)
wrdata settle.txt vd
.endc
.end
