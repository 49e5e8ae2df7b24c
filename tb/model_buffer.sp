* model_buffer: both buffers' offset and gain over temperature and supply
* Each buffer follows its own input into the mixer's load. At each grid point the inputs sit at
* VCM and then 5 mV either side, the two buffers in opposite directions as in the core.
VDD VDD 0 {vdd}
VVCM VCM 0 {vcm}
IREF 0 IBIAS 10u
XBIAS VDD 0 IBIAS PB PC NB NC NW NWC bias
VINP INP 0 {vcm}
VINN INN 0 {vcm}
XBUFP VDD 0 INP OUTP OUTP PB PC NB NC NW buf
XBUFN VDD 0 INN OUTN OUTN PB PC NB NC NW buf
RLOADP OUTP VCM 10k
CLOADP OUTP VCM 20p
RLOADN OUTN VCM 10k
CLOADN OUTN VCM 20p
.csparam common={vcm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach temperature -40 27 105
  option temp=$temperature
  foreach supply 1.6 1.8 1.95
    alter vdd dc=$supply
    foreach input -5m 0 5m
      let inputp = common + $input
      let inputn = common - $input
      alter vinp dc=$&inputp
      alter vinn dc=$&inputn
      op
      let temperature_c = $temperature
      let supply_v = $supply
      wrdata model_buffer.txt temperature_c supply_v v(vcm) v(inp) v(outp) v(inn) v(outn)
      unset wr_vecnames
    end
  end
end
.endc
