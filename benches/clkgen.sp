Olavex clock generator bench

********************************************************************************
* clkgen.sp : clock generator against the phase contract
********************************************************************************

.param duty=0.5
.param release_a=-0.3n release_b=0.3n release_c=0.3n

*===============================================================================
* Supplies and stimulus
*===============================================================================

* supplies through their source resistance
* No board capacitor: with 1 nF on vdd, ngspice stopped at a clock edge with
* "timestep too small" at node vdd (ff_hot, ss_cold), and ran without it.
vvdd    vdd_s   0       {vdd}
rvdd    vdd_s   vdd     0.2
vvddd   vddd_s  0       {vddd}
rvddd   vddd_s  vddd    0.2

* clock, rising edges crossing half swing at 100 ns + k 200 ns
vclk    clk_s   0       pulse(0 {vddd} 99.5n 1n 1n {duty*200n-1n} 200n)
rclk    clk_s   clk     50

* reset released near a rising edge (before, after) and a falling edge
vrst    rst_s   0       pwl(0 0
+                           {300n+release_a-0.5n} 0 {300n+release_a+0.5n} {vddd}
+                           1349.5n {vddd} 1350.5n 0
+                           {1500n+release_b-0.5n} 0 {1500n+release_b+0.5n} {vddd}
+                           2549.5n {vddd} 2550.5n 0
+                           {2700n+duty*200n+release_c-0.5n} 0 {2700n+duty*200n+release_c+0.5n} {vddd})
rrst    rst_s   rst_n   1k

xclk    clk rst_n pa pab pb pbb pae pbe ra rb rst rstb sel vdd vddd 0 olavex_clkgen

*===============================================================================
* Phase-port loads of olavex
*===============================================================================

* Charge per edge at each port of olavex on bench phases, tt, divided by vdd,
* rounded up by 10 to 25 %. pab and pbb carry the common-mode compensation
* capacitors of both filters of a path.
xlpa    pa      0       cparasitic c=450f
xlpb    pb      0       cparasitic c=450f
xlpab   pab     0       cparasitic c=9.5p
xlpbb   pbb     0       cparasitic c=9.5p
xlpae   pae     0       cparasitic c=80f
xlpbe   pbe     0       cparasitic c=80f
xlra    ra      0       cparasitic c=140f
xlrb    rb      0       cparasitic c=140f
xlrst   rst     0       cparasitic c=60f
xlrstb  rstb    0       cparasitic c=30f
xlsel   sel     0       cparasitic c=30f

* Tighter truncation error at the sampling edges. With the project's settings
* and a 0.2 ns step the A-to-B skew read 10.1 ps at ss_hot, against 0.9 ps at
* a 0.1 ns step and 2.1 ps with trtol 1, which costs less time.
.option trtol=1

.control
set num_threads=1
save vdd vddd clk pa pab pb pbb pae pbe ra rb rst rstb sel vvdd#branch vvddd#branch

*===============================================================================
* Cases
*===============================================================================

* supplies: the corner's own, then vdd and vddd 0.24 V apart both ways
let case_vdd = vector(3)
let case_vddd = vector(3)
let case_vdd[1] = 1.32
let case_vddd[1] = 1.08
let case_vdd[2] = 1.08
let case_vddd[2] = 1.32
let case_duty = vector(3)
let case_duty[0] = 0.5
let case_duty[1] = 0.4
let case_duty[2] = 0.6

* reset release against the clock pin: before and after a rising edge, then
* after or before a falling edge
let case_offset_a = vector(3)
let case_offset_b = vector(3)
let case_offset_c = vector(3)
let case_offset_a[0] = -0.3n
let case_offset_b[0] = 0.3n
let case_offset_c[0] = 0.3n
let case_offset_a[1] = -0.1n
let case_offset_b[1] = 0.1n
let case_offset_c[1] = -0.3n
let case_offset_a[2] = -0.1n
let case_offset_b[2] = 0.1n
let case_offset_c[2] = -0.3n
let releases = vector(3)
let asserts = vector(3)
let asserts[1] = 1350n
let asserts[2] = 2550n

* port loads, as placed above, for the driver resistance
let loads = vector(11)
let loads[0] = 450f
let loads[1] = 9.5p
let loads[2] = 450f
let loads[3] = 9.5p
let loads[4] = 80f
let loads[5] = 80f
let loads[6] = 140f
let loads[7] = 140f
let loads[8] = 60f
let loads[9] = 30f
let loads[10] = 30f

*===============================================================================
* Worst figures over the cases
*===============================================================================
let nonoverlap_worst = 1
let early_worst = 1
let edge_worst = 0
let complement_worst = 0
let release_late = 0
let release_early = 1
let release_held = 1
let sel_worst = 0
let skew_worst = 0
let skew_signed = 0
let lead_worst = 1
let phases_low = 1
let first_a = 1
let reset_state = 1
let level_worst = 0
let power_vdd_uw = 0
let power_vddd_uw = 0
let resistance = vector(11)

let case = 0
while case lt 3
  if case gt 0
    let value = case_vdd[case]
    alterparam vdd = $&value
    let value = case_vddd[case]
    alterparam vddd = $&value
    let value = case_duty[case]
    alterparam duty = $&value
    let value = case_offset_a[case]
    alterparam release_a = $&value
    let value = case_offset_b[case]
    alterparam release_b = $&value
    let value = case_offset_c[case]
    alterparam release_c = $&value
    reset
  end
  tran 0.2n 3760n

  meas tran supply find v(vdd) at=50n
  meas tran logic_supply find v(vddd) at=50n
  let mid = supply/2
  let low = supply/10
  let high = 0.9*supply
  let clock_mid = logic_supply/2
  let releases[0] = 300n + case_offset_a[case]
  let releases[1] = 1500n + case_offset_b[case]
  let releases[2] = 2700n + 200n*case_duty[case] + case_offset_c[case]

  let index = 0
  while index lt 3
    let released = releases[index]
    let asserted = asserts[index]
    let held = released - 2n
    let settled = asserted + 3n

    *---------------------------------------------------------------------------
    * Reset and its release
    *---------------------------------------------------------------------------

    * port states in reset
    foreach port pab pbb pae pbe ra rb rst sel
      meas tran level find v($port) at=$&held
      if level lt high
        let reset_state = 0
      end
    end
    foreach port pa pb rstb
      meas tran level find v($port) at=$&held
      if level gt low
        let reset_state = 0
      end
    end

    * releases held high until rst leaves its high level
    meas tran reset_end when v(rst)=$&high fall=1 td=$&released
    meas tran ra_low min v(ra) from=$&settled to=$&reset_end
    meas tran rb_low min v(rb) from=$&settled to=$&reset_end
    let release_held = min(release_held, (ra_low gt high) * (rb_low gt high))

    * order after the release
    meas tran t_rst when v(rst)=$&mid fall=1 td=$&released
    meas tran t_rstb when v(rstb)=$&mid rise=1 td=$&released
    meas tran pa_at find v(pa) at=$&t_rst
    meas tran pb_at find v(pb) at=$&t_rst
    meas tran t_pa when v(pa)=$&mid rise=1 td=$&released
    meas tran t_pb when v(pb)=$&mid rise=1 td=$&released
    meas tran t_pbe when v(pbe)=$&mid fall=1 td=$&released
    meas tran t_pae when v(pae)=$&mid fall=1 td=$&released
    let lead_worst = min(lead_worst, t_pa - t_rst)
    let phases_low = min(phases_low, (pa_at lt low) * (pb_at lt low))
    let first_a = min(first_a, (t_pbe lt t_pae) * (t_pa lt t_pb))
    let complement_worst = max(complement_worst, abs(t_rstb - t_rst))
    meas tran e1 trig v(rst) val=$&high fall=1 td=$&released targ v(rst) val=$&low fall=1 td=$&released
    meas tran e2 trig v(rstb) val=$&low rise=1 td=$&released targ v(rstb) val=$&high rise=1 td=$&released
    let edge_worst = max(edge_worst, max(e1, e2))

    * asynchronous assertion
    if index gt 0
      let start = asserted - 5n
      meas tran t_rst_up when v(rst)=$&mid rise=1 td=$&start
      meas tran t_rstb_down when v(rstb)=$&mid fall=1 td=$&start
      let complement_worst = max(complement_worst, abs(t_rstb_down - t_rst_up))
      meas tran e1 trig v(rst) val=$&low rise=1 td=$&start targ v(rst) val=$&high rise=1 td=$&start
      meas tran e2 trig v(rstb) val=$&high fall=1 td=$&start targ v(rstb) val=$&low fall=1 td=$&start
      let edge_worst = max(edge_worst, max(e1, e2))
    end

    *---------------------------------------------------------------------------
    * The three clock edges after the one that released rst
    *---------------------------------------------------------------------------
    let first_edge = 100n + 200n*floor((t_rst - 100n)/200n + 0.5)
    let count = 1
    while count lt 4
      let edge = first_edge + 200n*count
      let start = edge - 20n
      let before = edge - 10n
      meas tran a_before find v(pa) at=$&before
      if a_before gt mid
        set phase = pa
        set phase_b = pab
        set release = ra
        set early = pae
        set next = pb
        set next_b = pbb
        set next_release = rb
        set next_early = pbe
      else
        set phase = pb
        set phase_b = pbb
        set release = rb
        set early = pbe
        set next = pa
        set next_b = pab
        set next_release = ra
        set next_early = pae
      end

      * crossings at half swing
      meas tran t_clock when v(clk)=$&clock_mid rise=1 td=$&start
      meas tran t_early when v($early)=$&mid fall=1 td=$&start
      meas tran t_fall when v($phase)=$&mid fall=1 td=$&start
      meas tran t_fall_b when v($phase_b)=$&mid rise=1 td=$&start
      meas tran t_release when v($release)=$&mid fall=1 td=$&start
      meas tran t_rise when v($next)=$&mid rise=1 td=$&start
      meas tran t_rise_b when v($next_b)=$&mid fall=1 td=$&start
      meas tran t_next_release when v($next_release)=$&mid rise=1 td=$&start
      meas tran t_sel when v(sel)=$&mid cross=1 td=$&start
      let nonoverlap = min(t_rise - t_fall, t_rise - t_release)
      let nonoverlap_worst = min(nonoverlap_worst, nonoverlap)
      let early_worst = min(early_worst, t_fall - t_early)
      let complement = max(abs(t_fall_b - t_fall), abs(t_rise_b - t_rise))
      let complement_worst = max(complement_worst, complement)
      let release_late = max(release_late, max(t_release - t_fall, t_next_release - t_rise))
      let release_early = min(release_early, min(t_release - t_fall, t_next_release - t_rise))
      let sel_worst = max(sel_worst, t_sel - t_clock)

      * sampling instants, pbe falling for path A and pae for path B; the
      * delays come from trig and targ, because a meas result keeps only
      * seven digits, 1 ps at these times
      meas tran delay trig v(clk) val=$&clock_mid rise=1 td=$&start targ v($early) val=$&mid fall=1 td=$&start
      if a_before gt mid
        let delay_b = delay
      else
        let delay_a = delay
      end
      if count gt 1
        let skew = delay_b - delay_a
        if abs(skew) gt abs(skew_signed)
          let skew_signed = skew
        end
        let skew_worst = max(skew_worst, abs(skew))
      end

      * edges, 10 % to 90 %, into the loads
      meas tran e1 trig v($phase) val=$&high fall=1 td=$&start targ v($phase) val=$&low fall=1 td=$&start
      meas tran e2 trig v($phase_b) val=$&low rise=1 td=$&start targ v($phase_b) val=$&high rise=1 td=$&start
      meas tran e3 trig v($release) val=$&high fall=1 td=$&start targ v($release) val=$&low fall=1 td=$&start
      meas tran e4 trig v($early) val=$&high fall=1 td=$&start targ v($early) val=$&low fall=1 td=$&start
      meas tran e5 trig v($next) val=$&low rise=1 td=$&start targ v($next) val=$&high rise=1 td=$&start
      meas tran e6 trig v($next_b) val=$&high fall=1 td=$&start targ v($next_b) val=$&low fall=1 td=$&start
      meas tran e7 trig v($next_release) val=$&low rise=1 td=$&start targ v($next_release) val=$&high rise=1 td=$&start
      meas tran e8 trig v($next_early) val=$&low rise=1 td=$&start targ v($next_early) val=$&high rise=1 td=$&start
      if a_before gt mid
        meas tran e9 trig v(sel) val=$&low rise=1 td=$&start targ v(sel) val=$&high rise=1 td=$&start
      else
        meas tran e9 trig v(sel) val=$&high fall=1 td=$&start targ v(sel) val=$&low fall=1 td=$&start
      end
      let edge_worst = max(edge_worst, max(max(max(e1, e2), max(e3, e4)), max(max(e5, e6), max(max(e7, e8), e9))))

      * levels, settled before the edge
      foreach port pa pab pb pbb pae pbe ra rb rst rstb sel
        meas tran level find v($port) at=$&before
        let level_worst = max(level_worst, min(abs(level), abs(supply - level)))
      end
      let count = count + 1
    end
    let index = index + 1
  end

  *-----------------------------------------------------------------------------
  * Power and driver resistance at the corner's own supplies
  *-----------------------------------------------------------------------------
  if case eq 0
    meas tran current_vdd avg vvdd#branch from=700n to=1100n
    meas tran current_vddd avg vvddd#branch from=700n to=1100n
    let power_vdd_uw = -current_vdd*supply/1u
    let power_vddd_uw = -current_vddd*logic_supply/1u
    let port_index = 0
    foreach port pa pab pb pbb pae pbe ra rb rst rstb sel
      let start = 690n
      if port_index gt 7
        let start = 1340n
      end
      meas tran up trig v($port) val=$&low rise=1 td=$&start targ v($port) val=$&high rise=1 td=$&start
      meas tran down trig v($port) val=$&high fall=1 td=$&start targ v($port) val=$&low fall=1 td=$&start
      let resistance[port_index] = max(up, down)/(2.2*loads[port_index])
      let port_index = port_index + 1
    end
  end
  let case = case + 1
end

*===============================================================================
* Figures
*===============================================================================
let nonoverlap_ns = nonoverlap_worst/1n
let early_ns = early_worst/1n
let edge_ns = edge_worst/1n
let complement_ns = complement_worst/1n
let release_ns = release_late/1n
let release_order_ns = release_early/1n
let sel_ns = sel_worst/1n
let skew_ps = skew_worst/1p
let skew_signed_ps = skew_signed/1p
let rst_lead_ns = lead_worst/1n
let level_mv = level_worst/1m
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_ns = $&early_ns"
echo "edge_ns = $&edge_ns"
echo "complement_ns = $&complement_ns"
echo "release_ns = $&release_ns"
echo "release_ns = $&release_order_ns"
echo "release_in_reset = $&release_held"
echo "sel_ns = $&sel_ns"
echo "skew_ps = $&skew_ps"
echo "skew_signed_ps = $&skew_signed_ps"
echo "rst_lead_ns = $&rst_lead_ns"
echo "rst_phases_low = $&phases_low"
echo "first_sample_a = $&first_a"
echo "reset_state = $&reset_state"
echo "level_mv = $&level_mv"
echo "power_vdd_uw = $&power_vdd_uw"
echo "power_vddd_uw = $&power_vddd_uw"
let port_index = 0
foreach port pa pab pb pbb pae pbe ra rb rst rstb sel
  let value = resistance[port_index]
  echo "driver_$port = $&value"
  let port_index = port_index + 1
end
.endc
.end
