opamp_step: off-to-on settling and output common mode in both filter networks

********************************************************************************
* opamp_step.sp : opamp recovery, settling and output common mode
********************************************************************************
.control

*-------------------------------------------------------------------------------
* Stimulus, one level a 400 ns period
*-------------------------------------------------------------------------------
* Negative entries go in parentheses, because compose reads "a -b" as a
* difference.
* input of the first network, differential half, changing 11 ns into each period
compose xin   values 0.4665 0.4665 (-0.4665) (-0.4665) 0.4 (-0.4) 0.2 0.2
* DAC bit of each p1: 1 pulls dn low, -1 pulls dp low
compose bita  values 1 1 (-1) (-1) 1 (-1) (-1) (-1)
compose bitb  values (-1) (-1) 1 1 (-1) 1 (-1) (-1)
* copy-output level into the second network, differential half, 20 ns ramps
compose xcp   values (-0.32) (-0.32) 0.32 0.32 (-0.272) 0.272 0.15 0.15
.endc
.include benches/opamp_networks.inc

.control

*-------------------------------------------------------------------------------
* Transient
*-------------------------------------------------------------------------------
save a1p a1n a2p a2n b1p b1n b2p b2n vdd
tran 0.2n 4000n 0 0.5n
let vdd = v(vdd)[0]
wrdata step_outputs.txt a1p-a1n a2p-a2n b1p-b1n b2p-b2n

*-------------------------------------------------------------------------------
* Read points
*-------------------------------------------------------------------------------
* Period of each reading and its target: 0.5 V steps are timed to 0.1 %, zero
* outputs give the common mode only, and the 0.9 V steps are reported apart.
* Stage 1 is active from 1000 ns, stage 2 from 800 ns, each read 193 ns later,
* 1 ns before its early phase falls, so that no switch on the virtual ground
* is moving at the read.
compose per1  values 0 1 2 3 5 6
compose tgt1  values 0.5 0 0.5 0 0.9 0.9
compose per2  values 0 1 2 3 6 7
compose tgt2  values 0 0.5 0 0.5 0.9 0.9
set nodes = ( a1 a2 b1 b2 )
set names = ( hpf1_stage1 hpf1_stage2 hpf2_stage1 hpf2_stage2 )

* worst of the first network, the second network and the 0.9 V steps
let settle = vector(3)*0
let cmworst = vector(3)*0
* largest reading of a stage set to hold 0 V, each network
let holdzero = vector(2)*0
let failed = 0
let points = 0

let i = 1
while i le 4
  set k = "$&i"
  set out = $nodes[$k]
  set name = $names[$k]
  let network = floor((i - 1)/2)
  if i % 2 eq 1
    let per = per1
    let tgt = tgt1
    let start = 1000e-9
  else
    let per = per2
    let tgt = tgt2
    let start = 800e-9
  end
  let diff = v({$out}p) - v({$out}n)
  let j = 0
  while j lt length(per)
    let p = per[j]
    set point = "{$name}_period$&p"
    let t0 = start + 400e-9*p
    let t1 = t0 + 193e-9
    let vf = 1e9
    let vpf = 1e9
    let vnf = 1e9
    meas tran vf  find diff          at=$&t1
    meas tran vpf find v({$out}p)    at=$&t1
    meas tran vnf find v({$out}n)    at=$&t1
    if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
      echo "error: {$point} final value not measured"
      let failed = failed + 1
    else
      let err = abs(diff - vf)
      let bad = (err gt 1e-3*abs(vf)) * (time gt t0) * (time lt t1)
      let last = vecmax(bad*time)
      let ns = 0
      if last gt 0
        let ns = (last - t0)*1e9
      end
      let mv = abs((vpf + vnf)/2 - vdd/2)*1e3
      echo "{$point}_final_v = $&vf"
      echo "{$point}_settle_ns = $&ns"
      echo "{$point}_cm_error_mv = $&mv"
      let target = tgt[j]
      let tol = 0.05 + 0.05*(target gt 0.7)
      if abs(vf) lt target - tol or abs(vf) gt target + tol
        echo "warning: {$point} final value off its target"
      end
      let group = network
      if target gt 0.7
        let group = 2
      end
      if target gt 0 and ns gt settle[group]
        let settle[group] = ns
      end
      if target eq 0 and abs(vf)*1e3 gt holdzero[network]
        let holdzero[network] = abs(vf)*1e3
      end
      if mv gt cmworst[group]
        let cmworst[group] = mv
      end
      let points = points + 1
    end
    let j = j + 1
  end
  let i = i + 1
end

*-------------------------------------------------------------------------------
* Figures, worst of both networks, both stages and both signs
*-------------------------------------------------------------------------------
if points ne 24
  echo "error: $&points of 24 points measured"
  let failed = failed + 1
end
if failed gt 0
  echo "error: $&failed measurements failed, no figure printed"
else
  let settle_hpf1 = settle[0]
  let settle_hpf2 = settle[1]
  let settle_0p9 = settle[2]
  let cm_hpf1 = cmworst[0]
  let cm_hpf2 = cmworst[1]
  let cm_0p9 = cmworst[2]
  let hold_hpf1 = holdzero[0]
  let hold_hpf2 = holdzero[1]
  let settle_ns = vecmax(settle[0,1])
  let cm_error_mv = vecmax(cmworst[0,1])
  echo "settle_hpf1_ns = $&settle_hpf1"
  echo "settle_hpf2_ns = $&settle_hpf2"
  echo "settle_0p9_ns = $&settle_0p9"
  echo "cm_error_hpf1_mv = $&cm_hpf1"
  echo "cm_error_hpf2_mv = $&cm_hpf2"
  echo "cm_error_0p9_mv = $&cm_0p9"
  echo "hold_zero_hpf1_mv = $&hold_hpf1"
  echo "hold_zero_hpf2_mv = $&hold_hpf2"
  echo "settle_ns = $&settle_ns"
  echo "cm_error_mv = $&cm_error_mv"
end
.endc
.end
