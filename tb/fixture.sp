* fixture: supply, references and loads of the core
* supply with its wiring resistance
VDD VDDSRC 0 {vdd}
RVDD VDDSRC VDD 0.5
VSS VSS 0 0

* VCM from the mixer bias, stiff
* The load currents return into VCM, which also centres the string. A VCM source resistance
* would close a second loop, through the load and the string, around each buffer that a
* single-buffer loop break cannot open; differentially the two load currents cancel.
VVCM VCM 0 {vcm} ac 0

* temperature-stable reference current into IBIAS, with pad capacitance
IREF 0 IBIAS 10u
CIBIAS IBIAS 0 2p

* mixer inputs: 10 kohm // 20 pF to VCM
RLOADP OUTP VCM 10k
CLOADP OUTP VCM 20p
RLOADN OUTN VCM 10k
CLOADN OUTN VCM 20p

* test pad with a voltmeter in its high-impedance mode, at the supported load's worst end:
* the least resistance, 1 Gohm, and the most capacitance, 5 pF
RATEST ATEST 0 1g
CATEST ATEST 0 5p

* logic input of CMPQ
CCMPQ CMPQ 0 5f
