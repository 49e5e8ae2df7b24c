* stub_trim_core: ideal core for the trim bench's tests
* Vd follows the code read from the select pins at half the supply, a straight line through
* crossing with slope lsb, plus known supply and temperature terms, and settles through a
* 10 ns RC, so that every read of the bench has a known value.
.subckt core VDD VSS VCM IBIAS OUTP OUTN FBP FBN ATEST B0 B1 B2 B3 B4 B5 SWAP CMPCLK TEN TS0 TS1 CMPQ
+ crossing=27.3 lsb=312.5u supply_gain=1m temperature_gain=-2u
BCODE CODE VSS V = (v(B0) > v(VDD) / 2 ? 1 : 0) + (v(B1) > v(VDD) / 2 ? 2 : 0)
+ + (v(B2) > v(VDD) / 2 ? 4 : 0) + (v(B3) > v(VDD) / 2 ? 8 : 0)
+ + (v(B4) > v(VDD) / 2 ? 16 : 0) + (v(B5) > v(VDD) / 2 ? 32 : 0)
BTARGET TARGET VSS V = (v(CODE) - crossing) * lsb + supply_gain * (v(VDD) - 1.8)
+ + temperature_gain * (temper - 27)
RSETTLE TARGET VD 10k
CSETTLE VD VSS 1p
EOUTP OUTP VCM VD VSS 0.5
EOUTN OUTN VCM VD VSS -0.5
RIBIAS IBIAS VSS 50k
RATEST ATEST VSS 1meg
RCMPQ CMPQ VSS 1meg
.ends core
