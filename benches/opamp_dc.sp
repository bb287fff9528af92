opamp_dc: incremental DC gain over the output swing in both filter networks

********************************************************************************
* opamp_dc.sp : opamp DC gain over the output swing
********************************************************************************
.control

*-------------------------------------------------------------------------------
* Stimulus, one level a 400 ns period
*-------------------------------------------------------------------------------
* Negative entries go in parentheses, because compose reads "a -b" as a
* difference.
* input of the first network, differential half, changing 11 ns into each period
compose xin   values 0.4665 0.4665 0.1335 0.1335 (-0.1335) (-0.1335) (-0.4665) (-0.4665)
* DAC bit of each p1: 1 pulls dn low, -1 pulls dp low
compose bita  values 1 1 1 1 (-1) (-1) (-1) (-1)
compose bitb  values 1 1 1 1 (-1) (-1) (-1) (-1)
* copy-output level into the second network, differential half, 20 ns ramps
compose xcp   values 0.319 0.319 0.0845 0.0845 (-0.0845) (-0.0845) (-0.319) (-0.319)
.endc
.include benches/opamp_networks.inc

.control

*-------------------------------------------------------------------------------
* Transient
*-------------------------------------------------------------------------------
save a1p a1n a2p a2n b1p b1n b2p b2n xa1.xp xa1.xn xb2.xp xb2.xn vdd
tran 0.2n 4000n 0 0.5n

*-------------------------------------------------------------------------------
* Read points
*-------------------------------------------------------------------------------
* Each stage is read at the end of its active phase, stage 1 at 1193 ns and
* stage 2 at 993 ns plus 400 ns a period, 1 ns before the early phase falls,
* so that no switch on the virtual ground is moving at the read. The gain of a pair of periods is the
* output step over the virtual-ground step, and the pairs cover the swing.
compose per1   values 0 1 2 3 4 5 6 7
compose from1  values 0 2 3 4
compose to1    values 2 3 4 6
compose per2   values 1 2 3 4 5 6 7
compose from2  values 1 3 4 5
compose to2    values 3 4 5 7
set nodes = ( a1 a2 b1 b2 )
set inputs = ( xa1 xa1 xb2 xb2 )
set names = ( hpf1_stage1 hpf1_stage2 hpf2_stage1 hpf2_stage2 )

let gain_worst = vector(2)*0 + 1e9
let failed = 0
let points = 0
let pairs = 0

let i = 1
while i le 4
  set k = "$&i"
  set out = $nodes[$k]
  set in = $inputs[$k]
  set name = $names[$k]
  let network = floor((i - 1)/2)
  if i % 2 eq 1
    let per = per1
    let from = from1
    let to = to1
    let read = 1193e-9
  else
    let per = per2
    let from = from2
    let to = to2
    let read = 993e-9
  end
  let diff = v({$out}p) - v({$out}n)
  let verr = v({$in}.xp) - v({$in}.xn)
  let vout = vector(8)*0
  let vin = vector(8)*0

  * outputs and virtual grounds at the read instants
  let j = 0
  while j lt length(per)
    let p = per[j]
    let t = read + 400e-9*p
    let tns = t*1e9
    let vo = 1e9
    let ve = 1e9
    meas tran vo find diff at=$&t
    meas tran ve find verr at=$&t
    if vo gt 1e8 or ve gt 1e8
      echo "error: point $out at $&tns ns not measured"
      let failed = failed + 1
    else
      let vout[p] = vo
      let vin[p] = ve
      let points = points + 1
    end
    let j = j + 1
  end

  * gain of each pair, named by the instants a period ends
  let j = 0
  while j lt length(from)
    let p = from[j]
    let q = to[j]
    let gain = abs((vout[p] - vout[q])/(vin[p] - vin[q]))
    let gain_db = 20*log10(gain)
    let first = read*1e9 + 1 + 400*p
    let second = read*1e9 + 1 + 400*q
    set first = "$&first"
    set second = "$&second"
    echo "gain_{$name}_{$first}_{$second}_db = $&gain_db"
    if gain_db lt gain_worst[network]
      let gain_worst[network] = gain_db
    end
    let pairs = pairs + 1
    let j = j + 1
  end
  let i = i + 1
end

*-------------------------------------------------------------------------------
* Figures, worst of both networks and both stages
*-------------------------------------------------------------------------------
if points ne 30 or pairs ne 16
  echo "error: $&points of 30 points and $&pairs of 16 pairs measured"
  let failed = failed + 1
end
if failed gt 0
  echo "error: $&failed measurements failed, no figure printed"
else
  let gain_hpf1 = gain_worst[0]
  let gain_hpf2 = gain_worst[1]
  let gain_db = vecmin(gain_worst)
  echo "gain_hpf1_db = $&gain_hpf1"
  echo "gain_hpf2_db = $&gain_hpf2"
  echo "gain_db = $&gain_db"
end
.endc
.end
