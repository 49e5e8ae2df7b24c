remnull loop: loop gain of each buffer
* Each buffer's loop is broken at its FB pin by Middlebrook's double injection (a series voltage
* source from OUTx to FBx and a current source into FBx, both AC 0 at DC, so the loop stays closed
* for the operating point). loop_post.py prints gain_db and pm_deg, the lower of the two buffers.
.include $ROOT/tb/fixture.sp
.include $ROOT/tb/static.sp
.include $ROOT/cir/core.sp

* mid-scale code
VB0 B0SRC 0 {vdd}
RB0 B0SRC B0 1k
VB1 B1SRC 0 {vdd}
RB1 B1SRC B1 1k
VB2 B2SRC 0 {vdd}
RB2 B2SRC B2 1k
VB3 B3SRC 0 {vdd}
RB3 B3SRC B3 1k
VB4 B4SRC 0 {vdd}
RB4 B4SRC B4 1k
VB5 B5SRC 0 0
RB5 B5SRC B5 1k

* injection points
VINJP FBP OUTP dc 0 ac 0
IINJP 0 FBP dc 0 ac 0
VINJN FBN OUTN dc 0 ac 0
IINJN 0 FBN dc 0 ac 0

XCORE VDD VSS VCM IBIAS OUTP OUTN FBP FBN ATEST B0 B1 B2 B3 B4 B5 SWAP CMPCLK TEN TS0 TS1 CMPQ core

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
alter iinjp acmag=0
alter vinjn acmag=1
ac dec 20 1 1g
wrdata loop_n_voltage.txt v(outn) v(fbn) i(vinjn)
alter vinjn acmag=0
alter iinjn acmag=1
ac dec 20 1 1g
wrdata loop_n_current.txt v(outn) v(fbn) i(vinjn)
.endc
.end
