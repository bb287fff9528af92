# Olavex design notes

## 1 Changes from the original circuit

Olavex follows the two-path switched-opamp modulator of "A 0.8 V Switched-opamp
Bandpass ΔΣ Modulator Using a Two-path Architecture" (Sections II and III). The
table lists what changed on the way from that 0.25 um, 0.8 V design to IHP
SG13G2 at 1.2 V, and why.

| Item | Original | Olavex | Reason |
|---|---|---|---|
| Process | 0.25 um CMOS, MIM capacitors | SG13G2 thin-oxide sg13_lv devices, cap_cmim, rppd | the kit on hand; thin oxide keeps every gate within its 1.5 V rating without a booster |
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

Cause: ngspice stopped the modulator run 0.3 to 0.7 ns into a clock edge, at a
different edge in each run: at reltol 1e-3 after 1.4 to 10.4 us, at 2e-3 after
4.5 us, and at 5e-4 after 4.2 to 39.6 us (the four tt runs of the first full
attempt all stopped). Neither KLU, gmin 1e-12, itl4 100, trapezoidal
integration nor a stiffer supply cured it. Two circuit faults were found on the
way and mended, though neither is shown to be the cause. The comparator
evaluated whenever p1 was low, so it sat balanced on two exactly equal inputs
for the whole reset. The clock generator's flops took the clk pin (1 ns
edge) and its inverse, so on each edge both transmission gates of a flop were
partly on together, and the divider's loop raced through both latches.
Fix: the comparator is held in reset by rel2 (p1 or reset); the flops take a
second clock inverter's output and clkb, both sharp; and every node carries a
10 Gohm shunt (rshunt), less than the leakage of a switch junction at 85 C. With
all three, the nominal tt run and its three mismatch samples each ran their first
14 us, where every earlier combination had stopped at least one of them.
Still open: in the full-length attempt with these fixes, ngspice stopped three
of the seven runs, sample 3 at 19.2 us, sample 2 at 42.4 us and ss_hot at
72.8 us, before the attempt was ended at 23 minutes. Loosening abstol to 1 nA
carried sample 3 past 19.2 us, but sample 2 of `make sim` then stopped at
31.3 us. Each stop falls 0.3 to 0.7 ns into a clock
edge, while only the clock generator's input inverter is switching, and the
clock generator alone runs through 200 us without a stop. In a reproducer that
stopped at 6.02 us (sample 3, reltol 5e-4, 1 Tohm shunt), tying vddd to vdd did
not help, but either an ideal clock source or a 2.1 kohm rppd between the clk pin
and the clock inverter carried the run through 14 us. The pin node, fed through
the source's 50 ohm into about 5 fF of gate, had a time constant of 0.25 ps. The
clock generator now has that input resistor, but it is no cure: with it,
sample 3 of `make sim` (abstol 1 nA, 10 Gohm shunt) stopped at 5.62 us and
sample 2 at 33.4 us, again 0.3 ns into a clock edge.
With the clock generator replaced by ideal phase sources (a diagnostic run, not
a bench of the project), the same circuit ran 40 us at tt for mismatch seeds 1,
2 and 3 without a stop, in about half the time a microsecond. This points at
the clock generator, inside the whole circuit, as the source of the stops and of
much of the run time; the next cut of it should use static CMOS gates only (no
ratioed keepers, RC delay lines or cross-coupled level shifters on the clock
path) and far fewer sequential edges.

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

## 4 Design runs outside CI

The runs below are make targets. Each figure names its run and is from the
schematic.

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

### 3.8 Whole-modulator run far over its CPU budget

The budget is 15 minutes of one thread for 2200 samples at the slowest corner.
Three attempts were recorded, each on the schematic at tt.
1. Tolerances. At reltol 1e-3 the circuit needed 5 to 13 Newton iterations per
   time point; reltol 2e-3 with looser abstol and vntol saved about 25 % but
   stopped at 4.5 us, and a 20 ns step limit stopped at 4.5 us as well. At
   reltol 5e-4 the run took 5.2 iterations per point, fewer than at 1e-3.
2. Devices. The opamp went from 53 to 47 MOSFETs, the virtual-ground reset
   switches (4 a path) and the comparator's strobe inverter were removed.
3. Time points. About 225 time points a clock period were accepted, of which
   some 150 fall within 20 ns of a clock edge. The clock generator alone, run by
   itself, accepts 172 points a period and rejects a further 30 %, so its
   sequential edges set the step for the whole circuit.
Best figure: 160 samples took 407 s of one core with the machine loaded, about
2.5 s a sample, so a full run needs about 90 minutes, six times the budget.
Analysis: ngspice evaluates every one of the about 440 MOSFETs (PSP 103 through
OSDI, about 4 us each) at every Newton iteration, so the cost is the product of
devices, time points and iterations. Meeting the budget needs all three cut by
about 1.8 times, the clock generator first. The whole-modulator rows are
therefore run outside CI (make sim) and stay in the pending list.

### 4.2 Clock generator with the two supplies apart (make blocks)

The clock-generator bench (benches/clkgen.sp, phase loads of 1 to 8 pF) was run
on the current schematic at ff_hot with vdd and vddd 0.24 V apart both ways.

| vdd / vddd | Non-overlap | Early fall ahead of the phase (a, b) | Sampling skew A to B | Static current vdd / vddd | Reset and phase order |
|---|---|---|---|---|---|
| 1.32 V / 1.08 V | 4.03 ns | 1.61 ns, 1.63 ns | -0.04 ps | 694 nA / 62 nA | both correct |
| 1.08 V / 1.32 V | 4.51 ns | 1.48 ns, 1.46 ns | 1.33 ps | 560 nA / 75 nA | both correct |

Every phase that drives an analog switch or a pull-up leaves through a level
shifter to vdd, so no PMOS switch is driven from a vddd level.

### 4.3 Comparator (benches/comp.sp)

Driven through the level shifter with 7.5 mV at the shifter input (4.9 mV at the
comparator), the comparator decided 0.97 ns (rising) and 1.22 ns (falling) after
its hold input fell, at tt. Over 10 mismatch samples at tt its offset, referred
to the shifter input, had a sigma of about 62 mV (one sample beyond the +-150 mV
ramp, run before the hold input replaced the strobe inverter); the loop shapes
it, but it is large and is not yet reduced.

### 4.4 Reset and release (make reset)

benches/reset.sp drives an overload burst (twice full scale) until 8 us, holds
rst_n low from 9 us and releases it 2 ns before, 0.5 ns after and 2 ns after the
clk edge at 12.02 us. For each release it runs once without the burst and once
with it, and compares the four filter outputs at their first active phase. Run
once at tt (`signoff sim benches/design_runs.toml reset --corner tt`, schematic):

| Release | phi_b first (path A samples first) | Largest residue of the burst | Supply current in reset / running |
|---|---|---|---|
| 2 ns before the edge | yes | 0.0013 mV | 173 uA / 666 uA |
| 0.5 ns after the edge | not measured | not measured | 173 uA / 666 uA |
| 2 ns after the edge | yes | 0.0015 mV | 173 uA / 666 uA |

The 5 mV limit of the review holds with a wide margin where it was measured. For
the middle release the run without the burst stopped at 12.22 us, 0.3 ns into the
first clock edge after the release ("timestep too small", section 3.3), so that
case has no comparison; its printed residues compare against the previous
release's run and are not valid. The run at ss_cold and ff_hot has not been made.

### 4.5 Longest whole-modulator run so far (make sim)

The nominal tt run of `make sim` (schematic, abstol 1 nA, 10 Gohm shunt) ran
131.7 us, 657 samples, before ngspice stopped it 0.3 ns into a clock edge. Over
its 457 samples after start-up the largest differential outputs at the end of
an active phase were 0.32 V in HPF1 and 0.29 V in HPF2, within the 0.5 V swing,
and 55.6 % of the bits were high. A 400-sample Hann spectrum of that stretch
peaks at 1.25 MHz with the noise notched around it. This shows the loop
converting on transistors; it is not the specification's 2000-sample SNDR,
which no run has reached yet.
