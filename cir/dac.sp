* dac: resistor string between a matched source and sink
.subckt dac VDD VSS VCM PB PC NB NC
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63

* source, 1 uA into T63
* Five pfets of the unit's length in series, W set by simulation for 1.015 uA at tt, 2.8 % above
* the sink: the source loses 7 % against the sink from 27 C to -40 C and gains up to 1.4 % at
* 105 C, so the string's halves stay within 4.5 % of each other at every corner, where the
* dacdnl bench fails a run at 10 %. A stack carries about 20 % more than its W/L of 8.7
* suggests; 218 um2 of gate keeps sigma(I) near 1.2 %. Each is drawn as one finger
XSOURCE1 SOURCE1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=43.5 l=1 ad=12.615 as=12.615 pd=87.58 ps=87.58
XSOURCE2 SOURCE2 PB SOURCE1 VDD sky130_fd_pr__pfet_01v8 w=43.5 l=1 ad=12.615 as=12.615 pd=87.58 ps=87.58
XSOURCE3 SOURCE3 PB SOURCE2 VDD sky130_fd_pr__pfet_01v8 w=43.5 l=1 ad=12.615 as=12.615 pd=87.58 ps=87.58
XSOURCE4 SOURCE4 PB SOURCE3 VDD sky130_fd_pr__pfet_01v8 w=43.5 l=1 ad=12.615 as=12.615 pd=87.58 ps=87.58
XSOURCE5 SOURCETOP PB SOURCE4 VDD sky130_fd_pr__pfet_01v8 w=43.5 l=1 ad=12.615 as=12.615 pd=87.58 ps=87.58
XSOURCECAS T63 PC SOURCETOP VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ W/L 10, the unit cascode's current density

* sink, 1 uA out of T0
* Ten nfets of the unit's length in series, W 9 for 0.987 uA at tt, 2.8 % under the source for
* the halves' balance over temperature; the stack carries 12 % less than its W/L suggests.
* 180 um2 of gate keeps sigma(I) near 0.9 %
XSINKCAS T0 NC SINKTOP VSS sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ W/L 0.4, the unit cascode's current density
XSINK1 SINKTOP NB SINK1 VSS sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XSINK2 SINK1 NB SINK2 VSS sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XSINK3 SINK2 NB SINK3 VSS sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XSINK4 SINK3 NB SINK4 VSS sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XSINK5 SINK4 NB SINK5 VSS sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XSINK6 SINK5 NB SINK6 VSS sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XSINK7 SINK6 NB SINK7 VSS sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XSINK8 SINK7 NB SINK8 VSS sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XSINK9 SINK8 NB SINK9 VSS sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XSINK10 SINK9 NB VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58

* upper string, T63 to T32
* Unit 3 x 9.525 um: 48.2 ohm/sq x l / (w - 0.056) = 156 ohm, so the LSB is 312.2 uV with the
* 1.001 uA mean of source and sink at tt; 29 um2 gives sigma(R) 2.2 %
XR63 T63 T62 sky130_fd_pr__res_generic_po w=3 l=9.525
XR62 T62 T61 sky130_fd_pr__res_generic_po w=3 l=9.525
XR61 T61 T60 sky130_fd_pr__res_generic_po w=3 l=9.525
XR60 T60 T59 sky130_fd_pr__res_generic_po w=3 l=9.525
XR59 T59 T58 sky130_fd_pr__res_generic_po w=3 l=9.525
XR58 T58 T57 sky130_fd_pr__res_generic_po w=3 l=9.525
XR57 T57 T56 sky130_fd_pr__res_generic_po w=3 l=9.525
XR56 T56 T55 sky130_fd_pr__res_generic_po w=3 l=9.525
XR55 T55 T54 sky130_fd_pr__res_generic_po w=3 l=9.525
XR54 T54 T53 sky130_fd_pr__res_generic_po w=3 l=9.525
XR53 T53 T52 sky130_fd_pr__res_generic_po w=3 l=9.525
XR52 T52 T51 sky130_fd_pr__res_generic_po w=3 l=9.525
XR51 T51 T50 sky130_fd_pr__res_generic_po w=3 l=9.525
XR50 T50 T49 sky130_fd_pr__res_generic_po w=3 l=9.525
XR49 T49 T48 sky130_fd_pr__res_generic_po w=3 l=9.525
XR48 T48 T47 sky130_fd_pr__res_generic_po w=3 l=9.525
XR47 T47 T46 sky130_fd_pr__res_generic_po w=3 l=9.525
XR46 T46 T45 sky130_fd_pr__res_generic_po w=3 l=9.525
XR45 T45 T44 sky130_fd_pr__res_generic_po w=3 l=9.525
XR44 T44 T43 sky130_fd_pr__res_generic_po w=3 l=9.525
XR43 T43 T42 sky130_fd_pr__res_generic_po w=3 l=9.525
XR42 T42 T41 sky130_fd_pr__res_generic_po w=3 l=9.525
XR41 T41 T40 sky130_fd_pr__res_generic_po w=3 l=9.525
XR40 T40 T39 sky130_fd_pr__res_generic_po w=3 l=9.525
XR39 T39 T38 sky130_fd_pr__res_generic_po w=3 l=9.525
XR38 T38 T37 sky130_fd_pr__res_generic_po w=3 l=9.525
XR37 T37 T36 sky130_fd_pr__res_generic_po w=3 l=9.525
XR36 T36 T35 sky130_fd_pr__res_generic_po w=3 l=9.525
XR35 T35 T34 sky130_fd_pr__res_generic_po w=3 l=9.525
XR34 T34 T33 sky130_fd_pr__res_generic_po w=3 l=9.525
XR33 T33 T32 sky130_fd_pr__res_generic_po w=3 l=9.525

* centre unit, two halves of two units in parallel, centre tied to VCM
XRC1 T32 VCM sky130_fd_pr__res_generic_po w=3 l=9.525
XRC2 T32 VCM sky130_fd_pr__res_generic_po w=3 l=9.525
XRC3 VCM T31 sky130_fd_pr__res_generic_po w=3 l=9.525
XRC4 VCM T31 sky130_fd_pr__res_generic_po w=3 l=9.525

* lower string, T31 to T0
XR31 T31 T30 sky130_fd_pr__res_generic_po w=3 l=9.525
XR30 T30 T29 sky130_fd_pr__res_generic_po w=3 l=9.525
XR29 T29 T28 sky130_fd_pr__res_generic_po w=3 l=9.525
XR28 T28 T27 sky130_fd_pr__res_generic_po w=3 l=9.525
XR27 T27 T26 sky130_fd_pr__res_generic_po w=3 l=9.525
XR26 T26 T25 sky130_fd_pr__res_generic_po w=3 l=9.525
XR25 T25 T24 sky130_fd_pr__res_generic_po w=3 l=9.525
XR24 T24 T23 sky130_fd_pr__res_generic_po w=3 l=9.525
XR23 T23 T22 sky130_fd_pr__res_generic_po w=3 l=9.525
XR22 T22 T21 sky130_fd_pr__res_generic_po w=3 l=9.525
XR21 T21 T20 sky130_fd_pr__res_generic_po w=3 l=9.525
XR20 T20 T19 sky130_fd_pr__res_generic_po w=3 l=9.525
XR19 T19 T18 sky130_fd_pr__res_generic_po w=3 l=9.525
XR18 T18 T17 sky130_fd_pr__res_generic_po w=3 l=9.525
XR17 T17 T16 sky130_fd_pr__res_generic_po w=3 l=9.525
XR16 T16 T15 sky130_fd_pr__res_generic_po w=3 l=9.525
XR15 T15 T14 sky130_fd_pr__res_generic_po w=3 l=9.525
XR14 T14 T13 sky130_fd_pr__res_generic_po w=3 l=9.525
XR13 T13 T12 sky130_fd_pr__res_generic_po w=3 l=9.525
XR12 T12 T11 sky130_fd_pr__res_generic_po w=3 l=9.525
XR11 T11 T10 sky130_fd_pr__res_generic_po w=3 l=9.525
XR10 T10 T9 sky130_fd_pr__res_generic_po w=3 l=9.525
XR9 T9 T8 sky130_fd_pr__res_generic_po w=3 l=9.525
XR8 T8 T7 sky130_fd_pr__res_generic_po w=3 l=9.525
XR7 T7 T6 sky130_fd_pr__res_generic_po w=3 l=9.525
XR6 T6 T5 sky130_fd_pr__res_generic_po w=3 l=9.525
XR5 T5 T4 sky130_fd_pr__res_generic_po w=3 l=9.525
XR4 T4 T3 sky130_fd_pr__res_generic_po w=3 l=9.525
XR3 T3 T2 sky130_fd_pr__res_generic_po w=3 l=9.525
XR2 T2 T1 sky130_fd_pr__res_generic_po w=3 l=9.525
XR1 T1 T0 sky130_fd_pr__res_generic_po w=3 l=9.525

.ends dac
