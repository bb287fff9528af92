opamp_step: off-to-on settling and output common mode in both filter networks

********************************************************************************
* opamp_step.sp : opamp recovery, settling and output common mode
********************************************************************************
.include cells/olavex_hpf1.spice
.include cells/olavex_hpf2.spice
.csparam vsupply = {vdd}

*-------------------------------------------------------------------------------
* Supplies, references, bias
*-------------------------------------------------------------------------------
vdd     vdd   0 {vdd}
vrefp   vrps  0 1.0
rrefp   vrps  vrefp 50
vrefn   vrns  0 0
rrefn   vrns  vrefn 50
xcref   vrefp vrefn cap_cmim w=81.6u l=81.6u
* reference currents sunk through 10 kohm, as the bias block's mirrors do
iba     ibas  0 10u
rba     iba   ibas 10k
ibl     ibls  0 4u
rbl     ibl   ibls 10k
ibb     ibbs  0 4u
rbb     ibb   ibbs 10k

*-------------------------------------------------------------------------------
* Phases: path A timing, 400 ns period, reset released at 796 ns
*-------------------------------------------------------------------------------
* A phase that is high in reset is a reset level in series with its pulse.
* p1e and p2e fall 2 ns ahead of p1 and p2.
vp1     p1s   0      pulse(0 {vdd} 1000n 1n 1n 195n 400n 8)
rp1     p1s   p1     100
vp1b    p1bs  0      pulse({vdd} 0 1000n 1n 1n 195n 400n 8)
rp1b    p1bs  p1b    100
vp1er   p1es  p1eh   pwl(0 {vdd} 795n {vdd} 796n 0)
vp1e    p1eh  0      pulse(0 {vdd} 1000n 1n 1n 193n 400n 8)
rp1e    p1es  p1e    100
vp2     p2s   0      pulse(0 {vdd} 800n 1n 1n 195n 400n 8)
rp2     p2s   p2     100
vp2b    p2bs  0      pulse({vdd} 0 800n 1n 1n 195n 400n 8)
rp2b    p2bs  p2b    100
vp2er   p2es  p2eh   pwl(0 {vdd} 800n {vdd} 801n 0)
vp2e    p2eh  0      pulse(0 {vdd} 800n 1n 1n 193n 400n 8)
rp2e    p2es  p2e    100
vrel1r  rel1s rel1h  pwl(0 {vdd} 800n {vdd} 801n 0)
vrel1   rel1h 0      pulse(0 {vdd} 800n 1n 1n 195n 400n 8)
rrel1   rel1s rel1   100
vrel2r  rel2s rel2h  pwl(0 {vdd} 795n {vdd} 796n 0)
vrel2   rel2h 0      pulse(0 {vdd} 1000n 1n 1n 195n 400n 8)
rrel2   rel2s rel2   100
vrst    rsts  0      pwl(0 {vdd} 795n {vdd} 796n 0)
rrst    rsts  rst    100

*-------------------------------------------------------------------------------
* Stimulus sources
*-------------------------------------------------------------------------------
* The control section sets their waveforms from the level lists.
vinp    inps  0      dc {vdd/2}
rinp    inps  inp    100
vinn    inns  0      dc {vdd/2}
rinn    inns  inn    100
vdpa    dpas  0      dc {vdd}
rdpa    dpas  dpa    100
vdna    dnas  0      dc {vdd}
rdna    dnas  dna    100
vcpp    cpps  0      dc 0
rcpp    cpps  cpp    100
vcpn    cpns  0      dc 0
rcpn    cpns  cpn    100
vdpb    dpbs  0      dc {vdd}
rdpb    dpbs  dpb    100
vdnb    dnbs  0      dc {vdd}
rdnb    dnbs  dnb    100

*-------------------------------------------------------------------------------
* First filter network: second filter and level shifter as its load
*-------------------------------------------------------------------------------
xa1     inp inn vrefp vrefn p1 p1b p1e p2 p2b p2e rel1 rel2 rst dpa dna iba
+       a1p a1n a2p a2n vdd 0 olavex_hpf1
xal     a2p a2n vrefp vrefn p1 p1b p2 p2b p2e rel1 rel2 rst dpa dna ibl
+       l1p l1n l2p l2n vdd 0 olavex_hpf2
xals    l1p l1n lsp lsn p2e p2 vdd 0 olavex_lshift

*-------------------------------------------------------------------------------
* Second filter network: fed by a copy-output waveform, level shifter as load
*-------------------------------------------------------------------------------
xb2     cpp cpn vrefp vrefn p1 p1b p2 p2b p2e rel1 rel2 rst dpb dnb ibb
+       b1p b1n b2p b2n vdd 0 olavex_hpf2
xbls    b1p b1n bsp bsn p2e p2 vdd 0 olavex_lshift

.control
set num_threads=1
* 0.1 % of 0.5 V is 0.5 mV, so the default reltol is too coarse here
option reltol=1e-4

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

let vcm = vsupply/2
let n = length(xin)
if length(bita) ne n or length(bitb) ne n or length(xcp) ne n
  echo "error: level lists of unequal length"
  quit 1
end

* input
let wp = vector(4*n + 2)*0
let wn = vector(4*n + 2)*0
let wp[1] = vcm
let wn[1] = vcm
let wp[2] = 600e-9
let wp[3] = vcm
let wn[2] = 600e-9
let wn[3] = vcm
let wp[4] = 601e-9
let wp[5] = vcm + xin[0]
let wn[4] = 601e-9
let wn[5] = vcm - xin[0]
let k = 1
while k lt n
  let j = 4*k + 2
  let wp[j] = (610 + 400*k)*1e-9
  let wp[j+1] = vcm + xin[k-1]
  let wp[j+2] = (611 + 400*k)*1e-9
  let wp[j+3] = vcm + xin[k]
  let wn[j] = wp[j]
  let wn[j+1] = vcm - xin[k-1]
  let wn[j+2] = wp[j+2]
  let wn[j+3] = vcm - xin[k]
  let k = k + 1
end
alter @vinp[pwl] = wp
alter @vinn[pwl] = wn

* DAC bits, in 200 ns slots from 997 ns; both lines are high in p2
let dpa = vector(4*2*n + 2)*0
let dna = vector(4*2*n + 2)*0
let dpb = vector(4*2*n + 2)*0
let dnb = vector(4*2*n + 2)*0
let dpa[1] = vsupply
let dna[1] = vsupply
let dpb[1] = vsupply
let dnb[1] = vsupply
let k = 0
while k lt 2*n
  let j = 4*k + 2
  let first = (996 + 200*k)*1e-9
  let second = (997 + 200*k)*1e-9
  let dpa[j] = first
  let dna[j] = first
  let dpb[j] = first
  let dnb[j] = first
  let dpa[j+2] = second
  let dna[j+2] = second
  let dpb[j+2] = second
  let dnb[j+2] = second
  let dpa[j+1] = dpa[j-1]
  let dna[j+1] = dna[j-1]
  let dpb[j+1] = dpb[j-1]
  let dnb[j+1] = dnb[j-1]
  let dpa[j+3] = vsupply
  let dna[j+3] = vsupply
  let dpb[j+3] = vsupply
  let dnb[j+3] = vsupply
  if k % 2 eq 0
    let m = k/2
    let dpa[j+3] = vsupply*(bita[m] gt 0)
    let dna[j+3] = vsupply*(bita[m] lt 0)
    let dpb[j+3] = vsupply*(bitb[m] gt 0)
    let dnb[j+3] = vsupply*(bitb[m] lt 0)
  end
  let k = k + 1
end
alter @vdpa[pwl] = dpa
alter @vdna[pwl] = dna
alter @vdpb[pwl] = dpb
alter @vdnb[pwl] = dnb

* copy output
let wp = vector(8*n + 2)*0
let wn = vector(8*n + 2)*0
let k = 0
while k lt n
  let j = 8*k + 2
  let wp[j] = (802 + 400*k)*1e-9
  let wp[j+2] = (822 + 400*k)*1e-9
  let wp[j+3] = vcm + xcp[k]
  let wp[j+4] = (1002 + 400*k)*1e-9
  let wp[j+5] = vcm + xcp[k]
  let wp[j+6] = (1022 + 400*k)*1e-9
  let wn[j] = wp[j]
  let wn[j+2] = wp[j+2]
  let wn[j+3] = vcm - xcp[k]
  let wn[j+4] = wp[j+4]
  let wn[j+5] = vcm - xcp[k]
  let wn[j+6] = wp[j+6]
  let k = k + 1
end
alter @vcpp[pwl] = wp
alter @vcpn[pwl] = wn

*-------------------------------------------------------------------------------
* Transient
*-------------------------------------------------------------------------------
save a1p a1n a2p a2n b1p b1n b2p b2n vdd
tran 0.2n 4000n 0 0.5n
let vdd = v(vdd)[0]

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
  let settle_ns = vecmax(settle[0,1])
  let cm_error_mv = vecmax(cmworst[0,1])
  echo "settle_hpf1_ns = $&settle_hpf1"
  echo "settle_hpf2_ns = $&settle_hpf2"
  echo "settle_0p9_ns = $&settle_0p9"
  echo "cm_error_hpf1_mv = $&cm_hpf1"
  echo "cm_error_hpf2_mv = $&cm_hpf2"
  echo "cm_error_0p9_mv = $&cm_0p9"
  echo "settle_ns = $&settle_ns"
  echo "cm_error_mv = $&cm_error_mv"
end
.endc
.end
