* core: analog top of remnull
.subckt core VDD VSS VCM IBIAS OUTP OUTN FBP FBN ATEST B0 B1 B2 B3 B4 B5 SWAP CMPCLK TEN TS0 TS1 CMPQ

* bias and well bias
XBIAS VDD VSS IBIAS PB PC NB NC NW NWC bias

* string, centre on VCM
XDAC VDD VSS VCM PB PC NB NC T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19
+ T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43
+ T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 dac

* mirror-image trees: P reads T[code], N reads T[63 - code]
XTREEP VDD VSS B0 B1 B2 B3 B4 B5 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42
+ T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 VP tree
XTREEN VDD VSS B0 B1 B2 B3 B4 B5 T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47
+ T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23
+ T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 VN tree

* buffers; FBP and FBN close their loops outside
XBUFP VDD VSS VP FBP OUTP PB PC NB NC NW buf
XBUFN VDD VSS VN FBN OUTN PB PC NB NC NW buf

* comparator on its own well bias
XCMP VDD VSS OUTP OUTN SWAP CMPCLK CMPQ NWC cmp

* test mux: string ends and buffer inputs
XTMUX VDD VSS TEN TS0 TS1 T63 T0 VP VN ATEST tmux

* estimated wire loads between the blocks
* The bias lines run from the drawn bias cell to both buffers, the string and the comparator;
* the cells' own wiring is in their extracted netlists
CWPB PB VSS 60f
CWPC PC VSS 60f
CWNB NB VSS 40f
CWNC NC VSS 40f
CWNW NW VSS 40f
CWNWC NWC VSS 20f
CWOUTP OUTP VSS 50f
CWOUTN OUTN VSS 50f
CWVP VP VSS 20f
CWVN VN VSS 20f
.ends core
