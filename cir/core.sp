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

* each tap's route from the string to both trees
CWT0 T0 VSS 6f
CWT1 T1 VSS 6f
CWT2 T2 VSS 6f
CWT3 T3 VSS 6f
CWT4 T4 VSS 6f
CWT5 T5 VSS 6f
CWT6 T6 VSS 6f
CWT7 T7 VSS 6f
CWT8 T8 VSS 6f
CWT9 T9 VSS 6f
CWT10 T10 VSS 6f
CWT11 T11 VSS 6f
CWT12 T12 VSS 6f
CWT13 T13 VSS 6f
CWT14 T14 VSS 6f
CWT15 T15 VSS 6f
CWT16 T16 VSS 6f
CWT17 T17 VSS 6f
CWT18 T18 VSS 6f
CWT19 T19 VSS 6f
CWT20 T20 VSS 6f
CWT21 T21 VSS 6f
CWT22 T22 VSS 6f
CWT23 T23 VSS 6f
CWT24 T24 VSS 6f
CWT25 T25 VSS 6f
CWT26 T26 VSS 6f
CWT27 T27 VSS 6f
CWT28 T28 VSS 6f
CWT29 T29 VSS 6f
CWT30 T30 VSS 6f
CWT31 T31 VSS 6f
CWT32 T32 VSS 6f
CWT33 T33 VSS 6f
CWT34 T34 VSS 6f
CWT35 T35 VSS 6f
CWT36 T36 VSS 6f
CWT37 T37 VSS 6f
CWT38 T38 VSS 6f
CWT39 T39 VSS 6f
CWT40 T40 VSS 6f
CWT41 T41 VSS 6f
CWT42 T42 VSS 6f
CWT43 T43 VSS 6f
CWT44 T44 VSS 6f
CWT45 T45 VSS 6f
CWT46 T46 VSS 6f
CWT47 T47 VSS 6f
CWT48 T48 VSS 6f
CWT49 T49 VSS 6f
CWT50 T50 VSS 6f
CWT51 T51 VSS 6f
CWT52 T52 VSS 6f
CWT53 T53 VSS 6f
CWT54 T54 VSS 6f
CWT55 T55 VSS 6f
CWT56 T56 VSS 6f
CWT57 T57 VSS 6f
CWT58 T58 VSS 6f
CWT59 T59 VSS 6f
CWT60 T60 VSS 6f
CWT61 T61 VSS 6f
CWT62 T62 VSS 6f
CWT63 T63 VSS 6f
.ends core
