Olavex clock generator bench

********************************************************************************
* clkgen.sp : phase timing, reset order and supply crossings
********************************************************************************

* supplies
vdd     vdd     0  {vdd}
vddd    vddd    0  {vddd}
vss     vss     0  0

* 5 MHz clock, stopped low after 2.15 us; reset released at 450 ns, asserted again at 3.6 us
.param duty=0.5
vclkr   clkrun  0  pulse(0 {vddd} 100n 1n 1n {duty*200n-1n} 200n)
bclk    clks    0  v = v(clkrun) * (time < 2150n ? 1 : 0)
rclk    clks    clk    100
vrst    rsts    0  pwl(0 0 450n 0 451n {vddd} 3600n {vddd} 3601n 0)
rrst    rsts    rst_n  1k

xclk clk rst_n pa pab pb pbb pae pbe ra rb rst rstb sel vdd vddd vss olavex_clkgen

* loads
xlpa    pa      0  cparasitic c=5p
xlpb    pb      0  cparasitic c=5p
xlpab   pab     0  cparasitic c=8p
xlpbb   pbb     0  cparasitic c=8p
xlpae   pae     0  cparasitic c=3p
xlpbe   pbe     0  cparasitic c=3p
xlra    ra      0  cparasitic c=1p
xlrb    rb      0  cparasitic c=1p
xlrst   rst     0  cparasitic c=1p
xlrstb  rstb    0  cparasitic c=0.5p
xlsel   sel     0  cparasitic c=20f

.control
set num_threads=1
save vdd vddd clk pa pab pb pbb pae pbe ra rb rst rstb sel vdd#branch vddd#branch
tran 0.1n 3700n
meas tran vh  find v(vdd) at=10n
let lo = 0.1*vh
let mid = 0.5*vh
let hi = 0.9*vh

* reset state
meas tran r_pa   find v(pa)  at=400n
meas tran r_pb   find v(pb)  at=400n
meas tran r_pae  find v(pae) at=400n
meas tran r_pbe  find v(pbe) at=400n
meas tran r_ra   find v(ra)  at=400n
meas tran r_rb   find v(rb)  at=400n
meas tran r_rst  find v(rst) at=400n
meas tran a_pa   find v(pa)  at=3650n
meas tran a_pb   find v(pb)  at=3650n
meas tran a_rst  find v(rst) at=3650n
let reset_ok = (r_pa lt lo) and (r_pb lt lo) and (r_pae gt hi) and (r_pbe gt hi) and (r_ra gt hi) and (r_rb gt hi) and (r_rst gt hi)
let reset_async_ok = (a_pa lt lo) and (a_pb lt lo) and (a_rst gt hi)

* first phase after release
meas tran tpb_up1 when v(pb)=mid rise=1
meas tran tpa_up1 when v(pa)=mid rise=1
let first_is_b = tpb_up1 lt tpa_up1

* non-overlap at 10 % of vdd, both directions
meas tran tpb_lo1  when v(pb)=lo  fall=1
meas tran tpa_lo1  when v(pa)=lo  rise=1
meas tran tpa_lo2  when v(pa)=lo  fall=1
meas tran tpb_lo2  when v(pb)=lo  rise=2
meas tran tpae_up  when v(pae)=lo rise=1
meas tran tpbe_up  when v(pbe)=lo rise=1
let nonoverlap_ba_ns = (tpa_lo1 - tpb_lo1)/1n
let nonoverlap_ab_ns = (tpb_lo2 - tpa_lo2)/1n
let early_rise_ba_ns = (tpae_up - tpb_lo1)/1n
let early_rise_ab_ns = (tpbe_up - tpa_lo2)/1n

* early fall: early phase at 10 % before the phase leaves 90 %
meas tran tpbe_dn  when v(pbe)=lo  fall=1
meas tran tpb_hi   when v(pb)=hi   fall=1
meas tran tpae_dn  when v(pae)=lo  fall=2
meas tran tpa_hi   when v(pa)=hi   fall=1
let early_b_ns = (tpb_hi - tpbe_dn)/1n
let early_a_ns = (tpa_hi - tpae_dn)/1n

* sampling edges from the clock
meas tran tsb trig v(clk) val=mid rise=5 targ v(pbe) val=mid fall=1
meas tran tsa trig v(clk) val=mid rise=6 targ v(pae) val=mid fall=2
let sample_delay_ns = tsb/1n
let sample_skew_ps  = (tsa - tsb)/1p
meas tran tsel trig v(clk) val=mid rise=5 targ v(sel) val=mid fall=1
let sel_delay_ns = tsel/1n

* phase edges into the loads
meas tran tfpb trig v(pb)  val=hi fall=1 targ v(pb)  val=lo fall=1
meas tran trpa trig v(pa)  val=lo rise=1 targ v(pa)  val=hi rise=1
meas tran tfpbb trig v(pbb) val=lo rise=1 targ v(pbb) val=hi rise=1
let edge_max_ns = max(max(tfpb, trpa), tfpbb)/1n

* currents: running, and stopped clock
meas tran idd_run  avg i(vdd)  from=900n  to=1300n
meas tran iddd_run avg i(vddd) from=900n  to=1300n
meas tran idd_stat avg i(vdd)  from=3000n to=3500n
meas tran iddd_stat avg i(vddd) from=3000n to=3500n
let idd_run_ua   = -idd_run/1u
let iddd_run_ua  = -iddd_run/1u
let idd_static_na  = -idd_stat/1n
let iddd_static_na = -iddd_stat/1n

echo "reset_ok = $&reset_ok"
echo "reset_async_ok = $&reset_async_ok"
echo "first_is_b = $&first_is_b"
echo "nonoverlap_ba_ns = $&nonoverlap_ba_ns"
echo "nonoverlap_ab_ns = $&nonoverlap_ab_ns"
echo "early_rise_ba_ns = $&early_rise_ba_ns"
echo "early_rise_ab_ns = $&early_rise_ab_ns"
echo "early_b_ns = $&early_b_ns"
echo "early_a_ns = $&early_a_ns"
echo "sample_delay_ns = $&sample_delay_ns"
echo "sample_skew_ps = $&sample_skew_ps"
echo "edge_max_ns = $&edge_max_ns"
echo "sel_delay_ns = $&sel_delay_ns"
echo "idd_run_ua = $&idd_run_ua"
echo "iddd_run_ua = $&iddd_run_ua"
echo "idd_static_na = $&idd_static_na"
echo "iddd_static_na = $&iddd_static_na"
.endc
.end
