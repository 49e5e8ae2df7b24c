remnull dc: Vd at all 64 codes
* The code bits count from 0 to 63, each code held for dwell; Vd is read at the end of each
* dwell, once the steps and the trees' charge injection have settled to under 0.005 LSB.
* A transient is used because an operating point of the trees needs gmin stepping at every code.
* dc_post.py prints dnl_lsb, offset_mv, span_mv and inl_lsb.
* KLU halves the cost of a time point. Source stepping from the start finds the operating
* point in about 450 iterations where gmin stepping takes 1500 to 2000, and reaches the same
* solution to 1e-10 V. Where it fails (tt without mismatch), ngspice falls back on a transient
* operating point in as many iterations as gmin stepping, and the first microsecond settles it.
.options klu noopiter gminsteps=0
.include $ROOT/tb/fixture.sp
.include $ROOT/tb/static.sp
.include $ROOT/cir/core.sp
.param dwell=0.5u tsweep=1u tedge=1n tend={tsweep+64*dwell}
.csparam dwell={dwell} tsweep={tsweep} tend={tend}

* code bits: a binary count through gate output resistance
VB0 B0SRC 0 pulse(0 {vdd} {tsweep+dwell} {tedge} {tedge} {dwell-tedge} {2*dwell} 32)
RB0 B0SRC B0 1k
VB1 B1SRC 0 pulse(0 {vdd} {tsweep+2*dwell} {tedge} {tedge} {2*dwell-tedge} {4*dwell} 16)
RB1 B1SRC B1 1k
VB2 B2SRC 0 pulse(0 {vdd} {tsweep+4*dwell} {tedge} {tedge} {4*dwell-tedge} {8*dwell} 8)
RB2 B2SRC B2 1k
VB3 B3SRC 0 pulse(0 {vdd} {tsweep+8*dwell} {tedge} {tedge} {8*dwell-tedge} {16*dwell} 4)
RB3 B3SRC B3 1k
VB4 B4SRC 0 pulse(0 {vdd} {tsweep+16*dwell} {tedge} {tedge} {16*dwell-tedge} {32*dwell} 2)
RB4 B4SRC B4 1k
VB5 B5SRC 0 pulse(0 {vdd} {tsweep+32*dwell} {tedge} {tedge} {32*dwell-tedge} {64*dwell} 1)
RB5 B5SRC B5 1k

XCORE VDD VSS VCM IBIAS OUTP OUTN OUTP OUTN ATEST B0 B1 B2 B3 B4 B5 SWAP CMPCLK TEN TS0 TS1 CMPQ core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
echo "dwell = $&dwell tsweep = $&tsweep tend = $&tend" > timing.txt
tran 10n $&tend 0 50n
linearize
let vd = v(outp) - v(outn)
wrdata dc.txt vd
.endc
.end
