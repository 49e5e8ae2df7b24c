* trim: search and residual sweep
* Read by trim.py after the models, the cells, the fixture and the core. One ngspice run keeps
* one mismatch draw through the search at 27 C, 1.8 V and the nine supply and temperature
* points of the two codes around the zero crossing.

* code bits from one code voltage, at the supply's logic levels, through gate output resistance
VCODE CODE 0 0
BB0 B0SRC 0 V = v(VDDSRC) * (floor((v(CODE) + 0.25) / 1) - 2 * floor((v(CODE) + 0.25) / 2))
BB1 B1SRC 0 V = v(VDDSRC) * (floor((v(CODE) + 0.25) / 2) - 2 * floor((v(CODE) + 0.25) / 4))
BB2 B2SRC 0 V = v(VDDSRC) * (floor((v(CODE) + 0.25) / 4) - 2 * floor((v(CODE) + 0.25) / 8))
BB3 B3SRC 0 V = v(VDDSRC) * (floor((v(CODE) + 0.25) / 8) - 2 * floor((v(CODE) + 0.25) / 16))
BB4 B4SRC 0 V = v(VDDSRC) * (floor((v(CODE) + 0.25) / 16) - 2 * floor((v(CODE) + 0.25) / 32))
BB5 B5SRC 0 V = v(VDDSRC) * floor((v(CODE) + 0.25) / 32)
RB0 B0SRC B0 1k
RB1 B1SRC B1 1k
RB2 B2SRC B2 1k
RB3 B3SRC B3 1k
RB4 B4SRC B4 1k
RB5 B5SRC B5 1k

XCORE VDD VSS VCM IBIAS OUTP OUTN OUTP OUTN ATEST B0 B1 B2 B3 B4 B5 SWAP CMPCLK TEN TS0 TS1 CMPQ core

.control
set num_threads=1

* trim conditions: 27 C, 1.8 V
option temp=27
alter vdd dc=1.8

* binary search for the last code below zero, from both ends
let lower = 0
let upper = 63
let vd_lower = 0
let vd_upper = 0
let vd_middle = 0
alter vcode dc=0
op
let const.vd_lower = v(outp) - v(outn)
setplot const
alter vcode dc=63
op
let const.vd_upper = v(outp) - v(outn)
setplot const
while upper - lower > 1
  let middle = floor((lower + upper) / 2)
  alter vcode dc = middle
  op
  let const.vd_middle = v(outp) - v(outn)
  setplot const
  if vd_middle < 0
    let lower = middle
    let vd_lower = vd_middle
  else
    let upper = middle
    let vd_upper = vd_middle
  end
end
print lower upper vd_lower vd_upper > trim_search.txt

* both codes at three supplies and three temperatures
let supplies = vector(3)
let supplies[0] = 1.6
let supplies[1] = 1.8
let supplies[2] = 1.95
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 105
let residual = vector(18)
let point = 0
let code = lower
while code <= upper
  alter vcode dc = code
  let s = 0
  while s < 3
    let supply = supplies[s]
    alter vdd dc = supply
    let k = 0
    while k < 3
      let celsius = temps[k]
      option temp = $&celsius
      op
      let const.residual[const.point] = v(outp) - v(outn)
      setplot const
      let point = point + 1
      let k = k + 1
    end
    let s = s + 1
  end
  let code = code + 1
end
print residual > trim_residual.txt
.endc
.end
