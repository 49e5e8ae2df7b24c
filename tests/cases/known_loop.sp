known loop: two-pole amplifier in a unity-gain loop with a capacitive feedback node
* The amplifier's gain from its inverting input FB to OUT is -1e4 / ((1 + s/p1)(1 + s/p2)),
* p1 = 2 pi 100 Hz, p2 = 2 pi 2 MHz, through 1 kohm of output resistance into 10 kohm; FB is
* loaded by 1 pF. The injection sources sit exactly where the loop bench puts them.
VREF REF 0 0.6
EIN X1 0 REF FB 1
RP1 X1 X2 1k
CP1 X2 0 {1/(2*3.14159265*100*1k)}
EP2 X3 0 X2 0 1
RP2 X3 X4 1k
CP2 X4 0 {1/(2*3.14159265*2e6*1k)}
EOUT X5 0 X4 0 1e4
ROUT X5 OUT 1k
RLOAD OUT REF 10k
CFB FB 0 1p
VINJ FB OUT dc 0 ac 0
IINJ 0 FB dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter vinj acmag=1
ac dec 20 1 1g
wrdata known_voltage.txt v(out) v(fb) i(vinj)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 1g
wrdata known_current.txt v(out) v(fb) i(vinj)
.endc
.end
