=======================================
Olavex design review: findings and runs
=======================================

1 Findings of the plan review
=============================

The plan was reviewed before any circuit existed. Each finding below gives the
failing case, its severity, the fix and the run that covers it. The status is
that of the current tree.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - HPF1 at Cin/Cf1 = 0.5 peaks at 0.54 V differential at -6 dBFS, past the
       1.0 Vpp range of the gain row
     - critical
     - HPF1 scaled by 0.75 (Cin : Cf1 = 3 : 8), HPF2 by 0.8
     - modulator bench prints hpf1_peak_v and hpf2_peak_v; opamp_step prints
       settle_0p9_ns (180 ns at tt)
     - built; the modulator bench runs outside CI (make sim)
   * - R2
     - a 2000-sample record with a rectangular window reads 34 to 77 dB
       depending on the start phase
     - critical
     - Hann window, signal bins 500 to 502, error bins 494 to 506 with the
       image, fixed start phase
     - tests/test_spectrum.py (pure sine, ideal-loop record, garbled records)
     - built
   * - R3
     - both DAC branches drawn alike give a double pole at Zp = -2
     - major
     - the DAC enters HPF1 with a minus sign and HPF2 with a plus sign
     - an idealised run of the switched filters (70.5 dB) and the first
       transistor runs show the loop toggling; the planted fault on the second
       DAC waits for the model bench
     - built; fault pending
   * - R4
     - a difference of input time constant between the paths is a sampling
       skew (150 to 210 ps at 20 ns and 1 um rppd)
     - major
     - tau at most 15 ns, rppd of at least 350 um^2
     - benches/input_branch.sp, 10 mismatch samples (make input-branch):
       sigma 9.4 ps, tau 12.2 ns at tt; tran_sndr_mismatch
     - built; tran_sndr_mismatch not measured in CI
   * - R5
     - the error budget lacked quantization and image terms
     - major
     - Cin 4.2 pF, Cdac1 1.68 pF, budget recomputed to 63.4 dB
     - tran_sndr_mismatch; model_sndr_mismatch with the model
     - sizes built; both rows pending
   * - R6
     - reset froze one path in each phase, kept charge-copy state and fought
       live outputs
     - major
     - in reset both stages are off and released, every state plate is
       grounded, release through two flops on clk
     - benches/reset.sp at ss_cold and ff_hot (make reset)
     - built; at tt the state residue after a burst is under 0.002 mV and
       path A samples first for two of the three releases, the third run
       stopped (design notes); ss_cold and ff_hot not run
   * - R7
     - overload detection by equal-bit runs cannot work in a bandpass loop
     - major
     - claim dropped; the model clips and recovers like the loop
     - model overload run
     - pending with the model
   * - R8
     - an operating point parks capacitor-only nodes at 0 V
     - major
     - gain from a clocked transient; .ac with nodes held at their transient
       values, failing beyond 5 mV of output common mode
     - opamp_dc, opamp_loop
     - built
   * - R9
     - seven whole-circuit runs at 20 minutes do not fit CI
     - major
     - one kit instance per capacitor, few saved nodes, 15 minutes a run
     - modulator bench prints cpu_s
     - unmet: about 90 minutes a run, against 15 (design notes)
   * - R10
     - the swing written as 0.6 V +- 0.25 V misses the 40 mV row at 1.08 V
       and 1.32 V
     - minor
     - swing VDD/2 +- 0.25 V, benches centred on VDD/2
     - opamp_step cm_error_mv at every corner
     - built

2 Second review of the plan
===========================

Two more cases were found by reading the plan. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - S1
     - one opamp cell serves HPF1 and HPF2, and HPF2 runs at about a third of
       the current with the same Miller capacitors, but only the HPF1 network
       was benched
     - the opamp benches run in both networks, each at its own bias (10 uA
       and 4 uA) and load, and report the worst
     - opamp_dc, opamp_step, opamp_loop
   * - S2
     - vdd and vddd may differ by 0.24 V, which leaves PMOS switches and
       pull-ups driven from vddd logic partly on
     - every phase that drives an analog switch or a pull-up leaves the clock
       generator through a level shifter to vdd
     - clock generator bench at 1.32/1.08 V and 1.08/1.32 V (make blocks),
       run before its second clock inverter was added
