remnull psrr: supply rejection of Vd at full scale
* The core holds code 63 with 1 V of AC on VDD, behind the fixture's wiring resistance. psrr_db
* is the least rejection, -20 log |dVd / dVDD|, from 1 kHz to 10 MHz, where a regulator's ripple
* lies. At full scale Vd is the string's current times 63 units, so a current that follows the
* supply shows here first; mid-scale rejects it by the code's distance from the centre.
.options klu
.include $ROOT/tb/fixture.sp
.include $ROOT/tb/static.sp
.include $ROOT/cir/core.sp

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

XCORE VDD VSS VCM IBIAS OUTP OUTN OUTP OUTN ATEST B0 B1 B2 B3 B4 B5 SWAP CMPCLK TEN TS0 TS1 CMPQ core

.control
set num_threads=1
op
let vd_dc = v(outp) - v(outn)
print vd_dc
alter vdd acmag=1
ac dec 10 1k 10meg
let gain = mag(v(outp) - v(outn)) / mag(v(vdd))
meas ac worst_gain max gain
let psrr_db = -20 * log10(worst_gain)
print psrr_db
.endc
.end
