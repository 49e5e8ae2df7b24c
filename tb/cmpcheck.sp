remnull cmpcheck: comparator decisions from the buffers, and well current
* 17 decisions, one a microsecond with CLK high from 0.8 to 0.9 us, on inputs that come through
* the two buffers as in the core: each buffer at unity gain, its input through the string and
* tree's 20 kohm, its output into the mixer's 10 kohm // 20 pF, biased by the bias cell. The
* differential input d of each slot steps at the slot's start, 0.8 us before CLK rises, as B
* does in a search:
*   slot  0    1    2    3    4    5    6    7    8    9    10   11   12   13    14   15    16
*   d     +30u -30u -30u +30u +20m -20m +20m -20m +30u +20m -30u -20m +30u -6.2m +39u -6.2m +39u
*   SWAP  0    0    1    1    0    0    1    1    0    1    1    0    0    0     0    1     1
* Slots 8, 10, 12, 14 and 16 are small decisions right after large opposite ones; 13 and 14 are
* trials 32 and 48 of a search at ss_hot whose crossing lies at code 47.9, and 15 and 16 the same
* with SWAP high. SWAP changes 50 ns after CLK falls. Q is read 100 ns after CLK falls, as the
* sequencer does, and each decision's Q is echoed. Prints wrong_decisions and well_na, the mean
* current into the comparator's well over the CLK-high windows, from the bias cell's NWC.
* maxstep is the transient's largest step, 20 ns as in the top bench; --at maxstep=0.1n reruns it
* finer to show that no decision depends on the step.
.options bypass=0 klu
.param maxstep=20n
.csparam maxstep={maxstep}
.param d0=30u d1=-30u d2=-30u d3=30u d4=20m d5=-20m d6=20m d7=-20m d8=30u d9=20m d10=-30u
+ d11=-20m d12=30u d13=-6.2m d14=39u d15=-6.2m d16=39u
.csparam vdd={vdd}
VDD VDD 0 {vdd}
VVCM VCM 0 {vcm}
IREF 0 IBIAS 10u
CIBIAS IBIAS 0 2p
XBIAS VDD 0 IBIAS PB PC NB NC NW NWC bias

* string and tree taps, vcm +/- d/2, each through the tree's source resistance
VINA TAPA 0 pwl(0 {vcm+d0/2} 1u {vcm+d0/2} 1.001u {vcm+d1/2} 2u {vcm+d1/2} 2.001u {vcm+d2/2}
+ 3u {vcm+d2/2} 3.001u {vcm+d3/2} 4u {vcm+d3/2} 4.001u {vcm+d4/2} 5u {vcm+d4/2} 5.001u {vcm+d5/2}
+ 6u {vcm+d5/2} 6.001u {vcm+d6/2} 7u {vcm+d6/2} 7.001u {vcm+d7/2} 8u {vcm+d7/2} 8.001u {vcm+d8/2}
+ 9u {vcm+d8/2} 9.001u {vcm+d9/2} 10u {vcm+d9/2} 10.001u {vcm+d10/2} 11u {vcm+d10/2}
+ 11.001u {vcm+d11/2} 12u {vcm+d11/2} 12.001u {vcm+d12/2} 13u {vcm+d12/2} 13.001u {vcm+d13/2}
+ 14u {vcm+d13/2} 14.001u {vcm+d14/2} 15u {vcm+d14/2} 15.001u {vcm+d15/2} 16u {vcm+d15/2}
+ 16.001u {vcm+d16/2} 17u {vcm+d16/2})
RSOURCEA TAPA VA 20k
CWIREVA VA 0 20f
VINB TAPB 0 pwl(0 {vcm-d0/2} 1u {vcm-d0/2} 1.001u {vcm-d1/2} 2u {vcm-d1/2} 2.001u {vcm-d2/2}
+ 3u {vcm-d2/2} 3.001u {vcm-d3/2} 4u {vcm-d3/2} 4.001u {vcm-d4/2} 5u {vcm-d4/2} 5.001u {vcm-d5/2}
+ 6u {vcm-d5/2} 6.001u {vcm-d6/2} 7u {vcm-d6/2} 7.001u {vcm-d7/2} 8u {vcm-d7/2} 8.001u {vcm-d8/2}
+ 9u {vcm-d8/2} 9.001u {vcm-d9/2} 10u {vcm-d9/2} 10.001u {vcm-d10/2} 11u {vcm-d10/2}
+ 11.001u {vcm-d11/2} 12u {vcm-d11/2} 12.001u {vcm-d12/2} 13u {vcm-d12/2} 13.001u {vcm-d13/2}
+ 14u {vcm-d13/2} 14.001u {vcm-d14/2} 15u {vcm-d14/2} 15.001u {vcm-d15/2} 16u {vcm-d15/2}
+ 16.001u {vcm-d16/2} 17u {vcm-d16/2})
RSOURCEB TAPB VB 20k
CWIREVB VB 0 20f

* buffers at unity gain into the mixer's inputs
XBUFA VDD 0 VA INA INA PB PC NB NC NW buf
XBUFB VDD 0 VB INB INB PB PC NB NC NW buf
RLOADA INA VCM 10k
CLOADA INA VCM 20p
CWIREA INA 0 50f
RLOADB INB VCM 10k
CLOADB INB VCM 20p
CWIREB INB 0 50f

* swap and clock from logic gates
VSWAP SWAPSRC 0 pwl(0 0 0.95u 0 0.951u 0 1.95u 0 1.951u {vdd} 2.95u {vdd} 2.951u {vdd}
+ 3.95u {vdd} 3.951u 0 4.95u 0 4.951u 0 5.95u 0 5.951u {vdd} 6.95u {vdd} 6.951u {vdd} 7.95u {vdd}
+ 7.951u 0 8.95u 0 8.951u {vdd} 9.95u {vdd} 9.951u {vdd} 10.95u {vdd} 10.951u 0 11.95u 0
+ 11.951u 0 12.95u 0 12.951u 0 13.95u 0 13.951u 0 14.95u 0 14.951u {vdd} 15.95u {vdd}
+ 15.951u {vdd})
RSWAP SWAPSRC SWAP 1k
VCLK CLKSRC 0 pulse(0 {vdd} 0.8u 1n 1n 99n 1u 17)
RCLK CLKSRC CLK 1k

* well current meter
VWELL NWC NWCOMPARATOR 0
XDUT VDD 0 INA INB SWAP CLK Q NWCOMPARATOR cmp
CQ Q 0 5f

.control
set num_threads=1
echo "transient with a maximum step of $&maxstep s"
tran 10n 17u 0 $&maxstep
let slots = 17
let vin = v(ina) - v(inb)
let expected = vector(slots)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let expected[4] = 1
let expected[5] = 0
let expected[6] = 0
let expected[7] = 1
let expected[8] = 1
let expected[9] = 0
let expected[10] = 1
let expected[11] = 0
let expected[12] = 1
let expected[13] = 0
let expected[14] = 1
let expected[15] = 1
let expected[16] = 0
let wrong = 0
let charge = 0
let slot = 0
while slot < slots
  let sample = (slot + 1) * 1e-6 - 10e-9
  let opened = slot * 1e-6 + 0.8e-6
  let closed = opened + 100e-9
  meas tran decided find v(q) at=$&sample
  meas tran difference find vin at=$&opened
  meas tran window avg i(vwell) from=$&opened to=$&closed
  let level = (decided > vdd / 2)
  let want = expected[slot]
  let difference_uv = 1e6 * difference
  echo "decision $&slot: input $&difference_uv uV as CLK rises, q $&decided V, expected $&want"
  if abs(level - want) > 0.5
    let wrong = wrong + 1
    echo "decision $&slot wrong"
  end
  let charge = charge + abs(window)
  let slot = slot + 1
end
let wrong_decisions = wrong
let well_na = 1e9 * charge / slots
print wrong_decisions well_na
.endc
.end
