* model_cmp: the comparator's trip point in both swap states, and its noise
* The decision follows the sign of the static preamplifier's output when CLK rises, and the
* StrongARM's own offset reaches the input divided by the preamplifier's 82 to 96 dB, so the trip
* point is found from operating points with CLK low: a bisection of INA - INB on the sign of
* STAGE5A - STAGE5B, which falls when INA rises (five inverting stages). Q = 1 when the input
* exceeds the trip point: INA - INB with SWAP low, INB - INA with SWAP high.
* The noise is the cmpnoise bench's estimate, taken at the trip point with SWAP low: at balance
* a die's offset of a few tenths of a millivolt would saturate the preamplifier and void its gain.
VDD VDD 0 {vdd}
IREF 0 IBIAS 10u
XBIAS VDD 0 IBIAS PB PC NB NC NW NWC bias
VINA INA 0 DC {vcm} AC 1
VINB INB 0 {vcm}
VSWAP SWAP 0 0
VCLK CLK 0 0
XDUT VDD 0 INA INB SWAP CLK Q NWC cmp
CQ Q 0 5f
.csparam common={vcm} supply={vdd}

.control
set num_threads=1
foreach swap 1 0
  let swap_v = $swap * supply
  alter vswap dc=$&swap_v
  let low = -10e-3
  let high = 10e-3
  let trial = 0
  while trial < 18
    let middle = (low + high) / 2
    let sign = 1 - 2 * $swap
    let inputa = common + sign * middle / 2
    let inputb = common - sign * middle / 2
    alter vina dc=$&inputa
    alter vinb dc=$&inputb
    op
    let below = v(xdut.stage5a) lt v(xdut.stage5b)
    if below
      setplot const
      let high = middle
    else
      setplot const
      let low = middle
    end
    let trial = trial + 1
  end
  let trip = (low + high) / 2
  echo "trip_swap$swap = $&trip"
end

* noise at the trip point
noise v(xdut.stage5a,xdut.stage5b) vina dec 20 1k 3G
setplot previous
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let weighted = onoise_spectrum*onoise_spectrum*frequency
let variance = mean(weighted)*length(weighted)*ln(10)/20
let noise_v = sqrt(variance)/gain
let gain_db = 20*log10(gain)
echo "noise_v = $&noise_v"
echo "preamplifier gain $&gain_db dB"
.endc
