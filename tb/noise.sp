remnull noise: differential output noise at mid code
* .noise of v(OUTP, OUTN) with the string, trees, buffers and bias all noisy; prints vn_nv, the
* density at 1 MHz in nV/rtHz. Sparse is selected because KLU breaks .noise.
.options sparse
.include $ROOT/tb/fixture.sp
.include $ROOT/tb/static.sp
.include $ROOT/cir/core.sp

* code 31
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
VB5 B5SRC 0 0
RB5 B5SRC B5 1k

XCORE VDD VSS VCM IBIAS OUTP OUTN OUTP OUTN ATEST B0 B1 B2 B3 B4 B5 SWAP CMPCLK TEN TS0 TS1 CMPQ core

.control
set num_threads=1
alter vvcm acmag=1
noise v(outp, outn) vvcm lin 1 1meg 1meg
setplot noise1
let vn_nv = onoise_spectrum * 1e9
print vn_nv
.endc
.end
