remnull cmpoffset: input offset of the comparator
* Bisection of the differential input at which Q changes, one 300 ns decision per trial, from
* the buffers' source impedance, SWAP low. Prints vos_mv: Q = 1 when INA - INB > vos.
VDD VDD 0 {vdd}
IREF 0 IBIAS 10u
XBIAS VDD 0 IBIAS PB PC NB NC NW NWC bias

* inputs around VCM through the buffers' output impedance and load
.param vin=0
VINA INASRC 0 {vcm+vin/2}
RINA INASRC INA 200
CINA INA 0 20p
VINB INBSRC 0 {vcm-vin/2}
RINB INBSRC INB 200
CINB INB 0 20p

* one decision: CLK high from 100 to 200 ns
VSWAP SWAPSRC 0 0
RSWAP SWAPSRC SWAP 1k
VCLK CLKSRC 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0)
RCLK CLKSRC CLK 1k
XDUT VDD 0 INA INB SWAP CLK Q NWC cmp
CQ Q 0 5f

.control
set num_threads=1
* 12 trials from +/-10 mV leave a window of 4.9 uV, a five-hundredth of the row's 2.5 mV
let low = -10e-3
let high = 10e-3
let trial = 0
let decided = 0
while trial < 12
  let middle = (low + high) / 2
  alterparam vin = $&middle
  reset
  tran 0.1n 300n 0 0.1n
  let const.decided = v(q)[length(v(q)) - 1]
  setplot const
  if decided > 0.9
    let high = middle
  else
    let low = middle
  end
  let trial = trial + 1
end
let vos_mv = 1e3 * (low + high) / 2
let width_uv = 1e6 * (high - low)
print vos_mv width_uv
.endc
.end
