opamp_dc: incremental DC gain over the output swing in both filter networks

********************************************************************************
* opamp_dc.sp : opamp DC gain over the output swing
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
+ 1411n {vdd/2+0.1335}  1810n {vdd/2+0.1335}  1811n {vdd/2+0.1335}  2210n {vdd/2+0.1335}  2211n {vdd/2+-0.1335}  2610n {vdd/2+-0.1335}
+ 2611n {vdd/2+-0.1335}  3010n {vdd/2+-0.1335}  3011n {vdd/2+-0.4665}  3410n {vdd/2+-0.4665}  3411n {vdd/2+-0.4665})
rinp    inps inp 100
vinn    inns 0 pwl(
+ 0n {vdd/2}  600n {vdd/2-0}  601n {vdd/2-0.4665}  1010n {vdd/2-0.4665}  1011n {vdd/2-0.4665}  1410n {vdd/2-0.4665}
+ 1411n {vdd/2-0.1335}  1810n {vdd/2-0.1335}  1811n {vdd/2-0.1335}  2210n {vdd/2-0.1335}  2211n {vdd/2--0.1335}  2610n {vdd/2--0.1335}
+ 2611n {vdd/2--0.1335}  3010n {vdd/2--0.1335}  3011n {vdd/2--0.4665}  3410n {vdd/2--0.4665}  3411n {vdd/2--0.4665})
rinn    inns inn 100
vdpa    dpas 0 pwl(
+ 0n {vdd}  996n {vdd}  997n {vdd}  1196n {vdd}  1197n {vdd}  1396n {vdd}
+ 1397n {vdd}  1596n {vdd}  1597n {vdd}  1796n {vdd}  1797n {vdd}  1996n {vdd}
+ 1997n {vdd}  2196n {vdd}  2197n {vdd}  2396n {vdd}  2397n {vdd}  2596n {vdd}
+ 2597n 0  2796n 0  2797n {vdd}  2996n {vdd}  2997n 0  3196n 0
+ 3197n {vdd}  3396n {vdd}  3397n 0  3596n 0  3597n {vdd}  3796n {vdd}
+ 3797n 0  3996n 0  3997n {vdd})
rdpa    dpas dpa 100
vdna    dnas 0 pwl(
+ 0n {vdd}  996n {vdd}  997n 0  1196n 0  1197n {vdd}  1396n {vdd}
+ 1397n 0  1596n 0  1597n {vdd}  1796n {vdd}  1797n 0  1996n 0
+ 1997n {vdd}  2196n {vdd}  2197n 0  2396n 0  2397n {vdd}  2596n {vdd}
+ 2597n {vdd}  2796n {vdd}  2797n {vdd}  2996n {vdd}  2997n {vdd}  3196n {vdd}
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
+ 0n 0  802n 0  822n {vdd/2+0.319}  1002n {vdd/2+0.319}  1022n 0  1202n 0
+ 1222n {vdd/2+0.319}  1402n {vdd/2+0.319}  1422n 0  1602n 0  1622n {vdd/2+0.0845}  1802n {vdd/2+0.0845}
+ 1822n 0  2002n 0  2022n {vdd/2+0.0845}  2202n {vdd/2+0.0845}  2222n 0  2402n 0
+ 2422n {vdd/2+-0.0845}  2602n {vdd/2+-0.0845}  2622n 0  2802n 0  2822n {vdd/2+-0.0845}  3002n {vdd/2+-0.0845}
+ 3022n 0  3202n 0  3222n {vdd/2+-0.319}  3402n {vdd/2+-0.319}  3422n 0  3602n 0
+ 3622n {vdd/2+-0.319}  3802n {vdd/2+-0.319}  3822n 0)
rcpp    cpps cpp 100
vcpn    cpns 0 pwl(
+ 0n 0  802n 0  822n {vdd/2-0.319}  1002n {vdd/2-0.319}  1022n 0  1202n 0
+ 1222n {vdd/2-0.319}  1402n {vdd/2-0.319}  1422n 0  1602n 0  1622n {vdd/2-0.0845}  1802n {vdd/2-0.0845}
+ 1822n 0  2002n 0  2022n {vdd/2-0.0845}  2202n {vdd/2-0.0845}  2222n 0  2402n 0
+ 2422n {vdd/2--0.0845}  2602n {vdd/2--0.0845}  2622n 0  2802n 0  2822n {vdd/2--0.0845}  3002n {vdd/2--0.0845}
+ 3022n 0  3202n 0  3222n {vdd/2--0.319}  3402n {vdd/2--0.319}  3422n 0  3602n 0
+ 3622n {vdd/2--0.319}  3802n {vdd/2--0.319}  3822n 0)
rcpn    cpns cpn 100
vdpb    dpbs 0 pwl(
+ 0n {vdd}  996n {vdd}  997n {vdd}  1196n {vdd}  1197n {vdd}  1396n {vdd}
+ 1397n {vdd}  1596n {vdd}  1597n {vdd}  1796n {vdd}  1797n {vdd}  1996n {vdd}
+ 1997n {vdd}  2196n {vdd}  2197n {vdd}  2396n {vdd}  2397n {vdd}  2596n {vdd}
+ 2597n 0  2796n 0  2797n {vdd}  2996n {vdd}  2997n 0  3196n 0
+ 3197n {vdd}  3396n {vdd}  3397n 0  3596n 0  3597n {vdd}  3796n {vdd}
+ 3797n 0  3996n 0  3997n {vdd})
rdpb    dpbs dpb 100
vdnb    dnbs 0 pwl(
+ 0n {vdd}  996n {vdd}  997n 0  1196n 0  1197n {vdd}  1396n {vdd}
+ 1397n 0  1596n 0  1597n {vdd}  1796n {vdd}  1797n 0  1996n 0
+ 1997n {vdd}  2196n {vdd}  2197n 0  2396n 0  2397n {vdd}  2596n {vdd}
+ 2597n {vdd}  2796n {vdd}  2797n {vdd}  2996n {vdd}  2997n {vdd}  3196n {vdd}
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
save a1p a1n a2p a2n b1p b1n b2p b2n xa1.xp xa1.xn xb2.xp xb2.xn vdd
tran 0.2n 4000n 0 0.5n
let vdd = v(vdd)[0]
let failed = 0
let gain_hpf1 = 1e9
let gain_hpf2 = 1e9

* hpf1, stage 1
let out_a1 = v(a1p) - v(a1n)
let err_a1 = v(xa1.xp) - v(xa1.xn)
let vo = 1e9
let ve = 1e9
meas tran vo find out_a1 at=1195n
meas tran ve find err_a1 at=1195n
if vo gt 1e8 or ve gt 1e8
  echo "error: point a1 at 1195 ns not measured"
  let failed = failed + 1
end
let out_a1_1196 = vo
let err_a1_1196 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_a1 at=1595n
meas tran ve find err_a1 at=1595n
if vo gt 1e8 or ve gt 1e8
  echo "error: point a1 at 1595 ns not measured"
  let failed = failed + 1
end
let out_a1_1596 = vo
let err_a1_1596 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_a1 at=1995n
meas tran ve find err_a1 at=1995n
if vo gt 1e8 or ve gt 1e8
  echo "error: point a1 at 1995 ns not measured"
  let failed = failed + 1
end
let out_a1_1996 = vo
let err_a1_1996 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_a1 at=2395n
meas tran ve find err_a1 at=2395n
if vo gt 1e8 or ve gt 1e8
  echo "error: point a1 at 2395 ns not measured"
  let failed = failed + 1
end
let out_a1_2396 = vo
let err_a1_2396 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_a1 at=2795n
meas tran ve find err_a1 at=2795n
if vo gt 1e8 or ve gt 1e8
  echo "error: point a1 at 2795 ns not measured"
  let failed = failed + 1
end
let out_a1_2796 = vo
let err_a1_2796 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_a1 at=3195n
meas tran ve find err_a1 at=3195n
if vo gt 1e8 or ve gt 1e8
  echo "error: point a1 at 3195 ns not measured"
  let failed = failed + 1
end
let out_a1_3196 = vo
let err_a1_3196 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_a1 at=3595n
meas tran ve find err_a1 at=3595n
if vo gt 1e8 or ve gt 1e8
  echo "error: point a1 at 3595 ns not measured"
  let failed = failed + 1
end
let out_a1_3596 = vo
let err_a1_3596 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_a1 at=3995n
meas tran ve find err_a1 at=3995n
if vo gt 1e8 or ve gt 1e8
  echo "error: point a1 at 3995 ns not measured"
  let failed = failed + 1
end
let out_a1_3996 = vo
let err_a1_3996 = ve
let gain = abs((out_a1_1196 - out_a1_1996)/(err_a1_1196 - err_a1_1996))
let gain_db = 20*log10(gain)
echo "gain_hpf1_stage1_1196_1996_db = $&gain_db"
if gain_db lt gain_hpf1
  let gain_hpf1 = gain_db
end
let gain = abs((out_a1_1996 - out_a1_2396)/(err_a1_1996 - err_a1_2396))
let gain_db = 20*log10(gain)
echo "gain_hpf1_stage1_1996_2396_db = $&gain_db"
if gain_db lt gain_hpf1
  let gain_hpf1 = gain_db
end
let gain = abs((out_a1_2396 - out_a1_2796)/(err_a1_2396 - err_a1_2796))
let gain_db = 20*log10(gain)
echo "gain_hpf1_stage1_2396_2796_db = $&gain_db"
if gain_db lt gain_hpf1
  let gain_hpf1 = gain_db
end
let gain = abs((out_a1_2796 - out_a1_3596)/(err_a1_2796 - err_a1_3596))
let gain_db = 20*log10(gain)
echo "gain_hpf1_stage1_2796_3596_db = $&gain_db"
if gain_db lt gain_hpf1
  let gain_hpf1 = gain_db
end

* hpf1, stage 2
let out_a2 = v(a2p) - v(a2n)
let err_a2 = v(xa1.xp) - v(xa1.xn)
let vo = 1e9
let ve = 1e9
meas tran vo find out_a2 at=1395n
meas tran ve find err_a2 at=1395n
if vo gt 1e8 or ve gt 1e8
  echo "error: point a2 at 1395 ns not measured"
  let failed = failed + 1
end
let out_a2_1396 = vo
let err_a2_1396 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_a2 at=1795n
meas tran ve find err_a2 at=1795n
if vo gt 1e8 or ve gt 1e8
  echo "error: point a2 at 1795 ns not measured"
  let failed = failed + 1
end
let out_a2_1796 = vo
let err_a2_1796 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_a2 at=2195n
meas tran ve find err_a2 at=2195n
if vo gt 1e8 or ve gt 1e8
  echo "error: point a2 at 2195 ns not measured"
  let failed = failed + 1
end
let out_a2_2196 = vo
let err_a2_2196 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_a2 at=2595n
meas tran ve find err_a2 at=2595n
if vo gt 1e8 or ve gt 1e8
  echo "error: point a2 at 2595 ns not measured"
  let failed = failed + 1
end
let out_a2_2596 = vo
let err_a2_2596 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_a2 at=2995n
meas tran ve find err_a2 at=2995n
if vo gt 1e8 or ve gt 1e8
  echo "error: point a2 at 2995 ns not measured"
  let failed = failed + 1
end
let out_a2_2996 = vo
let err_a2_2996 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_a2 at=3395n
meas tran ve find err_a2 at=3395n
if vo gt 1e8 or ve gt 1e8
  echo "error: point a2 at 3395 ns not measured"
  let failed = failed + 1
end
let out_a2_3396 = vo
let err_a2_3396 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_a2 at=3795n
meas tran ve find err_a2 at=3795n
if vo gt 1e8 or ve gt 1e8
  echo "error: point a2 at 3795 ns not measured"
  let failed = failed + 1
end
let out_a2_3796 = vo
let err_a2_3796 = ve
let gain = abs((out_a2_1396 - out_a2_2196)/(err_a2_1396 - err_a2_2196))
let gain_db = 20*log10(gain)
echo "gain_hpf1_stage2_1396_2196_db = $&gain_db"
if gain_db lt gain_hpf1
  let gain_hpf1 = gain_db
end
let gain = abs((out_a2_2196 - out_a2_2596)/(err_a2_2196 - err_a2_2596))
let gain_db = 20*log10(gain)
echo "gain_hpf1_stage2_2196_2596_db = $&gain_db"
if gain_db lt gain_hpf1
  let gain_hpf1 = gain_db
end
let gain = abs((out_a2_2596 - out_a2_2996)/(err_a2_2596 - err_a2_2996))
let gain_db = 20*log10(gain)
echo "gain_hpf1_stage2_2596_2996_db = $&gain_db"
if gain_db lt gain_hpf1
  let gain_hpf1 = gain_db
end
let gain = abs((out_a2_2996 - out_a2_3796)/(err_a2_2996 - err_a2_3796))
let gain_db = 20*log10(gain)
echo "gain_hpf1_stage2_2996_3796_db = $&gain_db"
if gain_db lt gain_hpf1
  let gain_hpf1 = gain_db
end

* hpf2, stage 1
let out_b1 = v(b1p) - v(b1n)
let err_b1 = v(xb2.xp) - v(xb2.xn)
let vo = 1e9
let ve = 1e9
meas tran vo find out_b1 at=1195n
meas tran ve find err_b1 at=1195n
if vo gt 1e8 or ve gt 1e8
  echo "error: point b1 at 1195 ns not measured"
  let failed = failed + 1
end
let out_b1_1196 = vo
let err_b1_1196 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_b1 at=1595n
meas tran ve find err_b1 at=1595n
if vo gt 1e8 or ve gt 1e8
  echo "error: point b1 at 1595 ns not measured"
  let failed = failed + 1
end
let out_b1_1596 = vo
let err_b1_1596 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_b1 at=1995n
meas tran ve find err_b1 at=1995n
if vo gt 1e8 or ve gt 1e8
  echo "error: point b1 at 1995 ns not measured"
  let failed = failed + 1
end
let out_b1_1996 = vo
let err_b1_1996 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_b1 at=2395n
meas tran ve find err_b1 at=2395n
if vo gt 1e8 or ve gt 1e8
  echo "error: point b1 at 2395 ns not measured"
  let failed = failed + 1
end
let out_b1_2396 = vo
let err_b1_2396 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_b1 at=2795n
meas tran ve find err_b1 at=2795n
if vo gt 1e8 or ve gt 1e8
  echo "error: point b1 at 2795 ns not measured"
  let failed = failed + 1
end
let out_b1_2796 = vo
let err_b1_2796 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_b1 at=3195n
meas tran ve find err_b1 at=3195n
if vo gt 1e8 or ve gt 1e8
  echo "error: point b1 at 3195 ns not measured"
  let failed = failed + 1
end
let out_b1_3196 = vo
let err_b1_3196 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_b1 at=3595n
meas tran ve find err_b1 at=3595n
if vo gt 1e8 or ve gt 1e8
  echo "error: point b1 at 3595 ns not measured"
  let failed = failed + 1
end
let out_b1_3596 = vo
let err_b1_3596 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_b1 at=3995n
meas tran ve find err_b1 at=3995n
if vo gt 1e8 or ve gt 1e8
  echo "error: point b1 at 3995 ns not measured"
  let failed = failed + 1
end
let out_b1_3996 = vo
let err_b1_3996 = ve
let gain = abs((out_b1_1196 - out_b1_1996)/(err_b1_1196 - err_b1_1996))
let gain_db = 20*log10(gain)
echo "gain_hpf2_stage1_1196_1996_db = $&gain_db"
if gain_db lt gain_hpf2
  let gain_hpf2 = gain_db
end
let gain = abs((out_b1_1996 - out_b1_2396)/(err_b1_1996 - err_b1_2396))
let gain_db = 20*log10(gain)
echo "gain_hpf2_stage1_1996_2396_db = $&gain_db"
if gain_db lt gain_hpf2
  let gain_hpf2 = gain_db
end
let gain = abs((out_b1_2396 - out_b1_2796)/(err_b1_2396 - err_b1_2796))
let gain_db = 20*log10(gain)
echo "gain_hpf2_stage1_2396_2796_db = $&gain_db"
if gain_db lt gain_hpf2
  let gain_hpf2 = gain_db
end
let gain = abs((out_b1_2796 - out_b1_3596)/(err_b1_2796 - err_b1_3596))
let gain_db = 20*log10(gain)
echo "gain_hpf2_stage1_2796_3596_db = $&gain_db"
if gain_db lt gain_hpf2
  let gain_hpf2 = gain_db
end

* hpf2, stage 2
let out_b2 = v(b2p) - v(b2n)
let err_b2 = v(xb2.xp) - v(xb2.xn)
let vo = 1e9
let ve = 1e9
meas tran vo find out_b2 at=1395n
meas tran ve find err_b2 at=1395n
if vo gt 1e8 or ve gt 1e8
  echo "error: point b2 at 1395 ns not measured"
  let failed = failed + 1
end
let out_b2_1396 = vo
let err_b2_1396 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_b2 at=1795n
meas tran ve find err_b2 at=1795n
if vo gt 1e8 or ve gt 1e8
  echo "error: point b2 at 1795 ns not measured"
  let failed = failed + 1
end
let out_b2_1796 = vo
let err_b2_1796 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_b2 at=2195n
meas tran ve find err_b2 at=2195n
if vo gt 1e8 or ve gt 1e8
  echo "error: point b2 at 2195 ns not measured"
  let failed = failed + 1
end
let out_b2_2196 = vo
let err_b2_2196 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_b2 at=2595n
meas tran ve find err_b2 at=2595n
if vo gt 1e8 or ve gt 1e8
  echo "error: point b2 at 2595 ns not measured"
  let failed = failed + 1
end
let out_b2_2596 = vo
let err_b2_2596 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_b2 at=2995n
meas tran ve find err_b2 at=2995n
if vo gt 1e8 or ve gt 1e8
  echo "error: point b2 at 2995 ns not measured"
  let failed = failed + 1
end
let out_b2_2996 = vo
let err_b2_2996 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_b2 at=3395n
meas tran ve find err_b2 at=3395n
if vo gt 1e8 or ve gt 1e8
  echo "error: point b2 at 3395 ns not measured"
  let failed = failed + 1
end
let out_b2_3396 = vo
let err_b2_3396 = ve
let vo = 1e9
let ve = 1e9
meas tran vo find out_b2 at=3795n
meas tran ve find err_b2 at=3795n
if vo gt 1e8 or ve gt 1e8
  echo "error: point b2 at 3795 ns not measured"
  let failed = failed + 1
end
let out_b2_3796 = vo
let err_b2_3796 = ve
let gain = abs((out_b2_1396 - out_b2_2196)/(err_b2_1396 - err_b2_2196))
let gain_db = 20*log10(gain)
echo "gain_hpf2_stage2_1396_2196_db = $&gain_db"
if gain_db lt gain_hpf2
  let gain_hpf2 = gain_db
end
let gain = abs((out_b2_2196 - out_b2_2596)/(err_b2_2196 - err_b2_2596))
let gain_db = 20*log10(gain)
echo "gain_hpf2_stage2_2196_2596_db = $&gain_db"
if gain_db lt gain_hpf2
  let gain_hpf2 = gain_db
end
let gain = abs((out_b2_2596 - out_b2_2996)/(err_b2_2596 - err_b2_2996))
let gain_db = 20*log10(gain)
echo "gain_hpf2_stage2_2596_2996_db = $&gain_db"
if gain_db lt gain_hpf2
  let gain_hpf2 = gain_db
end
let gain = abs((out_b2_2996 - out_b2_3796)/(err_b2_2996 - err_b2_3796))
let gain_db = 20*log10(gain)
echo "gain_hpf2_stage2_2996_3796_db = $&gain_db"
if gain_db lt gain_hpf2
  let gain_hpf2 = gain_db
end

* figures, worst of both networks and both stages
if failed gt 0
  echo "error: $&failed measurements failed, no figure printed"
else
  let gain_db = gain_hpf1
  if gain_hpf2 lt gain_db
    let gain_db = gain_hpf2
  end
  echo "gain_hpf1_db = $&gain_hpf1"
  echo "gain_hpf2_db = $&gain_hpf2"
  echo "gain_db = $&gain_db"
end
.endc
.end
