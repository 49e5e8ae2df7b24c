remnull bufloop: loop gain of one buffer alone
* One buffer at unity gain into 10 kohm // 20 pF to VCM, its input at VCM through the string's
* source resistance, its bias from the bias cell. The loop is broken at FBP by Middlebrook's
* double injection, as in the loop bench. loop_post.py p prints gain_db and pm_deg.
VDD VDD 0 {vdd}
VVCM VCM 0 {vcm}
IREF 0 IBIAS 10u
CIBIAS IBIAS 0 2p
XBIAS VDD 0 IBIAS PB PC NB NC NW NWC bias

* input from the string and tree, about 20 kohm at mid-scale
RSOURCE VCM INP 20k

* load: mixer input, comparator input and wiring
RLOAD OUTP VCM 10k
CLOAD OUTP VCM 20p
CWIRE OUTP 0 50f

* injection point
VINJP FBP OUTP dc 0 ac 0
IINJP 0 FBP dc 0 ac 0

XDUT VDD 0 INP FBP OUTP PB PC NB NC NW buf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter vinjp acmag=1
ac dec 20 1 1g
wrdata loop_p_voltage.txt v(outp) v(fbp) i(vinjp)
alter vinjp acmag=0
alter iinjp acmag=1
ac dec 20 1 1g
wrdata loop_p_current.txt v(outp) v(fbp) i(vinjp)
.endc
.end
