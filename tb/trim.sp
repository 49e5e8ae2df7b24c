* trim: search and residual sweep
* Read by trim.py after the models, the cells, the fixture and the core. One ngspice run keeps
* one mismatch draw through the code sweep at 27 C, 1.8 V and the nine supply and temperature
* points of the two codes around the zero crossing.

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

.control
set num_threads=1

* trim conditions: 27 C, 1.8 V
option temp=27
alter vdd dc=1.8
let supply = 1.8
let vd = vector(64)
let code = 0
while code < 64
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
print vd > trim_sweep.txt

* lower code of the pair around the crossing: the last code below zero
let lower = 0
let code = 0
while code < 63
  if vd[code] < 0
    let lower = code
  end
  let code = code + 1
end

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
let pair = 0
while pair < 2
  let code = lower + pair
  let s = 0
  while s < 3
    let supply = supplies[s]
    alter vdd dc = supply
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
  let pair = pair + 1
end
print lower > trim_pair.txt
print residual > trim_residual.txt
.endc
.end
