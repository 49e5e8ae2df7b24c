remnull top: whole circuit with the sequencer in d_cosim
* Reset, test mode until DONE, then all 64 codes at the pins (a binary count, one code a
* dwell) and a quiet window for power with test mode off. top_post.py prints code_err_lsb,
* min_step_lsb, power_mw, null_err_codes, headroom_codes and settle_lsb.
* A mismatch sample (the kit's MC_MM_SWITCH = 1) is judged on the null search alone, so its run
* ends once DONE has been read; the post script then takes Vd's zero crossing from the codes that
* the two searches tried, each read just before its decision.
* Device bypass is off, since with it ngspice skips a weak-inversion pair whose gate moved by
* less than about 50 uV and comparator inputs under 10 uV resolve wrongly. The step is held to
* 20 ns, at which cmpcheck's decisions are the same as at 5 ns at every corner; the run then
* takes about 11,000 time points instead of 17,000. KLU solves the matrix about twice as fast as
* the default solver, with the same result.
.options bypass=0 klu
.include $ROOT/tb/fixture.sp
.include $ROOT/cir/core.sp

* Codes change on the clock's falling edges, half a period before the register takes them.
* Each code is read 0.39 us after B changes, once its step has settled to under 0.02 LSB.
.param dwell=0.45u tedge=1n treset=0.3u ttest=1u maxstep=20n
.param tdrop={ttest+16.4u} tsweep={tdrop+1u} tquiet={tsweep+64*dwell}
.param tend={MC_MM_SWITCH > 0.5 ? tdrop : tquiet+0.6u}
.csparam maxstep={maxstep}
.csparam dwell={dwell} tsweep={tsweep} tquiet={tquiet} ttest={ttest} tdrop={tdrop} tend={tend}
.csparam supply={vdd} sweep={MC_MM_SWITCH > 0.5 ? 0 : 1}

* clock
* CLK reaches only the sequencer, through a threshold bridge, so it is given as a 10 MHz sine
* through the pin's resistance: the bridge turns it into the same edges, rising at 50 ns past
* each 100 ns, without the breakpoints of a pulse source, which cost about 30 time points an
* edge (600 edges a run). A logic clock (d_osc) was as cheap, but Icarus then saw time step back
* by a fraction of a nanosecond after a rejected analog step, which voids the run. The pin has no
* capacitor: the sine across one would set about 38 time points a period for its own accuracy,
* and the bridge, the only load, draws nothing.
VCLK CLKSRC 0 sin({vdd/2} {vdd/2} 10meg 0 0 180)
RCLK CLKSRC CLK 1k

* reset, test and code pins: real edges through the driver's resistance and the wiring
VRST RSTSRC 0 pwl(0 0 {treset} 0 {treset+tedge} {vdd})
RRST RSTSRC RST_N 1k
CRST RST_N 0 1p
VTEST TESTSRC 0 pwl(0 0 {ttest} 0 {ttest+tedge} {vdd} {tdrop} {vdd} {tdrop+tedge} 0)
RTEST TESTSRC TEST 1k
CTEST TEST 0 1p
VCODE0 CODE0SRC 0 pulse(0 {vdd} {tsweep+dwell} {tedge} {tedge} {dwell-tedge} {2*dwell} 32)
RCODE0 CODE0SRC CODE0 1k
CCODE0 CODE0 0 1p
VCODE1 CODE1SRC 0 pulse(0 {vdd} {tsweep+2*dwell} {tedge} {tedge} {2*dwell-tedge} {4*dwell} 16)
RCODE1 CODE1SRC CODE1 1k
CCODE1 CODE1 0 1p
VCODE2 CODE2SRC 0 pulse(0 {vdd} {tsweep+4*dwell} {tedge} {tedge} {4*dwell-tedge} {8*dwell} 8)
RCODE2 CODE2SRC CODE2 1k
CCODE2 CODE2 0 1p
VCODE3 CODE3SRC 0 pulse(0 {vdd} {tsweep+8*dwell} {tedge} {tedge} {8*dwell-tedge} {16*dwell} 4)
RCODE3 CODE3SRC CODE3 1k
CCODE3 CODE3 0 1p
VCODE4 CODE4SRC 0 pulse(0 {vdd} {tsweep+16*dwell} {tedge} {tedge} {16*dwell-tedge} {32*dwell} 2)
RCODE4 CODE4SRC CODE4 1k
CCODE4 CODE4 0 1p
VCODE5 CODE5SRC 0 pulse(0 {vdd} {tsweep+32*dwell} {tedge} {tedge} {32*dwell-tedge} {64*dwell} 1)
RCODE5 CODE5SRC CODE5 1k
CCODE5 CODE5 0 1p

* sequencer: seq.sv in Icarus, built by make rtl
AIN [CLK RST_N TEST CMPQ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+ [DCLK DRST DTEST DCMPQ DCODE5 DCODE4 DCODE3 DCODE2 DCODE1 DCODE0] pins_in
.model pins_in adc_bridge in_low=0.9 in_high=0.9
ASEQ [DCLK DRST DTEST DCMPQ DCODE5 DCODE4 DCODE3 DCODE2 DCODE1 DCODE0]
+ [DB5 DB4 DB3 DB2 DB1 DB0 DSWAP DCMPCLK DTEN DTS1 DTS0 DN5 DN4 DN3 DN2 DN1 DN0 DDONE] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_cosim.vvp"]
AOUT [DB5 DB4 DB3 DB2 DB1 DB0 DSWAP DCMPCLK DTEN DTS1 DTS0 DN5 DN4 DN3 DN2 DN1 DN0 DDONE]
+ [B5SRC B4SRC B3SRC B2SRC B1SRC B0SRC SWAPSRC CMPCLKSRC TENSRC TS1SRC TS0SRC
+ NULL5 NULL4 NULL3 NULL2 NULL1 NULL0 DONE] pins_out
.model pins_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* logic outputs into the core through gate output resistance
RB0 B0SRC B0 1k
RB1 B1SRC B1 1k
RB2 B2SRC B2 1k
RB3 B3SRC B3 1k
RB4 B4SRC B4 1k
RB5 B5SRC B5 1k
RSWAP SWAPSRC SWAP 1k
RCMPCLK CMPCLKSRC CMPCLK 1k
RTEN TENSRC TEN 1k
RTS0 TS0SRC TS0 1k
RTS1 TS1SRC TS1 1k

XCORE VDD VSS VCM IBIAS OUTP OUTN OUTP OUTN ATEST B0 B1 B2 B3 B4 B5 SWAP CMPCLK TEN TS0 TS1 CMPQ core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "dwell = $&dwell tsweep = $&tsweep tquiet = $&tquiet ttest = $&ttest tdrop = $&tdrop tend = $&tend supply = $&supply sweep = $&sweep" > timing.txt
tran 10n $&tend 0 $&maxstep
linearize
let vd = v(outp) - v(outn)
let supply_current = -i(vdd)
wrdata top.txt vd supply_current v(done) v(null5) v(null4) v(null3) v(null2) v(null1) v(null0) v(cmpclk) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
