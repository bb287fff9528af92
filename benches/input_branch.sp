olavex input branches of paths A and B, sampled phase delay at 1.2525 MHz

********************************************************************************
* input_branch.sp : input branch delay, path A against path B
********************************************************************************

.param cm    = {vdd/2}
.param swing = 0.1
.param fin   = 1.2525e6

* differential tone through 100 ohm
* -180.36 degrees puts a rising zero crossing at 400 ns, a falling one at 799.2 ns
vinp    sp      0       sin({cm} {swing}  {fin} 0 0 -180.36)
vinn    sn      0       sin({cm} {-swing} {fin} 0 0 -180.36)
rinp    sp      inp     100
rinn    sn      inn     100

* clocks, 1 ns edges, through 50 ohm
* both paths sample at the same instants, 15 ns after each zero crossing
* the ground switches of a run on p1 here; in olavex they run on p2b, which
* is high from 1 ns after the sampling instant on, so the sampled charge is the same
vp1     c1      0       pwl(0 {vdd} 200n {vdd} 201n 0 420n 0 421n {vdd} 611n {vdd} 612n 0)
vp2e    c2e     0       pwl(0 0 203n 0 204n {vdd} 414.5n {vdd} 415.5n 0 614n 0 615n {vdd} 813.7n {vdd} 814.7n 0)
rp1     c1      p1      50
rp2e    c2e     p2e     50

* path A
xrap    inp  aap  0    rppd w=6.5u l=66u
xran    inn  aan  0    rppd w=6.5u l=66u
xsaap   aap  p1   0    0    sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
xsaan   aan  p1   0    0    sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
xcap    bap  aap  cap_cmim w=52.9u l=52.9u
xcan    ban  aan  cap_cmim w=52.9u l=52.9u
xsbap   bap  p2e  0    0    sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsban   ban  p2e  0    0    sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsxap   bap  p1   0    0    sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsxan   ban  p1   0    0    sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwaap   aap  0    cparasitic c=15f
xwaan   aan  0    cparasitic c=15f
xwbap   bap  0    cparasitic c=25f
xwban   ban  0    cparasitic c=25f

* path B
xrbp    inp  abp  0    rppd w=6.5u l=66u
xrbn    inn  abn  0    rppd w=6.5u l=66u
xsabp   abp  p1   0    0    sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
xsabn   abn  p1   0    0    sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
xcbp    bbp  abp  cap_cmim w=52.9u l=52.9u
xcbn    bbn  abn  cap_cmim w=52.9u l=52.9u
xsbbp   bbp  p2e  0    0    sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsbbn   bbn  p2e  0    0    sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsxbp   bbp  p1   0    0    sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsxbn   bbn  p1   0    0    sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwabp   abp  0    cparasitic c=15f
xwabn   abn  0    cparasitic c=15f
xwbbp   bbp  0    cparasitic c=25f
xwbbn   bbn  0    cparasitic c=25f

.control
save v(aap) v(aan) v(bap) v(ban) v(abp) v(abn) v(bbp) v(bbn)
tran 0.1n 830n 0 0.2n

* charge held on Cin 3 ns after each sampling instant, as a differential voltage
* sentinels: a measure that fails leaves them at 1 kV
let held_a = v(aap) - v(bap) - v(aan) + v(ban)
let held_b = v(abp) - v(bbp) - v(abn) + v(bbn)
let rise_a = 1000
let rise_b = 1000
let fall_a = 1000
let fall_b = 1000
meas tran rise_a find held_a at=418n
meas tran rise_b find held_b at=418n
meas tran fall_a find held_a at=817.7n
meas tran fall_b find held_b at=817.7n

* phase delay of each path
* the rising and falling crossings flip the sign of the delay term but not
* of an offset from switch charge injection, so their difference drops it
let omega = 2 * pi * 1.2525e6
let slope = 2 * 0.1 * omega
let delay_a = 15e-9 - (rise_a - fall_a) / (2 * slope)
let delay_b = 15e-9 - (rise_b - fall_b) / (2 * slope)

* first-order gain at that phase, then once more
let slope = slope * cos(omega * delay_a)
let delay_a = 15e-9 - (rise_a - fall_a) / (2 * slope)
let delay_b = 15e-9 - (rise_b - fall_b) / (2 * slope)

let delay_a_ns = delay_a * 1e9
let delay_b_ns = delay_b * 1e9
let delay_ps = (delay_a - delay_b) * 1e12
if (abs(rise_a) < 1) & (abs(rise_b) < 1) & (abs(fall_a) < 1) & (abs(fall_b) < 1)
  echo "delay_a_ns = $&delay_a_ns"
  echo "delay_b_ns = $&delay_b_ns"
  echo "delay_ps = $&delay_ps"
else
  echo "input_branch: a held sample was not measured, figures withheld"
end
.endc

.end
