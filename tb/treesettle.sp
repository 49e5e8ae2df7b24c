remnull treesettle: both trees stepping through the string into their buffers
* The string, biased from the bias cell, feeds both trees as in the core: P reads T[code] and
* N reads T[63 - code]. All six bits step together, 0 -> 63 at tup and 63 -> 0 at tdown, with
* 1 ns edges through 1 kohm. Each tree drives its buffer at unity gain into the mixer's load,
* both buffers on one well bias. treesettle_post.py prints t_us, the slower of both trees and
* both steps to 0.1 LSB of their final values.
* Both trees step at once in opposite directions, as in use: a buffer's pair pumps the shared
* well when its input steps, and the other buffer's opposite step cancels most of it.
* KLU solves the matrix about twice as fast as the default solver, with the same result.
* integrate by Gear
* The trapezoidal rule left a tail of 6 uV drifting over microseconds after each step, a
* fifth of the band
.options klu method=gear

* supply, VCM, reference current and the mixer's loads as in tb/fixture.sp
VDD VDDSRC 0 {vdd}
RVDD VDDSRC VDD 0.5
VSS VSS 0 0
VVCM VCM 0 {vcm}
IREF 0 IBIAS 10u
CIBIAS IBIAS 0 2p
RLOADP OUTP VCM 10k
CLOADP OUTP VCM 20p
RLOADN OUTN VCM 10k
CLOADN OUTN VCM 20p

* dwell 2 us on each code
* The outputs are within 0.2 uV of their final values 1 us after a step at every corner; the
* post script checks that the last half microsecond of each dwell is flat
.param tup=2u tdown=4u tend=6u tedge=1n
.csparam tup={tup} tdown={tdown} tend={tend}

* code bits, all together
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

* bias and string
* The string's schematic stands in until its layout is signed off; signoff puts the listed
* cells' extracted netlists in place of the deck's copies
.include $ROOT/cir/dac.sp
XBIAS VDD VSS IBIAS PB PC NB NC NW NWC bias
XDAC VDD VSS VCM PB PC NB NC T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19
+ T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43
+ T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 dac

* mirror-image trees
XTREEP VDD VSS B0 B1 B2 B3 B4 B5 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42
+ T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 VP tree
XTREEN VDD VSS B0 B1 B2 B3 B4 B5 T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47
+ T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23
+ T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 VN tree

* buffers at unity gain into the loads, wired as in the core
XBUFP VDD VSS VP OUTP OUTP PB PC NB NC NW buf
XBUFN VDD VSS VN OUTN OUTN PB PC NB NC NW buf
CWVP VP VSS 20f
CWVN VN VSS 20f
CWOUTP OUTP VSS 50f
CWOUTN OUTN VSS 50f
CWNW NW VSS 40f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vp) v(vn)
echo "tup = $&tup tdown = $&tdown tend = $&tend" > timing.txt
* step at most 5 ns: 2 ns moves t_us by 0.5 ns at ss_hot, 10 ns by 9 ns
tran 1n $&tend 0 5n
wrdata treesettle.txt v(vp) v(vn)
.endc
.end
