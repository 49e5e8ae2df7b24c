* dac: resistor string between a matched source and sink
.subckt dac VDD VSS VCM PB PC NB NC
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63

* source, 1 uA into T63
* Five pfets of the unit's length in series, W set by simulation for 1.005 uA at tt from the
* bias cell's 25 um reference fingers, because a stack carries about 20 % more than its W/L of
* 8.6 suggests; 215 um2 of gate keeps sigma(I) near 1.2 %
XSOURCE1 SOURCE1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=43 l=1 ad=12.47 as=12.47 pd=86.58 ps=86.58
XSOURCE2 SOURCE2 PB SOURCE1 VDD sky130_fd_pr__pfet_01v8 w=43 l=1 ad=12.47 as=12.47 pd=86.58 ps=86.58
XSOURCE3 SOURCE3 PB SOURCE2 VDD sky130_fd_pr__pfet_01v8 w=43 l=1 ad=12.47 as=12.47 pd=86.58 ps=86.58
XSOURCE4 SOURCE4 PB SOURCE3 VDD sky130_fd_pr__pfet_01v8 w=43 l=1 ad=12.47 as=12.47 pd=86.58 ps=86.58
XSOURCE5 SOURCETOP PB SOURCE4 VDD sky130_fd_pr__pfet_01v8 w=43 l=1 ad=12.47 as=12.47 pd=86.58 ps=86.58
XSOURCECAS T63 PC SOURCETOP VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ W/L 10, the unit cascode's current density

* sink, 1 uA out of T0
* Ten nfets of the unit's length in series, W 9.1 for 1.00 uA at tt, because the stack
* carries 12 % less than its W/L suggests; 182 um2 of gate keeps sigma(I) near 0.9 %
XSINKCAS T0 NC SINKTOP VSS sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ W/L 0.4, the unit cascode's current density
XSINK1 SINKTOP NB SINK1 VSS sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK2 SINK1 NB SINK2 VSS sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK3 SINK2 NB SINK3 VSS sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK4 SINK3 NB SINK4 VSS sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK5 SINK4 NB SINK5 VSS sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK6 SINK5 NB SINK6 VSS sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK7 SINK6 NB SINK7 VSS sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK8 SINK7 NB SINK8 VSS sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK9 SINK8 NB SINK9 VSS sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78
XSINK10 SINK9 NB VSS VSS sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78

* upper string, T63 to T32
* Unit 3 x 9.525 um: 48.2 ohm/sq x l / (w - 0.056) = 156 ohm, so the LSB is 312.5 uV with the
* 1.002 uA mean of source and sink at tt; 29 um2 gives sigma(R) 2.2 %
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

* tap loads
* The poly model has no substrate capacitance: 4 fF of poly over field and 6 fF of route
* to both trees are placed on every tap as an estimated wire load
CT0 T0 VSS 10f  $ estimated wire load
CT1 T1 VSS 10f  $ estimated wire load
CT2 T2 VSS 10f  $ estimated wire load
CT3 T3 VSS 10f  $ estimated wire load
CT4 T4 VSS 10f  $ estimated wire load
CT5 T5 VSS 10f  $ estimated wire load
CT6 T6 VSS 10f  $ estimated wire load
CT7 T7 VSS 10f  $ estimated wire load
CT8 T8 VSS 10f  $ estimated wire load
CT9 T9 VSS 10f  $ estimated wire load
CT10 T10 VSS 10f  $ estimated wire load
CT11 T11 VSS 10f  $ estimated wire load
CT12 T12 VSS 10f  $ estimated wire load
CT13 T13 VSS 10f  $ estimated wire load
CT14 T14 VSS 10f  $ estimated wire load
CT15 T15 VSS 10f  $ estimated wire load
CT16 T16 VSS 10f  $ estimated wire load
CT17 T17 VSS 10f  $ estimated wire load
CT18 T18 VSS 10f  $ estimated wire load
CT19 T19 VSS 10f  $ estimated wire load
CT20 T20 VSS 10f  $ estimated wire load
CT21 T21 VSS 10f  $ estimated wire load
CT22 T22 VSS 10f  $ estimated wire load
CT23 T23 VSS 10f  $ estimated wire load
CT24 T24 VSS 10f  $ estimated wire load
CT25 T25 VSS 10f  $ estimated wire load
CT26 T26 VSS 10f  $ estimated wire load
CT27 T27 VSS 10f  $ estimated wire load
CT28 T28 VSS 10f  $ estimated wire load
CT29 T29 VSS 10f  $ estimated wire load
CT30 T30 VSS 10f  $ estimated wire load
CT31 T31 VSS 10f  $ estimated wire load
CT32 T32 VSS 10f  $ estimated wire load
CT33 T33 VSS 10f  $ estimated wire load
CT34 T34 VSS 10f  $ estimated wire load
CT35 T35 VSS 10f  $ estimated wire load
CT36 T36 VSS 10f  $ estimated wire load
CT37 T37 VSS 10f  $ estimated wire load
CT38 T38 VSS 10f  $ estimated wire load
CT39 T39 VSS 10f  $ estimated wire load
CT40 T40 VSS 10f  $ estimated wire load
CT41 T41 VSS 10f  $ estimated wire load
CT42 T42 VSS 10f  $ estimated wire load
CT43 T43 VSS 10f  $ estimated wire load
CT44 T44 VSS 10f  $ estimated wire load
CT45 T45 VSS 10f  $ estimated wire load
CT46 T46 VSS 10f  $ estimated wire load
CT47 T47 VSS 10f  $ estimated wire load
CT48 T48 VSS 10f  $ estimated wire load
CT49 T49 VSS 10f  $ estimated wire load
CT50 T50 VSS 10f  $ estimated wire load
CT51 T51 VSS 10f  $ estimated wire load
CT52 T52 VSS 10f  $ estimated wire load
CT53 T53 VSS 10f  $ estimated wire load
CT54 T54 VSS 10f  $ estimated wire load
CT55 T55 VSS 10f  $ estimated wire load
CT56 T56 VSS 10f  $ estimated wire load
CT57 T57 VSS 10f  $ estimated wire load
CT58 T58 VSS 10f  $ estimated wire load
CT59 T59 VSS 10f  $ estimated wire load
CT60 T60 VSS 10f  $ estimated wire load
CT61 T61 VSS 10f  $ estimated wire load
CT62 T62 VSS 10f  $ estimated wire load
CT63 T63 VSS 10f  $ estimated wire load
.ends dac
