remnull cmpcheck: comparator decisions and well current
* 13 decisions, one a microsecond with CLK high from 0.8 to 0.9 us: +/-30 uV and +/-20 mV, both SWAP
* states, small inputs right after large opposite ones, SWAP changing 50 ns after CLK falls.
* Q is read 100 ns after CLK falls, as the sequencer does. The simulator settings are the top
* bench's. Prints wrong_decisions and well_na, the mean current into the comparator's well over
* the CLK-high windows, from the bias cell's NWC.
.options bypass=0
.csparam vdd={vdd}
VDD VDD 0 {vdd}
IREF 0 IBIAS 10u
XBIAS VDD 0 IBIAS PB PC NB NC NW NWC bias

* inputs through the buffers' output impedance and load
VINA INASRC 0 pwl(0 {vcm+15u} 1u {vcm+15u} 1.001u {vcm-15u} 2u {vcm-15u} 2.001u {vcm-15u}
+ 3u {vcm-15u} 3.001u {vcm+15u} 4u {vcm+15u} 4.001u {vcm+10m} 5u {vcm+10m} 5.001u {vcm-10m}
+ 6u {vcm-10m} 6.001u {vcm+10m} 7u {vcm+10m} 7.001u {vcm-10m} 8u {vcm-10m} 8.001u {vcm+15u}
+ 9u {vcm+15u} 9.001u {vcm+10m} 10u {vcm+10m} 10.001u {vcm-15u} 11u {vcm-15u} 11.001u {vcm-10m}
+ 12u {vcm-10m} 12.001u {vcm+15u})
RINA INASRC INA 200
CINA INA 0 20p
VINB INBSRC 0 pwl(0 {vcm-15u} 1u {vcm-15u} 1.001u {vcm+15u} 2u {vcm+15u} 2.001u {vcm+15u}
+ 3u {vcm+15u} 3.001u {vcm-15u} 4u {vcm-15u} 4.001u {vcm-10m} 5u {vcm-10m} 5.001u {vcm+10m}
+ 6u {vcm+10m} 6.001u {vcm-10m} 7u {vcm-10m} 7.001u {vcm+10m} 8u {vcm+10m} 8.001u {vcm-15u}
+ 9u {vcm-15u} 9.001u {vcm-10m} 10u {vcm-10m} 10.001u {vcm+15u} 11u {vcm+15u} 11.001u {vcm+10m}
+ 12u {vcm+10m} 12.001u {vcm-15u})
RINB INBSRC INB 200
CINB INB 0 20p

* swap and clock from logic gates
VSWAP SWAPSRC 0 pwl(0 0 0.95u 0 0.951u 0 1.95u 0 1.951u {vdd} 2.95u {vdd} 2.951u {vdd}
+ 3.95u {vdd} 3.951u 0 4.95u 0 4.951u 0 5.95u 0 5.951u {vdd} 6.95u {vdd} 6.951u {vdd}
+ 7.95u {vdd} 7.951u 0 8.95u 0 8.951u {vdd} 9.95u {vdd} 9.951u {vdd} 10.95u {vdd} 10.951u 0
+ 11.95u 0 11.951u 0)
RSWAP SWAPSRC SWAP 1k
VCLK CLKSRC 0 pulse(0 {vdd} 0.8u 1n 1n 99n 1u 13)
RCLK CLKSRC CLK 1k

* well current meter
VWELL NWC NWCOMPARATOR 0
XDUT VDD 0 INA INB SWAP CLK Q NWCOMPARATOR cmp
CQ Q 0 5f

.control
set num_threads=1
tran 10n 13u 0 5n
let expected = vector(13)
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
let wrong = 0
let charge = 0
let slot = 0
while slot < 13
  let sample = (slot + 1) * 1e-6 - 10e-9
  let opened = slot * 1e-6 + 0.8e-6
  let closed = opened + 100e-9
  meas tran decided find v(q) at=$&sample
  meas tran window avg i(vwell) from=$&opened to=$&closed
  let level = (decided > vdd / 2)
  if abs(level - expected[slot]) > 0.5
    let wrong = wrong + 1
    echo "decision $&slot wrong"
  end
  let charge = charge + abs(window)
  let slot = slot + 1
end
let wrong_decisions = wrong
let well_na = 1e9 * charge / 13
print wrong_decisions well_na
.endc
.end
