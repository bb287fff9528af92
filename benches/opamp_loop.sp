opamp_loop: differential and common-mode loop gain in the active phase's network

********************************************************************************
* opamp_loop.sp : opamp differential and common-mode loop margins
********************************************************************************

*-------------------------------------------------------------------------------
* Supplies and bias
*-------------------------------------------------------------------------------
vdd     vdd   0 {vdd}
* one reference per opamp, at the current that olavex_bias gives it, sunk
* through 10 kohm as the bias block's mirrors do; the opamp's ib port is a
* diode, so two opamps on one source would each run at half their bias
ib11    ib11s 0 10u
rb11    ib11  ib11s 10k
ib12    ib12s 0 10u
rb12    ib12  ib12s 10k
ib21    ib21s 0 4u
rb21    ib21  ib21s 10k
ib22    ib22s 0 4u
rb22    ib22  ib22s 10k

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
xop11   x11p x11n o11p o11n q11p q11n on onb off offb rel rls ib11 vdd 0 olavex_opamp
* output release switches of the first filter
xro11p   o11p     rel  0    0  sg13_lv_nmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xro11n   o11n     rel  0    0  sg13_lv_nmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrq11p   q11p     rls  0    0  sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrq11n   q11n     rls  0    0  sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
xop12   x12p x12n q12p q12n o12p o12n off offb on onb rls rel ib12 vdd 0 olavex_opamp
* output release switches of the first filter
xrq12p   q12p     rls  0    0  sg13_lv_nmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrq12n   q12n     rls  0    0  sg13_lv_nmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xro12p   o12p     rel  0    0  sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xro12n   o12n     rel  0    0  sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
xop21   x21p x21n o21p o21n q21p q21n on onb off offb rel rls ib21 vdd 0 olavex_opamp
* output release switches of the second filter
xro21p   o21p     rel  0    0  sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xro21n   o21n     rel  0    0  sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrq21p   q21p     rls  0    0  sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrq21n   q21n     rls  0    0  sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
xop22   x22p x22n q22p q22n o22p o22n off offb on onb rls rel ib22 vdd 0 olavex_opamp
* output release switches of the second filter
xrq22p   q22p     rls  0    0  sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrq22n   q22n     rls  0    0  sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xro22p   o22p     rel  0    0  sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xro22n   o22n     rel  0    0  sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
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

.control
set num_threads=1
option reltol=1e-4

*-------------------------------------------------------------------------------
* Stages and their networks
*-------------------------------------------------------------------------------
set ids    = ( 11 12 21 22 )
set senses = ( sense1 sense2 sense1 sense2 )
set names  = ( hpf1_stage1 hpf1_stage2 hpf2_stage1 hpf2_stage2 )
* feedback and other virtual-ground capacitance of each stage, pF
compose cf values 11.2 11.2 2.0 2.0
compose cx values 18.5 11.2 3.79 2.0

* kept in the constant plot, so that they outlive the transient
setplot const
let cmtran = vector(4)*0
let stran = vector(4)*0
let divider = vector(4)*0
let hold = vector(4)*0
let failed = 0
let i = 0
let trims = 0
let done = 0
let worst = 0
let pm_worst = 1e9
let cm_pm_worst = 1e9

*-------------------------------------------------------------------------------
* Transient, read at the end of the fourth active phase
*-------------------------------------------------------------------------------
save all
tran 0.5n 1596n
let i = 0
while i lt 4
  let k = i + 1
  set k = "$&k"
  set id = $ids[$k]
  set sense = $senses[$k]
  set name = $names[$k]
  let xp = 1e9
  let xn = 1e9
  let s = 1e9
  let outp = 1e9
  let outn = 1e9
  let early = 1e9
  let sa = 1e9
  let cma = 1e9
  meas tran xp    find v(x{$id}p)              at=1594n
  meas tran xn    find v(x{$id}n)              at=1594n
  meas tran s     find v(xop{$id}.{$sense})    at=1594n
  meas tran outp  find v(o{$id}p)              at=1594n
  meas tran outn  find v(o{$id}n)              at=1594n
  let cm = (v(o{$id}p) + v(o{$id}n))/2
  meas tran early find cm                      at=1584n
  meas tran sa    find v(xop{$id}.{$sense})    at=1430n
  meas tran cma   find cm                      at=1430n
  if xp gt 1e8 or xn gt 1e8 or s gt 1e8 or outp gt 1e8 or outn gt 1e8 or early gt 1e8 or sa gt 1e8 or cma gt 1e8
    echo "error: {$name} end of phase not measured"
    let failed = failed + 1
  else
    * each virtual ground is held where its capacitors put it, with the
    * replica conductances in the ratio of the capacitances
    let hxp = ((cf[i] + cx[i])*xp - cf[i]*outn)/cx[i]
    let hxn = ((cf[i] + cx[i])*xn - cf[i]*outp)/cx[i]
    alter vhx{$id}p dc = $&hxp
    alter vhx{$id}n dc = $&hxn
    let cmtran[i] = (outp + outn)/2
    * the sense node floats through the phase, so its rise against the output
    * common mode's from 30 ns into the phase to the read is the sense divider
    let divider[i] = (s - sa)/(cmtran[i] - cma)
    let div = divider[i]
    echo "sense_divider_{$name} = $&div"
    if cmtran[i] - cma lt 0.05 or div lt 0.2 or div gt 0.8
      echo "error: {$name} sense divider not found from the transient"
      let failed = failed + 1
    end
    let stran[i] = s
    let hold[i] = 3*s - outp - outn
    let slope = (cmtran[i] - early)*1e3/10
    let cmv = cmtran[i]
    echo "tran_cm_{$name}_v = $&cmv"
    echo "tran_sense_{$name}_v = $&s"
    echo "tran_cm_slope_{$name}_mv_ns = $&slope"
  end
  alter ccs{$id} = 1
  let i = i + 1
end

*-------------------------------------------------------------------------------
* Operating point at the transient's output common mode
*-------------------------------------------------------------------------------
* At the slow corners the common mode is still rising at the read instant, so
* the sense node's value there balances no DC state and the operating point
* lands where the phase would settle, 7 to 18 mV higher. The sense hold is
* trimmed until the operating point has the transient's output common mode,
* which leaves the sense node where the CMFB pair balances.
let trims = 0
let done = 0
while done eq 0
  let i = 0
  while i lt 4
    let k = i + 1
    set k = "$&k"
    set id = $ids[$k]
    let hs = hold[i]
    alter vhs{$id} dc = $&hs
    let i = i + 1
  end
  op
  let trims = trims + 1
  let worst = 0
  let i = 0
  while i lt 4
    let k = i + 1
    set k = "$&k"
    set id = $ids[$k]
    let miss = (v(o{$id}p) + v(o{$id}n))/2 - cmtran[i]
    let hold[i] = hold[i] + 2*miss
    if abs(miss) gt worst
      let worst = abs(miss)
    end
    let i = i + 1
  end
  if worst lt 0.2e-3 or trims ge 6
    let done = 1
  end
end
echo "op_trims = $&trims"

* the operating point against the transient, within 5 mV
let i = 0
while i lt 4
  let k = i + 1
  set k = "$&k"
  set id = $ids[$k]
  set sense = $senses[$k]
  set name = $names[$k]
  let cmop = (v(o{$id}p) + v(o{$id}n))/2
  let sop = v(xop{$id}.{$sense})
  let dcm = abs(cmop - cmtran[i])*1e3
  echo "op_cm_{$name}_v = $&cmop"
  echo "op_sense_{$name}_v = $&sop"
  if dcm gt 5
    echo "error: {$name} operating point differs from the transient by $&dcm mV"
    let failed = failed + 1
  end
  let i = i + 1
end

*-------------------------------------------------------------------------------
* Loop gains
*-------------------------------------------------------------------------------
* The differential loop is broken at the feedback capacitors, the common-mode
* loop at the sense node, where ccs is now 1 F; its return is the output
* common mode times the sense divider read from the transient.
let i = 0
while i lt 4
  let k = i + 1
  set k = "$&k"
  set id = $ids[$k]
  set name = $names[$k]

  * differential
  alter vjp{$id} acmag = 0.5
  alter vjn{$id} acmag = 0.5
  alter vjn{$id} acphase = 180
  ac dec 40 10k 10g
  let loop = -(v(o{$id}p) - v(o{$id}n))/(v(f{$id}p) - v(f{$id}n))
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let fc = 0
  let phc = 1e9
  meas ac fc when loopdb=0 fall=1
  meas ac phc find loopph at=fc
  if fc gt 0 and phc lt 1e8
    let pm = 180 + phc
    let fc = fc/1e6
    echo "pm_{$name}_deg = $&pm"
    echo "fc_{$name}_mhz = $&fc"
    if pm lt pm_worst
      let pm_worst = pm
    end
  else
    echo "error: {$name} differential loop has no crossover"
    let failed = failed + 1
  end
  alter vjp{$id} acmag = 0
  alter vjn{$id} acmag = 0

  * common mode
  alter vcs{$id} acmag = 1
  ac dec 40 10k 10g
  let div = divider[i]
  let loop = -div*(v(o{$id}p) + v(o{$id}n))/2/v(cs{$id})
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let fc = 0
  let phc = 1e9
  meas ac fc when loopdb=0 fall=1
  meas ac phc find loopph at=fc
  if fc gt 0 and phc lt 1e8
    let pm = 180 + phc
    let fc = fc/1e6
    echo "cm_pm_{$name}_deg = $&pm"
    echo "cm_fc_{$name}_mhz = $&fc"
    if pm lt cm_pm_worst
      let cm_pm_worst = pm
    end
  else
    echo "error: {$name} common-mode loop has no crossover"
    let failed = failed + 1
  end
  alter vcs{$id} acmag = 0
  let i = i + 1
end

*-------------------------------------------------------------------------------
* Figures, worst of the four stages
*-------------------------------------------------------------------------------
if failed gt 0
  echo "error: a check failed, no figure printed"
else
  echo "pm_deg = $&pm_worst"
  echo "cm_pm_deg = $&cm_pm_worst"
end
.endc
.end
