remnull offset: untrimmed Vd at mid-scale
* Code 31 is held from the start for tsweep + dwell, then all six bits step to code 32, which is
* held for dwell; Vd is read at the end of each, as the dc bench reads them. offset_post.py
* prints offset_mv, the mean of Vd(31) and Vd(32), and step_lsb, the step between them.
* The operating point takes gmin stepping: source stepping alone failed on the extracted cells
* and left ngspice's transient fallback to find it.
.options klu
.include $ROOT/tb/fixture.sp
.include $ROOT/tb/static.sp
.include $ROOT/cir/core.sp
.param dwell=0.5u tsweep=1u tedge=1n tstep={tsweep+dwell} tend={tstep+dwell}
.csparam dwell={dwell} tstep={tstep} tend={tend}

* code bits: 31, then 32 at tstep
VB0 B0SRC 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0)
RB0 B0SRC B0 1k
VB1 B1SRC 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0)
RB1 B1SRC B1 1k
VB2 B2SRC 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0)
RB2 B2SRC B2 1k
VB3 B3SRC 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0)
RB3 B3SRC B3 1k
VB4 B4SRC 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0)
RB4 B4SRC B4 1k
VB5 B5SRC 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd})
RB5 B5SRC B5 1k

XCORE VDD VSS VCM IBIAS OUTP OUTN OUTP OUTN ATEST B0 B1 B2 B3 B4 B5 SWAP CMPCLK TEN TS0 TS1 CMPQ core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
echo "dwell = $&dwell tstep = $&tstep tend = $&tend" > timing.txt
tran 10n $&tend 0 50n
linearize
let vd = v(outp) - v(outn)
wrdata offset.txt vd
.endc
.end
