* cmpnoise: comparator noise estimate

* The comparator's noise is an estimate from .noise, since ngspice has no periodic noise analysis
* and its devices are silent in a transient. A decision takes the sign of the static preamplifier's
* output when CLK rises, so noise_lsb is the rms noise at that output, integrated from 1 kHz to
* 3 GHz, divided by the gain at 1 kHz and by 312.5 uV. The preamplifier's own poles set the
* bandwidth. The StrongARM's few-nanosecond aperture is left out, so the estimate errs high. The
* 100 ohm source resistors stand for the buffers' outputs and are noiseless: their noise belongs
* to the buffers. tail_vsd_mv and stage1_mv, the first stage's output level, belong to the first
* stage, whose pair sits at 0.6 V; both are node voltages, so that they read the drawn cell too.

* supply and bias
VDD VDD 0 {vdd}
IB 0 IBIAS 10u
XB VDD 0 IBIAS PB PC NB NC NW NWC bias

* inputs at balance
VINA SOURCEA 0 DC {vcm} AC 1
VINB SOURCEB 0 DC {vcm}
RSOURCEA SOURCEA INA 100 noisy=0
RSOURCEB SOURCEB INB 100 noisy=0

* clock low, no swap
VSWAP SWAP 0 0
VCLK CLK 0 0

XDUT VDD 0 INA INB SWAP CLK Q NWC cmp
CLOAD Q 0 5f

.control
set num_threads=1

* preamplifier bias
op
let tail_vsd_mv = 1000*(v(vdd) - v(xdut.tail1))
let stage1_mv = 1000*v(xdut.stage1a)

* output noise over the gain at 1 kHz
noise v(xdut.stage5a,xdut.stage5b) vina dec 20 1k 3G
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let weighted = onoise_spectrum*onoise_spectrum*frequency
let variance = mean(weighted)*length(weighted)*ln(10)/20
let noise_lsb = sqrt(variance)/gain/312.5e-6
let gain_db = 20*log10(gain)

echo "noise_lsb = $&noise_lsb"
echo "tail_vsd_mv = $&op1.tail_vsd_mv"
echo "stage1_mv = $&op1.stage1_mv"
echo "preamplifier gain $&gain_db dB"
.endc
.end
