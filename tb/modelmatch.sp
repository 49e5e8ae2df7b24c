remnull modelmatch: the model against the transistors of one die, in one run
* ngspice draws each device's mismatch in netlist order, so a die is the same die only within one
* run: the model's parameters of this sample are read here, ahead of its sweep. Code 10 is held
* until tfit and code 53 for a dwell after it; at the end of each, the string's taps (inner nodes
* of the core) and each buffer's input and output are read. The code then counts 0 to 63 as in
* the dc bench. modelmatch_post.py fits each buffer's offset and gain from the two codes, builds
* Vd at every code from the taps with the model, and prints vd_err_lsb, its worst distance from
* the sweep.
.options klu noopiter gminsteps=0
.include $ROOT/tb/fixture.sp
.include $ROOT/tb/static.sp
.include $ROOT/cir/core.sp
.param tfit=1.5u dwell=0.5u tsecond={tfit+dwell} tsweep={tsecond+1u} tedge=1n
.param tend={tsweep+64*dwell}
.csparam tfit={tfit} tsecond={tsecond} dwell={dwell} tsweep={tsweep} tend={tend} vcm={vcm}

* code bits: 10 until tfit, 53 until tsecond, 0 until tsweep, then a binary count
VB0FIT B0FIT 0 pwl(0 0 {tfit} 0 {tfit+tedge} {vdd} {tsecond} {vdd} {tsecond+tedge} 0)
VB0SWEEP B0SRC B0FIT pulse(0 {vdd} {tsweep+1*dwell} {tedge} {tedge} {1*dwell-tedge} {2*dwell} 32)
RB0 B0SRC B0 1k
VB1FIT B1FIT 0 pwl(0 {vdd} {tfit} {vdd} {tfit+tedge} 0 {tsecond} 0 {tsecond+tedge} 0)
VB1SWEEP B1SRC B1FIT pulse(0 {vdd} {tsweep+2*dwell} {tedge} {tedge} {2*dwell-tedge} {4*dwell} 16)
RB1 B1SRC B1 1k
VB2FIT B2FIT 0 pwl(0 0 {tfit} 0 {tfit+tedge} {vdd} {tsecond} {vdd} {tsecond+tedge} 0)
VB2SWEEP B2SRC B2FIT pulse(0 {vdd} {tsweep+4*dwell} {tedge} {tedge} {4*dwell-tedge} {8*dwell} 8)
RB2 B2SRC B2 1k
VB3FIT B3FIT 0 pwl(0 {vdd} {tfit} {vdd} {tfit+tedge} 0 {tsecond} 0 {tsecond+tedge} 0)
VB3SWEEP B3SRC B3FIT pulse(0 {vdd} {tsweep+8*dwell} {tedge} {tedge} {8*dwell-tedge} {16*dwell} 4)
RB3 B3SRC B3 1k
VB4FIT B4FIT 0 pwl(0 0 {tfit} 0 {tfit+tedge} {vdd} {tsecond} {vdd} {tsecond+tedge} 0)
VB4SWEEP B4SRC B4FIT pulse(0 {vdd} {tsweep+16*dwell} {tedge} {tedge} {16*dwell-tedge} {32*dwell} 2)
RB4 B4SRC B4 1k
VB5FIT B5FIT 0 pwl(0 0 {tfit} 0 {tfit+tedge} {vdd} {tsecond} {vdd} {tsecond+tedge} 0)
VB5SWEEP B5SRC B5FIT pulse(0 {vdd} {tsweep+32*dwell} {tedge} {tedge} {32*dwell-tedge} {64*dwell} 1)
RB5 B5SRC B5 1k

XCORE VDD VSS VCM IBIAS OUTP OUTN OUTP OUTN ATEST B0 B1 B2 B3 B4 B5 SWAP CMPCLK TEN TS0 TS1 CMPQ core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "tfit = $&tfit tsecond = $&tsecond dwell = $&dwell tsweep = $&tsweep vcm = $&vcm" > timing.txt
tran 10n $&tend 0 50n
linearize
let vd = v(outp) - v(outn)
wrdata modelmatch.txt vd v(outp) v(outn) v(xcore.vp) v(xcore.vn)
wrdata taps.txt v(xcore.t0) v(xcore.t1) v(xcore.t2) v(xcore.t3) v(xcore.t4) v(xcore.t5) v(xcore.t6) v(xcore.t7) v(xcore.t8) v(xcore.t9) v(xcore.t10) v(xcore.t11) v(xcore.t12) v(xcore.t13) v(xcore.t14) v(xcore.t15) v(xcore.t16) v(xcore.t17) v(xcore.t18) v(xcore.t19) v(xcore.t20) v(xcore.t21) v(xcore.t22) v(xcore.t23) v(xcore.t24) v(xcore.t25) v(xcore.t26) v(xcore.t27) v(xcore.t28) v(xcore.t29) v(xcore.t30) v(xcore.t31) v(xcore.t32) v(xcore.t33) v(xcore.t34) v(xcore.t35) v(xcore.t36) v(xcore.t37) v(xcore.t38) v(xcore.t39) v(xcore.t40) v(xcore.t41) v(xcore.t42) v(xcore.t43) v(xcore.t44) v(xcore.t45) v(xcore.t46) v(xcore.t47) v(xcore.t48) v(xcore.t49) v(xcore.t50) v(xcore.t51) v(xcore.t52) v(xcore.t53) v(xcore.t54) v(xcore.t55) v(xcore.t56) v(xcore.t57) v(xcore.t58) v(xcore.t59) v(xcore.t60) v(xcore.t61) v(xcore.t62) v(xcore.t63)
.endc
.end
