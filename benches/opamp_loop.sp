opamp_loop: differential and common-mode loop gain in the active phase's network

********************************************************************************
* opamp_loop.sp : opamp differential and common-mode loop margins
********************************************************************************

*-------------------------------------------------------------------------------
* Supplies and bias
*-------------------------------------------------------------------------------
vdd     vdd   0 {vdd}
* reference currents sunk through 10 kohm, as the bias block's mirrors do
iba     ibas  0 10u
rba     iba   ibas 10k
ibb     ibbs  0 4u
rbb     ibb   ibbs 10k

*-------------------------------------------------------------------------------
* Phases
* The stage under test is off and released for 196 ns, then active; the .op
* and .ac analyses see the dc values, which are the active phase's.
*-------------------------------------------------------------------------------
von     ons   0 dc {vdd} pulse(0 {vdd} 200n 1n 1n 195n 400n)
ron     ons   on   100
vonb    onbs  0 dc 0 pulse({vdd} 0 200n 1n 1n 195n 400n)
ronb    onbs  onb  100
vrel    rels  0 dc 0 pulse({vdd} 0 197n 1n 1n 202n 400n)
rrel    rels  rel  100
voff    offs  0 dc 0
roff    offs  off  100
voffb   offbs 0 dc {vdd}
roffb   offbs offb 100
vrls    rlss  0 dc {vdd}
rrls    rlss  rls  100

*-------------------------------------------------------------------------------
* HPF1 network, stage 1 active
*-------------------------------------------------------------------------------
xop11   x11p x11n o11p o11n q11p q11n on onb off offb rel rls iba vdd 0 olavex_opamp
* loop injection between the output and its feedback capacitor
vjp11   o11p    f11p    dc 0 ac 0
vjn11   o11n    f11n    dc 0 ac 0
xcf11p  x11n     f11p     cap_cmim w=86.41u l=86.41u
xcf11n  x11p     f11n     cap_cmim w=86.41u l=86.41u
* the rest of the virtual-ground capacitance; its far plates step down as the
* output common mode rises, as the released stage and the input plates do in the
* filter, so the virtual grounds end near 0 V
vcm11   cm11s    0        dc 0 pulse({vdd/2*0.6054} 0 200n 1n 1n 195n 400n)
rcm11   cm11s    cm11     100
xcx11p  x11p     cm11     cap_cmim w=111.06u l=111.06u
xcx11n  x11n     cm11     cap_cmim w=111.06u l=111.06u
xcl11p  o11p     0        cparasitic c=30f
xcl11n  o11n     0        cparasitic c=30f
* dc-only replicas of the capacitive dividers (conductance proportional to
* capacitance), so the operating point closes both loops; the hold sources
* are set from the transient so that it lands on the end-of-phase state
rfx11p  f11p     x11n     0.8929g
rfx11n  f11n     x11p     0.8929g
vhx11p  hx11p    0        dc 0
rhx11p  hx11p    x11p     0.5405g
vhx11n  hx11n    0        dc 0
rhx11n  hx11n    x11n     0.5405g
ros11p  o11p     xop11.sense1 50meg
ros11n  o11n     xop11.sense1 50meg
vhs11   hs11     0        dc 0
rhs11   hs11     xop11.sense1 50meg
* common-mode loop break: after the transient this capacitor becomes 1 F and
* drives the sense node; the returned signal is the output common mode times
* the sense divider (0.4 pF of 0.625 pF, with gate and wiring)
vcs11   cs11     0        dc 0 ac 0
ccs11   cs11     xop11.sense1 1e-18

*-------------------------------------------------------------------------------
* HPF1 network, stage 2 active
*-------------------------------------------------------------------------------
xop12   x12p x12n q12p q12n o12p o12n off offb on onb rls rel iba vdd 0 olavex_opamp
* loop injection between the output and its feedback capacitor
vjp12   o12p    f12p    dc 0 ac 0
vjn12   o12n    f12n    dc 0 ac 0
xcf12p  x12n     f12p     cap_cmim w=86.41u l=86.41u
xcf12n  x12p     f12n     cap_cmim w=86.41u l=86.41u
* the rest of the virtual-ground capacitance; its far plates step down as the
* output common mode rises, as the released stage and the input plates do in the
* filter, so the virtual grounds end near 0 V
vcm12   cm12s    0        dc 0 pulse({vdd/2*1} 0 200n 1n 1n 195n 400n)
rcm12   cm12s    cm12     100
xcx12p  x12p     cm12     cap_cmim w=86.41u l=86.41u
xcx12n  x12n     cm12     cap_cmim w=86.41u l=86.41u
xcl12p  o12p     0        cparasitic c=1100f
xcl12n  o12n     0        cparasitic c=1100f
* dc-only replicas of the capacitive dividers (conductance proportional to
* capacitance), so the operating point closes both loops; the hold sources
* are set from the transient so that it lands on the end-of-phase state
rfx12p  f12p     x12n     0.8929g
rfx12n  f12n     x12p     0.8929g
vhx12p  hx12p    0        dc 0
rhx12p  hx12p    x12p     0.8929g
vhx12n  hx12n    0        dc 0
rhx12n  hx12n    x12n     0.8929g
ros12p  o12p     xop12.sense2 50meg
ros12n  o12n     xop12.sense2 50meg
vhs12   hs12     0        dc 0
rhs12   hs12     xop12.sense2 50meg
* common-mode loop break: after the transient this capacitor becomes 1 F and
* drives the sense node; the returned signal is the output common mode times
* the sense divider (0.4 pF of 0.625 pF, with gate and wiring)
vcs12   cs12     0        dc 0 ac 0
ccs12   cs12     xop12.sense2 1e-18

*-------------------------------------------------------------------------------
* HPF2 network, stage 1 active
*-------------------------------------------------------------------------------
xop21   x21p x21n o21p o21n q21p q21n on onb off offb rel rls ibb vdd 0 olavex_opamp
* loop injection between the output and its feedback capacitor
vjp21   o21p    f21p    dc 0 ac 0
vjn21   o21n    f21n    dc 0 ac 0
xcf21p  x21n     f21p     cap_cmim w=36.51u l=36.51u
xcf21n  x21p     f21n     cap_cmim w=36.51u l=36.51u
* the rest of the virtual-ground capacitance; its far plates step down as the
* output common mode rises, as the released stage and the input plates do in the
* filter, so the virtual grounds end near 0 V
vcm21   cm21s    0        dc 0 pulse({vdd/2*0.5277} 0 200n 1n 1n 195n 400n)
rcm21   cm21s    cm21     100
xcx21p  x21p     cm21     cap_cmim w=50.27u l=50.27u
xcx21n  x21n     cm21     cap_cmim w=50.27u l=50.27u
xcl21p  o21p     0        cparasitic c=300f
xcl21n  o21n     0        cparasitic c=300f
* dc-only replicas of the capacitive dividers (conductance proportional to
* capacitance), so the operating point closes both loops; the hold sources
* are set from the transient so that it lands on the end-of-phase state
rfx21p  f21p     x21n     5g
rfx21n  f21n     x21p     5g
vhx21p  hx21p    0        dc 0
rhx21p  hx21p    x21p     2.639g
vhx21n  hx21n    0        dc 0
rhx21n  hx21n    x21n     2.639g
ros21p  o21p     xop21.sense1 50meg
ros21n  o21n     xop21.sense1 50meg
vhs21   hs21     0        dc 0
rhs21   hs21     xop21.sense1 50meg
* common-mode loop break: after the transient this capacitor becomes 1 F and
* drives the sense node; the returned signal is the output common mode times
* the sense divider (0.4 pF of 0.625 pF, with gate and wiring)
vcs21   cs21     0        dc 0 ac 0
ccs21   cs21     xop21.sense1 1e-18

*-------------------------------------------------------------------------------
* HPF2 network, stage 2 active
*-------------------------------------------------------------------------------
xop22   x22p x22n q22p q22n o22p o22n off offb on onb rls rel ibb vdd 0 olavex_opamp
* loop injection between the output and its feedback capacitor
vjp22   o22p    f22p    dc 0 ac 0
vjn22   o22n    f22n    dc 0 ac 0
xcf22p  x22n     f22p     cap_cmim w=36.51u l=36.51u
xcf22n  x22p     f22n     cap_cmim w=36.51u l=36.51u
* the rest of the virtual-ground capacitance; its far plates step down as the
* output common mode rises, as the released stage and the input plates do in the
* filter, so the virtual grounds end near 0 V
vcm22   cm22s    0        dc 0 pulse({vdd/2*1} 0 200n 1n 1n 195n 400n)
rcm22   cm22s    cm22     100
xcx22p  x22p     cm22     cap_cmim w=36.51u l=36.51u
xcx22n  x22n     cm22     cap_cmim w=36.51u l=36.51u
xcl22p  o22p     0        cparasitic c=20f
xcl22n  o22n     0        cparasitic c=20f
* dc-only replicas of the capacitive dividers (conductance proportional to
* capacitance), so the operating point closes both loops; the hold sources
* are set from the transient so that it lands on the end-of-phase state
rfx22p  f22p     x22n     5g
rfx22n  f22n     x22p     5g
vhx22p  hx22p    0        dc 0
rhx22p  hx22p    x22p     5g
vhx22n  hx22n    0        dc 0
rhx22n  hx22n    x22n     5g
ros22p  o22p     xop22.sense2 50meg
ros22n  o22n     xop22.sense2 50meg
vhs22   hs22     0        dc 0
rhs22   hs22     xop22.sense2 50meg
* common-mode loop break: after the transient this capacitor becomes 1 F and
* drives the sense node; the returned signal is the output common mode times
* the sense divider (0.4 pF of 0.625 pF, with gate and wiring)
vcs22   cs22     0        dc 0 ac 0
ccs22   cs22     xop22.sense2 1e-18

*-------------------------------------------------------------------------------
* Measurement
*-------------------------------------------------------------------------------
.control
set num_threads=1
option reltol=1e-4
save all
tran 0.5n 1596n
set failed = 0
set pm_worst = 1e9
set cm_pm_worst = 1e9
* end of the fourth active phase
* hpf1 stage 1
meas tran x11p_end find v(x11p) at=1594n
meas tran x11n_end find v(x11n) at=1594n
meas tran s11_end find v(xop11.sense1) at=1594n
meas tran cm11_end find v(o11p) at=1594n
meas tran cmn11_end find v(o11n) at=1594n
let cm11_tran = (cm11_end + cmn11_end)/2
let hx11p = ((11.2+18.5)*x11p_end - 11.2*cmn11_end)/18.5
let hx11n = ((11.2+18.5)*x11n_end - 11.2*cm11_end)/18.5
let hs11 = 3*s11_end - cm11_end - cmn11_end
set cm11_tran = "$&cm11_tran"
alter vhx11p dc = $&hx11p
alter vhx11n dc = $&hx11n
alter vhs11 dc = $&hs11
* hpf1 stage 2
meas tran x12p_end find v(x12p) at=1594n
meas tran x12n_end find v(x12n) at=1594n
meas tran s12_end find v(xop12.sense2) at=1594n
meas tran cm12_end find v(o12p) at=1594n
meas tran cmn12_end find v(o12n) at=1594n
let cm12_tran = (cm12_end + cmn12_end)/2
let hx12p = ((11.2+11.2)*x12p_end - 11.2*cmn12_end)/11.2
let hx12n = ((11.2+11.2)*x12n_end - 11.2*cm12_end)/11.2
let hs12 = 3*s12_end - cm12_end - cmn12_end
set cm12_tran = "$&cm12_tran"
alter vhx12p dc = $&hx12p
alter vhx12n dc = $&hx12n
alter vhs12 dc = $&hs12
* hpf2 stage 1
meas tran x21p_end find v(x21p) at=1594n
meas tran x21n_end find v(x21n) at=1594n
meas tran s21_end find v(xop21.sense1) at=1594n
meas tran cm21_end find v(o21p) at=1594n
meas tran cmn21_end find v(o21n) at=1594n
let cm21_tran = (cm21_end + cmn21_end)/2
let hx21p = ((2.0+3.79)*x21p_end - 2.0*cmn21_end)/3.79
let hx21n = ((2.0+3.79)*x21n_end - 2.0*cm21_end)/3.79
let hs21 = 3*s21_end - cm21_end - cmn21_end
set cm21_tran = "$&cm21_tran"
alter vhx21p dc = $&hx21p
alter vhx21n dc = $&hx21n
alter vhs21 dc = $&hs21
* hpf2 stage 2
meas tran x22p_end find v(x22p) at=1594n
meas tran x22n_end find v(x22n) at=1594n
meas tran s22_end find v(xop22.sense2) at=1594n
meas tran cm22_end find v(o22p) at=1594n
meas tran cmn22_end find v(o22n) at=1594n
let cm22_tran = (cm22_end + cmn22_end)/2
let hx22p = ((2.0+2.0)*x22p_end - 2.0*cmn22_end)/2.0
let hx22n = ((2.0+2.0)*x22n_end - 2.0*cm22_end)/2.0
let hs22 = 3*s22_end - cm22_end - cmn22_end
set cm22_tran = "$&cm22_tran"
alter vhx22p dc = $&hx22p
alter vhx22n dc = $&hx22n
alter vhs22 dc = $&hs22
alter ccs11 = 1
alter ccs12 = 1
alter ccs21 = 1
alter ccs22 = 1
op
let cm11_op = (v(o11p) + v(o11n))/2
let dcm11 = abs(cm11_op - $cm11_tran)*1e3
echo "op_cm_hpf1_stage1_v = $&cm11_op"
echo "tran_cm_hpf1_stage1_v = $cm11_tran"
if dcm11 gt 5
  echo "error: hpf1 stage 1 operating point differs from the transient by $&dcm11 mV"
  set failed = 1
end
let cm12_op = (v(o12p) + v(o12n))/2
let dcm12 = abs(cm12_op - $cm12_tran)*1e3
echo "op_cm_hpf1_stage2_v = $&cm12_op"
echo "tran_cm_hpf1_stage2_v = $cm12_tran"
if dcm12 gt 5
  echo "error: hpf1 stage 2 operating point differs from the transient by $&dcm12 mV"
  set failed = 1
end
let cm21_op = (v(o21p) + v(o21n))/2
let dcm21 = abs(cm21_op - $cm21_tran)*1e3
echo "op_cm_hpf2_stage1_v = $&cm21_op"
echo "tran_cm_hpf2_stage1_v = $cm21_tran"
if dcm21 gt 5
  echo "error: hpf2 stage 1 operating point differs from the transient by $&dcm21 mV"
  set failed = 1
end
let cm22_op = (v(o22p) + v(o22n))/2
let dcm22 = abs(cm22_op - $cm22_tran)*1e3
echo "op_cm_hpf2_stage2_v = $&cm22_op"
echo "tran_cm_hpf2_stage2_v = $cm22_tran"
if dcm22 gt 5
  echo "error: hpf2 stage 2 operating point differs from the transient by $&dcm22 mV"
  set failed = 1
end
* hpf1 stage 1, differential loop
alter vjp11 acmag = 0.5
alter vjn11 acmag = 0.5
alter vjn11 acphase = 180
ac dec 40 10k 10g
let loop = -(v(o11p) - v(o11n))/(v(f11p) - v(f11n))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let fc = 0
let phc = 0
meas ac fc when loopdb=0 fall=1
meas ac phc find loopph at=fc
if fc gt 0
  let pm = 180 + phc
  echo "pm_hpf1_stage1_deg = $&pm"
  let fc = fc/1e6
  echo "fc_hpf1_stage1_mhz = $&fc"
  if pm lt $pm_worst
    set pm_worst = "$&pm"
  end
else
  echo "error: hpf1 stage 1 differential loop has no crossover"
  set failed = 1
end
alter vjp11 acmag = 0
alter vjn11 acmag = 0
* hpf1 stage 1, common-mode loop
alter vcs11 acmag = 1
ac dec 40 10k 10g
let loop = -0.4/0.625*(v(o11p) + v(o11n))/2/v(cs11)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let fc = 0
let phc = 0
meas ac fc when loopdb=0 fall=1
meas ac phc find loopph at=fc
if fc gt 0
  let pm = 180 + phc
  echo "cm_pm_hpf1_stage1_deg = $&pm"
  let fc = fc/1e6
  echo "cm_fc_hpf1_stage1_mhz = $&fc"
  if pm lt $cm_pm_worst
    set cm_pm_worst = "$&pm"
  end
else
  echo "error: hpf1 stage 1 common-mode loop has no crossover"
  set failed = 1
end
alter vcs11 acmag = 0
* hpf1 stage 2, differential loop
alter vjp12 acmag = 0.5
alter vjn12 acmag = 0.5
alter vjn12 acphase = 180
ac dec 40 10k 10g
let loop = -(v(o12p) - v(o12n))/(v(f12p) - v(f12n))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let fc = 0
let phc = 0
meas ac fc when loopdb=0 fall=1
meas ac phc find loopph at=fc
if fc gt 0
  let pm = 180 + phc
  echo "pm_hpf1_stage2_deg = $&pm"
  let fc = fc/1e6
  echo "fc_hpf1_stage2_mhz = $&fc"
  if pm lt $pm_worst
    set pm_worst = "$&pm"
  end
else
  echo "error: hpf1 stage 2 differential loop has no crossover"
  set failed = 1
end
alter vjp12 acmag = 0
alter vjn12 acmag = 0
* hpf1 stage 2, common-mode loop
alter vcs12 acmag = 1
ac dec 40 10k 10g
let loop = -0.4/0.625*(v(o12p) + v(o12n))/2/v(cs12)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let fc = 0
let phc = 0
meas ac fc when loopdb=0 fall=1
meas ac phc find loopph at=fc
if fc gt 0
  let pm = 180 + phc
  echo "cm_pm_hpf1_stage2_deg = $&pm"
  let fc = fc/1e6
  echo "cm_fc_hpf1_stage2_mhz = $&fc"
  if pm lt $cm_pm_worst
    set cm_pm_worst = "$&pm"
  end
else
  echo "error: hpf1 stage 2 common-mode loop has no crossover"
  set failed = 1
end
alter vcs12 acmag = 0
* hpf2 stage 1, differential loop
alter vjp21 acmag = 0.5
alter vjn21 acmag = 0.5
alter vjn21 acphase = 180
ac dec 40 10k 10g
let loop = -(v(o21p) - v(o21n))/(v(f21p) - v(f21n))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let fc = 0
let phc = 0
meas ac fc when loopdb=0 fall=1
meas ac phc find loopph at=fc
if fc gt 0
  let pm = 180 + phc
  echo "pm_hpf2_stage1_deg = $&pm"
  let fc = fc/1e6
  echo "fc_hpf2_stage1_mhz = $&fc"
  if pm lt $pm_worst
    set pm_worst = "$&pm"
  end
else
  echo "error: hpf2 stage 1 differential loop has no crossover"
  set failed = 1
end
alter vjp21 acmag = 0
alter vjn21 acmag = 0
* hpf2 stage 1, common-mode loop
alter vcs21 acmag = 1
ac dec 40 10k 10g
let loop = -0.4/0.625*(v(o21p) + v(o21n))/2/v(cs21)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let fc = 0
let phc = 0
meas ac fc when loopdb=0 fall=1
meas ac phc find loopph at=fc
if fc gt 0
  let pm = 180 + phc
  echo "cm_pm_hpf2_stage1_deg = $&pm"
  let fc = fc/1e6
  echo "cm_fc_hpf2_stage1_mhz = $&fc"
  if pm lt $cm_pm_worst
    set cm_pm_worst = "$&pm"
  end
else
  echo "error: hpf2 stage 1 common-mode loop has no crossover"
  set failed = 1
end
alter vcs21 acmag = 0
* hpf2 stage 2, differential loop
alter vjp22 acmag = 0.5
alter vjn22 acmag = 0.5
alter vjn22 acphase = 180
ac dec 40 10k 10g
let loop = -(v(o22p) - v(o22n))/(v(f22p) - v(f22n))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let fc = 0
let phc = 0
meas ac fc when loopdb=0 fall=1
meas ac phc find loopph at=fc
if fc gt 0
  let pm = 180 + phc
  echo "pm_hpf2_stage2_deg = $&pm"
  let fc = fc/1e6
  echo "fc_hpf2_stage2_mhz = $&fc"
  if pm lt $pm_worst
    set pm_worst = "$&pm"
  end
else
  echo "error: hpf2 stage 2 differential loop has no crossover"
  set failed = 1
end
alter vjp22 acmag = 0
alter vjn22 acmag = 0
* hpf2 stage 2, common-mode loop
alter vcs22 acmag = 1
ac dec 40 10k 10g
let loop = -0.4/0.625*(v(o22p) + v(o22n))/2/v(cs22)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let fc = 0
let phc = 0
meas ac fc when loopdb=0 fall=1
meas ac phc find loopph at=fc
if fc gt 0
  let pm = 180 + phc
  echo "cm_pm_hpf2_stage2_deg = $&pm"
  let fc = fc/1e6
  echo "cm_fc_hpf2_stage2_mhz = $&fc"
  if pm lt $cm_pm_worst
    set cm_pm_worst = "$&pm"
  end
else
  echo "error: hpf2 stage 2 common-mode loop has no crossover"
  set failed = 1
end
alter vcs22 acmag = 0
if $failed gt 0
  echo "error: a check failed, no figure printed"
else
  echo "pm_deg = $pm_worst"
  echo "cm_pm_deg = $cm_pm_worst"
end
.endc
.end
