* cmpnoise: comparator noise estimate

* The comparator's noise is an estimate from .noise, since ngspice has no periodic noise analysis
* and its devices are silent in a transient. noise_lsb is
*   sqrt( integral from 1 kHz to 3 GHz of Sin(f) * sinc(pi f Tint)^2 df ) / 312.5 uV
* where Sin is the input-referred noise density (INA to the difference of the two drain currents)
* at the integration-phase bias, and sinc^2 is the transfer of integrating over Tint, so that
* white noise gives Sin * 1/(2 Tint). The bias is an operating point with CLK high, the decision
* flag held clear and both pair drains held at 0.4 V, mid-ramp, by noiseless 1 ohm ties whose
* currents are the output. Tint comes from a transient at balance with the ties open: from the last
* time the mean drain voltage passes 0.1 V to the first time the mean latch output passes 0.1 V,
* which leaves out the first 0.1 V of the ramp and the regeneration, so the estimate errs high.
* The 100 ohm source resistors stand for the buffers' output and are noiseless: their noise belongs
* to the buffers.

* supply and bias
VDD VDD 0 {vdd}
IB 0 IBIAS 10u
XB VDD 0 IBIAS PB PC NB NC NW NWC bias

* inputs at balance
VINA SOURCEA 0 DC {vcm} AC 1
VINB SOURCEB 0 DC {vcm}
RSOURCEA SOURCEA INA 100 noisy=0
RSOURCEB SOURCEB INB 100 noisy=0

* CLK is high at the operating point; low from 1 ns to 202 ns, then one evaluation
VSWAP SWAP 0 0
VCLK CLK 0 PULSE({vdd} 0 1n 1n 1n 200n 1u)

XDUT VDD 0 INA INB SWAP CLK Q NWC cmp
CLOAD Q 0 5f

* integration-phase ties, open during the transient
VHOLD1 HOLD1 0 0.4
VHOLD2 HOLD2 0 0.4
VHOLDF HOLDF 0 0
RHOLD1 HOLD1 XDUT.DRAIN1 1e12 noisy=0
RHOLD2 HOLD2 XDUT.DRAIN2 1e12 noisy=0
RHOLDF HOLDF XDUT.FLAG 1e12 noisy=0
HSENSE1 SENSE1 0 VHOLD1 1
HSENSE2 SENSE2 0 VHOLD2 1

.control
set num_threads=1

* integration time from one evaluation at balance
save v(xdut.drain1) v(xdut.drain2) v(xdut.out1) v(xdut.out2)
tran 0.05n 400n
let drainmean = (v(xdut.drain1) + v(xdut.drain2))/2
let outmean = (v(xdut.out1) + v(xdut.out2))/2
let fired = (outmean gt 0.1)*(time gt 150n)
let tend = vecmin(time + 1 - fired)
let ramping = (drainmean lt 0.1)*(time lt tend)*(time gt 150n)
let tstart = vecmax(time*ramping)
let tint = tend - tstart
set tintns = "$&tint"
echo "integration time $&tint s"

* integration-phase bias
alter rhold1 = 1
alter rhold2 = 1
alter rholdf = 1k
save all
op
let tail_vsd_mv = 1000*(v(vdd) - v(xdut.tail))
let pair_ua = 1e6*@m.xdut.xpair1.msky130_fd_pr__pfet_01v8[id]

* input-referred density, weighted by the integration
noise v(sense1,sense2) vina dec 20 1k 3G
setplot noise1
let x = pi*frequency*$tintns
let weighted = inoise_spectrum*inoise_spectrum*(sin(x)/x)^2*frequency
let variance = mean(weighted)*length(weighted)*ln(10)/20
let noise_lsb = sqrt(variance)/312.5e-6

echo "noise_lsb = $&noise_lsb"
echo "tail_vsd_mv = $&op1.tail_vsd_mv"
echo "pair_ua = $&op1.pair_ua"
.endc
.end
