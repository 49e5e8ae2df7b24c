remnull tmuxleak: the test mux's leakage when off and its reading when on
* Two copies of the mux, each fed from its own sources. The first is off (EN low): its inputs
* sit at VCM -/+ 5 mV and the tester holds ATEST at 0 V and then at VDD; the current that each
* input's source delivers is what the mux draws from the string's ends and the buffers' inputs.
* The second is on (EN high) with its inputs at four levels 5 mV apart and ATEST into the
* supported load, 1 Gohm // 5 pF: each selection must read its own input. Both see every
* selection code. tmuxleak_post.py prints leak_na, the worst current drawn from an input, and
* fails the run unless every selection reads its own input within 3 uV.
.csparam supply={vdd}

* supply
VDD VDDSRC 0 {vdd}
RVDD VDDSRC VDD 0.5
VSS VSS 0 0

* selection from the sequencer's outputs through 1 kohm
VS0 S0SRC 0 0
RS0 S0SRC S0 1k
VS1 S1SRC 0 0
RS1 S1SRC S1 1k

* mux off, its inputs from the string's ends and the buffers' inputs
* The string's ends lie 5.4 kohm from VCM; a buffer's input sees a tree and the string's end,
* up to 15 kohm at ss_hot
VENOFF ENOFFSRC 0 0
RENOFF ENOFFSRC ENOFF 1k
VOFF0 OFF0SRC 0 {vcm + 5m}
ROFF0 OFF0SRC OFF0 5.4k
VOFF1 OFF1SRC 0 {vcm - 5m}
ROFF1 OFF1SRC OFF1 5.4k
VOFF2 OFF2SRC 0 {vcm + 5m}
ROFF2 OFF2SRC OFF2 15k
VOFF3 OFF3SRC 0 {vcm - 5m}
ROFF3 OFF3SRC OFF3 15k
VPAD PADSRC 0 0
RPAD PADSRC PADOFF 1k
XOFF VDD VSS ENOFF S0 S1 OFF0 OFF1 OFF2 OFF3 PADOFF tmux

* mux on, its inputs at four levels from the same source resistances
VENON ENONSRC 0 {vdd}
RENON ENONSRC ENON 1k
VON0 ON0SRC 0 {vcm + 7.5m}
RON0 ON0SRC ON0 5.4k
VON1 ON1SRC 0 {vcm - 7.5m}
RON1 ON1SRC ON1 5.4k
VON2 ON2SRC 0 {vcm + 2.5m}
RON2 ON2SRC ON2 15k
VON3 ON3SRC 0 {vcm - 2.5m}
RON3 ON3SRC ON3 15k
RLOAD PADON 0 1g
CLOAD PADON 0 5p
XON VDD VSS ENON S0 S1 ON0 ON1 ON2 ON3 PADON tmux

.control
set num_threads=1
echo "* tmuxleak: input currents in A with the mux off, pad less each input in V with it on" > tmuxleak.txt

* solve each selection with the pad held low and high
* Input currents are written as drawn from their sources; each line is written only after its
* operating point
foreach s1 0 1
  foreach s0 0 1
    let level = $s0 * supply
    alter vs0 dc = $&level
    let level = $s1 * supply
    alter vs1 dc = $&level
    foreach pad 0 1
      let level = $pad * supply
      alter vpad dc = $&level
      op
      let i0 = -i(voff0)
      let i1 = -i(voff1)
      let i2 = -i(voff2)
      let i3 = -i(voff3)
      echo "leak s1=$s1 s0=$s0 pad=$pad i0=$&i0 i1=$&i1 i2=$&i2 i3=$&i3" >> tmuxleak.txt
    end
    let e0 = v(padon) - v(on0)
    let e1 = v(padon) - v(on1)
    let e2 = v(padon) - v(on2)
    let e3 = v(padon) - v(on3)
    echo "read s1=$s1 s0=$s0 e0=$&e0 e1=$&e1 e2=$&e2 e3=$&e3" >> tmuxleak.txt
  end
end
.endc
.end
