* stub_core: ideal core for the test-pad bench's tests
* Vd is vd while TEN is low and moves by the selected input's vdshift while TEN is high; the
* selected node moves by its nodeshift and ATEST reads it less padlow. With TEN low and T0
* selected, as after the last state, Vd moves by laterdrift instead. Selections: TS1 TS0 = 00
* T63, 01 T0, 10 VP, 11 VN.
.subckt core VDD VSS VCM IBIAS OUTP OUTN FBP FBN ATEST B0 B1 B2 B3 B4 B5 SWAP CMPCLK TEN TS0 TS1 CMPQ
+ vd=9.7m vdshift0=0 vdshift1=0 vdshift2=0 vdshift3=0 nodeshift=0 padlow=0 laterdrift=0
BON ON VSS V = v(TEN) > 0.9 ? 1 : 0
BSELECT SELECT VSS V = (v(TS0) > 0.9 ? 1 : 0) + (v(TS1) > 0.9 ? 2 : 0)
BVD VD VSS V = vd + (v(ON) > 0.5
+ ? (v(SELECT) < 0.5 ? vdshift0 : (v(SELECT) < 1.5 ? vdshift1 : (v(SELECT) < 2.5 ? vdshift2 : vdshift3)))
+ : (v(SELECT) > 0.5 && v(SELECT) < 1.5 ? laterdrift : 0))
BOUTP OUTP VSS V = v(VCM) + v(VD) / 2
BOUTN OUTN VSS V = v(VCM) - v(VD) / 2
BT63 T63 VSS V = v(VCM) + 4.92m + (v(ON) > 0.5 && v(SELECT) < 0.5 ? nodeshift : 0)
BT0 T0 VSS V = v(VCM) - 4.92m + (v(ON) > 0.5 && v(SELECT) > 0.5 && v(SELECT) < 1.5 ? nodeshift : 0)
BVP VP VSS V = v(VCM) + 4.92m + (v(ON) > 0.5 && v(SELECT) > 1.5 && v(SELECT) < 2.5 ? nodeshift : 0)
BVN VN VSS V = v(VCM) - 4.92m + (v(ON) > 0.5 && v(SELECT) > 2.5 ? nodeshift : 0)
BATEST ATEST VSS V = v(ON) > 0.5
+ ? (v(SELECT) < 0.5 ? v(T63) : (v(SELECT) < 1.5 ? v(T0) : (v(SELECT) < 2.5 ? v(VP) : v(VN)))) - padlow
+ : 0
RIBIAS IBIAS VSS 50k
RCMPQ CMPQ VSS 1meg
.ends core
