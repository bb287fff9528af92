olavex reset: overload burst, reset, release on bench phases

********************************************************************************
* reset.sp : state clearing, release order and recovery after reset
********************************************************************************
.include cells/olavex_hpf1.spice
.include cells/olavex_hpf2.spice
.include cells/olavex_path.spice
.include cells/olavex.spice

* Settings of the whole-modulator bench, for run time, except trtol
* trtol stays at its default of 7. At 20 the step through a comparator's
* regeneration spans it in two time points, and a third to a half of the
* decisions went against inputs of up to 0.39 V.
.option method=gear reltol=2e-3 abstol=1e-9 vntol=1e-5 klu

********************************************************************************
* Timing
********************************************************************************
* The core converts from the first release (edge t1), takes the burst until
* bend, enters reset at edge te and is released for the second time around
* edge t2. Every edge at t1, te and t2 starts a pa slot.
* A path idles at zero input in runs of one decision up to about 20 us long,
* so the -6 dBFS tone follows the burst. Each path sees the tone near fs/4
* through a slow envelope, and its start is placed so that both paths see
* about 0.7 of its peak over the 20 us after the release.
.param period  = 200n
.param ramp    = 1.25n              $ 1 ns from 10 to 90 %
.param gap     = 3n                 $ non-overlap at 50 %
.param early   = 1n                 $ early phases fall ahead of their phase
.param t1      = 1u
.param te      = 5u
.param t2      = 7u
.param bend    = 4.992016u          $ ten half cycles of the burst after t1
.param tone    = 5.3024u            $ both paths see 0.71 of the peak at t2
.param entry   = {te + 10n}         $ rst rises after pb has fallen

* cases, set by the control loop
.param burst   = 1
.param ahead   = 0                  $ rst falls this many periods before t2
.param bfirst  = 0                  $ pb runs first after the release
.param toggle  = 0                  $ ra and rb toggle through reset

.param trst    = {t2 - ahead*period}
.param width   = {period - gap - ramp}
.param adelay  = {t2 + gap + bfirst*period - ramp/2}
.param bdelay  = {t2 + gap + (1 - bfirst)*period - ramp/2}
.param seldel  = {t2 + (1 - bfirst)*period - ramp/2}
.param hold    = {(1 - toggle)*vdd}

********************************************************************************
* Supplies, references and input
********************************************************************************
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

* burst at twice full scale, then the -6 dBFS tone from reset on
* The second source starts at a zero crossing of the first one and cancels it
* exactly, so the burst ends without a step.
vinp1   inp_s   inp_1   sin(0 {0.4*burst} 1.2525meg {t1})
vinp2   inp_1   inp_2   sin(0 {-0.4*burst} 1.2525meg {bend})
vinp3   inp_2   inp_3   sin(0 0.1 1.2525meg {tone})
vinp0   inp_3   0       {vdd/2}
rinp    inp_s   vinp    100
vinn1   inn_s   inn_1   sin(0 {-0.4*burst} 1.2525meg {t1})
vinn2   inn_1   inn_2   sin(0 {0.4*burst} 1.2525meg {bend})
vinn3   inn_2   inn_3   sin(0 -0.1 1.2525meg {tone})
vinn0   inn_3   0       {vdd/2}
rinn    inn_s   vinn    100

********************************************************************************
* Phases
********************************************************************************
* Each port sums a run before reset (ten slots), a run after it, and its
* reset level. With toggle set, ra and rb keep their rhythm through reset in
* place of their reset level.
* Each port's series resistor is the clock generator's driver resistance at
* tt, as in the DRIVER table of benches/modulator.py; change both together.

* pa and pab
vpa1    pa_s    pa_1    pulse(0 {vdd} {t1+gap-ramp/2} {ramp} {ramp} {width} {2*period} 10)
vpa2    pa_1    0       pulse(0 {vdd} {adelay} {ramp} {ramp} {width} {2*period})
rdpa    pa_s    pa      300
vpab1   pab_s   pab_1   pulse(0 {-vdd} {t1+gap-ramp/2} {ramp} {ramp} {width} {2*period} 10)
vpab2   pab_1   pab_2   pulse(0 {-vdd} {adelay} {ramp} {ramp} {width} {2*period})
vpab0   pab_2   0       {vdd}
rdpab   pab_s   pab     20

* pb and pbb
vpb1    pb_s    pb_1    pulse(0 {vdd} {t1+period+gap-ramp/2} {ramp} {ramp} {width} {2*period} 10)
vpb2    pb_1    0       pulse(0 {vdd} {bdelay} {ramp} {ramp} {width} {2*period})
rdpb    pb_s    pb      300
vpbb1   pbb_s   pbb_1   pulse(0 {-vdd} {t1+period+gap-ramp/2} {ramp} {ramp} {width} {2*period} 10)
vpbb2   pbb_1   pbb_2   pulse(0 {-vdd} {bdelay} {ramp} {ramp} {width} {2*period})
vpbb0   pbb_2   0       {vdd}
rdpbb   pbb_s   pbb     20

* early phases, whose reset level ends 1 ns ahead of the others
vpae1   pae_s   pae_1   pulse(0 {vdd} {t1+gap-ramp/2} {ramp} {ramp} {width-early} {2*period} 10)
vpae2   pae_1   pae_2   pulse(0 {vdd} {adelay} {ramp} {ramp} {width-early} {2*period})
vpae0   pae_2   0       pwl(0 {vdd} {t1-early-ramp/2} {vdd} {t1-early+ramp/2} 0 {entry-ramp/2} 0
+                           {entry+ramp/2} {vdd} {trst-early-ramp/2} {vdd} {trst-early+ramp/2} 0)
rdpae   pae_s   pae     300
vpbe1   pbe_s   pbe_1   pulse(0 {vdd} {t1+period+gap-ramp/2} {ramp} {ramp} {width-early} {2*period} 10)
vpbe2   pbe_1   pbe_2   pulse(0 {vdd} {bdelay} {ramp} {ramp} {width-early} {2*period})
vpbe0   pbe_2   0       pwl(0 {vdd} {t1-early-ramp/2} {vdd} {t1-early+ramp/2} 0 {entry-ramp/2} 0
+                           {entry+ramp/2} {vdd} {trst-early-ramp/2} {vdd} {trst-early+ramp/2} 0)
rdpbe   pbe_s   pbe     300

* releases
vra1    ra_s    ra_1    pulse(0 {vdd} {t1+gap-ramp/2} {ramp} {ramp} {width} {2*period} 10)
vra2    ra_1    ra_2    pulse(0 {vdd} {adelay} {ramp} {ramp} {width} {2*period})
vra3    ra_2    ra_3    pulse(0 {toggle*vdd} {adelay-t2+te} {ramp} {ramp} {width} {2*period} 5)
vra0    ra_3    0       pwl(0 {vdd} {t1-ramp/2} {vdd} {t1+ramp/2} 0 {entry-ramp/2} 0
+                           {entry+ramp/2} {hold} {trst-ramp/2} {hold} {trst+ramp/2} 0)
rdra    ra_s    ra      550
vrb1    rb_s    rb_1    pulse(0 {vdd} {t1+period+gap-ramp/2} {ramp} {ramp} {width} {2*period} 10)
vrb2    rb_1    rb_2    pulse(0 {vdd} {bdelay} {ramp} {ramp} {width} {2*period})
vrb3    rb_2    rb_3    pulse(0 {toggle*vdd} {bdelay-t2+te} {ramp} {ramp} {width} {2*period} 5)
vrb0    rb_3    0       pwl(0 {vdd} {t1-ramp/2} {vdd} {t1+ramp/2} 0 {entry-ramp/2} 0
+                           {entry+ramp/2} {hold} {trst-ramp/2} {hold} {trst+ramp/2} 0)
rdrb    rb_s    rb      550

* reset and its complement
vrst    rst_s   0       pwl(0 {vdd} {t1-ramp/2} {vdd} {t1+ramp/2} 0 {entry-ramp/2} 0
+                           {entry+ramp/2} {vdd} {trst-ramp/2} {vdd} {trst+ramp/2} 0)
rdrst   rst_s   rst     650
vrstb   rstb_s  0       pwl(0 0 {t1-ramp/2} 0 {t1+ramp/2} {vdd} {entry-ramp/2} {vdd}
+                           {entry+ramp/2} 0 {trst-ramp/2} 0 {trst+ramp/2} {vdd})
rdrstb  rstb_s  rstb    2000

* output mux select, high while pb runs
vsel1   sel_s   sel_1   pulse(0 {vdd} {t1+period-ramp/2} {ramp} {ramp} {period-ramp} {2*period} 10)
vsel2   sel_1   sel_2   pulse(0 {vdd} {seldel} {ramp} {ramp} {period-ramp} {2*period})
vsel0   sel_2   0       pwl(0 {vdd} {t1-ramp/2} {vdd} {t1+ramp/2} 0 {entry-ramp/2} 0
+                           {entry+ramp/2} {vdd} {trst-ramp/2} {vdd} {trst+ramp/2} 0)
rdsel   sel_s   sel     1300

********************************************************************************
* Core
********************************************************************************
xcload  dout    0       cparasitic c=100f
xdut    vinp vinn pa pab pb pbb pae pbe ra rb rst rstb sel vrefp vrefn dout vdd vddd 0
+       olavex

.save v(pa) v(pb) v(vdd) i(vvdd) v(xdut.ya) v(xdut.yb)
.save v(xdut.xpa.v1p) v(xdut.xpa.v1n) v(xdut.xpa.v2p) v(xdut.xpa.v2n)
.save v(xdut.xpb.v1p) v(xdut.xpb.v1n) v(xdut.xpb.v2p) v(xdut.xpb.v2n)

********************************************************************************
* Cases
********************************************************************************
* 1: rst falls 3 ns before pa rises, the latest release
* 2: rst falls one period earlier, with pb's slot left empty. The contract sets
*    no earliest time, and a release one clock edge early gives this.
* 3: pb runs first, as after a missed or extra clock edge
.control
set num_threads=1
let aheads = 0*vector(3)
let aheads[1] = 1
let bfirsts = 0*vector(3)
let bfirsts[2] = 1
let k = 0
while k < 3
  let case = k + 1
  let a = aheads[k]
  let b = bfirsts[k]
  let trel = 7e-6 - a*200e-9
  let qfrom = trel - 0.75e-6
  let qto = trel - 50e-9
  let wend = trel + 20e-6
  let wmid = trel + 10e-6
  alterparam ahead = $&a
  alterparam bfirst = $&b

  * clean release, no burst
  * ngspice has stopped these runs about a nanosecond into a clock edge
  * ("timestep too small" at vdd), so a stopped run is repeated at half and
  * then a quarter of reltol.
  alterparam burst = 0
  let stop = trel + 0.6e-6
  let tries = 0
  let done = 0
  while (done eq 0) and (tries lt 3)
    reset
    let tol = 2e-3/(2^tries)
    option reltol=$&tol
    tran 2n $&stop 0 10n
    let done = time[length(time)-1] ge stop - 1e-9
    let tries = tries + 1
  end
  set clean_ok = $&done
  set clean_tries = $&tries
  let s1a = v(xdut.xpa.v1p) - v(xdut.xpa.v1n)
  let s2a = v(xdut.xpa.v2p) - v(xdut.xpa.v2n)
  let s1b = v(xdut.xpb.v1p) - v(xdut.xpb.v1n)
  let s2b = v(xdut.xpb.v2p) - v(xdut.xpb.v2n)
  let mid = 0.5*mean(v(vdd))
  meas tran ta when v(pa)=$&mid rise=1 from=$&trel
  meas tran tb when v(pb)=$&mid rise=1 from=$&trel
  let qa = ta + 180e-9
  let qb = tb + 180e-9
  meas tran c1a find s1a at=$&qa
  meas tran c2a find s2a at=$&qa
  meas tran c1b find s1b at=$&qb
  meas tran c2b find s2b at=$&qb
  meas tran ca find v(xdut.ya) at=$&qa
  meas tran cb find v(xdut.yb) at=$&qb
  meas tran idd_run avg i(vvdd) from=2e-6 to=4.95e-6
  meas tran idd_reset avg i(vvdd) from=$&qfrom to=$&qto
  let order = tb lt ta
  let run_ua = -1e6*idd_run
  let reset_ua = -1e6*idd_reset
  set c1a = $&c1a
  set c2a = $&c2a
  set c1b = $&c1b
  set c2b = $&c2b
  let bit = ca gt mid
  set bita = $&bit
  let bit = cb gt mid
  set bitb = $&bit
  set order = $&order
  set run_ua = $&run_ua
  set reset_ua = $&reset_ua

  * the same release after the burst, 20 us on
  alterparam burst = 1
  let tries = 0
  let done = 0
  while (done eq 0) and (tries lt 3)
    reset
    let tol = 2e-3/(2^tries)
    option reltol=$&tol
    tran 2n $&wend 0 10n
    let done = time[length(time)-1] ge wend - 1e-9
    let tries = tries + 1
  end
  let n = length(time)
  let burst_done = done
  let s1a = v(xdut.xpa.v1p) - v(xdut.xpa.v1n)
  let s2a = v(xdut.xpa.v2p) - v(xdut.xpa.v2n)
  let s1b = v(xdut.xpb.v1p) - v(xdut.xpb.v1n)
  let s2b = v(xdut.xpb.v2p) - v(xdut.xpb.v2n)
  let mid = 0.5*mean(v(vdd))
  meas tran ua when v(pa)=$&mid rise=1 from=$&trel
  meas tran ub when v(pb)=$&mid rise=1 from=$&trel
  let qa = ua + 180e-9
  let qb = ub + 180e-9
  meas tran d1a find s1a at=$&qa
  meas tran d2a find s2a at=$&qa
  meas tran d1b find s1b at=$&qb
  meas tran d2b find s2b at=$&qb
  meas tran da find v(xdut.ya) at=$&qa
  meas tran db find v(xdut.yb) at=$&qb
  meas tran idd_after avg i(vvdd) from=$&wmid to=$&wend
  meas tran idd_burst avg i(vvdd) from=$&qfrom to=$&qto
  let e1 = 1e3*abs(d1a - $c1a)
  let e2 = 1e3*abs(d2a - $c2a)
  let e3 = 1e3*abs(d1b - $c1b)
  let e4 = 1e3*abs(d2b - $c2b)
  let burst_reset_ua = -1e6*idd_burst
  let after_ua = -1e6*idd_after

  * conversion after the release
  let after = time gt trel
  let late = time gt wmid
  let ha = v(xdut.ya) gt mid
  let hb = v(xdut.yb) gt mid
  let fa = abs(ha[1,n-1] - ha[0,n-2])
  let fb = abs(hb[1,n-1] - hb[0,n-2])
  let toggles_a = mean(fa*after[1,n-1])*(n - 1)
  let toggles_b = mean(fb*after[1,n-1])*(n - 1)
  let late_a = mean(fa*late[1,n-1])*(n - 1)
  let late_b = mean(fb*late[1,n-1])*(n - 1)
  let bita_burst = da gt mid
  let bitb_burst = db gt mid
  let fine = burst_done
  set burst_ok = $&fine
  set bit_a_burst = $&bita_burst
  set bit_b_burst = $&bitb_burst
  set burst_tries = $&tries
  set figures = ( $&burst_reset_ua $&after_ua $&e1 $&e2 $&e3 $&e4 $&toggles_a $&toggles_b )
  set toggled = ( $&late_a $&late_b )

  * filter states 2 ns before each edge, on a 2 ns grid
  linearize
  let slot = (time - 7e-6)/200e-9
  let edge = (abs(slot - floor(slot) - 0.99) lt 0.004)*(time gt trel)
  let peak1a = vecmax(abs(v(xdut.xpa.v1p) - v(xdut.xpa.v1n))*edge)
  let peak2a = vecmax(abs(v(xdut.xpa.v2p) - v(xdut.xpa.v2n))*edge)
  let peak1b = vecmax(abs(v(xdut.xpb.v1p) - v(xdut.xpb.v1n))*edge)
  let peak2b = vecmax(abs(v(xdut.xpb.v2p) - v(xdut.xpb.v2n))*edge)
  let peaks = (peak1a lt 0.5)*(peak2a lt 0.5)*(peak1b lt 0.5)*(peak2b lt 0.5)
  let converts = ($toggled[1] ge 5)*($toggled[2] ge 5)*peaks

  * A run that ngspice stops keeps old values in its measures, so the figures
  * of a case are printed only when both of its runs finished.
  if $clean_ok and $burst_ok
    echo "tries_clean_$&case = $clean_tries"
    echo "tries_burst_$&case = $burst_tries"
    echo "b_first_$&case = $order"
    echo "idd_run_ua_$&case = $run_ua"
    echo "idd_reset_ua_$&case = $reset_ua"
    echo "idd_reset_burst_ua_$&case = $figures[1]"
    echo "idd_after_ua_$&case = $figures[2]"
    echo "first_bit_a_clean_$&case = $bita"
    echo "first_bit_a_burst_$&case = $bit_a_burst"
    echo "first_bit_b_clean_$&case = $bitb"
    echo "first_bit_b_burst_$&case = $bit_b_burst"
    echo "residue_hpf1a_mv_$&case = $figures[3]"
    echo "residue_hpf2a_mv_$&case = $figures[4]"
    echo "residue_hpf1b_mv_$&case = $figures[5]"
    echo "residue_hpf2b_mv_$&case = $figures[6]"
    echo "toggles_a_$&case = $figures[7]"
    echo "toggles_b_$&case = $figures[8]"
    echo "toggles_late_a_$&case = $toggled[1]"
    echo "toggles_late_b_$&case = $toggled[2]"
    echo "peak_hpf1a_v_$&case = $&peak1a"
    echo "peak_hpf2a_v_$&case = $&peak2a"
    echo "peak_hpf1b_v_$&case = $&peak1b"
    echo "peak_hpf2b_v_$&case = $&peak2b"
    echo "converts_$&case = $&converts"
  else
    echo "finished_$&case = 0"
  end
  let k = k + 1
end
.endc
