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
       settle_0p9_ns (141.7 ns at tt)
     - built; the modulator bench runs in CI at every corner and prints
       both peaks (design notes, section 4.5); the model bench prints the
       largest v1 and v2 at -6 and -4 dBFS (0.417 V and 0.338 V at -4 dBFS,
       tt, model)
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
       DAC (tests/faults/dac2_sign.patch) with the model bench
     - built; the fit drives HPF2's DAC on lines of its own and returns a
       weight of -0.39986 under the fault, and the model then fails
       model_im3 (-25.01 dBc at tt, -19.83 dBc at ss_hot, model bench on a
       patched copy; design notes, section 3.24); signoff's faults check
       caught it in the CI run of commit 2738dda. The faults check now
       judges it on the project row dac_polarity, which reads -0.3999 under
       the fault against 0.3751 on the clean circuit (signoff sim at tt;
       design notes, section 3.30)
   * - R4
     - a difference of input time constant between the paths is a sampling
       skew (150 to 210 ps at 20 ns and 1 um rppd)
     - major
     - tau at most 15 ns, rppd of at least 350 um^2
     - benches/input_branch.sp, 10 mismatch samples (make input-branch):
       sigma 9.45 ps, tau 12.2 ns at tt; tran_sndr_mismatch
     - built; input skew met (sigma 9.45 ps); tran_sndr_mismatch met
       (64.0, 62.4 and 68.4 dB, CI run of commit 8b0680e, extracted), where
       the image comes from the two paths' first-resonator poles, not from
       the input branches (design notes, section 3.21)
   * - R5
     - the error budget lacked quantization and image terms
     - major
     - Cin 4.2 pF, Cdac1 1.68 pF, budget recomputed to 63.4 dB
     - tran_sndr_mismatch; model_sndr_mismatch with the model
     - sizes built; the capacitors and resistors alone give an image of
       -76.5 to -77.3 dBc over three seeds (design notes, section 3.21);
       tran_sndr_mismatch met with 0.35 dB to spare in the worst sample;
       model_sndr_mismatch unmet (59.53 dB in the worst of 5 samples, CI
       run of commit 8b0680e, the same path mismatch; design notes, section
       3.24)
   * - R6
     - reset froze one path in each phase, kept charge-copy state and fought
       live outputs
     - major
     - in reset both stages are off and released, every state plate is
       grounded, release through two flops on clk
     - benches/reset.sp at ss_cold and ff_hot (make reset)
     - built; on olavex with the extracted opamp (commit 9bdeb1b) every
       case converts at tt, ss_cold and ff_hot with the same first bits and
       a residue under 0.13 mV (design notes, section 4.4)
   * - R7
     - overload detection by equal-bit runs cannot work in a bandpass loop
     - major
     - claim dropped; the model clips and recovers like the loop
     - make overload on transistors at ss_cold; the model bench's
       overload_recovery_us
     - built; transistors at ss_cold recover 5.4 us after the burst with no
       path holding one decision, the model 5.4 us at tt and 4.6 to 6.2 us
       elsewhere (overload records of the CI run of commit 2738dda, measured
       with the 200-bit hold window; design notes, section 4.13)
   * - R8
     - an operating point parks capacitor-only nodes at 0 V
     - major
     - gain from a clocked transient; .ac with nodes held at their transient
       values, failing beyond 5 mV of output common mode
     - opamp_dc, opamp_loop
     - built; opamp_loop trims its sense holds to the transient's common
       mode and gives figures at every corner (design notes, section 4.8)
   * - R9
     - seven whole-circuit runs at 20 minutes do not fit CI
     - major
     - one kit instance per capacitor, few saved nodes, 15 minutes a run
     - modulator bench prints cpu_s
     - unmet: see P2
   * - R10
     - the swing written as 0.6 V +- 0.25 V misses the 40 mV row at 1.08 V
       and 1.32 V
     - minor
     - swing VDD/2 +- 0.25 V, benches centred on VDD/2
     - opamp_step cm_error_mv at every corner
     - built; met at every corner (31.1 mV at ss_hot) and over the 10
       samples at tt (35.4 mV; design notes, section 3.18)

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
     - every phase port is driven from vdd; the clock generator runs from vdd
       apart from its clk and rst_n pins
     - the clkgen bench rows of signoff/olavex.toml, every corner with vdd
       and vddd 0.24 V apart both ways

3 Second round: the phase contract
==================================

The plan was changed when the first transistor modulator showed that one
whole-circuit run needs about 90 minutes of one core and stops at clock edges:
the IP takes its phases as ports, and the clock generator became a companion
cell. That change was reviewed once more. Each finding below gives the failing
case, its severity, the fix and the run that covers it. The status is that of
the current tree.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - the whole-circuit rows would run an inner cell on bench phases, so the
       IP's own logic would run at no corner in CI, and the power row would
       lose the phase drivers' charge
     - critical
     - the phases are olavex's ports and olavex runs whole in every row;
       olavex_clkgen is a companion cell with its own bench; power_mw counts
       what the phase sources deliver into the phase ports
     - the modulator bench in signoff/olavex.toml, every corner and three
       mismatch samples; the clkgen bench rows
     - built; with the extracted opamp (CI run of commit 8b0680e) power met
       at tt (1.120 mW with the phase ports), tran_sndr met at every corner
       (72.9, 75.9, 68.2 and 69.3 dB) and tran_sndr_mismatch in every sample
   * - P2
     - the plan's own run times (19 to 26 minutes a run at tt) miss the
       15-minute budget before the slowest corner and the other runs
     - critical
     - no clock generator inside, coinciding phase edges, settings for speed
       shown accurate, fewer start-up samples; a time-out a run
     - the modulator bench prints cpu_s; README records CI's wall time
     - unmet: 1616 to 2056 s a run at the corners in the CI run of commit
       2738dda with the extracted opamp (1780 to 2419 s in the design runs),
       against 900 s, after seven recorded attempts (design notes, section
       3.8); CI took 4043 s of wall time
   * - P3
     - a 100-sample comparison cannot vouch for SNDR or for the slowest corner
     - major
     - the whole bench at the chosen settings and at reltol 1e-4, at tt and
       at the slowest corner: fundamental, SNDR, image bins, power, and the
       filter states up to the first bit that differs
     - make accuracy (benches/accuracy.py)
     - built, unmet: with a 10 ns step limit the bench's settings read SNDR
       within 2.9 dB, the fundamental within 0.04 dB and power within 0.2 %
       of reltol 1e-4, but the image bins up to 6.0 dB apart and, at
       ss_cold, states 58 mV apart after 71 samples with the same bits
       (design notes, section 4.6)
   * - P4
     - the phase contract left out the complements, releases, reset and
       select, bounded skew only at tt and named no bench
     - major
     - every phase port in the contract; systematic skew at most 10 ps at
       every corner, random skew at most 35 ps at 2 sigma at tt; the clock
       generator's bench holds every line at every corner with vdd and vddd
       0.24 V apart both ways
     - the clkgen bench rows of signoff/olavex.toml
     - built; every line met at every corner with the supplies apart,
       random skew sigma 8.3 ps (design notes, section 4.2); the model's
       path delays carry the clock generator's skew at each corner and
       sample (0.25 to 1.85 ps at the corners; design notes, section 3.24)
   * - P5
     - reset and release were tested nowhere after the change
     - major
     - the contract sets when rst falls and holds the releases high through
       reset; the clock generator gates the release on its divider; the reset
       deck runs on olavex with the latest and an earlier release, and with
       path B first
     - benches/reset.sp (make reset); the clkgen rows clkgen_rst_lead,
       clkgen_first_sample_a and clkgen_release_in_reset
     - built; with the extracted opamp (commit 9bdeb1b) all three release
       cases convert at tt, ss_cold and ff_hot with the same first bits, with
       a residue under 0.13 mV (design notes, section 4.4); the clkgen reset
       rows met at every corner

4 Third round: the circuit at its corners
=========================================

The first CI run of the whole modulator on the resized opamp (schematic) met
tran_sndr_mismatch and power, and read tran_sndr 72.4, 78.7, 72.1 and 51.0 dB
at tt, ss_cold, ss_hot and ff_hot, with the notch filled in at ff_hot. The
netlists and copies of the opamp benches were then read once more for causes.
Each finding below gives the failing case, its severity, the fix and the run
that covers it. The status is that of the current tree.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - at ff_hot the released stage drags HPF2's virtual ground to -0.31 V,
       and three switches with their gates at 0 V pass 39 to 94 fC a period
       against Cf2 = 2 pF; HPF2 then reads +74.5 and -57.3 mV where it holds
       0 V
     - critical
     - the output release switches belong to each filter, long enough to
       limit the release current (design notes, section 3.17)
     - opamp_step prints hold_zero_hpf1_mv and hold_zero_hpf2_mv at every
       corner; the modulator bench prints image_dbc; make leakage
     - met at ff_hot: tran_sndr 70.3 dB with the image at -85.9 dBc, and
       72.2, 77.4 and 72.5 dB at tt, ss_cold and ss_hot (commit 8c82b11,
       extracted); HPF2's hold-zero error at most 3.3 mV at ff_hot and
       4.7 mV at ss_hot (opamp_step, commit 8749d2c); every filter node
       under 2 fC a period at ff_hot (make leakage)
   * - D2
     - every bench simulated the opamp's schematic, while signoff's own
       extraction (165 MOSFETs) would double the modulator's run time
     - critical
     - make layout writes the project's merged extraction (49 MOSFETs, every
       parasitic capacitor, schematic names); every configuration simulates
       it through a [[cell]] entry (design notes, section 4.9)
     - signoff/olavex_opamp.toml (DRC, LVS and pex on that netlist); each
       bench's cells file names the opamp "extracted by the project"
     - built; LVS matches 61 devices and pex reads 926.9 fF (commit
       8749d2c); a whole-modulator run costs what the schematic's did
       (1780 to 2419 s a run, against 1641 to 2645 s)
   * - D3
     - opamp gain falls to 53.6 dB at the ends of the swing at ss_hot, where
       the output PMOS has 0.25 V across it
     - major
     - centre the output common mode (D5) and raise the output stage's gain
     - opamp_dc at every corner and at the crossings
     - unmet, pending: 54.3 dB at ss_hot after the common mode was centred;
       longer output PMOS (attempt 21) lowered it to 52.6 dB and was taken
       back (design notes, section 3.19)
   * - D4
     - the slow corners' settling tail follows the output common mode and the
       released copy, and HPF2's own settling was hidden behind HPF1's
     - major
     - a faster HPF1 release; each filter's settling printed apart
     - opamp_step at ss_cold and ss_hot (settle_hpf1_ns, settle_hpf2_ns)
     - unmet, pending: 160.5 ns at ss_cold and 183.6 ns at ss_hot in HPF1,
       144.2 and 163.4 ns in HPF2; the fast HPF1 release (attempt 20) leaked
       the virtual grounds (D1), and the long release costs 8 ns at ss_hot
   * - D5
     - the CMFB mirror diode (1 um by 0.5 um) sets the common-mode spread,
       28.9 to 48.6 mV over 10 samples
     - major
     - a mirror of four times the area, with its fingers and sink width
       chosen so that the nominal common mode stays centred (design notes,
       section 3.18)
     - opamp_cm_mismatch and opamp_cm_pm
     - met at every corner: 39.0, 31.5, 32.0 and 35.0 mV in the project
       row opamp_cm_mismatch_corners, after a cascoded mirror diode
       (design notes, section 3.27); opamp_cm_pm 56.7 deg or more with one
       reference per opamp (E1)
   * - D6
     - sense nodes, sense-reset stacks, HPF1's virtual grounds and its
       resistor-side nodes dip 0.3 to 0.45 V below ground at ff_hot, with the
       charge they lose not measured
     - major
     - measure the charge a period; long release switches (D1); a
       thick-oxide sense reset was tried and taken back (design notes,
       section 3.20)
     - benches/leakage.sp (make leakage) at ff_hot and tt
     - measured; every filter node under 2 fC a period at ff_hot (1.21 fC
       worst); the sense and stack nodes lose 2.1 to 5.0 fC, a
       thick-oxide reset that held them spread the common mode past 40 mV,
       so they stay open in signoff/pending (design notes, sections 3.20
       and 4.11); ap and an are driven nodes, restored before sampling

5 Fourth round: the built circuit against its misses
====================================================

With every part built, a clean-clone CI run met 14 of the 19 binding rows.
The netlists, benches and documents were read once more and copies of the
benches were run for causes. Each finding below gives the failing case, its
severity, the fix and the run that covers it. The status is that of the
current tree.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - E1
     - opamp_loop fed two opamps from one reference, so each ran at half its
       bias; at 4 uA HPF2's CMFB margin reads 33.7 to 45.1 deg
     - critical
     - one reference per opamp; CMFB tail and mirror diode doubled (design
       notes, section 3.26)
     - opamp_pm and opamp_cm_pm at every corner
     - met: 56.7 deg or more (ff_hot)
   * - E2
     - Magic writes the merged extraction in another order each run, so CI
       runs of one circuit differ at round-off and in mismatch draws
     - major
     - layout/merged_netlist.py writes a sorted netlist (design notes,
       section 3.25)
     - tests/test_merged_netlist.py; two make layout runs compared with cmp
     - built
   * - E3
     - the first stage has 22 dB from cancelling conductances, so HPF1's
       gain and the paths' first-resonator poles spread over mismatch
     - critical
     - the plan budgets the pole's loss and its spread (E3a to E3e)
     - opamp_dc at every corner and over mismatch; tran_sndr_mismatch
     - open: opamp_gain pending; tran_sndr_mismatch unmet in sample 2
       (55.06 dB) after the CMFB change redrew the samples
   * - E4
     - the model's fit reads filter states that a 10 ns step has not
       resolved, so its two paths' poles and delays differ at ss_hot
     - critical
     - the fit's filter run at a 1 ns step
     - model_sndr at every corner and over mismatch
     - open: model_sndr and model_sndr_mismatch pending
   * - E5
     - the modulator bench's 10 ns step moves the first-resonator pole, which
       the accuracy run (reltol only) cannot see
     - major
     - the accuracy run also at a 1 ns step limit, with the poles compared
     - make accuracy
     - open: accuracy_run pending
   * - E6
     - README and design notes read as run logs and cite a commit that is
       not in the history
     - major
     - README, design notes and review cut to what each must hold
     - read by the next review
     - open
   * - E7
     - circuits copied into Python and bench text patched by string
     - minor
     - one DAC gating cell, one include for the bench sources, decks that
       take parameters
     - read by the next review
     - open
   * - E8
     - HPF1's input end of Cin rode above vdd while bp floated: xsap 1.87 V
       drain to gate at ff_hot, 0 dBFS
     - critical
     - transfer switches on p2b (design notes, section 3.28)
     - device_stress at ff_hot
     - met: 1.589 V
