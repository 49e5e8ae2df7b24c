* model_string: the string's taps over temperature and supply
* One operating point at each of the trim grid's nine points; option temp moves the circuit's
* temperature without a reset, which would undo the supply's alter.
VDD VDD 0 {vdd}
VVCM VCM 0 {vcm}
IREF 0 IBIAS 10u
XBIAS VDD 0 IBIAS PB PC NB NC NW NWC bias
XDAC VDD 0 VCM PB PC NB NC
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach temperature -40 27 105
  option temp=$temperature
  foreach supply 1.6 1.8 1.95
    alter vdd dc=$supply
    op
    let temperature_c = $temperature
    let supply_v = $supply
    wrdata model_string.txt temperature_c supply_v v(vcm) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36) v(t37) v(t38) v(t39) v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47) v(t48) v(t49) v(t50) v(t51) v(t52) v(t53) v(t54) v(t55) v(t56) v(t57) v(t58) v(t59) v(t60) v(t61) v(t62) v(t63)
    unset wr_vecnames
  end
end
.endc
