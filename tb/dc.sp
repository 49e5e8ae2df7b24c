remnull dc: Vd at all 64 codes
* Vd from .op at every code; dc_post.py prints dnl_lsb, offset_mv, span_mv and inl_lsb.
.include $ROOT/tb/fixture.sp
.include $ROOT/tb/static.sp
.include $ROOT/cir/core.sp
* code bits through gate output resistance
VB0 B0SRC 0 0
RB0 B0SRC B0 1k
VB1 B1SRC 0 0
RB1 B1SRC B1 1k
VB2 B2SRC 0 0
RB2 B2SRC B2 1k
VB3 B3SRC 0 0
RB3 B3SRC B3 1k
VB4 B4SRC 0 0
RB4 B4SRC B4 1k
VB5 B5SRC 0 0
RB5 B5SRC B5 1k

XCORE VDD VSS VCM IBIAS OUTP OUTN OUTP OUTN ATEST B0 B1 B2 B3 B4 B5 SWAP CMPCLK TEN TS0 TS1 CMPQ core
.csparam supply={vdd}

.control
set num_threads=1
let vd = vector(64)
let code = 0
while code < 64
  * set the six code bits
  let level = supply * (code - 2 * floor(code / 2))
  alter vb0 dc = level
  let level = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vb1 dc = level
  let level = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vb2 dc = level
  let level = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vb3 dc = level
  let level = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vb4 dc = level
  let level = supply * floor(code / 32)
  alter vb5 dc = level
  op
  let const.vd[const.code] = v(outp) - v(outn)
  let const.code = const.code + 1
  setplot const
end
print vd > vd.txt
.endc
.end
