* stub_cmp: ideal comparator and bias for bench tests
* An ideal latched comparator: on each rising CLK edge Q takes the sign of
* (INA - INB) with SWAP low, or of (INB - INA) with SWAP high, less the offset.
* The well draws a fixed current, so a bench's well figure has a known value.
.subckt cmp VDD VSS INA INB SWAP CLK Q NW offset=0 polarity=1 well=0
BDIFF DIFF VSS V = polarity * ((v(SWAP) > 0.9 ? v(INB) - v(INA) : v(INA) - v(INB)) - offset)
ASIGN [DIFF CLK] [DSIGN DCLK] sign
.model sign adc_bridge in_low=0 in_high=0
ASTATE DSIGN DCLK NULL NULL DQ DQB state
.model state d_dff
AOUT [DQ] [Q] level
.model level dac_bridge out_low=0 out_high=1.8
IWELL NW VSS {well}
.ends cmp

.subckt bias VDD VSS IBIAS PB PC NB NC NW NWC
RIBIAS IBIAS VSS 50k
RNW VDD NW 110k
RNWC VDD NWC 110k
RPB VDD PB 1meg
RPC VDD PC 1meg
RNB NB VSS 1meg
RNC NC VSS 1meg
.ends bias
