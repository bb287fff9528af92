opamp_step: off-to-on settling and output common mode in both filter networks

********************************************************************************
* opamp_step.sp : opamp recovery, settling and output common mode
********************************************************************************
.include cells/olavex_hpf1.spice
.include cells/olavex_hpf2.spice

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
* Phases: path A timing, reset released before the first copy phase
*-------------------------------------------------------------------------------
vp1     p1s 0 pwl(
+ 0n 0  1000n 0  1001n {vdd}  1196n {vdd}  1197n 0  1400n 0
+ 1401n {vdd}  1596n {vdd}  1597n 0  1800n 0  1801n {vdd}  1996n {vdd}
+ 1997n 0  2200n 0  2201n {vdd}  2396n {vdd}  2397n 0  2600n 0
+ 2601n {vdd}  2796n {vdd}  2797n 0  3000n 0  3001n {vdd}  3196n {vdd}
+ 3197n 0  3400n 0  3401n {vdd}  3596n {vdd}  3597n 0  3800n 0
+ 3801n {vdd}  3996n {vdd}  3997n 0)
rp1     p1s p1 100
* early copy of p1: high in reset like p2e, then falls 2 ns ahead of p1
* (a reset level in series with the running pulse)
vp1er   p1es p1eh pwl(0 {vdd} 795n {vdd} 796n 0)
vp1e    p1eh 0 pulse(0 {vdd} 1000n 1n 1n 193n 400n 8)
rp1e    p1es p1e 100
vp2     p2s 0 pwl(
+ 0n 0  800n 0  801n {vdd}  996n {vdd}  997n 0  1200n 0
+ 1201n {vdd}  1396n {vdd}  1397n 0  1600n 0  1601n {vdd}  1796n {vdd}
+ 1797n 0  2000n 0  2001n {vdd}  2196n {vdd}  2197n 0  2400n 0
+ 2401n {vdd}  2596n {vdd}  2597n 0  2800n 0  2801n {vdd}  2996n {vdd}
+ 2997n 0  3200n 0  3201n {vdd}  3396n {vdd}  3397n 0  3600n 0
+ 3601n {vdd}  3796n {vdd}  3797n 0)
rp2     p2s p2 100
vp2e    p2es 0 pwl(
+ 0n {vdd}  800n {vdd}  801n {vdd}  994n {vdd}  995n 0  1200n 0
+ 1201n {vdd}  1394n {vdd}  1395n 0  1600n 0  1601n {vdd}  1794n {vdd}
+ 1795n 0  2000n 0  2001n {vdd}  2194n {vdd}  2195n 0  2400n 0
+ 2401n {vdd}  2594n {vdd}  2595n 0  2800n 0  2801n {vdd}  2994n {vdd}
+ 2995n 0  3200n 0  3201n {vdd}  3394n {vdd}  3395n 0  3600n 0
+ 3601n {vdd}  3794n {vdd}  3795n 0)
rp2e    p2es p2e 100
vrel1   rel1s 0 pwl(
+ 0n {vdd}  800n {vdd}  801n {vdd}  996n {vdd}  997n 0  1200n 0
+ 1201n {vdd}  1396n {vdd}  1397n 0  1600n 0  1601n {vdd}  1796n {vdd}
+ 1797n 0  2000n 0  2001n {vdd}  2196n {vdd}  2197n 0  2400n 0
+ 2401n {vdd}  2596n {vdd}  2597n 0  2800n 0  2801n {vdd}  2996n {vdd}
+ 2997n 0  3200n 0  3201n {vdd}  3396n {vdd}  3397n 0  3600n 0
+ 3601n {vdd}  3796n {vdd}  3797n 0)
rrel1   rel1s rel1 100
vrel2   rel2s 0 pwl(
+ 0n {vdd}  795n {vdd}  796n 0  1000n 0  1001n {vdd}  1196n {vdd}
+ 1197n 0  1400n 0  1401n {vdd}  1596n {vdd}  1597n 0  1800n 0
+ 1801n {vdd}  1996n {vdd}  1997n 0  2200n 0  2201n {vdd}  2396n {vdd}
+ 2397n 0  2600n 0  2601n {vdd}  2796n {vdd}  2797n 0  3000n 0
+ 3001n {vdd}  3196n {vdd}  3197n 0  3400n 0  3401n {vdd}  3596n {vdd}
+ 3597n 0  3800n 0  3801n {vdd}  3996n {vdd}  3997n 0)
rrel2   rel2s rel2 100
vrst    rsts 0 pwl(
+ 0n {vdd}  795n {vdd}  796n 0)
rrst    rsts rst 100
vp1b    p1bs 0 pwl(
+ 0n {vdd}  1000n {vdd}  1001n 0  1196n 0  1197n {vdd}  1400n {vdd}
+ 1401n 0  1596n 0  1597n {vdd}  1800n {vdd}  1801n 0  1996n 0
+ 1997n {vdd}  2200n {vdd}  2201n 0  2396n 0  2397n {vdd}  2600n {vdd}
+ 2601n 0  2796n 0  2797n {vdd}  3000n {vdd}  3001n 0  3196n 0
+ 3197n {vdd}  3400n {vdd}  3401n 0  3596n 0  3597n {vdd}  3800n {vdd}
+ 3801n 0  3996n 0  3997n {vdd})
rp1b    p1bs p1b 100
vp2b    p2bs 0 pwl(
+ 0n {vdd}  800n {vdd}  801n 0  996n 0  997n {vdd}  1200n {vdd}
+ 1201n 0  1396n 0  1397n {vdd}  1600n {vdd}  1601n 0  1796n 0
+ 1797n {vdd}  2000n {vdd}  2001n 0  2196n 0  2197n {vdd}  2400n {vdd}
+ 2401n 0  2596n 0  2597n {vdd}  2800n {vdd}  2801n 0  2996n 0
+ 2997n {vdd}  3200n {vdd}  3201n 0  3396n 0  3397n {vdd}  3600n {vdd}
+ 3601n 0  3796n 0  3797n {vdd})
rp2b    p2bs p2b 100

*-------------------------------------------------------------------------------
* First filter network: first filter, second filter and level shifter as load
*-------------------------------------------------------------------------------
vinp    inps 0 pwl(
+ 0n {vdd/2}  600n {vdd/2+0}  601n {vdd/2+0.4665}  1010n {vdd/2+0.4665}  1011n {vdd/2+0.4665}  1410n {vdd/2+0.4665}
+ 1411n {vdd/2+-0.4665}  1810n {vdd/2+-0.4665}  1811n {vdd/2+-0.4665}  2210n {vdd/2+-0.4665}  2211n {vdd/2+0.4}  2610n {vdd/2+0.4}
+ 2611n {vdd/2+-0.4}  3010n {vdd/2+-0.4}  3011n {vdd/2+0.2}  3410n {vdd/2+0.2}  3411n {vdd/2+0.2})
rinp    inps inp 100
vinn    inns 0 pwl(
+ 0n {vdd/2}  600n {vdd/2-0}  601n {vdd/2-0.4665}  1010n {vdd/2-0.4665}  1011n {vdd/2-0.4665}  1410n {vdd/2-0.4665}
+ 1411n {vdd/2--0.4665}  1810n {vdd/2--0.4665}  1811n {vdd/2--0.4665}  2210n {vdd/2--0.4665}  2211n {vdd/2-0.4}  2610n {vdd/2-0.4}
+ 2611n {vdd/2--0.4}  3010n {vdd/2--0.4}  3011n {vdd/2-0.2}  3410n {vdd/2-0.2}  3411n {vdd/2-0.2})
rinn    inns inn 100
vdpa    dpas 0 pwl(
+ 0n {vdd}  996n {vdd}  997n {vdd}  1196n {vdd}  1197n {vdd}  1396n {vdd}
+ 1397n {vdd}  1596n {vdd}  1597n {vdd}  1796n {vdd}  1797n 0  1996n 0
+ 1997n {vdd}  2196n {vdd}  2197n 0  2396n 0  2397n {vdd}  2596n {vdd}
+ 2597n {vdd}  2796n {vdd}  2797n {vdd}  2996n {vdd}  2997n 0  3196n 0
+ 3197n {vdd}  3396n {vdd}  3397n 0  3596n 0  3597n {vdd}  3796n {vdd}
+ 3797n 0  3996n 0  3997n {vdd})
rdpa    dpas dpa 100
vdna    dnas 0 pwl(
+ 0n {vdd}  996n {vdd}  997n 0  1196n 0  1197n {vdd}  1396n {vdd}
+ 1397n 0  1596n 0  1597n {vdd}  1796n {vdd}  1797n {vdd}  1996n {vdd}
+ 1997n {vdd}  2196n {vdd}  2197n {vdd}  2396n {vdd}  2397n {vdd}  2596n {vdd}
+ 2597n 0  2796n 0  2797n {vdd}  2996n {vdd}  2997n {vdd}  3196n {vdd}
+ 3197n {vdd}  3396n {vdd}  3397n {vdd}  3596n {vdd}  3597n {vdd}  3796n {vdd}
+ 3797n {vdd}  3996n {vdd}  3997n {vdd})
rdna    dnas dna 100
xa1     inp inn vrefp vrefn p1 p1b p1e p2 p2b p2e rel1 rel2 rst dpa dna iba
+       a1p a1n a2p a2n vdd 0 olavex_hpf1
xal     a2p a2n vrefp vrefn p1 p1b p2 p2b p2e rel1 rel2 rst dpa dna ibl
+       l1p l1n l2p l2n vdd 0 olavex_hpf2
xals    l1p l1n lsp lsn p2e p2 vdd 0 olavex_lshift

*-------------------------------------------------------------------------------
* Second filter network: fed by a copy-output waveform, level shifter as load
*-------------------------------------------------------------------------------
vcpp    cpps 0 pwl(
+ 0n 0  802n 0  822n {vdd/2+-0.32}  1002n {vdd/2+-0.32}  1022n 0  1202n 0
+ 1222n {vdd/2+-0.32}  1402n {vdd/2+-0.32}  1422n 0  1602n 0  1622n {vdd/2+0.32}  1802n {vdd/2+0.32}
+ 1822n 0  2002n 0  2022n {vdd/2+0.32}  2202n {vdd/2+0.32}  2222n 0  2402n 0
+ 2422n {vdd/2+-0.272}  2602n {vdd/2+-0.272}  2622n 0  2802n 0  2822n {vdd/2+0.272}  3002n {vdd/2+0.272}
+ 3022n 0  3202n 0  3222n {vdd/2+0.15}  3402n {vdd/2+0.15}  3422n 0  3602n 0
+ 3622n {vdd/2+0.15}  3802n {vdd/2+0.15}  3822n 0)
rcpp    cpps cpp 100
vcpn    cpns 0 pwl(
+ 0n 0  802n 0  822n {vdd/2--0.32}  1002n {vdd/2--0.32}  1022n 0  1202n 0
+ 1222n {vdd/2--0.32}  1402n {vdd/2--0.32}  1422n 0  1602n 0  1622n {vdd/2-0.32}  1802n {vdd/2-0.32}
+ 1822n 0  2002n 0  2022n {vdd/2-0.32}  2202n {vdd/2-0.32}  2222n 0  2402n 0
+ 2422n {vdd/2--0.272}  2602n {vdd/2--0.272}  2622n 0  2802n 0  2822n {vdd/2-0.272}  3002n {vdd/2-0.272}
+ 3022n 0  3202n 0  3222n {vdd/2-0.15}  3402n {vdd/2-0.15}  3422n 0  3602n 0
+ 3622n {vdd/2-0.15}  3802n {vdd/2-0.15}  3822n 0)
rcpn    cpns cpn 100
vdpb    dpbs 0 pwl(
+ 0n {vdd}  996n {vdd}  997n 0  1196n 0  1197n {vdd}  1396n {vdd}
+ 1397n 0  1596n 0  1597n {vdd}  1796n {vdd}  1797n {vdd}  1996n {vdd}
+ 1997n {vdd}  2196n {vdd}  2197n {vdd}  2396n {vdd}  2397n {vdd}  2596n {vdd}
+ 2597n 0  2796n 0  2797n {vdd}  2996n {vdd}  2997n {vdd}  3196n {vdd}
+ 3197n {vdd}  3396n {vdd}  3397n 0  3596n 0  3597n {vdd}  3796n {vdd}
+ 3797n 0  3996n 0  3997n {vdd})
rdpb    dpbs dpb 100
vdnb    dnbs 0 pwl(
+ 0n {vdd}  996n {vdd}  997n {vdd}  1196n {vdd}  1197n {vdd}  1396n {vdd}
+ 1397n {vdd}  1596n {vdd}  1597n {vdd}  1796n {vdd}  1797n 0  1996n 0
+ 1997n {vdd}  2196n {vdd}  2197n 0  2396n 0  2397n {vdd}  2596n {vdd}
+ 2597n {vdd}  2796n {vdd}  2797n {vdd}  2996n {vdd}  2997n 0  3196n 0
+ 3197n {vdd}  3396n {vdd}  3397n {vdd}  3596n {vdd}  3597n {vdd}  3796n {vdd}
+ 3797n {vdd}  3996n {vdd}  3997n {vdd})
rdnb    dnbs dnb 100
xb2     cpp cpn vrefp vrefn p1 p1b p2 p2b p2e rel1 rel2 rst dpb dnb ibb
+       b1p b1n b2p b2n vdd 0 olavex_hpf2
xbls    b1p b1n bsp bsn p2e p2 vdd 0 olavex_lshift

*-------------------------------------------------------------------------------
* Measurement
*-------------------------------------------------------------------------------
.control
set num_threads=1
* 0.1 % of 0.5 V is 0.5 mV, so the default reltol is too coarse here
option reltol=1e-4
save a1p a1n a2p a2n b1p b1n b2p b2n vdd
tran 0.2n 4000n 0 0.5n
let vdd = v(vdd)[0]
let failed = 0
let settle_hpf1 = 0
let settle_hpf2 = 0
let settle_0p9 = 0
let cm_hpf1 = 0
let cm_hpf2 = 0
let cm_0p9 = 0

* hpf1_stage1_period0
let diff = v(a1p) - v(a1n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=1195n
meas tran vpf find v(a1p) at=1195n
meas tran vnf find v(a1n) at=1195n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf1_stage1_period0 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 1000e-9) * (time lt 1195e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 1000
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf1_stage1_period0_final_v = $&vf"
  echo "hpf1_stage1_period0_settle_ns = $&settle"
  echo "hpf1_stage1_period0_cm_error_mv = $&cmerr"
  if abs(vf) lt 0.45 or abs(vf) gt 0.55
    echo "warning: hpf1_stage1_period0 final value off its target"
  end
    if settle gt settle_hpf1
      let settle_hpf1 = settle
    end
    if cmerr gt cm_hpf1
      let cm_hpf1 = cmerr
    end
end


* hpf1_stage1_period1
let diff = v(a1p) - v(a1n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=1595n
meas tran vpf find v(a1p) at=1595n
meas tran vnf find v(a1n) at=1595n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf1_stage1_period1 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 1400e-9) * (time lt 1595e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 1400
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf1_stage1_period1_final_v = $&vf"
  echo "hpf1_stage1_period1_settle_ns = $&settle"
  echo "hpf1_stage1_period1_cm_error_mv = $&cmerr"
  if abs(vf) lt 0 or abs(vf) gt 0.05
    echo "warning: hpf1_stage1_period1 final value off its target"
  end
    if cmerr gt cm_hpf1
      let cm_hpf1 = cmerr
    end
end


* hpf1_stage1_period2
let diff = v(a1p) - v(a1n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=1995n
meas tran vpf find v(a1p) at=1995n
meas tran vnf find v(a1n) at=1995n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf1_stage1_period2 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 1800e-9) * (time lt 1995e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 1800
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf1_stage1_period2_final_v = $&vf"
  echo "hpf1_stage1_period2_settle_ns = $&settle"
  echo "hpf1_stage1_period2_cm_error_mv = $&cmerr"
  if abs(vf) lt 0.45 or abs(vf) gt 0.55
    echo "warning: hpf1_stage1_period2 final value off its target"
  end
    if settle gt settle_hpf1
      let settle_hpf1 = settle
    end
    if cmerr gt cm_hpf1
      let cm_hpf1 = cmerr
    end
end


* hpf1_stage1_period3
let diff = v(a1p) - v(a1n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=2395n
meas tran vpf find v(a1p) at=2395n
meas tran vnf find v(a1n) at=2395n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf1_stage1_period3 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 2200e-9) * (time lt 2395e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 2200
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf1_stage1_period3_final_v = $&vf"
  echo "hpf1_stage1_period3_settle_ns = $&settle"
  echo "hpf1_stage1_period3_cm_error_mv = $&cmerr"
  if abs(vf) lt 0 or abs(vf) gt 0.05
    echo "warning: hpf1_stage1_period3 final value off its target"
  end
    if cmerr gt cm_hpf1
      let cm_hpf1 = cmerr
    end
end


* hpf1_stage1_period5
let diff = v(a1p) - v(a1n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=3195n
meas tran vpf find v(a1p) at=3195n
meas tran vnf find v(a1n) at=3195n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf1_stage1_period5 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 3000e-9) * (time lt 3195e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 3000
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf1_stage1_period5_final_v = $&vf"
  echo "hpf1_stage1_period5_settle_ns = $&settle"
  echo "hpf1_stage1_period5_cm_error_mv = $&cmerr"
  if abs(vf) lt 0.8 or abs(vf) gt 1.0
    echo "warning: hpf1_stage1_period5 final value off its target"
  end
    if settle gt settle_0p9
      let settle_0p9 = settle
    end
    if cmerr gt cm_0p9
      let cm_0p9 = cmerr
    end
end


* hpf1_stage1_period6
let diff = v(a1p) - v(a1n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=3595n
meas tran vpf find v(a1p) at=3595n
meas tran vnf find v(a1n) at=3595n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf1_stage1_period6 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 3400e-9) * (time lt 3595e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 3400
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf1_stage1_period6_final_v = $&vf"
  echo "hpf1_stage1_period6_settle_ns = $&settle"
  echo "hpf1_stage1_period6_cm_error_mv = $&cmerr"
  if abs(vf) lt 0.8 or abs(vf) gt 1.0
    echo "warning: hpf1_stage1_period6 final value off its target"
  end
    if settle gt settle_0p9
      let settle_0p9 = settle
    end
    if cmerr gt cm_0p9
      let cm_0p9 = cmerr
    end
end


* hpf1_stage2_period0
let diff = v(a2p) - v(a2n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=995n
meas tran vpf find v(a2p) at=995n
meas tran vnf find v(a2n) at=995n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf1_stage2_period0 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 800e-9) * (time lt 995e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 800
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf1_stage2_period0_final_v = $&vf"
  echo "hpf1_stage2_period0_settle_ns = $&settle"
  echo "hpf1_stage2_period0_cm_error_mv = $&cmerr"
  if abs(vf) lt 0 or abs(vf) gt 0.05
    echo "warning: hpf1_stage2_period0 final value off its target"
  end
    if cmerr gt cm_hpf1
      let cm_hpf1 = cmerr
    end
end


* hpf1_stage2_period1
let diff = v(a2p) - v(a2n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=1395n
meas tran vpf find v(a2p) at=1395n
meas tran vnf find v(a2n) at=1395n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf1_stage2_period1 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 1200e-9) * (time lt 1395e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 1200
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf1_stage2_period1_final_v = $&vf"
  echo "hpf1_stage2_period1_settle_ns = $&settle"
  echo "hpf1_stage2_period1_cm_error_mv = $&cmerr"
  if abs(vf) lt 0.45 or abs(vf) gt 0.55
    echo "warning: hpf1_stage2_period1 final value off its target"
  end
    if settle gt settle_hpf1
      let settle_hpf1 = settle
    end
    if cmerr gt cm_hpf1
      let cm_hpf1 = cmerr
    end
end


* hpf1_stage2_period2
let diff = v(a2p) - v(a2n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=1795n
meas tran vpf find v(a2p) at=1795n
meas tran vnf find v(a2n) at=1795n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf1_stage2_period2 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 1600e-9) * (time lt 1795e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 1600
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf1_stage2_period2_final_v = $&vf"
  echo "hpf1_stage2_period2_settle_ns = $&settle"
  echo "hpf1_stage2_period2_cm_error_mv = $&cmerr"
  if abs(vf) lt 0 or abs(vf) gt 0.05
    echo "warning: hpf1_stage2_period2 final value off its target"
  end
    if cmerr gt cm_hpf1
      let cm_hpf1 = cmerr
    end
end


* hpf1_stage2_period3
let diff = v(a2p) - v(a2n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=2195n
meas tran vpf find v(a2p) at=2195n
meas tran vnf find v(a2n) at=2195n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf1_stage2_period3 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 2000e-9) * (time lt 2195e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 2000
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf1_stage2_period3_final_v = $&vf"
  echo "hpf1_stage2_period3_settle_ns = $&settle"
  echo "hpf1_stage2_period3_cm_error_mv = $&cmerr"
  if abs(vf) lt 0.45 or abs(vf) gt 0.55
    echo "warning: hpf1_stage2_period3 final value off its target"
  end
    if settle gt settle_hpf1
      let settle_hpf1 = settle
    end
    if cmerr gt cm_hpf1
      let cm_hpf1 = cmerr
    end
end


* hpf1_stage2_period6
let diff = v(a2p) - v(a2n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=3395n
meas tran vpf find v(a2p) at=3395n
meas tran vnf find v(a2n) at=3395n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf1_stage2_period6 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 3200e-9) * (time lt 3395e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 3200
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf1_stage2_period6_final_v = $&vf"
  echo "hpf1_stage2_period6_settle_ns = $&settle"
  echo "hpf1_stage2_period6_cm_error_mv = $&cmerr"
  if abs(vf) lt 0.8 or abs(vf) gt 1.0
    echo "warning: hpf1_stage2_period6 final value off its target"
  end
    if settle gt settle_0p9
      let settle_0p9 = settle
    end
    if cmerr gt cm_0p9
      let cm_0p9 = cmerr
    end
end


* hpf1_stage2_period7
let diff = v(a2p) - v(a2n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=3795n
meas tran vpf find v(a2p) at=3795n
meas tran vnf find v(a2n) at=3795n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf1_stage2_period7 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 3600e-9) * (time lt 3795e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 3600
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf1_stage2_period7_final_v = $&vf"
  echo "hpf1_stage2_period7_settle_ns = $&settle"
  echo "hpf1_stage2_period7_cm_error_mv = $&cmerr"
  if abs(vf) lt 0.8 or abs(vf) gt 1.0
    echo "warning: hpf1_stage2_period7 final value off its target"
  end
    if settle gt settle_0p9
      let settle_0p9 = settle
    end
    if cmerr gt cm_0p9
      let cm_0p9 = cmerr
    end
end


* hpf2_stage1_period0
let diff = v(b1p) - v(b1n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=1195n
meas tran vpf find v(b1p) at=1195n
meas tran vnf find v(b1n) at=1195n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf2_stage1_period0 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 1000e-9) * (time lt 1195e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 1000
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf2_stage1_period0_final_v = $&vf"
  echo "hpf2_stage1_period0_settle_ns = $&settle"
  echo "hpf2_stage1_period0_cm_error_mv = $&cmerr"
  if abs(vf) lt 0.45 or abs(vf) gt 0.55
    echo "warning: hpf2_stage1_period0 final value off its target"
  end
    if settle gt settle_hpf2
      let settle_hpf2 = settle
    end
    if cmerr gt cm_hpf2
      let cm_hpf2 = cmerr
    end
end


* hpf2_stage1_period1
let diff = v(b1p) - v(b1n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=1595n
meas tran vpf find v(b1p) at=1595n
meas tran vnf find v(b1n) at=1595n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf2_stage1_period1 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 1400e-9) * (time lt 1595e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 1400
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf2_stage1_period1_final_v = $&vf"
  echo "hpf2_stage1_period1_settle_ns = $&settle"
  echo "hpf2_stage1_period1_cm_error_mv = $&cmerr"
  if abs(vf) lt 0 or abs(vf) gt 0.05
    echo "warning: hpf2_stage1_period1 final value off its target"
  end
    if cmerr gt cm_hpf2
      let cm_hpf2 = cmerr
    end
end


* hpf2_stage1_period2
let diff = v(b1p) - v(b1n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=1995n
meas tran vpf find v(b1p) at=1995n
meas tran vnf find v(b1n) at=1995n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf2_stage1_period2 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 1800e-9) * (time lt 1995e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 1800
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf2_stage1_period2_final_v = $&vf"
  echo "hpf2_stage1_period2_settle_ns = $&settle"
  echo "hpf2_stage1_period2_cm_error_mv = $&cmerr"
  if abs(vf) lt 0.45 or abs(vf) gt 0.55
    echo "warning: hpf2_stage1_period2 final value off its target"
  end
    if settle gt settle_hpf2
      let settle_hpf2 = settle
    end
    if cmerr gt cm_hpf2
      let cm_hpf2 = cmerr
    end
end


* hpf2_stage1_period3
let diff = v(b1p) - v(b1n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=2395n
meas tran vpf find v(b1p) at=2395n
meas tran vnf find v(b1n) at=2395n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf2_stage1_period3 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 2200e-9) * (time lt 2395e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 2200
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf2_stage1_period3_final_v = $&vf"
  echo "hpf2_stage1_period3_settle_ns = $&settle"
  echo "hpf2_stage1_period3_cm_error_mv = $&cmerr"
  if abs(vf) lt 0 or abs(vf) gt 0.05
    echo "warning: hpf2_stage1_period3 final value off its target"
  end
    if cmerr gt cm_hpf2
      let cm_hpf2 = cmerr
    end
end


* hpf2_stage1_period5
let diff = v(b1p) - v(b1n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=3195n
meas tran vpf find v(b1p) at=3195n
meas tran vnf find v(b1n) at=3195n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf2_stage1_period5 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 3000e-9) * (time lt 3195e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 3000
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf2_stage1_period5_final_v = $&vf"
  echo "hpf2_stage1_period5_settle_ns = $&settle"
  echo "hpf2_stage1_period5_cm_error_mv = $&cmerr"
  if abs(vf) lt 0.8 or abs(vf) gt 1.0
    echo "warning: hpf2_stage1_period5 final value off its target"
  end
    if settle gt settle_0p9
      let settle_0p9 = settle
    end
    if cmerr gt cm_0p9
      let cm_0p9 = cmerr
    end
end


* hpf2_stage1_period6
let diff = v(b1p) - v(b1n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=3595n
meas tran vpf find v(b1p) at=3595n
meas tran vnf find v(b1n) at=3595n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf2_stage1_period6 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 3400e-9) * (time lt 3595e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 3400
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf2_stage1_period6_final_v = $&vf"
  echo "hpf2_stage1_period6_settle_ns = $&settle"
  echo "hpf2_stage1_period6_cm_error_mv = $&cmerr"
  if abs(vf) lt 0.8 or abs(vf) gt 1.0
    echo "warning: hpf2_stage1_period6 final value off its target"
  end
    if settle gt settle_0p9
      let settle_0p9 = settle
    end
    if cmerr gt cm_0p9
      let cm_0p9 = cmerr
    end
end


* hpf2_stage2_period0
let diff = v(b2p) - v(b2n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=995n
meas tran vpf find v(b2p) at=995n
meas tran vnf find v(b2n) at=995n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf2_stage2_period0 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 800e-9) * (time lt 995e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 800
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf2_stage2_period0_final_v = $&vf"
  echo "hpf2_stage2_period0_settle_ns = $&settle"
  echo "hpf2_stage2_period0_cm_error_mv = $&cmerr"
  if abs(vf) lt 0 or abs(vf) gt 0.05
    echo "warning: hpf2_stage2_period0 final value off its target"
  end
    if cmerr gt cm_hpf2
      let cm_hpf2 = cmerr
    end
end


* hpf2_stage2_period1
let diff = v(b2p) - v(b2n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=1395n
meas tran vpf find v(b2p) at=1395n
meas tran vnf find v(b2n) at=1395n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf2_stage2_period1 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 1200e-9) * (time lt 1395e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 1200
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf2_stage2_period1_final_v = $&vf"
  echo "hpf2_stage2_period1_settle_ns = $&settle"
  echo "hpf2_stage2_period1_cm_error_mv = $&cmerr"
  if abs(vf) lt 0.45 or abs(vf) gt 0.55
    echo "warning: hpf2_stage2_period1 final value off its target"
  end
    if settle gt settle_hpf2
      let settle_hpf2 = settle
    end
    if cmerr gt cm_hpf2
      let cm_hpf2 = cmerr
    end
end


* hpf2_stage2_period2
let diff = v(b2p) - v(b2n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=1795n
meas tran vpf find v(b2p) at=1795n
meas tran vnf find v(b2n) at=1795n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf2_stage2_period2 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 1600e-9) * (time lt 1795e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 1600
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf2_stage2_period2_final_v = $&vf"
  echo "hpf2_stage2_period2_settle_ns = $&settle"
  echo "hpf2_stage2_period2_cm_error_mv = $&cmerr"
  if abs(vf) lt 0 or abs(vf) gt 0.05
    echo "warning: hpf2_stage2_period2 final value off its target"
  end
    if cmerr gt cm_hpf2
      let cm_hpf2 = cmerr
    end
end


* hpf2_stage2_period3
let diff = v(b2p) - v(b2n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=2195n
meas tran vpf find v(b2p) at=2195n
meas tran vnf find v(b2n) at=2195n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf2_stage2_period3 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 2000e-9) * (time lt 2195e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 2000
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf2_stage2_period3_final_v = $&vf"
  echo "hpf2_stage2_period3_settle_ns = $&settle"
  echo "hpf2_stage2_period3_cm_error_mv = $&cmerr"
  if abs(vf) lt 0.45 or abs(vf) gt 0.55
    echo "warning: hpf2_stage2_period3 final value off its target"
  end
    if settle gt settle_hpf2
      let settle_hpf2 = settle
    end
    if cmerr gt cm_hpf2
      let cm_hpf2 = cmerr
    end
end


* hpf2_stage2_period6
let diff = v(b2p) - v(b2n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=3395n
meas tran vpf find v(b2p) at=3395n
meas tran vnf find v(b2n) at=3395n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf2_stage2_period6 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 3200e-9) * (time lt 3395e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 3200
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf2_stage2_period6_final_v = $&vf"
  echo "hpf2_stage2_period6_settle_ns = $&settle"
  echo "hpf2_stage2_period6_cm_error_mv = $&cmerr"
  if abs(vf) lt 0.8 or abs(vf) gt 1.0
    echo "warning: hpf2_stage2_period6 final value off its target"
  end
    if settle gt settle_0p9
      let settle_0p9 = settle
    end
    if cmerr gt cm_0p9
      let cm_0p9 = cmerr
    end
end


* hpf2_stage2_period7
let diff = v(b2p) - v(b2n)
let vf = 1e9
let vpf = 1e9
let vnf = 1e9
meas tran vf  find diff  at=3795n
meas tran vpf find v(b2p) at=3795n
meas tran vnf find v(b2n) at=3795n
if vf gt 1e8 or vpf gt 1e8 or vnf gt 1e8
  echo "error: hpf2_stage2_period7 final value not measured"
  let failed = failed + 1
else
  let err    = abs(diff - vf)
  let bad    = (err gt 1e-3*abs(vf)) * (time gt 3600e-9) * (time lt 3795e-9)
  let last   = vecmax(bad*time)
  let settle = 0
  if last gt 0
    let settle = last*1e9 - 3600
  end
  let cmerr = abs((vpf + vnf)/2 - vdd/2)*1e3
  echo "hpf2_stage2_period7_final_v = $&vf"
  echo "hpf2_stage2_period7_settle_ns = $&settle"
  echo "hpf2_stage2_period7_cm_error_mv = $&cmerr"
  if abs(vf) lt 0.8 or abs(vf) gt 1.0
    echo "warning: hpf2_stage2_period7 final value off its target"
  end
    if settle gt settle_0p9
      let settle_0p9 = settle
    end
    if cmerr gt cm_0p9
      let cm_0p9 = cmerr
    end
end


* figures, worst of both networks, both stages and both signs
if failed gt 0
  echo "error: $&failed measurements failed, no figure printed"
else
  let settle_ns = settle_hpf1
  if settle_hpf2 gt settle_ns
    let settle_ns = settle_hpf2
  end
  let cm_error_mv = cm_hpf1
  if cm_hpf2 gt cm_error_mv
    let cm_error_mv = cm_hpf2
  end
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
