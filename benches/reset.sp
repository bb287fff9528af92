olavex reset: overload burst, reset, release around a clk edge

********************************************************************************
* reset.sp : state clearing and release order after reset
********************************************************************************
.include cells/olavex_hpf1.spice
.include cells/olavex_hpf2.spice
.include cells/olavex_path.spice
.include cells/olavex.spice

.param burst = 1
.param trel  = 12.018u

* supplies and references
vvdd    vdd_s   0       {vdd}
rvdd    vdd_s   vdd     0.2
cvdd    vdd     0       1n
vvddd   vddd_s  0       {vddd}
rvddd   vddd_s  vddd    0.2
cvddd   vddd    0       1n
vvrefp  vrefp_s 0       1.0
rvrefp  vrefp_s vrefp   50
vvrefn  vrefn_s 0       0
rvrefn  vrefn_s vrefn   50

* input: twice full scale until 8 us, then zero
binp    inp_s   0       v = {vdd/2} + 0.2*{burst}*sin(7.8697e6*time)*(time < 8u)
rinp    inp_s   vinp    100
binn    inn_s   0       v = {vdd/2} - 0.2*{burst}*sin(7.8697e6*time)*(time < 8u)
rinn    inn_s   vinn    100

* clock; reset at start-up, again from 9 us, released at trel
vclk    clk_s   0       pulse(0 {vddd} 20n 1n 1n 99n 200n)
rclk    clk_s   clk     50
vrst    rst_s   0       pwl(0 0 1u 0 1.001u {vddd} 9u {vddd} 9.001u 0 {trel} 0 {trel+1n} {vddd})
rrst    rst_s   rst_n   1k

xcload  dout    0       cparasitic c=100f
xdut    vinp vinn clk rst_n vrefp vrefn dout vdd vddd 0 olavex

.save v(xdut.pa) v(xdut.pb) i(vvdd)
.save v(xdut.xpa.v1p) v(xdut.xpa.v1n) v(xdut.xpa.v2p) v(xdut.xpa.v2n)
.save v(xdut.xpb.v1p) v(xdut.xpb.v1n) v(xdut.xpb.v2p) v(xdut.xpb.v2n)

.control
set num_threads=1
let offsets = vector(3)
let offsets[0] = 12.018e-6
let offsets[1] = 12.0205e-6
let offsets[2] = 12.022e-6
let n = 0
while n < 3
  let treln = offsets[n]
  let k = n + 1
  alterparam trel = $&treln
  * clean run: no burst before the reset
  alterparam burst = 0
  reset
  tran 2n 15u 0 5n
  let s1a = v(xdut.xpa.v1p) - v(xdut.xpa.v1n)
  let s2a = v(xdut.xpa.v2p) - v(xdut.xpa.v2n)
  let s1b = v(xdut.xpb.v1p) - v(xdut.xpb.v1n)
  let s2b = v(xdut.xpb.v2p) - v(xdut.xpb.v2n)
  * a run that ngspice stops leaves old values in its measures, so the
  * residues are printed only when both runs of a release reach 15 us
  let clean_done = time[length(time)-1] ge 14.99e-6
  set clean_ok = $&clean_done
  meas tran ta when v(xdut.pa)=0.5 rise=1 from=$&treln
  meas tran tb when v(xdut.pb)=0.5 rise=1 from=$&treln
  let qa = ta + 180e-9
  let qb = tb + 180e-9
  meas tran c1a find s1a at=$&qa
  meas tran c2a find s2a at=$&qa
  meas tran c1b find s1b at=$&qb
  meas tran c2b find s2b at=$&qb
  meas tran idd_reset avg i(vvdd) from=10u to=11.8u
  meas tran idd_run avg i(vvdd) from=2u to=8u
  let order = tb lt ta
  let reset_ua = -1e6*idd_reset
  let run_ua = -1e6*idd_run
  if clean_done
    echo "b_phase_first_$&k = $&order"
    echo "idd_reset_ua_$&k = $&reset_ua"
    echo "idd_run_ua_$&k = $&run_ua"
  end
  set c1a = $&c1a
  set c2a = $&c2a
  set c1b = $&c1b
  set c2b = $&c2b
  * the same release after an overload burst
  alterparam burst = 1
  reset
  tran 2n 15u 0 5n
  let s1a = v(xdut.xpa.v1p) - v(xdut.xpa.v1n)
  let s2a = v(xdut.xpa.v2p) - v(xdut.xpa.v2n)
  let s1b = v(xdut.xpb.v1p) - v(xdut.xpb.v1n)
  let s2b = v(xdut.xpb.v2p) - v(xdut.xpb.v2n)
  let burst_done = time[length(time)-1] ge 14.99e-6
  meas tran ua when v(xdut.pa)=0.5 rise=1 from=$&treln
  meas tran ub when v(xdut.pb)=0.5 rise=1 from=$&treln
  let ra = ua + 180e-9
  let rb = ub + 180e-9
  meas tran d1a find s1a at=$&ra
  meas tran d2a find s2a at=$&ra
  meas tran d1b find s1b at=$&rb
  meas tran d2b find s2b at=$&rb
  let e1 = 1e3*abs(d1a - $c1a)
  let e2 = 1e3*abs(d2a - $c2a)
  let e3 = 1e3*abs(d1b - $c1b)
  let e4 = 1e3*abs(d2b - $c2b)
  if $clean_ok and burst_done
    echo "residue_hpf1a_mv_$&k = $&e1"
    echo "residue_hpf2a_mv_$&k = $&e2"
    echo "residue_hpf1b_mv_$&k = $&e3"
    echo "residue_hpf2b_mv_$&k = $&e4"
  else
    echo "release $&k: a run stopped early, no residue"
  end
  let n = n + 1
end
.endc
