# Olavex design notes

## 1 Changes from the original circuit

Olavex follows the two-path switched-opamp modulator of "A 0.8 V Switched-opamp
Bandpass ΔΣ Modulator Using a Two-path Architecture" (Sections II and III). The
table lists what changed on the way from that 0.25 um, 0.8 V design to IHP
SG13G2 at 1.2 V, and why.

| Item | Original | Olavex | Reason |
|---|---|---|---|
| Process | 0.25 um CMOS, MIM capacitors | SG13G2 thin-oxide sg13_lv devices, cap_cmim, rppd | the kit on hand, with no booster; at ff_hot with a full-scale tone no device sees more than 1.589 V between two of its terminals, under the kit's 1.6 V (row device_stress, section 4.15) |
| Supply | 0.8 V | 1.2 V (1.08 to 1.32 V) | the kit's core supply; the sg13_lv switches still barely pass mid-rail at 1.08 V and -20 C, so the switched-opamp technique is kept |
| Output stage | switchable output pairs | two class-AB output pairs with Miller capacitors, released to ground when off | class-AB drives the 11 pF feedback capacitors from little quiescent current; the release to ground gives the charge copy a defined start |
| State scaling | A1 = A2 = 0.5 | HPF1 state scaled by 0.75 and HPF2 by 0.8 | keeps HPF1 within the 1.0 Vpp range where the gain row holds, with the same bitstream |
| Capacitors | common-centroid MIM units | one cap_cmim instance of the full area for each capacitor | the kit's per-instance mismatch gives the same statistics as the units, with far fewer nodes to simulate |
| Input | switched capacitor | switched-RC branch (rppd of 429 um^2, tau 11.7 ns at typical) | the IF at mid-rail never crosses a switch |
| Sizing | 0.25 um devices | sized for 1.2 V, the kit's corners and 4.2 pF input capacitors | kT/C and the path-gain image set Cin; the opamps are sized for the 150 ns settling row |

## 2 How the filter moves its state

Each opamp has one input pair and two output pairs. Stage 1 is on in the path's
compute phase p1 and stage 2 in its copy phase p2. A stage that is off has its
outputs pulled to ground by release switches, but only while the other stage is
on. In p2 the release of stage 1 empties Cf1 into the virtual ground, and stage 2
takes the same charge onto CA1 (equal to Cf1), so stage 2 holds a copy of v1. In
the next p1 the input plate of CA1 is moved to the opposite opamp input and
stage 2 is released, which returns -v1 to Cf1 together with the new input and DAC
charges. HPF2 receives v1 through Cin2, whose input plate sits on HPF1's stage-2
output and sees it fall to 0 V in p1, so HPF2 uses v1 of the previous period.
The inversion of v1 at that point takes the place of crossing Cdac2, so both DACs
of a path are driven by the same gates.

## 3 Design failures

### 3.1 Charge copy lost 14 % a period (idealised check)

Cause: in an idealised run of the filter (ideal switches and amplifiers, a design
check outside the project), the outputs were grounded as soon as their stage was
off, also during the non-overlap time. With no stage driving, the virtual ground
followed the released output down by its whole common mode, and the charge then
shared between the feedback and copy capacitors. The resonator lost 14 % of its
state each period and the loop never toggled.
Fix: a stage's outputs are released only while the other stage is on (rel1 = p2
or reset, rel2 = p1 or reset), and float during the non-overlap time. The same
run then read 70.5 dB SNDR at -6 dBFS, with HPF1 peaking at 0.39 V and HPF2 at
0.30 V differential.

### 3.2 Virtual grounds pulled below ground by the output release

Cause: when a released output falls by its common mode (VDD/2) at once, its
capacitor dumps that charge into the virtual ground before the active stage can
answer. The virtual grounds dipped to -0.5 V, the NMOS switches on them (gates at
0 V) conducted from their source side, and the charge copy lost 7 to 29 %.
Fix: the release switches were made narrow (0.5 um), which slows the release, and
the common-mode compensation capacitors were enlarged (3.3 pF in HPF1, 0.87 pF in
HPF2) so that the virtual grounds sit 0.25 V above ground in steady state. The
integrated run at tt then shows the virtual grounds at 0.26 to 0.30 V at the end
of each phase and no lower than -0.19 V during a release.

### 3.3 Whole-circuit transient stopped with "timestep too small"

First cause found, and mended: ngspice stopped the first whole-circuit runs 0.3
to 0.7 ns into a clock edge, at a different edge in each run, at every reltol
from 2e-3 to 5e-4. Two circuit faults were found on the way and mended: the
comparator sat balanced on two equal inputs for the whole reset (it is now held
in reset by rel2, that is p1 or reset), and the old clock generator's flops took
the clk pin's 1 ns edge, so both transmission gates of a flop were partly on
together. Every node also carries a 10 Gohm shunt (rshunt). With the clock
generator replaced by phase sources (a diagnostic run), the same circuit ran
40 us at tt for three mismatch seeds without a stop. The plan then moved the
clock generator out of the IP (Olavex architecture, sections 3 and 4).

Second cause, found on bench phases: the stops did not end. Runs of olavex on
bench phases still stopped about once in 20 to 300 clock edges, at reltol 3e-3
to 5e-4, with KLU and with the sparse solver, with and without the wire loads;
itl4 made no difference. One stopped run, repeated under gdb with
floating-point traps on, trapped an invalid operation inside the PSP 103
model's evaluation (psp103.osdi) for xpa.xcmp.xy3p, a device of the
comparator's SR latch, during a regeneration. The Newton iterate before it had
diverged, with node voltages near 1e6 V, and the model then returned NaN.
ngspice loads an OSDI device at the previous iterate, so every retry with a
smaller step began from the same diverged iterate, and the step shrank to its
floor. This was seen in that run; the other stops were not taken apart.
Fix: the modulator bench runs the transient in segments of 100 clock periods,
each cut 150 ns after an edge (mid-phase) and started from the node voltages
that the segment before it wrote (wrnodev). A segment that stops is run again
from its own start at reltol 1e-3 and then 5e-4, and the bench prints how many
segments were run again (segment_retries). A segment that stops at all three
fails the run.

### 3.4 Bias current spread and supply sensitivity

Cause: a PTAT-only beta multiplier spread from 0.63 to 1.52 times its typical
current over the corners, and barrier lowering in the degenerated device and the
output mirror moved it 8 to 10 % for a 10 % supply step.
Fix: a Vgs/R branch summed with the PTAT branch (spread now -10 % to +2 %), a
cascode on the degenerated device and a long strong-inversion output mirror (2 to
2.8 % for 10 %).

### 3.5 Level shifter leaked at ff_hot

Cause: drv fell while the opamp output was still released at 0 V, so the outputs
dipped to -VDD/3 and the clear switches conducted from their source side (gain
0.10 to 1.1 per side).
Fix: the free plates of Cdc are driven through an 83 kohm rppd (25 ns), and the
clear switches are minimum size (0.15/0.13 um), which leak six times less. Gain is
0.644 to 0.658 over the corners.

### 3.6 Comparator threshold followed the previous bit

Cause: the SR latch loaded the two regeneration nodes unequally, depending on the
stored bit (+-7 mV).
Fix: buffer inverters between the regeneration nodes and the latch (about 1 mV).

### 3.7 Opamp first cut

Cause and fix, in order: a 30 um single-finger PMOS gave a tenth of its current
in the kit model (every device now has fingers of at most 5 um); the CMFB could
not pull the common mode up through the level-shifter tail (it now sinks current
at the PMOS gates directly, with a constant current into that node for class-AB
boost); the CMFB sense node dipped 0.6 V below ground at turn-on and lost charge
through its single reset switch (two stacked switches).

### 3.8 Whole-modulator run over its CPU budget

The budget is 15 minutes (900 s) of one thread for a whole run at the slowest
corner, with the other runs alongside. Every attempt below was made on the
schematic at tt with one thread; the figures per clock period come from runs
of 100 to 300 periods, and a whole run is 2042 periods after the release.
ngspice evaluates every MOSFET (PSP 103 through OSDI, about 4.6 us each) at
every Newton iteration, so the cost is devices times time points times
iterations.

| Attempt | Change | CPU time |
|---|---|---|
| first cut | clock generator inside, reltol 5e-4 | about 2.5 s a period (407 s for 160 samples) |
| 1 | clock generator out of the IP, bench phases with coinciding edges (about 450 to 346 MOSFETs) | about 1.2 s a period at reltol 5e-4 and a 10 ns step limit |
| 2 | gear, reltol 2e-3, abstol 1 nA, vntol 10 uV, KLU, 40 ns step limit, no supply decoupling at the bench, trtol 20 | 0.40 to 0.53 s a period, but a third of the comparator's decisions went against its input: a regeneration fell between two time points |
| 3 | as 2 with trtol at its default of 7; start-up cut from 200 to 40 samples | 0.70 to 0.85 s a period; 1734 s for the whole run at tt with the matched comparator (section 4.5) |
| 4 | as 3 with the early-phase edges on the same breakpoints as the others (early = ramp) | no gain |
| 5 | as 3 with abstol 10 nA and vntol 50 uV | 7 % less, not adopted |
| 6 | as 3 with a 10 ns step limit in place of 40 ns (a copy of the bench, section 4.6) | 1531 s at tt, against 1868 s, and SNDR 74.1 dB in place of 53.2 dB |
| 7 | the 10 ns step limit in the bench, with the armed comparator (370 MOSFETs, section 3.14) and the HPF1 switches of section 3.15 | 1444 s at ss_hot to 1930 s at ss_cold (1571 s at tt) in the runs of section 4.5 |

Best figure: the circuit of section 3.15 took 1444 s at ss_hot, 1571 s at
tt, 1890 s at ff_hot and 1930 s at ss_cold in the runs of section 4.5
(attempt 7), with other runs alongside. The present circuit, with the drawn
opamp as extracted by the project (section 4.9), took 1780 s at ss_hot,
1960 s at tt, 1989 s at ss_cold and 2419 s at ff_hot, about what the
schematic of the same opamp took (1641 to 2645 s). That is 2.0 to 2.7 times
the budget, and the row modulator_cpu stays in signoff/pending. Analysis: with 370 MOSFETs at about
4.6 us each, one Newton iteration costs about 1.7 ms, and a regeneration of
either comparator and a release of any opamp stage need a few tens of accepted
points at each edge. A segment that stops is run again whole, about 70 s at
tt, and at ff_hot 10 of the 21 segments stopped once at reltol 2e-3. Meeting
900 s needs about half the iterations and far fewer stops, which the tolerances
tried so far do not give without wrong decisions (attempt 2) or a loss of
accuracy (section 4.6).

### 3.9 dout glitched at every second rising edge of clk

Cause: the output mux switched to a path's latch on the very edge at which that
path's comparator resolved its next bit, so dout showed the old bit for about
1 ns and then the new one.
Fix: each path's bit passes a latch that closes on the edge where its bit is
still held (path A's latch is transparent while sel is high, path B's while it
is low), and the mux reads the closed latch. dout gains one clock of latency.
The modulator bench counts every transition of dout beyond one a clock period
(dout_extra_transitions, row dout_glitches): none in any of the runs of
section 4.5.

### 3.10 A tie-break in the comparator moved its threshold by about 0.2 V

Cause: the first decision of each path after reset is made on equal inputs
(HPF2 has no charge yet and the level shifter is cleared), so runs at reltol
2e-3, 5e-4 and 1e-4 began with different bits. To make that decision come out
low, the reset device on regn (xrstn) was widened from 0.3 um to 1 um. The
comparator decides within a nanosecond of its strobe, while the strobe's edge
couples into both regeneration nodes, so the unequal overlap and junction
capacitance became a large offset. In a whole-modulator run at tt on that
comparator, a positive HPF2 output up to 0.16 V still gave a low bit and 0.24 V
a high one, and only 15 % of the bits were high. benches/comp.sp then showed no
decision for +7.5 mV at the level shifter's input, and with the two reset
devices matched, an extra 0.01 fF on regn alone was enough to lose a 2 mV
input.
Fix: the reset devices match again (0.3 um), and the comparator bench is a
bench of signoff/olavex.toml with two rows (comp_decide_rise and
comp_decide_fall), which fail when a +-7.5 mV input gives no decision. The
first bit of each path after reset was again a decision on equal inputs, until
the fix of section 3.14. The matched layout of the regeneration nodes is a requirement of the comparator's
layout.

### 3.11 A path held one decision after a reset with toggling releases

Seen: in replays of the first core on copied phases whose releases ra and rb
kept toggling through reset, path B held one decision after the release, with
its second filter near 0.1 V of one sign, while path A's second filter reached
1.2 V. With the releases held high through reset, both paths converted.
Analysis: with the input at a path zero and its bit held at y, the loop's
difference equations (Olavex architecture, section 2, and benches/ideal_loop.py)
have the fixed point v1 = -0.1875 y, v2 = 0.15 y, whose sign keeps y: a state at
the path's z = +1, where both highpass filters have a gain of only 1/2, far from
their resonance at z = -1. It is held only while the path's input is zero. Each
path sees the 1.2525 MHz tone as a 2.5 kHz envelope, and the two envelopes are
90 degrees apart, so one path can see almost no input for tens of microseconds
while the other sees its peak. A component at the resonance grows on the
undamped resonator until it moves the state off the fixed point, so the path
leaves it by itself.
The reset deck of section 4.4 was run on the present core with ra and rb
toggling through reset (`signoff sim benches/design_runs.toml reset --corner tt
--at toggle=1`, schematic). No path held one decision: in every case both
comparators toggled 7 to 10 times in the last 10 us, and no filter output
exceeded 0.49 V. The reset no longer cleared the states, though: the burst
left up to 394 mV on the filter outputs at their first active phase, against
under 0.001 mV with the releases held high. The lock-up of the first core was
not reproduced, so its cause is not shown. The phase contract holds the
releases high through reset, and the companion clock generator does so at
every corner (row clkgen_release_in_reset), so no change was made to the core.

### 3.12 Level shifter lost up to 70 mV of the held difference

Cause: the first whole runs on bench phases read 48.6 dB SNDR at tt, 65.7 dB at
ss_cold, 51.5 dB at ss_hot and 50.8 dB at ff_hot (the modulator bench of
signoff/olavex.toml, schematic, before this fix). At tt a fifth of the decisions
went against the sign of HPF2's output, and a spur at 1.2425 MHz, where the
tone's third harmonic aliases, stood only 52 dB below the tone. A probe run
showed why (the modulator bench's deck for 60 periods with the level shifter's
and comparator's nodes saved, a diagnostic run outside the project's benches).
The level shifter's plate falls at the end of p2 through its rppd (25 ns), and
at the start of p1 HPF2's output first dips 0.25 V below ground as its stage
turns on. Together they pulled the shifter's outputs 0.45 V below ground, where
the clear switches, with their gates at 0 V, conducted from the source side. The
held difference then differed from 2/3 of HPF2's output by 52 mV rms at tt and
44 mV rms at ff_hot, but only 5.5 mV at ss_cold, where the switches' threshold
is highest.
Fix: the plate's rppd is six times longer (500 kohm, 150 ns). In the same probe
run the outputs now dip to -0.27 V at most, and the held difference follows
HPF2's output within 0.4 mV rms at tt, 0.1 mV at ss_cold, 0.3 mV at ss_hot and
7 mV at ff_hot. The comparator's input common mode at its strobe moved from 35 mV
to 205 mV at tt. The probe runs used the bench's settings, whose error (section
4.6) is far smaller than these differences of tens of millivolts.

### 3.13 Comparator decided during its strobe edge at ff_hot

Cause: after the fix of section 3.12, ff_hot still read 48.4 dB, with 68 of 355
decisions against HPF2's output, up to 0.14 V. A probe run of 60 periods at
ff_hot showed the comparator deciding differently for the same +41 mV input.
Its strobe (hold, that is ra or rb) arrives with the phase contract's 1 ns
edge through the driver resistance. The latch began to regenerate while its
tail and its reset devices were both half on, during the 0.1 V common-mode step
that the same phase edge puts on HPF2's outputs and so on the comparator's
inputs.
Fix: two inverters (0.3/0.6 um and 0.6/1.2 um) sharpen the strobe inside the
comparator. In the same probe run the wrong decisions fell to two, at inputs of
0.9 and 1.3 mV, and at tt to one at 7.6 mV. The whole run at ff_hot then had
14 of its first 355 decisions against HPF2's output, none beyond 13 mV.

### 3.14 The first decision of each path after reset was made on equal inputs

Seen: two runs of the same bench at different tolerances began with different
bits, so the accuracy run could compare no states, and the reset deck compared
path B's states one DAC step apart in three of its six cases at ss_cold and
ff_hot (section 4.4).
Cause: two decisions on equal inputs. The release of rst lowers both releases
while both phases are low and the level shifters are still cleared, so each
comparator was strobed once on equal inputs and set its latch to a random bit.
And in reset the DAC plates already sat at the cleared bit, since en (the
other path's phase complement) is high there, so path A's first phase moved no
DAC charge, its second filter stayed at zero and its first real decision was
again made on equal inputs. The loop's difference equations (benches/ideal_loop.py)
instead start from the low bit, which the DAC applies in each path's first
phase.
Fix: an armed node in each comparator, discharged by rst and charged through
a 0.3 um PMOS by the path's own phase complement. Until the path's first phase
after reset it holds the strobe high (the strobe buffer's second stage is now a
NAND with it) and the DAC plates neutral (the DAC gates are NAND3 of en, armed
and the bit). Eight MOSFETs a path, 370 in olavex. In the first 8 periods of
the tt run of section 4.5, both paths' second filters read -0.160 V after their
first phase, the ideal loop's 0.4 times the low bit of -0.4 V, and the first
four bits on dout are those of benches/ideal_loop.py for the bench's tone (the
fifth differs). The comparator bench reads its
decision 0.18 ns slower at ss_cold (1.88 ns rising against 1.70 ns), within
the row's 3 ns.

### 3.15 The first filter's charge depended on switch timing, a path mismatch

Seen: with the fix of section 3.14 and a 10 ns step limit, the three mismatch
samples at tt read 59.9, 62.3 and 64.0 dB, with the image (bin 499) at -60.1,
-63.2 and -69.4 dBc against the tone, while the nominal run read 71.6 dB with
the image at -84.1 dBc. A least-squares fit of each path's recorded
first-filter states to the loop's difference equation (a probe script
outside the project, on the states that the bench writes) gave the two paths'
input-to-DAC ratios 0.4 to 0.9 thousandths apart and their input phases 0.8 to
1.5 mrad apart, about 190 ps of skew, where the input branches alone had shown
9.4 ps (section 4.1).
Cause: two things in the transfer phase of HPF1. The top plate bp reached the
virtual ground through a switch on the release, which falls with or after the
phase, so bp stayed on the virtual ground after the ground switch of the
resistor side had opened, and the source's current through the 2.65 kohm
resistor then pushed charge into the virtual ground, 1e-3 of the sample for
every 11 ps of delay between the two switches; the switches' mismatch made that
delay differ between the paths. And at the end of the transfer the resistor
side sat at the source current times the 4 um ground switch (about 1.8 % of
the input, 200 ns after the sample), so that switch's mismatch added a
quadrature part. A probe deck of the two input branches alone (outside the
project, five mismatch draws at tt) showed each of the three switches worth 0.3
to 0.5 thousandths of path gain.
Fix: bp reaches the virtual ground on the path's early phase (pae for path A),
which opens 1 ns before the resistor side's ground switch, so the current that
recharges the resistor side never reaches the virtual ground; in reset the
early phases are high, so bp still clears the virtual ground. The resistor
side's ground switch is 12 um (about 17 ohm). HPF1 gains the port p1e, which
olavex_path passes on. In the runs of section 4.5 the samples then read 62.1,
65.8 and 68.1 dB with the image at -63.0, -68.9 and -69.4 dBc, and the fit
gave ratios 0.55 to 0.95 thousandths apart and phases 0.09 to 0.51 mrad apart.
Sample 1 meets 62 dB by 0.13 dB, and its image is still 8 dB above what the
first filter's fitted ratio explains, so a part of the path mismatch is not
yet found.
The opamp benches (opamp_dc, opamp_step) drive HPF1 and gained a p1e source,
an early copy of their p1. In the CI run on this circuit they read the gain at
53.9 dB at ss_cold and 47.8 dB at ss_hot (54.7 and 51.1 dB before) and the
settling at 169.1 ns at tt (152.2 ns before), while tt's and ff_hot's gain did
not move. The opamp is unchanged, so the benches' reading depends on which
capacitors hang on the virtual ground at the instant they read it. Both
benches read stage 1 at 1195 ns and each 400 ns after, the instant at which
their p1e ends its fall, so the reading now takes in the top-plate switch's
turn-off; whether the state held after p1 falls moves as well has not been
checked. These rows were unmet before and stay in signoff/pending.

### 3.16 Opamp common mode, settling and CMFB margin over the corners

Seen: on the first-cut opamp the opamp benches read the output common mode 37
to 109 mV from VDD/2, 28 to 68 mV over the mismatch samples at tt, settling at
158 to 193 ns and a gain of 47.8 dB at ss_hot, and the whole modulator lost 4
to 10 dB of SNDR at ss_hot and ff_hot (section 4.5). A current probe of HPF1's
stage 1 at the end of its phase (a copy of the opamp_step deck with zero-volt
sources in the drains, outside the project) found three causes.

Cause 1: the sense node of the CMFB dips by VDD/3 when en1b falls at turn-on.
At ff_hot (1.32 V, low threshold) that is 0.44 V below ground, and both stacked
reset switches conduct from their source side, so the sense node gains charge
from ground during the dip. The charge balance of the sense network then sets
the output common mode 77 mV low, while the CMFB pair itself sits balanced.
Fix: a 0.4 pF capacitor from each sense node to ground (xcg1, xcg2), which
brings the dip to VDD/5 (0.26 V at ff_hot) at the cost of 40 % of the sense
gain in place of 67 %.

Cause 2: the CMFB sinks (xmk) and the level-shifter sinks (xml) had their
drains on the PMOS gate node, which sits between 0.5 V (ss_hot) and 0.85 V
(ff_hot), while their mirror references sit at 0.3 V. Channel-length modulation
made the CMFB mirror 43 % stronger than its width ratio at tt, and differently
at every corner, so the pair had to run far off balance. Fix: an NMOS cascode
(xmh, gate on a diode bias casc) between each gate node and its sinks, which
holds the sink drains near 0.16 V at every corner.

Cause 3: the level-shifter diode carried about 2 uA and the output PMOS 20
times that, so the current left to the CMFB was a small difference of larger
currents. The level shifter now runs at twice the current (xmq 1.6 um, xms
10.6 um, xml 2 um) and the CMFB sinks at about 11 uA, which doubles the
CMFB's hold on the common mode and halves the time the PMOS gates take to come
down from VDD at turn-on (about 25 ns before).

Settling after these fixes was set by the output stage: a stage starts its
phase with its outputs at ground and must carry them to VDD/2 plus the signal
into about 9 pF, with the output pole below the loop's crossover. The output
devices are 24 um in place of 16 um (about 66 uA a side in the active stage).
At ss_hot the remaining tail came from the other stage's release, whose
outputs still held 3.9 mV differential 130 ns into the phase and pushed that
charge through the copy capacitor into the virtual ground. The release
switches are 0.8 um in place of 0.5 um. At 1.2 um the virtual-ground dip at
turn-on grew and the ss_hot settling got worse again.

The cm_pm_deg figures of this table and of the attempts in the text were
made with opamp_loop's common-mode return scaled by a fixed sense divider of
0.4 / 0.625, the first cut's. With the sense-node capacitor of cause 1 the
divider is about 0.35, and opamp_loop now reads it from the transient
(section 4.8), so these figures overstate the common-mode loop gain by about
1.8 times and understate its margin.

The table lists the opamp attempts in order. Each row is the worst of both
filter networks and both stages from `signoff sim` of opamp_step, opamp_dc and
opamp_loop on the schematic, with the rewritten benches of section 4.8 from
attempt 11 on. Attempts 5, 7, 10 and 13 were taken back.

| Attempt | Change | cm_error_mv tt / ss_cold / ss_hot / ff_hot | settle_ns tt / ss_cold / ss_hot / ff_hot | cm_pm_deg tt / ss_cold / ss_hot / ff_hot |
|---|---|---|---|---|
| first cut | | 36.8 / 55.4 / 73.7 / 109.4 | 169.1 / 184.1 / 193.1 / 157.9 | 48.1 / none / none / 37.8 |
| 1 | level shifter and CMFB sinks at twice the current | 59.8 / 39.3 / 55.3 / 102.4 | 188.2 / 179.6 / 190.7 / 191.9 | not run |
| 2 | 1 with cascoded sinks | 64.9 / 28.6 / 26.3 / 151.0 | 157.6 / 185.6 / 192.6 / 166.4 | not run |
| 3 | 2 with 0.4 pF from each sense node to ground | 8.4 / 14.7 / 12.0 / 27.5 | 155.6 / 184.6 / 192.6 / 161.9 | 49.5 / no figure / no figure / 38.9 |
| 4 | 3 with 24 um output devices | 8.8 / 14.2 / 13.7 / 27.7 | 131.8 / 170.0 / 178.3 / 145.3 | 38.7 / 53.3 / 41.6 / 28.2 |
| 5 | 4 with a smaller level-shifter source and a 3.2 um diode | 37.3 / 61.9 / 32.0 / 17.2 | 153.1 / 176.7 / 188.8 / 143.1 | no figure |
| 6 | 4 with the CMFB pair at 10 uA and a 4 um mirror diode | 46.8 / 82.0 / 46.1 / 23.8 | 128.9 / 163.9 / 174.3 / 117.1 | 65.4 / no figure / no figure / 49.7 |
| 7 | 6 with 11.6 um CMFB sinks | 13.8 / 44.6 / 19.7 / 56.5 | 129.3 / 166.9 / 177.2 / 116.2 | 52.7 / no figure / 54.8 / 37.9 |
| 8 | 4 with the CMFB mirror at L = 0.5 um (1 um and 4.6 um) | 17.9 / 11.4 / 36.1 / 27.7 | 132.3 / 172.5 / 180.9 / 130.2 | 48.3 / 58.6 / 49.9 / 40.4 |
| 9 | 8 with the CMFB pair at 10 uA | 34.7 / 71.8 / 31.4 / 26.6 | 129.5 / 165.9 / 176.4 / 117.2 | 70.8 / no figure / no figure / 57.1 |
| 10 | 8 with the CMFB pair at 7.5 uA | 33.5 / 14.0 / 46.0 / 57.1 | 131.3 / 171.5 / 180.0 / 117.2 | 53.6 / 65.8 / 56.2 / 44.0 |
| 11 | 8 with 0.8 um release switches | 17.8 / 11.7 / 36.2 / 27.7 | 129.9 / 149.0 / 164.0 / 123.2 | 48.5 / 58.6 / 50.0 / 40.6 |
| 12 | 11 with the CMFB pair at 10 uA | 34.7 / 71.8 / 31.4 / 26.6 | 126.9 / 145.5 / 161.2 / 121.1 | not run |
| 13 | 11 with a 2 um / 1 um mirror diode against 0.5 um sinks | 296.8 / 513.3 / 280.8 / 155.6 | 149.3 / 193.3 / 180.6 / 135.9 | no figure |
| 14 | 11 with 1.2 um release switches | not run at tt and ff_hot, 12.4 / 37.1 at ss_cold and ss_hot | 143.9 at ss_cold, 170.4 at ss_hot | not run |

With the read instant of section 4.8, attempt 11 on the schematic reads a
gain of 56.4, 55.6, 54.3 and 56.8 dB and settling of 129.9, 149.5, 164.5 and
123.2 ns at tt, ss_cold, ss_hot and ff_hot.

In the whole modulator the faster release of attempt 11 did harm. The
sign-off run of commit 19d09a7 (schematic, `signoff run signoff/olavex.toml`)
read 65.6, 71.7, 71.3 and 44.3 dB of SNDR at tt, ss_cold, ss_hot and ff_hot,
with the fundamental 1.1 dB low at ff_hot, and 63.9, 62.1 and 56.4 dB over
the three mismatch samples, while attempt 8 with 0.5 um release switches had
read 72.4, 78.7, 72.1 and 51.0 dB (`signoff sim` of the modulator at commit
6941a52, nominal only). The opamp_step bench shows the same thing in HPF2,
whose small capacitors and 4 uA of bias make its virtual ground the easiest
to pull: where HPF2's stage 1 is set to hold 0 V after a copy, it reads
16 mV on the first cut, 13 mV on attempt 8 and 24 mV on attempt 11 at tt, and
58, 75 and 108 mV at ff_hot. These readings are warnings of the bench and gate
nothing. The release switches went back to 0.5 um, so the opamp that is
drawn and simulated is attempt 8. HPF2's
copy error at ff_hot, present since the first cut, is the likeliest cause of
the low SNDR at ff_hot and has not been traced further.

The opamp at the end of this section is attempt 8 (sections 3.17 and 3.18
changed it since). With the read instant of section 4.8 it reads
the figures below (`signoff sim` of the three opamp benches on the schematic,
commit 6941a52's cell, the CMFB margin with the sense divider read from the
transient).

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| opamp_dc gain_db | >= 55 | 56.2 | 55.6 | 53.6 | 56.5 |
| opamp_step settle_ns | <= 150 | 132.4 | 172.5 | 180.4 | 119.5 |
| opamp_step cm_error_mv | <= 40 | 19.2 | 12.3 | 36.9 | 28.2 |
| opamp_loop pm_deg | >= 45 | 67.5 | 68.6 | 69.4 | 66.2 |
| opamp_loop cm_pm_deg | >= 45 | 73.8 | 81.4 | 75.3 | 66.4 |

Over the 10 mismatch samples at tt the common-mode error reads 28.9 to
48.6 mV, 4 of them over 40 mV.

Three rows stay open, and the CMFB margin, which the attempts above traded
against the mismatch, is met at every corner with the divider read from the
transient. opamp_cm_mismatch misses in 4 of 10 samples. The short CMFB mirror
(attempt 8) has the larger mismatch, and attempt 3 read 11.4 to 26.2 mV over
the same samples with the 2 um / 1 um mirror. The CMFB has one stage of gain
in weak inversion, so it can take up a change of the required sink current of
only about 7 % for each 5 mV at the sense node. opamp_settle misses at
ss_cold and ss_hot and opamp_gain at ss_hot. There the tail of each step
follows the other stage's release and the output common mode, which is still
rising at the end of the phase, because each half of the output stage answers
a change of common mode differently when the outputs sit 0.5 V apart. A CMFB
with a second gain stage, a longer mirror now that the margin allows it, or
output mirrors with their drains held by cascodes, would attack these, and
none was tried here.

### 3.17 The output releases pulled the virtual grounds below ground

Seen: with the drawn opamp in every bench, the whole modulator read 64.0 dB at
tt (commit 01bc533), where the schematic had read 72.4 dB, and opamp_step at
ff_hot had long shown HPF2's stage 1 reading +74.5 and -57.3 mV where it was
set to hold 0 V. Cause: every opamp had the same 0.5 um / 0.13 um release
switches on its outputs, and commit 01bc533 made HPF1's 1 um wide to shorten
the slow corners' tail (section 3.19). At the start of a phase the released
outputs fall from their state faster than the incoming stage can answer, and
the feedback and copy capacitors carry the virtual grounds with them. HPF1's
fell to -0.37 V through 11.2 pF at ff_hot, and HPF2's to -0.31 V through 2 pF.
The top-plate and copy switches on them, whose gates sit at 0 V, then conduct
from their source side. The leakage bench (section 4.11) measured 451 and
633 fC a period through HPF1's switches at ff_hot and 170 to 207 fC at tt,
and 2.2 to 5.2 fC on HPF2's, which had already received the 0.5 um / 1 um
release of the design review's measured fix.

Fix: the output release switches moved from the opamp into the filter cells,
so that each filter sizes them for its own capacitors, and they are long
enough to limit the release current. HPF1 releases stage 1 through 0.8 um /
1 um and stage 2 through 2 um / 1 um, the narrowest that keeps stage 1 within
150 ns at ff_hot (1.5 um read 155 ns). HPF2 releases stage 1 through 0.5 um /
2 um and stage 2 through 0.5 um / 1 um. Every capacitor-only node of the
filters now loses under 2 fC a period at ff_hot (section 4.11), and HPF2's
hold-zero reading is at most 3.3 mV at ff_hot and 4.7 mV at ss_hot
(opamp_step, extracted opamp, commit 8749d2c). The cost is settling at ss_hot, where HPF1's stage 1
went from 175.6 to 183.7 ns, on a row that was already missed.

### 3.18 The CMFB mirror diode set the common-mode spread

Seen: with the extracted opamp, opamp_cm_mismatch read 23.9 to 77.1 mV over
the 10 samples at tt, 5 of them over 40 mV (commit 01bc533). Cause: the CMFB
mirror diode (1 um / 0.5 um) had 64 times less area than a CMFB pair device,
and a 5 mV offset in series with it moved the output common mode by 17.5 to
19 mV. Area alone does not serve, because the diode's narrow-channel threshold
was part of what centred the common mode: one 4 um finger put it 90 mV lower
than four 1 um fingers at the same ratio. The attempts, each `signoff sim` of
opamp_step, opamp_dc and opamp_loop on the extracted opamp (common-mode error
signed where read from copies of the opamp_step deck):

| Attempt | Change | cm_error_mv tt / ss_cold / ss_hot / ff_hot | Mismatch at tt (mV) | cm_pm_deg tt / ss_cold / ss_hot / ff_hot |
|---|---|---|---|---|
| 01bc533 | 1 um / 0.5 um diode, 4.6 um sinks | -13.3 / 13.0 / 21.7 / 10.8 | 23.9 to 77.1 | 68.5 / 77.5 / 70.1 / 60.3 |
| 15 | diode 4 um in one finger, sinks 18.4 um | -71.1 / -115.9 / -65.6 / -28.1 | not run | not run |
| 16 | diode as four 1 um fingers, sinks 18.4 um | 20.8 / 16.8 / 44.6 / 31.8 | not run | not run |
| 17 | 16 with 16 um sinks | -33.8 / -30.6 / -11.1 / -29.7 | not run | not run |
| 18 | 16 with 17.6 um sinks (four 4.4 um fingers) | 6.8 / 3.5 / 29.7 / 17.6 | 15.0 to 35.3 | 55.2 / 62.7 / 55.3 / 47.6 |
| 19 | 18 at three times the first area (three 1 um fingers, 13.2 um sinks) | 9.4 at tt | 20.1 to 41.9 | 59.4 / 67.2 / 59.6 / 51.4 |

Fix: attempt 18, a diode of four 1 um / 0.5 um fingers and sinks of four
4.4 um / 0.5 um fingers. Every sample meets 40 mV, and the two worst sit at
+35.3 and -35.3 mV, so the centre at tt is already the best point for
mismatch. The slower mirror cost 2.6 deg of CMFB margin at ff_hot, read
then with two opamps on one reference (section 3.26). Settling did not
change, and the idle power rose by 0.5 uW.

### 3.19 Gain and settling at the slow corners

Seen: opamp_gain misses at ss_hot and opamp_settle at ss_cold and ss_hot
(section 3.16). opamp_dc at ss_hot read 56.1 dB for the middle pairs of its
swing and 53.6 dB for the outer ones: at 0.83 V out of 1.08 V the output PMOS
has 0.25 V across it and a gm/gds of about 17, against 66 at mid-swing, and
the output common mode sat 36 mV high there. The settling tail at ss_hot
followed the output common mode (about a 20 ns time constant, rising from
0 V every phase) and the released copy outputs (3.1 mV still held 140 ns
into the phase).

Attempt 20, for settling: HPF1's release switches at 1 um wide, which the
design review had measured 6.5 ns faster at ss_hot. On the extracted opamp
stage 1 settled in 175.6 ns at ss_hot, but the release pulled HPF1's virtual
grounds below ground (section 3.17), and the long release that replaced it
reads 183.7 ns. Attempt 21, for gain: output PMOS at 36 um / 0.75 um (six
6 um fingers) with the level-shifter diodes at 2.4 um / 0.75 um, on attempt
18. The gain at ss_hot fell from 53.60 to 52.62 dB, settling at tt rose to
168.7 ns and the CMFB margin at ff_hot fell to 41.6 deg, so it was taken back.
One HPF1 reading rose to 61.4 dB while the others fell by about 1 dB, which
points at the ss_hot gain figure being limited by settling and the slow rise
of the common mode as much as by the output PMOS. Both rows stay in
signoff/pending with their best figures. A CMFB with a second gain stage, or
output mirrors with their drains held by cascodes, remain untried.

### 3.20 The sense-node reset conducts from its source side at ff_hot

Seen: the leakage bench (section 4.11) reads 2.1 to 2.8 fC a period on each
CMFB sense node and 4.3 to 5.0 fC on each middle node of the sense-reset
stacks at ff_hot, and under 0.2 fC at tt. Cause: at turn-on the sense node
dips 0.23 to 0.33 V below ground (section 3.16, cause 1), and both thin-oxide
switches of the stack see that as gate drive from their source side. The
charge moves the active stage's output common mode, which opamp_cm measures,
and never reaches the filter state.

Three stacks were tried on the extracted opamp with the filters of section
3.17 (`make leakage` at ff_hot, `signoff sim` of opamp_step at tt with its 10
mismatch samples):

| Attempt | Sense-reset stack | Sense and stack nodes at ff_hot (fC a period) | cm_error_mv over the samples at tt |
|---|---|---|---|
| present | two thin-oxide switches, 0.3 um / 0.13 um | 2.1 to 5.0 | 15.1 to 35.4 |
| 22 | two thin-oxide switches, 0.3 um / 0.5 um | 8 to 33 | not run |
| 23 | two thick-oxide switches, 2 um / 0.45 um | 0.53 to 1.04 | 11.1 to 50.6, 3 samples over 40 |
| 24 | thin-oxide switch on the sense node, thick-oxide switch to ground | 3.3 to 4.5 | 7.1 to 39.2 |

The thick-oxide stack (attempt 23) holds the charge, but its channel charge,
23 times that of the thin switch, is injected onto the sense node at every
release, and its threshold mismatch spreads the output common mode past the
40 mV of opamp_cm_mismatch. It also moved the nominal common mode 7 mV at
ff_hot. With only the ground-side switch thick (attempt 24), the sense node
still trades charge with the middle node through the thin switch. The thin
stack stays. Its loss is part of the common-mode error that opamp_cm reads
at ff_hot (11.0 to 24.8 mV, met), and it stands in signoff/pending as
sense_reset_leak, because it exceeds the 2 fC a period that the filter nodes
meet.

### 3.21 The first resonator's pole differs between the paths over mismatch

Seen: with the extracted opamp and the filters of section 3.17 (commit
8c82b11), the three mismatch samples at tt read 62.08, 57.87 and 63.04 dB,
with the image at -63.0, -58.0 and -65.0 dBc, while the nominal run read
72.18 dB with the image at -86.8 dBc (section 4.5). tran_sndr_mismatch misses
in sample 2. The budget of the Olavex architecture puts the capacitor-ratio
image at -72 dBc at 1 sigma, and a probe of the kit's models (outside the
project) gave 0.017 % for a 4.2 pF cap_cmim and about 0.06 % for the input
rppd, so a -58 dBc image was about 5 sigma of the passives.

Attempt 25 (diagnostic): the output release switches of both filters back at
0.5 um / 0.13 um, as before section 3.17. The device count does not change,
so the samples draw the same numbers. The samples read 62.04, 58.14 and
66.30 dB with the image at -62.2, -58.3 and -68.6 dBc (nominal 70.55 dB,
-86.4 dBc). The release is not the cause.

Split (diagnostic): the same modulator bench with the kit's mismatch on the
transistors alone, and on the resistors and capacitors alone, three seeds
each (modulator.py run by hand with the header that `signoff sim` writes for
a sample, the other libraries at typical, one thread a run, six side by side). The draws are not those of the sign-off's samples, because the
skipped libraries draw no numbers.

| Mismatch on | seed 1 | seed 2 | seed 3 |
|---|---|---|---|
| transistors, SNDR (dB) | 66.47 | 61.34 | 64.07 |
| same, image (dBc) | -66.7 | -61.5 | -65.7 |
| resistors and capacitors, SNDR (dB) | 70.41 | 72.39 | 71.45 |
| same, image (dBc) | -77.3 | -76.5 | -77.2 |

Cause: a least-squares fit of each path's recorded HPF1 state (the bench's
states.txt) to v1[n] = -r v1[n-1] + a x[n] - b y[n] + c, with r free (a probe
script outside the project), leaves 0.02 mV of residue where r = 1 left
0.42 mV. The pole r is 0.9932 in every run, because the opamp's finite gain
loses about 0.7 % of the state in the copy out and the copy back. With the
transistors' mismatch the two paths' poles differ by 0.52, 0.92 and 0.42
thousandths, with the passives' by 0.011 to 0.015 thousandths, while the
ratio a/b differs by at most 0.37 thousandths in either. The difference
equations of benches/ideal_loop.py, copied into the same probe with one
coefficient of path A changed by 1e-3, give the image at -60.9 dBc for the
first resonator's pole, -97 dBc for the second's and -66.6 dBc for the input
gain: the tone lies 2.5 kHz from the notch, where a small loss in the first
resonator turns its large state into an error in phase with the input. The
loss follows the opamp's gain, and opamp_dc over the 10 mismatch samples at
tt reads HPF1's gain from 54.74 to 58.14 dB (sigma 0.98 dB, present circuit,
commit ca3658e), so the poles of the two paths differ by about 0.1 % of 0.7 %.
The first-stage load is a diode with a cross-coupled pair at 0.94 of it, so
its net conductance is 6 % of the diode's. The kit's threshold sigma for one
4 um / 1 um device is about 2 mV, which moves its current by 4 to 6 %, most
of that margin.

Attempt 26: the load's four devices at four times their area (8 um / 2 um
and 7.52 um / 2 um, two fingers each), drawn and extracted. opamp_dc over the
same 10 samples read HPF1's gain from 55.85 to 56.76 dB (sigma 0.34 dB), but
HPF2's stage 1 up to 74.5 dB in one sample, where the pair's positive feedback
nears the diode's conductance at 4 uA. opamp_settle rose to 179.2 ns at tt
(144.4 ns before) and opamp_cm_mismatch read 51.6 mV (2 of 10 samples over
40 mV). The modulator read 70.55 dB at tt and 67.44, 55.49 and 62.88 dB over
the samples, with the image at -72.1, -55.7 and -64.4 dBc, and the fit put
sample 2's poles 1.63 thousandths apart. The output NMOS, which mirror the
longer diode, carry less current (power 0.971 mW against 1.097 mW), and a
stage that no longer settles within its phase adds a settling loss to the
state, which mismatch moves as well.

Attempt 27: the load at 2.25 times its area (6 um / 1.5 um and 5.64 um /
1.5 um). opamp_dc: HPF1's gain 55.32 to 56.74 dB (sigma 0.38 dB), HPF2's
55.29 to 58.58 dB (sigma 1.11 dB); opamp_cm_mismatch 13.0 to 37.8 mV, met;
but opamp_settle 178.3 ns at tt, and the idle power of one opamp fell from
261.7 to 218.9 uW (opamp_idle, tt). The modulator read 74.26 dB at tt (image
-85.8 dBc) and 66.58, 67.45 and 63.31 dB over the samples, with the image at
-68.4, -69.1 and -65.1 dBc, so all three meet 62 dB; the fitted poles differ
by 0.71, 0.43 and 0.65 thousandths. Settling at tt is then missed by 28 ns.

Attempt 28: attempt 27 with the output NMOS at 30 um (six 5 um fingers), to
give back the output current: idle power 259.8 uW, opamp_settle 147.8 ns and
opamp_gain 55.72 dB at tt, HPF1's gain 55.45 to 56.71 dB over the samples
(sigma 0.44 dB). The output common mode then sat 11 mV low in the idle bench,
and opamp_cm_mismatch read 14.1 to 55.0 mV, 4 of 10 samples over 40 mV.
The modulator read 75.13 dB at tt (image -93.0 dBc, power 1.076 mW) and
62.37, 60.22 and 57.06 dB over the samples, with the image at -63.2, -60.5
and -57.3 dBc; the fitted poles differ by 0.92, 0.76 and 1.15 thousandths.

Result: no attempt met the three samples while keeping every opamp row
that the opamp then met, so that circuit stayed. Since then the extraction is
written in a sorted order (section 3.25), which draws other numbers for the
samples, and the CMFB changed (section 3.26). In the CI run of commit
8b0680e the samples read 63.99, 62.35 and 68.42 dB with the image at -65.8,
-63.5 and -73.2 dBc, so tran_sndr_mismatch is met, with 0.35 dB to spare in
sample 2. The spread of the poles itself was not mended.
Attempt 28 shows that the load's area alone does not set the poles'
difference: with the output current given back, the samples fell to the
present circuit's level. The difference follows the opamp's mismatch through
its gain, its settling and its common mode together, and three samples cannot
rank attempts whose images lie a few dB apart. What the image scales with is
the loss itself, 0.7 % of the state a period at about 56 dB of gain: each
10 dB more gain would lower the image by about 10 dB by this estimate, the work that
opamp_gain asks for as well (section 3.19). The opamp and modulator runs of
attempts 25 to 28 are `signoff sim` of signoff/olavex.toml (opamp_idle of
signoff/olavex_opamp.toml) on the extracted opamp at tt, each attempt drawn
and extracted by `make layout` in a copy of the tree.

### 3.22 Hold repair of the decimator's flow ran out of buffers

Seen: with the clock uncertainty of the SDC applied to hold as well as setup,
the stock flow's hold repair after clock-tree synthesis inserted 605 buffers
and stopped with RSZ-0060 (buffer limit reached).
Cause: the uncertainty was added to every hold check of a design whose
registers sit one short net apart, so nearly every path needed a buffer.
Fix: the uncertainty covers setup only, and the flow's HOLD_SLACK_MARGIN of
0.15 ns covers the 5 % derate of the hold check. The clean run inserts one
hold buffer (section 4.14).

### 3.23 OpenSTA here times no corner by name

Seen: `report_worst_slack -corner` is refused by the installed OpenROAD.
Fix: flow/run.py times the routed database once a Liberty corner, each in its
own session with the derate applied, and takes the worst of the two.

### 3.24 The model's fit at the slow corners and over mismatch

Seen: the first fit closed each path's loop on its own comparator and
fitted 60 samples a path. In CI at commit d387456 the model bench read a peak
SNDR of 65.02, 59.99, 57.37 and 60.18 dB at tt, ss_cold, ss_hot and ff_hot.
Over mismatch the fit stopped in 4 of 5 samples, because the comparator's
bits followed the sign of the second-filter state in only 67 to 72 % of
samples. The planted slip on the second DAC made each path's loop diverge in
the fit's own run, so the bench stopped instead of returning a weight.

Fix: the fit now drives each filter's DAC open loop on lines of its own,
through a copy of the comparator's DAC gating with its armed input on rstb.
The comparator stays in the deck on a load of the DAC inverters that it
drives in the circuit, and its bits are read against the second state. HPF1
takes the ideal loop's bits for the fit tone (1 MHz, -12 dBFS), which keep
its state near the ideal loop's first state and so free of power at the
path's pole. HPF2 takes random bits in equal pairs, which have none either.
Both states stay under 0.4 V whatever the sign of either DAC, and the two
DAC weights are fitted apart. The comparator's threshold is the one that the
bits follow best, and at least 90 % of them must follow it. Each path has 120
samples (49 us). The settling term, the clock generator's skew, the noise and
the swing limit come from their own block runs (model/blocks.py: opamp_step,
the clkgen bench, a .noise run of HPF1's integrating phase at its DC
operating point, and an overdriven HPF1).

With that fit the slip on the second DAC gives weights of -0.39986 in both
paths at tt, and the model reads 30.7 dB SNDR and -25.2 dBc IM3 (model bench
at tt on a patched copy of the working tree on top of commit 0f036b7). The
faults check now judges the slip on the project row dac_polarity (section
3.30); model_im3, which every corner meets on the clean circuit, fails under
it as well in the runs below. With the block runs added, CI at
commit f037cf2 stopped the copy's model bench in the settling run at tt,
ss_cold and ss_hot ("the steps are too small to fit"): opamp_step's HPF2
network holds the patched cell, whose DAC now subtracts from the copied input,
so its steps were 0.13 to 0.39 V instead of 0.5 to 1.8 V. The run refused a
fit when the sum of the quadratic column's squares (step to the fourth power)
fell under 0.1 V^4; these steps gave 0.060 V^4, yet the least-squares
coefficient came out as -5e-5 /V with a standard error of 2e-5 /V, an error
of 12 uV at a 0.5 V step. The floor was in the wrong units for its purpose,
which is to refuse a network that makes no steps at all. It is now a count:
at least four phases whose step is 0.1 V or more, and four whose final value
is (model/blocks.py, step_coefficients, with tests of both). With it the
copy's model bench ran through and caught the slip on its fitted weights
(`signoff sim signoff/olavex.toml model --samples 0` on a patched copy of
commit 8133cb5 with this change, 2000-sample sweep):

| Corner | DAC2 weight A / B | Peak SNDR | IM3 |
|---|---|---|---|
| tt | -0.39986 / -0.39986 | 33.29 dB | -25.01 dBc |
| ss_hot | -0.39902 / -0.39922 | 32.47 dB | -19.83 dBc |

against +0.39985 at tt and +0.39911 at ss_hot on the clean circuit, with
model_im3 at -76.25 and -66.97 dBc there (same runs on the clean tree).

The next table gives the model bench's figures with this fit (design runs,
`signoff sim signoff/olavex.toml model`, working tree on top of commit
0f036b7, extracted opamp). The noise is an estimate from .noise and kT/C.

| Corner | Peak SNDR | IM3 | HPF1 pole A / B | Noise a sample, input | Swing limit | Clock skew |
|---|---|---|---|---|---|---|
| tt | 66.38 dB | -75.27 dBc | 0.99337 / 0.99379 | 647 uV | 0.986 V | 0.41 ps |
| ss_cold | 70.59 dB | -75.97 dBc | 0.99260 / 0.99273 | 554 uV | 0.899 V | 1.30 ps |
| ss_hot | 58.02 dB | -67.30 dBc | 0.99304 / 0.99212 | 663 uV | 0.830 V | 1.85 ps |
| ff_hot | 66.60 dB | -74.48 dBc | 0.99322 / 0.99367 | 785 uV | 1.065 V | 0.25 ps |

The noise estimate exceeds the error budget. At tt, 647 uV a sample at the
input puts about 5.0 nV^2 into the band against the 2.0 nV^2 that the Olavex
architecture, section 5, budgets for HPF1's opamp. The .noise run gives the
opamp 94 % of HPF1's sampled noise, mostly its level shifters and CMFB
sinks. With the earlier estimate (kT/C with the opamp at ten times that
power) the same fit read 69.43 dB at tt, so the noise costs about 3 dB
there. ngspice has no periodic noise analysis, so this is an estimate and
not a measured figure.

model_sndr at ss_hot, with the attempts in order:

| Attempt | Fit | Peak SNDR at ss_hot | HPF1 pole A / B |
|---|---|---|---|
| 1 | closed loop, 60 samples a path (CI of commit d387456) | 57.37 dB | 0.99176 / 0.99042 |
| 2 | open loop as above, no block runs | 58.24 dB | 0.99302 / 0.99212 |
| 3 | as 2, both paths on the same sequence (path B's input a period late, sources of their own) | 57.05 dB | 0.99323 / 0.99198 |
| 4 | as 2, with the block runs (the present fit) | 58.02 dB | 0.99304 / 0.99212 |

In attempt 2 each half of the record gives each path's pole within 0.3
thousandths of the whole, so the difference is not the fit's spread. Terms
for settling (step times its magnitude) or for the gain over the swing left
the 83 uV residual unchanged. In attempt 3 the difference stayed with the
path, not with the pattern. Its separate input sources raised the input
weight by 3.7 % (0.3576 to 0.3710), because each path no longer shared a
100 ohm source with the other, so that attempt was taken back.
Cause, as far as it was found: at ss_hot the filter outputs still move at the
instant that the fit reads them. Reading 3 ns earlier moves both fitted
poles by 0.8 to 0.9 thousandths, and the settling run reads errors of 0.3 to
1.6 mV at the read for steps of 0.5 to 1.8 V, against under 0.26 mV at tt
(opamp_settle misses at ss_hot). The whole transistor modulator at ss_hot
shows an image near -86 dBc, so its paths match better than the fit says.
The fit's state is a voltage read 2 ns before the edge, and at ss_hot that is
not exactly the charge that the next phase takes. The row stays pending with
58.02 dB at ss_hot; tt, ss_cold and ff_hot meet it.

Over mismatch (model bench at tt with 5 samples, same working tree) the fit
ran in every sample. The samples read 62.42, 54.53, 56.14 and 59.94 dB. The
fifth stopped in the dynamic-range figure, because its SNDR stayed above
0 dB down to -90 dBFS. Its parameters, run again with the sweep extended to
-110 dBFS, read a peak of 51.63 dB. The fitted HPF1 poles of the two paths
lie 0.4 to 2.4 thousandths apart. This is the mismatch of section 3.21, which
the transistor runs show too (tran_sndr_mismatch sample 2 at 57.83 dB). The
four attempts on the circuit recorded there apply to this row as well.

CI at commit f037cf2 read a peak SNDR of 66.51, 70.59, 58.02 and 63.71 dB
at tt, ss_cold, ss_hot and ff_hot, model_im3 -66.78 dBc at worst (ss_hot),
and fund_error_db 0.032 to 0.063 dB, with the comparison made in every
mismatch sample of the modulator bench as well. The model's mismatch samples
read 62.45, 54.56, 60.14 and 51.63 dB in samples 1, 2, 4 and 5.

At low levels the samples hold a tone at fs/4, which in a 2000-sample
record falls in bin 500, one of the signal bins 500 to 502 of the 1.2525 MHz
tone. It kept the SNDR near 0 dB far below the noise, at tt too (about -1 dB
from -110 to -90 dBFS in CI), so model_dr (83.28 dB at tt in CI of commit
f037cf2) was taken from the tone, not from the noise, and in CI sample 3 read
0.5 dB at -110 dBFS, the bottom of the sweep, so its bench stopped without a
0 dB point and gave model_sndr_mismatch no value. Fix: the level sweep now
runs 8000 samples a level, which put the tone in bin 2004 and fs/4 in bin
2000, outside the signal bins, and the bench prints its other figures when
it finds no 0 dB point, leaving dr_db out so that its row reads no value.
The model's runs take about 0.1 s a level in Icarus, so the longer record
costs seconds. Run again on the same fits (2000- and 8000-sample sweeps of
the model bench at tt and ss_hot, working tree on top of commit 8133cb5):

| Corner | Record | Peak SNDR | Dynamic range |
|---|---|---|---|
| tt | 2000 | 66.56 dB at -1 dBFS | 83.35 dB |
| tt | 8000 | 65.80 dB at -2 dBFS | 71.40 dB |
| ss_hot | 2000 | 58.02 dB at -4 dBFS | 78.69 dB |
| ss_hot | 8000 | 56.49 dB at -2 dBFS | 70.75 dB |

In the 8000-sample records at tt the in-band error stays at -71.5 dBFS from
-110 to -60 dBFS and rises to -68.3 dBFS at -2 dBFS, so the dynamic range is
set by the noise estimate and the idle tones near 1.239 MHz, which the
shorter record had hidden behind the fs/4 tone. Four 2000-sample quarters of
the -60 dBFS record read the error between -70.1 and -74.9 dBFS, the spread
of a single short record. model_dr, a stretch row, misses 72 dB by this
measure.

CI at commit 2738dda, with the 8000-sample sweep and the settling fit that
counts its large steps, read a peak SNDR of 65.78, 69.34, 56.59 and
63.25 dB at tt, ss_cold, ss_hot and ff_hot, model_im3 -65.08 dBc at worst
(ss_hot), model_dr 69.86 to 71.57 dB, and 61.68, 53.66, 55.37, 59.04 and
50.87 dB in the five mismatch samples, whose fitted HPF1 poles lie 0.8 to
2.8 thousandths apart. Every sample gave every figure. The planted slip on
the second DAC was caught in that run.

The next clean-clone CI run, of commit bb83586 (no change to the circuit,
the fit or the model's equations), read 65.06, 69.34, 56.59 and 64.89 dB at
tt, ss_cold, ss_hot and ff_hot, and 61.84, 53.69, 55.37, 59.07 and 50.87 dB
in the samples. Its fitted parameters differ from the earlier run's in the
sixth digit (HPF1 pole at tt 0.993368 against 0.993369, offsets by under
0.1 %), because each run's extraction wrote the opamp's elements in another
order (section 3.25). The sweep's single records turn that
into up to 1.6 dB of peak SNDR (ff_hot, 63.25 against 64.89 dB), which is
the margin a single model run needs at the limit. ss_cold, ss_hot and
samples 3 and 5 repeated their peak SNDR to the last digit.

### 3.25 The extraction's element order changed from run to run

Seen: two `make layout` runs of one layout wrote the merged extraction with
the same devices and capacitors in another order, and clean-clone CI runs of
one circuit read tran_sndr a few dB apart and fitted the model's parameters
apart in the sixth digit. Cause: Magic writes the extracted elements in
another order on each run, and ngspice's round-off and its order of mismatch
draws follow the netlist. Fix: layout/merged_netlist.py writes the MOSFETs,
the MIM capacitors and the wiring capacitors in a sorted order, and names
from that order whatever the schematic does not name. Two `make layout` runs
now write byte-identical netlists (compared with cmp), and a unit test feeds
the same extraction in reversed order.

### 3.26 HPF2's common-mode loop at its own bias

Seen: opamp_loop tied two opamps to one reference source, and the opamp's ib
port is a diode-connected PMOS, so every opamp of that bench ran at half its
bias. With one reference per opamp (10 uA for HPF1, 4 uA for HPF2) the
common-mode loop of HPF2's network read 39.8, 45.1, 41.7 and 33.7 deg at tt,
ss_cold, ss_hot and ff_hot in stage 2 (46.3 to 51.4 deg in stage 1), against
45 deg (`signoff sim` of opamp_loop, extracted opamp). Cause: a phase readout
of the loop's nodes at ff_hot put 39 deg of lag at the CMFB mirror's diode
node and 45 deg at the level-shifter node at the 14.4 MHz crossover. At 4 uA
both poles sit near 15 to 18 MHz, while HPF2's small feedback capacitors keep
the crossover as high as in HPF1. Fix: the CMFB tail carries ib in place of
ib/2 and the mirror diode has twice the fingers, so the diode takes twice the
current at the same density into nearly the same gate area and its pole
doubles; the sinks keep their current at 2.2 times the diode's (four
4.32 um fingers, which centre the common mode at tt). Each opamp draws 5 uA
more at 10 uA of bias. The attempts, each `signoff sim` of opamp_loop,
opamp_step and opamp_dc on the extracted opamp:

| Attempt | Change | cm_pm_deg, worst stage, tt / ss_cold / ss_hot / ff_hot | cm_error_mv tt / ss_cold / ss_hot / ff_hot |
|---|---|---|---|
| before | 5 uA tail, four diode fingers, 17.6 um sinks | 39.8 / 45.1 / 41.7 / 33.7 | 6.9 / 3.5 / 31.1 / 17.7 |
| 29 | tail and diode doubled, sinks kept | 56.0 / 61.3 / 57.4 / 49.9 | 11.0 / 6.4 / 37.8 / 25.6 |
| 30 | 29 with 16.96 um sinks | 58.9 / 64.4 / 60.0 / 52.6 | 15.5 / 12.1 / 22.3 / 10.6 |
| 31 | 30 with a 20 um / 1 um tail and a larger cascode bias, for matching | 52.9 / 61.0 / 57.1 / 46.2 | 44.4 / 37.8 / 64.5 / 58.7 |
| 32 | 30 with the larger cascode bias alone | 57.3 / 65.7 / 60.5 / 50.4 | 11.7 / 13.8 / 23.2 / 17.4 |
| 33 | 32 with a 48 um CMFB pair | 53.9 / 62.4 / 57.3 / 47.0 | 11.6 / 13.5 / 22.5 / 17.3 |
| 34 | 30 with a cascode bias that tracks the mirror diode | 17.5 / -10.7 / 41.2 / 47.6 | 43.8 / 70.2 / 64.4 / 8.5 |
| 35 | 29 with 17.28 um sinks | 57.4 / 62.9 / 58.7 / 51.2 | 9.3 / 6.2 / 30.2 / 18.2 |

Attempt 31's L = 1 um tail, no longer the length of ib's 0.5 um device,
moved the common mode 40 to 60 mV up at every corner. Attempt 33's wider pair
cut the common mode's spread over mismatch by about a tenth (threshold
offsets applied one device at a time at tt) and cost 5 deg of margin.
Attempt 34's cascode bias raises the sinks' drains toward the diode's 0.37 V
at ss_cold, under level-shifter nodes that sit near 0.48 V there (read on
attempt 30), and its common-mode loop read -10.7 deg at ss_cold. Attempt 35
is kept. Its sinks centre the common mode so that the mismatch samples at tt
and ss_cold keep their margin, where
attempt 30's narrower sinks put HPF2's stage 2 13 mV low at tt and three of
30 samples over 40 mV. In the CI run of commit 8b0680e the whole modulator
read 72.9, 75.9, 68.2 and 69.3 dB at tt, ss_cold, ss_hot and ff_hot and
1.120 mW at tt, and each opamp draws 267.8 uW idle at tt.

### 3.27 The common mode over mismatch at the hot corners

Seen: the 10 mismatch samples of opamp_step, drawn at each corner in turn
(`signoff sim` with `--corner`, extracted opamp), read 38.5 mV at tt, 38.0 mV
at ss_cold, 58.1 mV at ss_hot and 48.9 mV at ff_hot against 40 mV. CI judged
the locked row at tt alone, because the row names no corners; the project row
opamp_cm_mismatch_corners now draws the same samples at all four.

Cause: the nominal common mode spread from -9.3 mV (HPF2, tt) to +30.2 mV
(HPF1, ss_hot), and the samples add about 30 mV either way. A signed readout
of the nominal common mode and of the mirror's node voltages put the spread
in the CMFB mirror's ratio. In HPF1's network the diode's drain sat at its
gate, 0.19 to 0.37 V over the corners, while the cascodes held the sinks'
drains at 0.12 to 0.20 V, and at L = 0.5 um the drain-induced threshold shift
of that difference moves a weak-inversion mirror's ratio with the corner. The
old design's 1 um diode fingers against 4.32 um sink fingers had offset most
of it: with matched fingers the spread grew to 140 mV, and a cascode that
brings the diode's drain down to the sinks' cut it to 57 mV (attempts 37 and
39).

Fix: a cascode in the diode's branch (xmhd1, xmhd2, gate on the sinks'
cascode bias), so that the diode's drain sits near the sinks' drains; 2 um
diode fingers against 4.2 um sink fingers, which left the least spread; the
CMFB tail at 1.5 ib and the diode at 1.5 times the area, so that the diode's
threshold offset counts for less while its pole rises (its current grows by
half, its gate area and the sinks' together by a quarter) and the loop gain
stays (the pair's transconductance grows by half, the mirror's gain falls by
as much). Each opamp draws 5 uA more at 10 uA of bias. The attempts, each
`signoff sim` of opamp_step (and opamp_loop where given) on the extracted
opamp; the range is the nominal signed common mode over HPF1's and HPF2's
networks, both stages and the four 0 V and 0.5 V periods, at the four
corners:

| Attempt | Change | Nominal range (mV) | cm_pm_deg tt / ss_cold / ss_hot / ff_hot | Worst of 10 samples, tt / ss_cold / ss_hot / ff_hot (mV) |
|---|---|---|---|---|
| before | section 3.26, attempt 35 | -9.3 to 30.2 | 57.4 / 62.9 / 58.7 / 51.2 | 38.5 / 38.0 / 58.1 / 48.9 |
| 36 | matched 1 um fingers, sinks 18 um | -177 to -28 (loop at its limit) | not run | not run |
| 37 | matched 1 um fingers, sinks 24 um | -81 to 59 | 53.2 / 71.0 / 56.9 / 37.6 | not run |
| 38 | diode cascode (1.5 um), fingers as before | 24 to 67 | 33.5 / 37.6 / 41.9 / 34.6 | not run |
| 39 | diode cascode, matched 1 um fingers, sinks 22 um | -5.5 to 51.5 | not run | not run |
| 40 | 39 with a 20 um / 1 um tail; or with a copy of the enable switch's drop under the diode; or a 3 um cascode | spans of 49, 59 and 62 mV | not run | not run |
| 41 | diode cascode, four 2 um diode fingers, sinks 17.28 um | 18 to 32 | not run | not run |
| 42 | 41 with 16 um sinks | -8.6 to 8.1 | 44.9 / 49.9 / 53.1 / 42.5 | not run |
| 43 | 42 with a 3 um cascode and 16.8 um sinks | -6.3 to 11.5 | 52.3 / 57.1 / 56.9 / 47.7 | 42.1 / 34.8 / 34.8 / 40.0 |
| 44 | 43 with the tail at 1.5 ib, six 2 um diode fingers, a 4.5 um cascode | -8.5 to 14.8 | 62.0 / 67.1 / 65.8 / 56.7 | 38.9 / 31.4 / 31.9 / 35.0 |

With attempt 38's and 42's 1.5 um cascode the loop's crossover rose (14 to
21 MHz in HPF2's stage 2), and with a 3 um or 4.5 um one it did not; the
diode's operating point behind that was not read. In
attempt 43 the worst samples were all HPF2's stage 2 in sample 8, at
-42.1 mV at tt. Attempt 44 is kept. In the same runs opamp_gain read 56.23,
55.53, 54.44 and 56.51 dB (ss_hot still short of 55 dB), opamp_settle 141.3,
159.9, 181.6 and 133.7 ns in HPF1, and opamp_idle_power 273.7 uW at tt and
323.6 uW at ff_hot (`signoff sim` of signoff/olavex_opamp.toml). Its margin
over mismatch is thin, 1.1 mV at tt, and ten samples give no more than
that; more diode area or current would cost the idle power at tt, which has
1.3 uW left. The CI run of commit 738fd77 read the same common-mode, margin,
gain, settling and idle-power figures. In that run the whole modulator read
75.87, 75.84, 70.44 and 66.00 dB at tt, ss_cold, ss_hot and ff_hot and
1.139 mW, but tran_sndr_mismatch missed in sample 2 at 55.50 dB, with its
image at -55.5 dBc (62.35 dB in sample 2 before the change, whose draws
differ); the model fitted to that sample reads 62.73 dB. The same sample
run with every segment at reltol 1e-3 (`signoff sim` of a copy of the
modulator bench) read 55.51 dB and -55.57 dBc, so the image is the sample's
circuit, not the bench's tolerance. That miss is listed as unmet and its
cause is not traced.

### 3.28 HPF1's input transfer switches above the kit's 1.6 V

Seen: the whole modulator at ff_hot with a 0 dBFS tone, with the largest
terminal voltages of every device recorded (bench modulator_stress, section
4.15, `signoff sim` of commit 4a524a9 with that bench added, extracted opamp), read
1.871 to 1.873 V from drain to gate on HPF1's transfer switches xsap and xsan
in both paths, and 1.730 to 1.736 V from gate to drain on HPF1's DAC
switches, against the 1.6 V that the kit's sg13_lv model cards give for every
pair of terminals. No bench had read device voltages before.

Cause: xsap and xsan grounded the input end of Cin (ap, an) in p1 only. At the
sampling instant p2e falls and bp floats until p1e rises 4 ns later. In that
gap p2 falls, so p2b lifts the free plate of the common-mode capacitor Ccm,
and the DAC plates take the new code. ap is held only through the 2.65 kohm
rppd, so it rode up with bp through Cin, above vdd, until p1 rose and the
switch grounded it. What drove the DAC switches past 1.6 V was not traced.

Fix: xsap and xsan have their gates on p2b, the complement of the sampling
phase, in place of p1. ap is held from the fall of p2, 1 ns after the
sampling instant, through p1 and both non-overlap gaps, and released when p2
rises. The charge on bp is fixed when p2e falls, so the sampling instant and
the sampled charge stay as they were, and the transfer sees ap at ground as
before. In reset, when p2b is high, both paths hold their input ends, so the
input source sees both rppd in parallel; it does so in the non-overlap gaps
too. The whole run then read 1.589 V (section 4.15), and the DAC switches
1.588 V at most. HPF1's rppd, Cin and sampling switches are unchanged.

In the same change (`signoff sim` at commit 81ee2c7, extracted opamp) the
whole modulator read 73.19, 73.59 and 73.01 dB at tt, ss_cold and ss_hot
(75.87, 75.84 and 70.44 dB in the CI run of commit 738fd77) and 1.140 mW at
tt; ff_hot read 68.44 dB (66.00 dB). tt samples 1 to 3 read 67.18, 55.06 and
70.01 dB, so sample 2 still misses. The opamp rows, whose benches load the
opamp with HPF1's network, read opamp_settle 141.7, 159.9, 181.7 and 133.8 ns
and the worst of 10 common-mode samples 38.96, 31.47, 31.97 and 35.00 mV at
tt, ss_cold, ss_hot and ff_hot. The model's peak SNDR read 65.66, 68.56,
59.23 and 63.94 dB at the four corners and 66.65, 62.51, 64.33, 66.25 and
56.99 dB in tt samples 1 to 5, so model_sndr still misses at ss_hot and
model_sndr_mismatch in sample 5.

### 3.29 CI ran past its time

Seen: CI on a clean clone of commit 1ab0103 did not finish within the
7200 s that CI is given. The run of commit 5ba52be had taken 7137 s, against
4813 s in the CI run of commit 4a524a9, before the row device_stress. In the
run of 5ba52be the stress run (bench modulator_stress at ff_hot, 2040
samples at 0 dBFS, section 4.15) started only after the seven
whole-modulator runs and the model's runs had ended, and took about 45
minutes with the rest of the machine idle.

Cause: signoff queues the runs in the order of the rows, the specification's
rows first, and the project's rows put device_stress after the 40 runs of
opamp_cm_mismatch_corners. The one long run came last, and it ran a whole
record of 2040 samples for a figure that comes with the phases' edges: the
first 4 us of that run read the same figures as the whole run.

Fix: the stress mode runs 40 + 200 samples with its tone at 1.2625 MHz, 12.5
kHz above fs/4 and inside the band, in place of the bench's 1.2525 MHz. In
200 samples the tone's phase at the sampling instants turns by half a turn,
and as the instants fall four to a tone period, every point of the tone's
waveform comes under an instant twice. The spectrum, which takes the whole
record of 2000 samples, is not measured in that mode. device_stress is now
the first of the project's rows. `signoff sim` at ff_hot read 1.5888 V with
245 s of CPU (commit d7e3ddd), 1.5886 V over 40 + 500 samples of the
1.2525 MHz tone (1037 s, a version of the bench that was not committed), and
1.5888 V over the whole record in the CI run of commit 5ba52be. HPF1's
largest state before an edge read 0.512 V with the new tone and 0.455 V with
the old one over 540 samples, so the shorter run does not take the filters
through smaller swings.

### 3.30 CI ran past its time on a slower machine

Seen: CI on a clean clone of commit a4ca4f4 did not finish within its 7200 s,
where the CI run of commit c2cb660 had taken 5207 s. In a CI run of commit
3be3bae on an AMD EPYC at 2.0 GHz with 8 cores, the spec check took 8081 s
and the whole-modulator runs took 4248 to 5031 s of one thread each, against
1650 to 2699 s in the CI run of commit c2cb660; the ff_hot run ran past the
bench's 90-minute time-out. The layout change between those commits does not
account for it: one segment deck took 144.8 s with the new extracted opamp
and 149.5 s with the old one, side by side on that machine.

Cause: the spec check is bound by the work, not by its longest run. One
segment deck of the tt run took 121 to 145 s on that machine with at most two
other runs beside it; eight
copies of a shorter deck side by side took 27.7 to 32.7 s each against 20.5 s
alone, and four 22.7 to 23.9 s, so eight runs at a time do the work of about
5.3 runs alone. The seven whole-modulator runs each made the model
comparison's block fit after their segments (about 1000 s of one thread
with the other runs alongside), the mismatch samples too, though
model_agreement names no samples; the fit ran its six block runs one after
another; and the planted fault on the second DAC ran the model bench at four
corners, which the faults check runs after the spec check.

Fix:
- The whole-modulator bench starts the block fit as a child process beside
  its segments, at the nominal corners only; a mismatch sample (a header with
  the kit's *_mismatch sections) makes no model comparison. cpu_s adds up the
  segments' own ngspice runs, each read from its own exit, so the fit is not
  counted in modulator_cpu.
- The characterisation runs its filter run on one lane and the other block
  runs in turn on a second, two ngspice runs at a time. The decks are those
  that ran one after another. On the header and netlist of a `signoff sim`
  run of the modulator at ff_hot on commit 3be3bae, the fit took 389 s
  against 676 s, the two side by side on that machine, and gave identical
  parameters.
- The project row dac_polarity (benches/dac_polarity.py) fits the DAC weights
  from the fit's filter run over 60 samples, with the opamp's gain taken as
  flat, and takes the smallest with its designed sign (-DAC1, +DAC2). The
  fault on the second DAC is judged on it: `signoff sim signoff/olavex.toml
  dac_polarity --corner tt` (extracted opamp) read 0.3751 on the clean
  circuit (DAC1 -0.3751, DAC2 0.3998 in both paths) and -0.3999 on a patched
  copy, in 94 s each.
- The whole-modulator bench's time-out is 120 minutes; it only catches a
  run that hangs.

CI on a clean clone of commit 0340198, alone on the same machine, passed in
5508 s: the spec check took 5376 s and the faults check 94 s. The six
whole-modulator runs other than ff_hot wrote their figures 63 to 73 minutes
into the run; ff_hot, whose segments stopped 11 times at reltol 2e-3 and ran
again at 1e-3, took 4329 s of one thread and wrote its figures after 89
minutes. The 162 values that the CI run of commit 3be3bae had written to its
olavex values.csv before it stopped, the model rows among them, are the same
in this run, and so are the SNDR figures of the whole-modulator runs; the
cpu_s figures, 2892 to 4329 s, are lower than that run's.

## 4 Runs

The runs below are benches of signoff/olavex.toml, which CI runs, or design
runs behind make targets. Each figure names its run and is from the schematic.

### 4.1 Input branches (make input-branch)

Both paths' input branches (rppd 6.5 um x 66 um, the ground switch, Cin and its
early top-plate switch) were driven by a 1.2525 MHz tone through 100 ohm and
sampled at the same instant. `signoff sim benches/design_runs.toml input_branch
--corner tt --samples 10` gave a phase delay (about the time constant) of
12.17 ns at tt and 14.92 ns at ss_hot (nominal runs), and an A-to-B delay of
-10.2 to +24.0 ps over the 10 mismatch samples at tt, with a sigma of 9.4 ps
against the 35 ps budget of the input branches (row input_skew of that
configuration, met). The first deck, which read the held charge after the
transfer phase had begun, gave a sigma of 713 ps from switch mismatch; the charge
is now read before the transfer.
After the switch change of section 3.15 (12 um ground switch on the resistor
side) the same run read 12.19 to 12.21 ns in the ten samples and an A-to-B delay
of -10.4 to +24.1 ps, sigma 9.45 ps. This deck holds the charge before the
transfer phase, so it does not see the transfer-phase effects of section 3.15.

### 4.2 Companion clock generator (bench clkgen of signoff/olavex.toml)

olavex_clkgen runs entirely from vdd apart from its clk and rst_n pins, which
swing to vddd. Its reset synchroniser and divider use static latches (a
transmission gate in, a clocked inverter back), and rst_n is released through
two flops and gated by the divider's state, so that pa is the first phase after
every release. benches/clkgen.sp loads every port with the charge that olavex
takes from it, and runs three cases a corner: the corner's own supplies, then
vdd and vddd 0.24 V apart both ways, with clk duty cycles of 50, 40 and 60 %
and rst_n released just before and after clock edges. It prints the worst of
each contract line. The run below is `signoff sim signoff/olavex.toml clkgen`
(schematic), nominal at each corner.

| Figure | Contract | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| non-overlap (ns) | >= 3 | 4.82 | 4.48 | 5.90 | 5.21 |
| early phase ahead of its phase (ns) | >= 1 | 2.12 | 2.02 | 2.73 | 2.34 |
| slowest edge, 10 to 90 % (ns) | <= 1 | 0.50 | 0.67 | 0.71 | 0.36 |
| complement against its phase (ns) | <= 0.5 | 0.12 | 0.16 | 0.17 | 0.09 |
| release after its phase (ns) | 0 to 1.5 | 0.16 to 0.29 | 0.20 to 0.39 | 0.22 to 0.38 | 0.13 to 0.22 |
| sel against the rising edge of clk (ns) | <= 2 | 0.75 | 1.12 | 1.07 | 0.62 |
| systematic A-to-B sampling skew (ps) | <= 10 | 1.26 | 1.87 | 2.05 | 0.63 |
| rst falling ahead of the first pa (ns) | >= 3 | 4.86 | 4.54 | 5.95 | 5.25 |
| power from vdd (uW) | | 86 | 75 | 75 | 100 |

At every corner and in every case the releases stayed above 90 % of vdd
through reset, pa and pb were low as rst fell, path A sampled first and every
port held its reset level. The random A-to-B skew over 10 mismatch samples at
tt had a sigma of 8.3 ps (row clkgen_skew_mismatch, 17.5 ps allowed). The
bench also prints each port's driver resistance (the 10 to 90 % edge over 2.2
times the port's load): at tt about 300 ohm for pa, pb, pae and pbe, 20 ohm for
pab and pbb, 550 ohm for ra and rb, 650 ohm for rst, 2 kohm for rstb and
1.3 kohm for sel, and about 1.6 times that at the ss corners. The modulator and
reset benches drive their phases through the tt values.

### 4.3 Comparator (bench comp of signoff/olavex.toml)

benches/comp.sp drives the level shifter with +7.5 mV and then -7.5 mV at its
input (4.9 mV at the comparator) and times y from the end of p1. With the strobe
buffer, `signoff sim signoff/olavex.toml comp` (schematic) gave 0.98 ns rising
and 1.24 ns falling at tt, 1.70 and 2.13 ns at ss_cold, 1.63 and 2.07 ns at
ss_hot, and 0.66 and 0.83 ns at ff_hot. The comparator's offset over mismatch
was measured once, on an earlier comparator with a strobe inverter, with a
sigma of about 62 mV referred to the shifter input. It has not been measured on
the present comparator, and the mismatch runs of section 4.5 show that the two
paths' offsets matter.

### 4.4 Reset and release (make reset)

benches/reset.sp drives olavex on bench phases (the modulator bench's edges
and driver resistances). The core converts from 1 us, takes a burst at twice
full scale, enters reset at 5 us with the releases held high, and is released
around 7 us, after which a -6 dBFS tone runs for 20 us. Each case is run once
without the burst and once with it, and the four filter outputs are compared at
their first active phase after the release. The cases are rst falling 3 ns
before pa rises (the contract's latest release), rst falling one period earlier
with pb's slot left empty, and pb running first, as after a missed or extra
clock edge. The runs below are `make reset` on the circuit of section
3.15: `signoff sim benches/design_runs.toml reset --corner tt`, then ss_cold
with vddd at 1.32 V and ff_hot with vddd at 1.08 V (`--at vddd=1.32` and
`--at vddd=1.08`), schematic. A run that ngspice stops is repeated inside the
deck at half and then a quarter of reltol; signoff reports the stop of the
first attempt, so make stopped after ss_cold and the ff_hot run was started by
hand with the same command; make reset now runs every corner and fails at the
end.

| Corner, case | First bits A, B (clean / burst) | Largest residue of the burst | Toggles of A, B in 20 us | Largest filter output after release | Supply current in reset / running |
|---|---|---|---|---|---|
| tt, latest release | 0, 0 / 0, 0 | 0.0003 mV | 17, 16 | 0.28 V | 173 uA / 621 uA |
| tt, one period earlier | 0, 0 / 0, 0 | 0.0004 mV | 18, 16 | 0.29 V | 173 uA / 621 uA |
| tt, pb first | 0, 0 / 0, 0 | 0.0004 mV | 16, 17 | 0.28 V | 173 uA / 621 uA |
| ss_cold, latest release | 0, 0 / 0, 0 | 0.0003 mV | 19, 16 | 0.32 V | 172 uA / 587 uA |
| ss_cold, one period earlier | 0, 0 / 0, 0 | 0.21 mV (burst run at half reltol) | 18, 18 | 0.27 V | 172 uA / 587 uA |
| ss_cold, pb first | 0, 0 / 0, 0 | 0.0004 mV | 16, 19 | 0.32 V | 172 uA / 587 uA |
| ff_hot, latest release | 0, 0 / 0, 0 | 0.25 mV (burst run at half reltol) | 17, 16 | 0.29 V | 174 uA / 634 uA |
| ff_hot, one period earlier | 0, 0 / 0, 0 | 0.25 mV (burst run at half reltol) | 16, 16 | 0.30 V | 174 uA / 634 uA |
| ff_hot, pb first | 0, 0 / 0, 0 | 0.0004 mV | 17, 17 | 0.33 V | 174 uA / 634 uA |

Every case converted (both comparators toggled at least seven times in the last
10 us), and every first bit is the cleared latch's low bit, in the clean run
and after the burst alike, so the armed comparator (section 3.14) gives the
same start in every case. The residue is under 0.001 mV wherever both runs
finished at the same reltol; where the burst run was repeated at half the
reltol it is 0.21 to 0.25 mV, the tolerance's own difference, against the
0.4 V of one DAC step.

Before the fix of section 3.14 the same deck at ss_cold and ff_hot gave path B
residues of 0.30 to 0.32 V in three of six cases, because path B's first bit,
a decision on equal inputs, differed between the runs with and without the
burst.

The same deck was run again on the present circuit (commit 9bdeb1b: the
opamp of sections 3.16 to 3.19 as extracted by the project, the release
switches of section 3.17 in the filter cells), with the same three commands,
three runs side by side with one whole-modulator run of four threads. Each
bench's cells file reads "olavex_opamp, extracted by the project".

| Corner, case | First bits A, B (clean / burst) | Largest residue of the burst | Toggles of A, B in 20 us | Largest filter output after release | Supply current in reset / running |
|---|---|---|---|---|---|
| tt, latest release | 0, 0 / 0, 0 | 0.0021 mV | 17, 16 | 0.29 V | 179 uA / 854 uA |
| tt, one period earlier | 0, 0 / 0, 0 | 0.0011 mV | 20, 16 | 0.32 V | 179 uA / 854 uA |
| tt, pb first | 0, 0 / 0, 0 | 0.0026 mV | 16, 17 | 0.29 V | 179 uA / 854 uA |
| ss_cold, latest release | 0, 0 / 0, 0 | 0.0021 mV | 19, 20 | 0.34 V | 179 uA / 833 uA |
| ss_cold, one period earlier | 0, 0 / 0, 0 | 0.0004 mV | 18, 20 | 0.34 V | 179 uA / 833 uA |
| ss_cold, pb first | 0, 0 / 0, 0 | 0.0023 mV | 20, 19 | 0.34 V | 179 uA / 833 uA |
| ff_hot, latest release | 0, 0 / 0, 0 | 0.12 mV (burst run at a quarter of reltol) | 17, 20 | 0.33 V | 181 uA / 891 uA |
| ff_hot, one period earlier | 0, 0 / 0, 0 | 0.0004 mV | 20, 18 | 0.37 V | 181 uA / 891 uA |
| ff_hot, pb first | 0, 0 / 0, 0 | 0.12 mV (burst run at a quarter of reltol) | 20, 17 | 0.33 V | 181 uA / 891 uA |

Every case converted and started from the cleared latch's low bit, with and
without the burst. Where both runs finished at the same reltol the residue is
under 0.003 mV. At ff_hot ngspice stopped the burst runs of two cases twice
("timestep too small", node vdd, at 25 us), and the deck finished them at a
quarter of the reltol, so their 0.12 mV is again the tolerance's difference,
against 0.4 V of one DAC step; signoff's log reports the first stop of each
(seven lines). The running supply current is higher than in the table above
because the opamp of section 3.16 draws more.

### 4.5 Whole modulator (bench modulator of signoff/olavex.toml)

benches/modulator.py drives olavex with bench phases at the phase contract's
worst edges (3 ns non-overlap, early phases 1 ns ahead, 1 ns edges), through
the clock generator's driver resistances (section 4.2), with every edge of an
instant on one simulator breakpoint. rst falls at the first edge, 40 samples
of start-up are dropped and 2000 samples of a -6 dBFS tone at 1.2525 MHz are
recorded. The input comes through 100 ohm a side, the references through
50 ohm, and dout drives 100 fF. Power counts the supplies, the reference and
the charge that the phase sources push into the phase ports, at vdd. Each run
is cut into segments of 100 periods (section 3.3). The runs below are
`signoff sim signoff/olavex.toml modulator` (schematic), one thread a run,
seven runs side by side with the reference runs of section 4.6 alongside.
Each line is the circuit after the fix named in it.

| Circuit | tt | ss_cold | ss_hot | ff_hot | tt sample 1 | tt sample 2 | tt sample 3 |
|---|---|---|---|---|---|---|---|
| matched comparator (section 3.10), SNDR (dB) | 48.6 | 65.7 | 51.5 | 50.8 | 50.2 | 46.3 | 52.2 |
| slow level-shifter plate (section 3.12), SNDR (dB) | 53.7 | 60.6 | 50.5 | 48.4 | 52.2 | 45.6 | 53.7 |
| comparator strobe buffer (section 3.13), SNDR (dB) | 53.2 | 55.7 | 50.5 | 58.2 | 50.4 | 53.1 | 48.3 |
| same, image bins (dBc) | -61.2 | -63.1 | -57.5 | -67.0 | -57.6 | -58.6 | -50.6 |
| same, power (mW) | 0.818 | 0.684 | 0.640 | 0.914 | 0.820 | 0.831 | 0.808 |
| same, of which into the phase ports (mW) | 0.067 | 0.057 | 0.057 | 0.074 | 0.067 | 0.067 | 0.067 |
| same, peak of HPF1 / HPF2 (V) | 0.36 / 0.28 | 0.35 / 0.26 | 0.36 / 0.25 | 0.34 / 0.24 | 0.35 / 0.27 | 0.36 / 0.27 | 0.35 / 0.26 |
| same, segments run again | 2 | 2 | 0 | 20 | 6 | 6 | 4 |
| same, CPU time (s) | 1868 | 1907 | 1544 | 2694 | 2027 | 2049 | 1981 |
| armed comparator, 10 ns step limit (sections 3.14 and 4.6), SNDR (dB) | 71.6 | 68.5 | 57.0 | 63.7 | 59.9 | 62.3 | 64.0 |
| same, image bins (dBc) | -84.1 | -75.5 | -65.1 | -75.0 | -60.4 | -63.1 | -66.4 |
| same, segments run again | 6 | 1 | 0 | 18 | 4 | 3 | 2 |
| same, CPU time (s) | 1934 | 1512 | 1272 | 2488 | 1692 | 1671 | 1600 |
| HPF1 switches (section 3.15), SNDR (dB) | 68.1 | 63.0 | 58.5 | 61.9 | 62.1 | 65.8 | 68.1 |
| same, fundamental (dBFS) | -6.566 | -6.510 | -6.482 | -6.788 | -6.574 | -6.559 | -6.567 |
| same, image bins (dBc) | -81.3 | -72.8 | -67.1 | -67.3 | -63.0 | -68.9 | -69.4 |
| same, power (mW) | 0.820 | 0.684 | 0.640 | 0.916 | 0.824 | 0.827 | 0.811 |
| same, of which into the phase ports (mW) | 0.067 | 0.057 | 0.057 | 0.074 | 0.067 | 0.067 | 0.066 |
| same, peak of HPF1 / HPF2 (V) | 0.35 / 0.27 | 0.35 / 0.27 | 0.36 / 0.26 | 0.33 / 0.28 | 0.35 / 0.27 | 0.39 / 0.33 | 0.34 / 0.27 |
| same, segments run again | 3 | 5 | 2 | 10 | 2 | 3 | 1 |
| same, CPU time (s) | 1571 | 1930 | 1444 | 1890 | 1470 | 1589 | 1461 |
| extracted opamp, HPF1 release 1 um (commit 01bc533, section 3.17), SNDR (dB) | 64.0 | 70.7 | 71.4 | not run | not run | not run | not run |
| filter release switches and CMFB mirror, extracted opamp (commit 8c82b11), SNDR (dB) | 72.18 | 77.43 | 72.49 | 70.34 | 62.08 | 57.87 | 63.04 |
| same, image bins (dBc) | -86.8 | -91.5 | -83.8 | -85.9 | -63.0 | -58.0 | -65.0 |
| same, CPU time (s) | 1960 | 1989 | 1780 | 2419 | 1966 | 2176 | 2270 |
| attempt 25, release switches at 0.5 um / 0.13 um, extracted (section 3.21), SNDR (dB) | 70.55 | not run | not run | not run | 62.04 | 58.14 | 66.30 |
| same, image bins (dBc) | -86.4 | | | | -62.2 | -58.3 | -68.6 |
| attempt 26, first-stage load at four times its area, extracted (section 3.21), SNDR (dB) | 70.55 | not run | not run | not run | 67.44 | 55.49 | 62.88 |
| same, image bins (dBc) | -81.0 | | | | -72.1 | -55.7 | -64.4 |
| same, CPU time (s) | 1790 | | | | 1686 | 1700 | 2126 |
| attempt 27, first-stage load at 2.25 times its area, extracted (section 3.21), SNDR (dB) | 74.26 | not run | not run | not run | 66.58 | 67.45 | 63.31 |
| same, image bins (dBc) | -85.8 | | | | -68.4 | -69.1 | -65.1 |
| same, CPU time (s) | 1718 | | | | 1807 | 1944 | 1795 |
| attempt 28, attempt 27 with 30 um output NMOS, extracted (section 3.21), SNDR (dB) | 75.13 | not run | not run | not run | 62.37 | 60.22 | 57.06 |
| same, image bins (dBc) | -93.0 | | | | -63.2 | -60.5 | -57.3 |
| same, CPU time (s) | 1606 | | | | 1525 | 1683 | 1589 |

The first three circuits ran with a 40 ns step limit, the later ones with 10 ns.
The armed-comparator runs were seven side by side with the two reference runs
of section 4.6 alongside (nine on eight cores); of the HPF1-switches circuit, tt and the
samples ran four side by side with the reference runs, and ss_cold, ss_hot and
ff_hot three side by side with the reset runs of section 4.4.

On the HPF1-switches circuit (schematic), power is met (0.820 mW at tt against
1.2 mW), dout never changed more than once a clock period, no filter output
came near the 0.5 V swing, and the three mismatch samples meet 62 dB (62.1,
65.8 and 68.1 dB), sample 1 by only 0.13 dB. SNDR misses at ss_hot (58.5 dB),
the corner where the opamp misses its gain (51.1 dB) and settling (191.6 ns)
rows, and at ff_hot (61.9 dB), where the fundamental reads 0.28 dB below tt's
and ten of the 21 segments ran again at a tighter reltol. The switch change
of section 3.15 cost 3.5 dB at tt and 5.5 dB at ss_cold against the
armed-comparator runs (71.6 and 68.5 dB); the ideal loop's own SNDR spans
7.3 dB over runs that differ by a 1e-4 dB change of level, so a single run at
each corner cannot separate that from scatter, and the image bins, the figure
the change aimed at, fell by 2.6 to 5.8 dB in the three samples.
The spectra of the earlier circuits showed a spur at 1.2425 MHz (bin 497, where
the tone's third harmonic aliases) 53 to 58 dB below the tone. In the present
runs it is 78 dB below the tone at tt, but 66 dB below at ss_cold and 61 dB
below at ss_hot, which points at the opamp's gain and settling at the slow
corners; at ff_hot the largest error bins are 499 and 503 at 66 and 65 dB below
the tone (Hann window, bins relative to the tone's three bins, from each run's
dout.txt).

The rows from commit 01bc533 on simulate the drawn opamp through the project's
merged extraction (section 4.9); the earlier rows are schematic. The runs of
commit 8c82b11 were seven side by side, those of attempts 26 and 27 eight
side by side, and those of attempt 28 four side by side. The circuit of commit 8c82b11 is the
present one. It meets tran_sndr at every corner (70.34 dB at ff_hot, where
the schematic of section 3.16 had read 51.0 dB) and power at tt (1.097 mW, of
which 0.066 mW into the phase ports), and misses tran_sndr_mismatch in
sample 2 (57.87 dB), whose image section 3.21 traces to the two paths'
first-resonator poles. Attempts 26 to 28 are not in the present circuit.

### 4.6 Accuracy of the bench's settings (make accuracy)

`make accuracy` runs the modulator bench at its own settings (gear, reltol
2e-3, abstol 1 nA, vntol 10 uV, KLU, 10 ns step limit) and at reltol 1e-4
(abstol 1 pA, vntol 1 uV, 10 ns step limit), both in the same segments, at tt
and at ss_cold, and benches/accuracy.py compares them. The present comparison
is of the circuit with the armed comparator (section 3.14) and before the
switch change of section 3.15: the bench runs are those of `signoff sim
signoff/olavex.toml modulator` on that circuit (section 4.5), the references
are `signoff sim benches/design_runs.toml modulator_reference --corner
tt,ss_cold` on the same circuit (schematic), with other runs alongside. The
accuracy run was not repeated after section 3.15, which changes two switches
of HPF1 and none of the simulator's settings.

| Figure | Limit | tt, bench | tt, 1e-4 | ss_cold, bench | ss_cold, 1e-4 | Result |
|---|---|---|---|---|---|---|
| SNDR (dB) | within 3.8 dB | 71.6 | 68.9 | 68.5 | 71.4 | met (2.7 and 2.9 dB) |
| fundamental (dBFS) | within 0.1 dB | -6.525 | -6.510 | -6.462 | -6.496 | met (0.015 and 0.034 dB) |
| image bins (dBc) | within 3.8 dB | -84.1 | -78.5 | -75.5 | -81.5 | missed (5.6 and 6.0 dB) |
| power (mW) | within 1 % | 0.8194 | 0.8208 | 0.6838 | 0.6840 | met (0.17 and 0.03 %) |
| first bit that differs | | 4 | | 72 | | |
| largest state difference before it (mV) | within 1 mV | 0.26 | | 58.2 | | met at tt, missed at ss_cold |
| CPU time (s) | | 1934 | 3837 | 1512 | 4021 | |

With the 10 ns step limit the bench reads SNDR within the record's scatter of
the reference, the fundamental within 0.04 dB and power within 0.2 %, at half
the reference's CPU time or less. Two figures miss. The image bins differ by
5.6 and 6.0 dB, in opposite directions at the two corners; at -75 to -84 dBc
they hold the in-band noise of two bins, not an image, so their own scatter is
larger than SNDR's, but the limit of 3.8 dB stands and the row stays open.
At ss_cold the two runs keep the same bits for 71 samples, while the filter
states drift apart: 0.7 mV after the first sample, 2.1 mV after the third, 4 mV
after 40 samples and 58 mV just before the first bit that differs. The
resonators hold their errors (their poles sit at z = -1), so a small error a
period at the bench's tolerances adds up. At tt the first bit differs at the
fifth sample, with the states 0.26 mV apart before it.

The earlier comparison, with the 40 ns step limit and the comparator of
section 3.10, is kept below.

| Figure | Limit | tt, bench | tt, 1e-4 | ss_cold, bench | ss_cold, 1e-4 |
|---|---|---|---|---|---|
| SNDR (dB) | within 3.8 dB | 53.2 | 66.6 | 55.7 | 73.6 |
| fundamental (dBFS) | within 0.1 dB | -6.414 | -6.510 | -6.373 | -6.496 |
| image bins (dBc) | within 3.8 dB | -61.2 | -75.8 | -63.1 | -85.2 |
| power (mW) | within 1 % | 0.8183 | 0.8208 | 0.6838 | 0.6840 |
| first bit that differs | | 0 | | 1 | |
| CPU time (s) | | 1868 | 4776 | 1907 | 5056 |

Those settings were not accurate enough. Power agreed within 0.3 % and the
fundamental within 0.1 dB at tt (0.12 dB at ss_cold), but the bench read SNDR
13.4 dB low at tt and 17.9 dB low at ss_cold, and the image bins 14.6 and
22.1 dB high. The states could not be compared: the first decision of each path
after reset was made on equal inputs (section 3.10) and came out differently
in the two runs.

To find the setting at fault, the bench was run at tt with one setting changed
at a time (copies of the bench outside the project, each with retries at half
and a quarter of its reltol, one thread each, six runs side by side). The step
limit is the one that matters.

| reltol | abstol, vntol | Step limit | SNDR (dB) | Image bins (dBc) | Fundamental (dBFS) | Segments run again | CPU time (s) |
|---|---|---|---|---|---|---|---|
| 2e-3 | 1 nA, 10 uV | 40 ns (the bench) | 53.2 | -61.2 | -6.414 | 2 | 1868 |
| 2e-3 | 1 pA, 1 uV | 40 ns | 53.5 | -62.9 | -6.418 | 2 | 1572 |
| 1e-3 | 1 nA, 10 uV | 40 ns | 54.7 | -62.7 | -6.460 | 1 | 1729 |
| 5e-4 | 1 nA, 10 uV | 40 ns | 59.0 | -66.6 | -6.492 | 0 | 2360 |
| 5e-4 | 1 pA, 1 uV | 40 ns | 60.7 | -67.9 | -6.509 | 0 | 2153 |
| 2e-3 | 1 nA, 10 uV | 10 ns | 74.1 | -87.5 | -6.526 | 1 | 1531 |
| 5e-4 | 1 nA, 10 uV | 10 ns | 73.3 | -83.1 | -6.521 | 0 | 2056 |
| 1e-4 | 1 pA, 1 uV | 10 ns (the reference) | 66.6 | -75.8 | -6.510 | 0 | 4776 |

With a 10 ns step limit the bench's own tolerances read the fundamental within
0.02 dB of the reference and SNDR above 62 dB, and at reltol 2e-3 the run is
also the fastest of all. Their SNDR and image bins differ from the reference by
7.5 dB and 11.7 dB in the other direction, beyond the 3.8 dB that the accuracy
run allows. Every one of these runs took a different first bit from the
reference, so their records are different trajectories, and the ideal loop's
own SNDR spans 7.3 dB over runs that differ by a 1e-4 dB change of level, so
the comparison could not tell scatter from error. The bench now has the 10 ns
limit, and the first decision after reset is a defined one (section 3.14).

### 4.7 Companion clock generator driving olavex (make sim-system)

`signoff sim benches/design_runs.toml modulator_companion --corner tt`
(schematic, on the circuit of section 3.13, before the changes of sections
3.14 and 3.15, and with the 40 ns step limit; not repeated since) runs the modulator bench with olavex_clkgen making the phases from
clk and rst_n, in segments of 20 periods with five settings to fall back on
(reltol 2e-3 down to 1e-4). With 100-period segments it had stopped at 3.4 us
at reltol 2e-3 and at 11.8 us at 1e-3. In 20-period segments it reached
77.15 us, 380 samples after the release, in 66 minutes with the machine fully
loaded, and every segment up to there finished at one of its settings. The run
was then ended to free the machine for CI, so it gives no SNDR. Over its 340
samples after start-up, 41.8 % of the bits were high, HPF1 peaked at 0.44 V
and HPF2 at 0.50 V, against 0.36 V and 0.28 V on bench phases, and dout
changed twice within one clock period once. A whole run would need about six
hours at this rate.

### 4.8 Opamp benches (benches opamp_dc, opamp_step and opamp_loop of signoff/olavex.toml)

The three benches keep their circuits: HPF1 loaded by HPF2 and the level
shifter, HPF2 fed by a copy-output waveform and loaded by its level shifter,
100 ohm phase and stimulus sources with 1 ns phase edges and 20 ns copy ramps.
Every phase is a pulse source, and a phase that is high in reset is a short
reset PWL in series with its pulse. The stimulus is given in the control
section as lists with one level a 400 ns period, from which `alter` builds the
PWL of each stimulus source, and the measurements are loops over the output
stages and read periods. opamp_dc and opamp_step differ only in their level lists
and their measurements, so both include one netlist and stimulus builder,
benches/opamp_networks.inc, and give their lists in a control block ahead of
it. A failed measurement leaves its preset of 1e9, which
is checked at every point, and no figure is printed unless every point was
read (24 in opamp_step, 30 points and 16 pairs in opamp_dc). Note that compose
reads "a -b" as a difference, so negative list entries stand in parentheses.

The rewrite was compared with the earlier benches on the first-cut opamp at
the four corners. Their scatter was judged from reltol 5e-5 in place of 1e-4,
stimulus levels 0.1 % larger and, for opamp_loop, a read 0.5 ns earlier. The
table gives the worst figures of both and the largest change a variant made.

| Figure | tt | ss_cold | ss_hot | ff_hot | Scatter |
|---|---|---|---|---|---|
| settle_ns, earlier / rewritten | 169.135 / 169.135 | 184.069 / 184.069 | 193.092 / 193.092 | 157.867 / 157.867 | 0.25 ns |
| cm_error_mv, earlier / rewritten | 36.812 / 36.812 | 55.396 / 55.396 | 73.677 / 73.677 | 109.359 / 109.359 | 0.023 mV |
| gain_db, earlier / rewritten | 56.696 / 56.697 | 53.918 / 53.917 | 47.811 / 47.810 | 56.954 / 56.954 | 0.014 dB |
| pm_deg, earlier / rewritten | 63.934 / 63.930 | none / 65.429 | none / 67.525 | 62.392 / 62.390 | 0.006 deg |
| cm_pm_deg, earlier / rewritten | 48.124 / 48.142 | none / 60.310 | none / 59.216 | 37.839 / 37.818 | 0.002 deg |

The 10 mismatch samples of opamp_step at tt agree within 0.0001 mV and
0.001 ns in every sample. cm_pm_deg moved by 0.02 deg, beyond its scatter,
because of the operating-point change below.

The earlier opamp_loop gave no figure at ss_cold and ss_hot, because its
operating point's output common mode was 6.7 and 17.5 mV from the
transient's. At the slow corners the transient's common mode is still rising
at the read instant (0.66 mV/ns at ss_hot against 0.01 mV/ns at tt), in the
same way every period, while the DC replicas land on the settled value, so no
DC state holds both the transient's sense voltage and its common mode. The
bench now holds the virtual grounds as before and trims each sense node's hold
until the operating point's output common mode is within 0.2 mV of the
transient's (at most six operating points). The 5 mV check is kept. The .ac
is then taken with the CMFB pair balanced, while the real stage at that
instant has it up to 12 mV off balance at ss_hot.

The common-mode return of opamp_loop is the output common mode times the
sense divider. The bench first took that divider as 0.4 / 0.625, the first
cut's capacitors, which stayed in the bench after the opamp gained its 0.4 pF
sense-node capacitor (section 3.16) and then overstated the loop gain by
about 1.8 times. The sense node floats through the active phase, so the bench
now reads the divider from the transient, as the rise of the sense node over
the rise of the output common mode from 30 ns into the phase to the read
instant, and fails if the common mode rises by less than 50 mV or the divider
lies outside 0.2 to 0.8. It reads 0.34 to 0.36 at every corner, and cm_pm_deg
went from 48.4, 58.5, 49.9 and 40.5 deg to 73.8, 81.4, 75.3 and 66.4 deg at
tt, ss_cold, ss_hot and ff_hot (`signoff sim` of opamp_loop at each corner).

opamp_dc and opamp_step first read each stage at the instant at which its
early phase ends its fall, so the reading took in the top-plate switch's
turn-off. On the first-cut opamp a read 2 ns earlier moved the worst gain by
-0.32 to +1.45 dB (47.8 to 49.3 dB at ss_hot), a hundred times the bench's
scatter. Both benches now read 1 ns before the early phase starts to fall
(193 ns into the phase), with no switch on the virtual ground moving. On the
opamp of section 3.16 the change moved the gain by -0.46 to +0.06 dB and the
settling by at most 0.5 ns.

The planted fault tests/faults/opamp_sense_crossed.patch ties the negative
sense capacitor of output stage 2 to o1n in place of o2n ([[fault]]
opamp_sense_crossed, spec:opamp_cm). On a patched copy of the first-cut opamp,
opamp_step read 545.0, 482.6, 471.5 and 582.7 mV at tt, ss_cold, ss_hot and
ff_hot.

### 4.9 Opamp layout (signoff/olavex_opamp.toml)

The opamp is drawn by layout/olavex_opamp.tcl with the kit's Magic generators, and `make layout` writes build/layout/olavex_opamp.gds. Every device is placed as single-finger cells of W / fingers, with the finger width rounded to 10 nm (xms1p to xms2n are three fingers of 3.53 um, 10.59 um in total). There are seven rows. The three NMOS rows at the bottom hold the release switches with the level-shifter sinks and their cascodes, the output NMOS, and the first-stage loads with the cascode bias diode (xmbd). The four PMOS rows under one n-well hold the output PMOS with the level-shifter diodes, the ib-gated sources with the cascode bias source (xmbc), the input pair, and the CMFB pair. Each row has its own tap strip and Metal2 tracks below (drains and sources) and above (gates). A row's tap strip runs to the end of the longer of that row and the row of the same type below it, so the tie above a row spans all of it. A Metal3 column for each net runs in a channel on the left. The twelve MIM capacitors sit above the transistors in four rows, one for each stage and kind, each with Metal4 tracks below it. The cell measures 29971 um².

The input pair (xm1p, xm1n) and the CMFB pair (xmc1, xmc2) are interleaved ABBA along their row, which puts both devices on one centroid, with a dummy at each end. Each output stage's NMOS and PMOS pairs are interleaved the same way between dummies. The first-stage loads are placed as xmdp xmxp xmxn xmdn between dummies. In the sink row each stage's cascodes stand between their sinks (xml1p xmk1p xmh1p xmh1n xmk1n xml1n), and the stage 2 group mirrors stage 1. The Miller capacitors of each stage stand side by side, and so do its sense capacitors, with xcg1 or xcg2 at the end of the sense row.

The wiring follows four rules, all set in the floorplan tables of the script.

1. The first-stage nets (firstp, tail, firstn) have the columns next to the fingers, because a track crosses every column on its right. Outputs, sense nodes, level-shifter nets and CMFB nets come before them.
2. The nets listed as spaced (first stage, tail, sense, gate, CMFB and output nets) keep a free pitch beside their columns and tracks. They take the source and drain tracks nearest the fingers, in the channel order, so their strips are short and each sense track runs between its two outputs.
3. Each finger is turned so that it faces its neighbour with the net they share. Together with rule 2 this halved the coupling from firstp to tail (12.5 to 6.1 fF in the trial that added both).
4. In the capacitor rows the tracks also follow the channel order. Where a sense track runs between two outputs, both output tracks end at the same point along it.

Four problems were met on the way, all in the layout. The n-well first stopped short of the left end of the PMOS tap strips (NW.e), so it now starts at the vdd column. Magic names a generated cell from a short hash of its parameters, and two finger sizes once got one cell (Cnt.e, M1.b and an LVS size error), so finger and capacitor cells are named after their size. In the first column order sense1 ran beside o1n only (18.9 fF to o1n against 3.7 fF to o1p). The output NMOS was also tried as four fingers of 6 um, which shortens its row, but the extracted idle power at tt rose from 261.5 to 279.7 uW because its fingers no longer matched the 4 um diodes of the first stage. It is drawn as six fingers of 4 um, as in the schematic.

The kit's latch-up rules LU.a and LU.b allow at most 20 um from any point of P+ Activ in the n-well to an n-well tie, and from any point of N+ Activ outside it to a substrate tie. Of the kit's KLayout decks that the sign-off runs, the one with LU.b flags a shape of N+ Activ only when no part of it comes within 20 um of a tie, and it found nothing in the layout described next. When each tap strip stopped at the end of its own row, part of the last finger of the first NMOS row lay more than 20 um both from the tie below that row and from the end of the shorter second row's tie above it, up to 20.5 um. The longer strips of the first paragraph fixed it. The farthest point of N+ Activ is now 15.5 um from a substrate tie, and the farthest point of P+ Activ in the n-well is 10.8 um from an n-well tie. These distances were read once from the GDS of `make layout` by a KLayout script that is not in the project. The script takes the Euclidean distance to the nearest tie at every corner of the Activ and on a 50 nm grid inside it. With the longer strips, 19 of the extracted wiring capacitances to vss or vdd changed, none by more than 0.11 fF (firstn to vss, 36.59 to 36.70 fF).

The sign-off results below come from `signoff run signoff/olavex_opamp.toml` at commit 558d8d0 (SIGNOFF OPEN), with the 0.8 um release switches. CI repeats that run on every commit.

| Check | Result |
|---|---|
| DRC (kit KLayout deck) | no violation |
| LVS | 80 merged devices and 36 nets match uniquely |
| opamp_idle_power, extracted | 261.3 uW at tt, 217.3 uW at ss_hot, 309.0 uW at ff_hot (limit 275 uW), open in signoff/pending |
| Fault opamp_layout_tap_contact | caught by LVS: 33 NMOS bodies on an untied substrate |

The power row misses at ff_hot on the circuit itself, which reads 262.1 uW at tt and 310.4 uW at ff_hot as a schematic in the same deck.

The extracted wiring is 903 fF in total (`signoff extract`), against 1059 fF for the first placement. The table below compares the first placement of the resized circuit, which kept the earlier channel order and pitches, with the present layout.

| Net | First placement, total (fF) | Total (fF) | To vss (fF) |
|---|---|---|---|
| firstp | 120.7 | 69.6 | 31.5 |
| firstn | 113.9 | 67.1 | 36.3 |
| tail | 65.5 | 26.0 | 0.6 |
| cmtail | 51.7 | 28.3 | 1.0 |
| sense1 | 77.0 | 60.8 | 19.6 |
| sense2 | 81.3 | 64.5 | 20.8 |
| cmfb1 | 62.0 | 29.6 | 7.3 |
| cmfb2 | 61.5 | 28.5 | 7.8 |
| gate1p | 54.4 | 37.9 | 5.9 |
| gate1n | 58.0 | 37.5 | 5.2 |
| gate2p | 62.1 | 42.3 | 5.6 |
| gate2n | 69.5 | 39.4 | 5.1 |
| sink1p | 16.1 | 19.3 | 4.7 |
| sink1n | 13.6 | 17.7 | 3.1 |
| sink2p | 16.9 | 23.6 | 2.5 |
| sink2n | 17.0 | 18.5 | 3.4 |
| casc | 51.0 | 45.7 | 18.6 |
| foot1 | 26.4 | 26.1 | 14.8 |
| foot2 | 24.7 | 33.2 | 12.8 |

The coupling from each sense node to the outputs is listed below. It adds to the sense capacitors of the schematic. In the first placement sense1 coupled 16.3 fF to o1p and 17.1 fF to o1n, and sense2 17.4 fF to o2p and 22.6 fF to o2n.

| Sense node | To o1p (fF) | To o1n (fF) | To o2p (fF) | To o2n (fF) |
|---|---|---|---|---|
| sense1 | 11.18 | 10.98 | 0.17 | 0.15 |
| sense2 | 0.39 | 0.24 | 12.92 | 12.83 |

The outputs carry 85.6 fF (o1p), 84.6 fF (o1n), 90.7 fF (o2p) and 85.2 fF (o2n), of which 21.4 fF lies between o1p and o1n and 19.2 fF between o2p and o2n. Before the outputs were spaced (commit a34c2bf) they carried 114 to 138 fF, with 41.2 and 49.5 fF between the two sides, but each sense node then coupled only 8.8 to 9.3 fF to each of its outputs.

Most of what remains on firstp belongs to the devices and to the length of the column. Magic gives each 4 um by 1 um NMOS finger 0.59 fF from its gate to the substrate, so the twelve output NMOS fingers alone carry 7.1 fF. When the tracks of firstp were extracted one by one, the output NMOS row carried 19.9 fF, the input pair row 13.0 fF, the column 11.1 fF, the sink row 6.7 fF, each Miller track with its top-plate connection 6.6 fF (3.2 fF of it to vss) and the load row 6.3 fF. A second free pitch beside the first-stage tracks, or more space under the next tap strip, changed firstp by less than 1 fF. The column runs 144 um, from the sink row to the upper Miller row, so a shorter first-stage net would need another floorplan.

The coupling from each output to its sense node adds to Cout, which sets the
output common mode at VDD/2 times Cdc over Cout. On the first drawn opamp,
before the resize of section 3.16 and with Cdc equal to Cout, opamp_idle
settled at 556 mV extracted against 594 mV on the schematic at tt. In trials
on the extracted opamp with the 0.8 um release switches of attempt 11,
Cdc at 11.9 um (6 % above Cout) put the common mode 27 mV high at tt and
46 mV high at ss_hot in opamp_step, and Cdc at 11.75 um (3.5 %) centred it:
`signoff sim` of the three opamp benches at commit 591fae4 read the figures
below.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| opamp_dc gain_db | >= 55 | 56.2 | 55.4 | 54.2 | 56.5 |
| opamp_step settle_ns | <= 150 | 140.4 | 160.2 | 165.1 | 139.5 |
| opamp_step cm_error_mv | <= 40 | 12.8 | 8.2 | 33.0 | 18.0 |
| opamp_loop pm_deg | >= 45 | 64.4 | 65.7 | 66.6 | 62.9 |
| opamp_loop cm_pm_deg | >= 45 | 42.3 | 53.1 | 43.5 | 34.2 |

The cm_pm_deg figures in this section were read with the fixed sense
divider of section 4.8 and understate the margin.

Against the schematic the wiring costs HPF2's stage, which runs at 4 uA of
bias, 10 to 20 ns of settling, and the CMFB loop 6 to 7 deg of margin,
because cmfb1 and cmfb2 carry 30 fF against the 2 fF that the schematic had
estimated. The same three benches on the extracted attempt 8 (0.5 um release,
Cdc at 11.75 um) read a gain of 56.2, 55.6, 53.9 and 56.5 dB, settling of
132.3, 172.0, 179.5 and 139.0 ns, a common-mode error of 12.8, 8.1, 32.6 and
19.6 mV, a phase margin of 64.8, 66.1, 67.0 and 63.3 deg and a CMFB margin of
42.2, 53.0, 43.4 and 34.1 deg at tt, ss_cold, ss_hot and ff_hot.

The extraction that signoff makes for its own LVS keeps one MOSFET a drawn
finger and the shorted dummies (165 instances where the schematic had 79
with their fingers in one instance), and a whole-modulator run on it advanced
about one segment of its 22 in four minutes with seven such runs on eight
cores, near the bench's time-out. The project therefore extracts the opamp
itself, and every bench of signoff/olavex.toml, benches/design_runs.toml and
benches/crossings.toml simulates that netlist through a [[cell]] entry with
the layout, the schematic without wire loads and the extracted netlist.
`make layout` flattens the drawn cell in Magic, extracts it with capacitance
only, and writes it twice, finger by finger and with the fingers of each
device merged into one instance with m. layout/merged_netlist.py then gives
each merged device the junction area and perimeter of all its fingers divided
by m (Magic writes one finger's figures on a merged device, and the kit's
MOSFET multiplies its junctions by m), drops the dummies whose drain, gate and
source share one net, sets pre_layout=0 and names each device after the one
schematic device with the same nets and a width within 1 %. Every inner net
is labelled in the layout, so the netlist keeps the schematic's net names
where the benches probe them. The result has 49 MOSFETs, 423 parasitic
capacitors and, net by net, the junction areas of signoff's own extraction.
signoff/olavex_opamp.toml signs it off as the opamp's extracted netlist: LVS
matches it to the layout (61 devices) and pex reads 926.9 fF of wiring in it
(commit 8749d2c).
The sense capacitors are drawn at the schematic's 11.55 um, because the CMFB
mirror of section 3.18 was centred on the extracted opamp.

### 4.10 Corner crossings (make crossings)

The four corners of the sign-off pair slow transistors with slow passives and
a low supply, and fast transistors with fast passives and a high supply. The
block benches were run once more at three crossings that the specification's
ranges allow, and at ss_cold for comparison. The crossings are corners of
benches/crossings.toml, which has the library and simulator options of
signoff/olavex.toml.

| Corner | Process | vdd, vddd (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| ss_cold | ss | 1.08 | -20 | wcs |
| ff_low | ff | 1.08 | 85 | bcs |
| ff_wcs | ff | 1.32 | 85 | wcs |
| ss_bcs | ss | 1.08 | -20 | bcs |

The run was `make crossings`, which calls `signoff sim benches/crossings.toml`
with the benches opamp_step, opamp_dc, opamp_loop, comp, bias_startup, clkgen
and input_branch at each corner, nominal only (`--samples 0`). The first run was made with the 0.8 um release
switches of attempt 11 (section 3.16). The three opamp benches were run again
on the opamp of attempt 8 (0.5 um release), one `signoff sim` of each at each
crossing, and the opamp rows of the table are from those runs; ss_cold's are
from the runs of section 3.16. The other blocks did not change between the
two. The modulator
bench was not run. Every figure is from the schematic. The table gives each
figure that a row of the sign-off judges, with the limit of that row.

| Bench and figure | Limit | ss_cold | ff_low | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| opamp_dc gain_db | >= 55 dB | 55.61 met | 54.77 missed | 56.48 met | 55.63 met |
| opamp_step settle_ns | <= 150 ns | 172.50 missed | 128.85 met | 142.07 met | 147.50 met |
| opamp_step settle_hpf1_ns | | 172.50 | 128.85 | 142.07 | 147.50 |
| opamp_step settle_hpf2_ns | | 138.31 | 120.11 | 114.44 | 120.99 |
| opamp_step cm_error_mv | <= 40 mV | 12.29 met | 23.25 met | 27.38 met | 13.02 met |
| opamp_step cm_error_hpf1_mv | | 12.29 | 23.25 | 27.38 | 13.02 |
| opamp_step cm_error_hpf2_mv | | 6.08 | 11.97 | 14.85 | 6.42 |
| opamp_loop pm_deg | >= 45 deg | 68.55 met | 66.52 met | 68.37 met | 66.45 met |
| opamp_loop cm_pm_deg | >= 45 deg | 81.44 met | 69.60 met | 71.33 met | 77.25 met |
| bias_startup start_us | <= 20 us | 2.77 met | 0 met | 0 met | 2.07 met |
| comp decide_rise_ns | <= 3 ns | 1.88 met | 0.97 met | 0.70 met | 1.89 met |
| comp decide_fall_ns | <= 3 ns | 2.15 met | 1.23 met | 0.88 met | 2.08 met |
| clkgen nonoverlap_ns | >= 3 ns | 4.48 met | 5.21 met | 5.23 met | 4.46 met |
| clkgen early_ns | >= 1 ns | 2.02 met | 2.34 met | 2.36 met | 1.99 met |
| clkgen edge_ns | <= 1 ns | 0.67 met | 0.36 met | 0.44 met | 0.55 met |
| clkgen complement_ns | <= 0.5 ns | 0.16 met | 0.09 met | 0.09 met | 0.14 met |
| clkgen release_ns | 0 to 1.5 ns | 0.20 to 0.39 met | 0.13 to 0.22 met | 0.14 to 0.24 met | 0.18 to 0.35 met |
| clkgen release_in_reset | 1 | 1 met | 1 met | 1 met | 1 met |
| clkgen sel_ns | <= 2 ns | 1.12 met | 0.68 met | 0.63 met | 1.09 met |
| clkgen skew_ps | <= 10 ps | 1.87 met | 0.63 met | 0.26 met | 1.83 met |
| clkgen rst_lead_ns | >= 3 ns | 4.54 met | 5.25 met | 5.27 met | 4.51 met |
| clkgen rst_phases_low | 1 | 1 met | 1 met | 1 met | 1 met |
| clkgen first_sample_a | 1 | 1 met | 1 met | 1 met | 1 met |
| clkgen reset_state | 1 | 1 met | 1 met | 1 met | 1 met |
| clkgen level_mv | <= 1 mV | 0.000015 met | 0.0049 met | 0.0049 met | 0.000015 met |
| input_branch delay_ps | | 0 | 0 | 0 | 0 |

The clkgen figures are the worst of the corner's own supplies and both 0.24 V
splits of vdd and vddd. The input branches have no row at these corners
(input_skew is judged over mismatch at tt), and their phase delay was 14.67 ns
with slow passives and 10.07 to 10.12 ns with fast ones. No bench stopped and
none printed an error.

Two rows miss. At ff_low the gain reads 54.77 dB in HPF1's stage 1, and at
ss_cold, a corner of the sign-off, the settling reads 172.5 ns (section 3.16).
The ff_low case stands in signoff/pending. Run again with the extracted
opamp (commit 8749d2c, `signoff sim` of benches/crossings.toml at
ff_low), it reads 54.74 dB. The CMFB margins in the table come
from opamp_loop with the sense divider read from the transient (section 4.8).
With the earlier fixed divider ff_low had read 44.26 deg, a miss.

In the first run, at both fast crossings opamp_step warned that final values
were off their targets (7 of the 24 readings at ff_low, 12 at ff_wcs; 3 and 9
on attempt 8). HPF2 is off from its
second period on. At ff_wcs its stage 1 read 0.112 and -0.089 V where 0 V was
set, -0.595 V for 0.5 V and 0.514 V for 0.9 V, and its stage 2 read 0.364 V
for 0.9 V. HPF1 at ff_wcs read 0.70 to 0.88 V on its 0.9 V steps. The ss
crossings gave no warning. The same bench at ff_hot, run for comparison with
`signoff sim signoff/olavex.toml opamp_step --corner ff_hot,ss_hot --samples
0`, gives 12 warnings with HPF2 values within 5 mV of those at ff_wcs, and
ss_hot gives 3, all on 0.9 V steps. The effect is therefore already present at
a sign-off corner. Note that settle_ns is timed against each reading's own
final value, so HPF2's settling figures at the fast corners are taken at
levels that the bench did not set.

### 4.11 Charge lost through off switches (make leakage)

benches/leakage.sp runs the opamp_step stimulus in both filter networks and
integrates the drain current of every switch on a capacitor-only node while
its gate is below 5 % of vdd, period by period over seven steady periods. It
prints each node's lowest voltage and the worst period's charge. A device that
is not found, or whose terminals and gate are not the nets listed for it,
stops the deck. `make leakage` runs it at ff_hot and tt on the extracted opamp.
The table gives the present circuit (commit 8749d2c). HPF2 has two instances,
the load of HPF1 (xal) and the network of its own (xb2), and the worst of the
two is given. The opamp's nodes are the worst of its three instances.

| Node | ff_hot lowest (V) | ff_hot charge (fC) | tt lowest (V) | tt charge (fC) |
|---|---|---|---|---|
| HPF1 xp, xn | -0.044 | 1.21 | -0.083 | 0.04 |
| HPF1 ap, an | -0.363 | 63.8 | -0.408 | 28.2 |
| HPF2 xp, xn | -0.048 | 0.46 | -0.120 | 0.02 |
| HPF2 cap, can | -0.042 | 0.07 | -0.116 | 0.01 |
| sense1, sense2 | -0.295 | 2.79 | -0.275 | 0.11 |
| stack1, stack2 | -0.240 | 4.98 | -0.213 | 0.20 |

Before the fix of section 3.17 (commit 01bc533) the same bench read 451 and
633 fC on HPF1's virtual grounds and 2.2 to 5.2 fC on HPF2's at ff_hot. The
sense and stack nodes lose more than 2 fC at ff_hot (section 3.20). ap and an are not capacitor-only
nodes. They are driven through the 2.65 kohm input resistors, and the charge
passes in the first few ns of the sampling phase, when bp is pulled to ground.
The input then restores them with a time constant of 11.7 ns, about 16 time
constants before the early phase samples, so the sampled charge keeps well
under 1e-6 fC of it. That figure is calculated, not simulated.

### 4.12 Tone level sweep on transistors (make levels)

`make levels` runs the whole-modulator bench at four tone levels at tt, on
commit 6bdf980 (the circuit of commit c1ce33e, extracted opamp), one thread a
run, four runs side by side. The datasheet plots them against the model's
sweep.

| Level (dBFS) | SNDR (dB) | Fundamental (dBFS) | Image (dBc) | Power (mW) | CPU time (s) |
|---|---|---|---|---|---|
| -20 | 57.67 | -20.49 | -83.6 | 1.0965 | 1626 |
| -12 | 66.83 | -12.49 | -87.8 | 1.0965 | 1642 |
| -6  | 73.66 | -6.49  | -88.9 | 1.0968 | 1712 |
| -3  | 74.72 | -3.50  | -84.0 | 1.0969 | 1748 |

At -20 dBFS the transistors read 5.5 dB below the ideal loop's 63.2 dB for
the same record. One 2000-sample record cannot separate the circuit from the
record's own scatter (about 2 dB sigma), so the cause is not shown. The -6
and -3 dBFS runs each ran one segment again.

Run again on the files of commit 0eb5e71 (same cell and layout files), the
four runs read as below. Their transistor records are complete, but each
run's model comparison stopped: "cells.spice: no olavex_clkgen". Cause: the
model's fit reads the clock generator's skew from a block run since the fit
took its block runs (section 3.24), and the level benches of
benches/design_runs.toml did not list olavex_clkgen in their cells, while
the modulator bench of signoff/olavex.toml did. Fix: the level benches list
it (the overload and reference runs make no model comparison and need
none). The level runs were not repeated after the fix.

| Level (dBFS) | SNDR (dB) | Fundamental (dBFS) | Image (dBc) | Power (mW) | CPU time (s) | Segments run again |
|---|---|---|---|---|---|---|
| -20 | 59.39 | -20.49 | -71.4 | 1.0965 | 1560 | 2 |
| -12 | 68.06 | -12.49 | -92.1 | 1.0966 | 1464 | 0 |
| -6  | 70.47 | -6.49  | -87.3 | 1.0969 | 1624 | 3 |
| -3  | 73.21 | -3.50  | -83.7 | 1.0970 | 1621 | 2 |

The two sets differ by up to 3.2 dB (at -6 dBFS), the scatter of one record
under the bench's settings (section 4.5). The datasheet's spectrum and
level plots are drawn from these runs.

### 4.13 Overload on transistors (make overload)

`make overload` runs the whole-modulator bench at ss_cold with 100 us of the
tone at twice full scale ahead of the -6 dBFS tone (working tree on top of
commit 6bdf980, extracted opamp, one thread). During the burst HPF1 and HPF2
reached 1.06 V differential, at their swing limit. The bench counts the loop
as recovered from the first sample after which every filter state stays
within its bound and neither path holds one decision for 40 samples
(model/measure.py). That came 5.4 us after the burst, and the largest outputs
over the rest of the record were 0.35 V (HPF1) and 0.24 V (HPF2). Neither
path ended holding one decision (the state of section 3.11): the bench's
overload_stuck_path read none. CPU time 1627 s.

Seen: CI at commit 2738dda printed an overload recovery of 210.8 us at tt and
214.4 us at ss_hot from the model, against 5.0 to 6.2 us at the other corners
and in the five mismatch samples. Every state was back within its bound
5.4 us (tt) and 4.6 us (ss_hot) after the burst; the late figure came from the held-decision test,
which counted a path holding one decision for 20 of its own samples (40 bits)
as not recovered. The model's clean tone records of the same run hold one
decision for up to 34 of a path's own samples at levels from -20 to 0 dBFS
(all four corners and mismatch sample 2, 8000 samples a level), so the
window sat inside the tone's own behaviour. Fix: the window is 200 bits, 100
of a path's own (model/measure.py, HOLD_WINDOW), with a test that a run of
35 equal decisions is not a hold and known answers for a hold in each path.
Measured again on that CI run's overload records, the model recovers in
5.4 us at tt and 4.6 us at ss_hot. `make overload` run again with the new
window (working tree on top of commit 0eb5e71, extracted opamp, ss_cold)
read a recovery of 5.4 us with no path holding one decision, outputs up to
0.345 V (HPF1) and 0.245 V (HPF2) after the burst, and 1601 s of CPU time.

### 4.14 Decimator (benches decimator_bench, decimator_reset and decimator_flow)

The testbench (tb/olavex_decimator_tb.sv, Icarus) feeds the model's
bitstream of the -6 dBFS tone, with the model at its default parameters, into
olavex_decimator and compares every output word with a direct-form sum of the
mixed bits against the CIC's 190-tap impulse response, modulo 2^20, and the
time of every strobe. It checks 78 words before a reset in the middle of a
word and 300 words after it, then 60 words of a forced 1, 1, 0, 0 pattern,
which wraps the integrators within about 200 bits, and 60 words of random
bits from a fixed seed. It read failures = 0 over 498 words. The reset test
drives rst_n unknown, then asserts it at power-up, in the middle of a run
and 0.5 ns after a falling edge of clk, with dout unknown during reset. It
read unknown_outputs = 0 over 18 strobes; a copy with one word register left
out of reset read 11120. The planted comb slip (tests/faults) read 491
failures.

The stock OpenROAD flow (flow/run.py, one thread) places and routes the
decimator on sg13g2_stdcell at 25 % utilisation and times the routed
database with OpenSTA at the slow and fast Liberty corners with a 5 % derate.

| Figure | Value |
|---|---|
| setup slack, worst corner (fast) | 79.63 ns |
| hold slack, worst corner (fast) | 0.176 ns |
| detailed-route violations | 0 |
| cells, fill excluded | 3048 |
| core area | 167738 um^2 |
| wall time of the flow | 306 s |

These are `signoff sim` runs at tt of the working tree on top of commit
6bdf980. At 40 % utilisation the flow took 385 s, so 25 % was kept for
CI's time.

### 4.15 Device voltages (bench modulator_stress of signoff/olavex.toml)

benches/modulator.py stress runs the deck of section 4.5 with a 0 dBFS tone
(0.4 V peak differential) at 1.2625 MHz over 40 + 200 samples, and records,
in every segment, the largest |VGD|, |VGS| and |VDS| of every MOS device of
olavex over all time points (benches/devices.py lists the 402 devices from
the netlists, with the extracted opamp, and names their terminals as ngspice
does). The tone lies 12.5 kHz above fs/4, so that its phase at the sampling
instants turns by half a turn in the record, and every point of its waveform
comes under a sampling instant twice (section 3.29). The bench prints the
largest of each kind with its device, and writes every device's figures,
largest first, to stress.txt; it prints no spectrum figures. The row
device_stress holds the largest to the kit's 1.6 V at ff_hot, the highest
supply.

`signoff sim signoff/olavex.toml modulator_stress --corner ff_hot` at commit
d7e3ddd (extracted opamp, 240 samples, 245 s of CPU, two segments retried at
tighter settings):

| Device | Kind | Largest (V) |
|---|---|---|
| HPF1's opamp, output PMOS xmp2n, both paths | VDS | 1.588 to 1.589 |
| HPF1's DAC switches xdpp, xdpn, path B | VGD | 1.588 |
| HPF1's other DAC switches, both paths | VGD | 1.573 to 1.580 |
| HPF1's opamp, output PMOS xmp2p, both paths | VGS | 1.566 to 1.568 |
| HPF2's early ground switches xsbp, xsbn | VGD | 1.560 to 1.569 |
| HPF1's early ground switches xsbp, xsbn | VGD | 1.517 to 1.535 |

The same bench over the whole record of 2040 samples with the 1.2525 MHz tone
of section 4.5 read 1.589 V (`signoff sim` at commit 81ee2c7, 2853 s of CPU;
1.5888 V in the CI run of commit 5ba52be), with the same two devices first,
and over 40 + 500 samples of that tone 1.5886 V (`signoff sim` of a version
of the bench between commits 1ab0103 and d7e3ddd, not committed).

A 4 us run of the same deck with the node voltages written out placed the
first two: HPF1's stage-2 outputs dip to -0.27 V when they are released at
the rise of p1, and the DAC plate of path B dips to -0.27 V at the rise of its
p2, the edge at which p2b takes the free plate of Ccm down and p2e grounds
bp. HPF2's bp in path B dips to -0.28 V at the first such edge after the
release. The first 4 us read the same figures as the whole run, to 1 mV, so
the stress comes with the phases' edges rather than with the signal.
