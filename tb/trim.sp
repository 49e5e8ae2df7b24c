* trim: search and residual sweep
* Read by trim.py after the models, the cells, the fixture and the core. One ngspice run keeps
* one mismatch draw through the search at 27 C, 1.8 V and the nine supply and temperature
* points of the two codes around the zero crossing. It writes trim_search.txt (the two codes
* and their Vd) and trim_residual.txt (Vd of both codes at every point), from which trim.py
* prints resid_mv.
* Each temperature is one transient from its own operating point, with the codes and supplies
* stepped inside it and Vd read once settled: an operating point of the core takes 1300 to 2100
* iterations of gmin stepping, as many as 15 settled code steps, and temperature cannot change
* inside a transient. A code step settles to 0.1 uV in 1.5 us; a supply step recharges the
* buffers' well bias through its 118 kohm, 6 us to settle to 0.1 uV. ngspice reports the
* operating point's failed first attempts when the transient first pauses ("Too many iterations
* without convergence"); the stepping has converged by then.
* KLU halves the cost of a time point. Gear integration with a four times looser truncation
* tolerance takes half the time points of the default and still reads within 0.2 uV of an
* operating point at each of the 18 points. The first operating point starts with source
* stepping, which takes a third of gmin stepping's iterations at 27 C; the later ones keep gmin
* stepping, as source stepping fails at -40 C after another analysis.
.options klu method=gear trtol=30 noopiter gminsteps=0

* code bits: logic levels at the supply, through gate output resistance
* Each bit is a pulse re-aimed at every code or supply step, from its old level times the old
* supply to its new level times the new supply, so that every edge takes tedge. Behavioural
* sources that multiplied a level by VDD stalled Newton at about 30 iterations a time point on
* the extracted cells.
VLEVEL0 B0SRC 0 pulse(0 0 0 1n 1n 1 2)
VLEVEL1 B1SRC 0 pulse(0 0 0 1n 1n 1 2)
VLEVEL2 B2SRC 0 pulse(0 0 0 1n 1n 1 2)
VLEVEL3 B3SRC 0 pulse(0 0 0 1n 1n 1 2)
VLEVEL4 B4SRC 0 pulse(0 0 0 1n 1n 1 2)
VLEVEL5 B5SRC 0 pulse(0 0 0 1n 1n 1 2)
RB0 B0SRC B0 1k
RB1 B1SRC B1 1k
RB2 B2SRC B2 1k
RB3 B3SRC B3 1k
RB4 B4SRC B4 1k
RB5 B5SRC B5 1k

XCORE VDD VSS VCM IBIAS OUTP OUTN OUTP OUTN ATEST B0 B1 B2 B3 B4 B5 SWAP CMPCLK TEN TS0 TS1 CMPQ core

.control
set num_threads=1
set numdgt=10
setplot const

* set the timing
* Each operating point is read at start, and each step once it has settled.
let start = 100n
let tedge = 1n
let settle_code = 1.5u
let settle_supply = 6u
let maxstep = 500n
let tstop = 100u

let supplies = vector(3)
let supplies[0] = 1.6
let supplies[1] = 1.8
let supplies[2] = 1.95
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 105

* set up the search
* It starts from code 32. The bracket (lo, hi) holds the last code read below zero and the first
* read at or above it; each next code is aimed by the secant through the bracket, or through the
* last read with the nominal LSB while one side is still open.
let lsb = 312.5u
let most = 16
let lo = -1
let hi = 64
let vd_lo = 0
let vd_hi = 0
let reads = 0
let searching = 1
let lower = -1
let upper = 64
let vd_lower = 0
let vd_upper = 0

* plan the other 16 points
* Each is a temperature and a supply index, and 0 for the code the search ended on or 1 for the
* other. A new temperature starts a new transient.
compose plan_k values 1 1 1 1 0 0 0 0 0 0 2 2 2 2 2 2
compose plan_s values 2 2 0 0 0 0 1 1 2 2 2 2 1 1 0 0
compose plan_c values 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0
let residual = vector(18)
let point = 0
let last = 0
let other = 0

* set up the state
let k = -1
let s = -1
let code = -1
let level = vector(6) * 0
let old = vector(6) * 0
let now = 0
let settle = 0
let edge = 0
let vd = 0
let n = 0
let reached = 0
let celsius = 0
let supply = 0
let was = 0
let pair = 0
let guess = 0
let target_k = 1
let target_s = 1
let target_code = 32
let going = 1

while going
  * set the target's bit levels
  let old = level
  let rest = target_code
  let b = 0
  while b lt 6
    let level[b] = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let b = b + 1
  end
  let was = supply
  let celsius = temps[target_k]
  let supply = supplies[target_s]

  * hold flat at a new temperature
  if target_k ne k
    let old = level
    let was = supply
    let now = 0
  end

  * aim the pulses at the target
  let o0 = old[0] * was
  let o1 = old[1] * was
  let o2 = old[2] * was
  let o3 = old[3] * was
  let o4 = old[4] * was
  let o5 = old[5] * was
  let l0 = level[0] * supply
  let l1 = level[1] * supply
  let l2 = level[2] * supply
  let l3 = level[3] * supply
  let l4 = level[4] * supply
  let l5 = level[5] * supply
  alter @vlevel0[pulse] = [ $&o0 $&l0 $&now $&tedge $&tedge 1 2 ]
  alter @vlevel1[pulse] = [ $&o1 $&l1 $&now $&tedge $&tedge 1 2 ]
  alter @vlevel2[pulse] = [ $&o2 $&l2 $&now $&tedge $&tedge 1 2 ]
  alter @vlevel3[pulse] = [ $&o3 $&l3 $&now $&tedge $&tedge 1 2 ]
  alter @vlevel4[pulse] = [ $&o4 $&l4 $&now $&tedge $&tedge 1 2 ]
  alter @vlevel5[pulse] = [ $&o5 $&l5 $&now $&tedge $&tedge 1 2 ]
  alter @vdd[pulse] = [ $&was $&supply $&now $&tedge $&tedge 1 2 ]

  if target_k ne k
    * start the next transient
    * It pauses on its second time point, just after its operating point.
    * Its stops are set in the pause, since ngspice sets no breakpoint for a stop earlier
    * than the time at which the previous transient was left.
    option temp=$&celsius
    alter vdd dc=$&supply
    delete all
    save v(outp) v(outn)
    stop after 2
    tran 10n $&tstop 0 $&maxstep
    set runplot = $curplot

    * use gmin stepping from now on
    option gminsteps=1
    setplot const
    let now = start
  else
    * run through the edge
    * A stop on time is also a breakpoint. Each is deleted once reached, since it holds from
    * then on.
    let settle = settle_supply
    if target_code ne code
      let settle = settle_code
    end
    let edge = now + tedge
    let now = now + settle
    delete all
    stop when time ge $&edge
    resume
  end

  * run to the read
  delete all
  stop when time ge $&now
  resume
  let k = target_k
  let s = target_s
  let code = target_code

  * read Vd
  setplot $runplot
  let const.n = length(time)
  let const.vd = v(outp)[n-1] - v(outn)[n-1]
  let const.reached = time[n-1]
  setplot const
  if abs(reached - now) gt tedge
    echo "error: the transient at $&celsius C stopped at $&reached s, not at $&now s"
    quit 1
  end
  echo "trim: $&celsius C, $&supply V, code $&code: Vd $&vd V"

  if searching
    * narrow the bracket
    let reads = reads + 1
    if vd lt 0
      let lo = code
      let vd_lo = vd
    else
      let hi = code
      let vd_hi = vd
    end

    * aim at the crossing, inside the bracket
    let guess = code - vd / lsb
    if lo ge 0
      if hi le 63
        let guess = lo + (-vd_lo) * (hi - lo) / (vd_hi - vd_lo)
      end
    end
    let target_code = floor(guess)
    if target_code le lo
      let target_code = lo + 1
    end
    if target_code ge hi
      let target_code = hi - 1
    end

    * end the search on adjacent codes
    if hi - lo le 1
      let searching = 0
      let lower = lo
      let upper = hi
      let vd_lower = vd_lo
      let vd_upper = vd_hi
      print lower upper vd_lower vd_upper > trim_search.txt
      if lower lt 0
        echo "error: Vd is at or above zero at code 0"
        quit 1
      end
      if upper gt 63
        echo "error: Vd is below zero at code 63"
        quit 1
      end
      let residual[4] = vd_lower
      let residual[13] = vd_upper
      let last = code
      let other = lower + upper - code
    end
    if searching
      if reads ge most
        echo "error: the search found no adjacent codes around zero in $&most reads"
        quit 1
      end
    end
  else
    * store the residual
    * The lower code's nine come first, supply-major.
    let pair = 0
    if code eq upper
      let pair = 1
    end
    let residual[9 * pair + 3 * s + k] = vd
    let point = point + 1
  end

  * aim at the next point
  if searching eq 0
    if point ge 16
      let going = 0
    else
      let target_k = plan_k[point]
      let target_s = plan_s[point]
      let target_code = last
      if plan_c[point] eq 1
        let target_code = other
      end
    end
  end
end
print residual > trim_residual.txt
.endc
.end
