# Olavex datasheet

## 1 Design

Olavex is a one-bit, fourth-order bandpass delta-sigma modulator IP on IHP
SG13G2. It converts a 30 kHz band centred at 1.25 MHz, sampling at fs = 5 MHz
from a 1.2 V supply, and its noise transfer function (1 + z^-2)^2 places a
double zero at fs/4. The two resonators are each split into two identical
second-order highpass paths, A and B, that run at 2.5 MHz on opposite phases.
Path A takes the even samples and path B the odd ones, so every opamp gets a
full 200 ns phase to settle.

No switch in the IP passes a mid-rail voltage and none is bootstrapped. The IF
input at mid-rail enters through a switched-RC branch, every other switch ties
a capacitor plate to ground, to an opamp input held at ground common mode, to
vdd or to a reference near a rail, and each opamp output is switched by turning
its class-AB output stage on and off. The phases come in on ports. The
companion cell olavex_clkgen makes them from one 5 MHz clock and sits outside
the IP, so that a second channel can later share it.

### 1.1 Block diagram

The diagram shows path A. Path B is the same circuit on the opposite phases,
and the output mux interleaves the two paths' bits.

```
          input branch         first filter (HPF1)          second filter (HPF2)
 vinp ---[rppd]--+--[Cin]--> opamp with Cf1 ----[Cin2]----> opamp with Cf2 --+
 vinn            |              ^                              ^             |
           switch to ground   [Cdac1]  -0.375 y              [Cdac2]  +0.4 y   |
                                ^                              ^             v
                                +------ DAC (vrefp, vrefn) ----+       level shifter
                                              ^                              |
                                              |                              v
                                           SR latch <------------ latched comparator
                                              |
                              path A bit -----+--> output mux <-- path B bit
                                                       |
                                                      dout

 phase ports pa pab pb pbb pae pbe ra rb rst rstb sel --> switches, stage enables,
                                                          comparators, output mux
 olavex_bias --> four opamps (10 uA in HPF1, 4 uA in HPF2) and both comparators

 outside the IP: clk, rst_n --> olavex_clkgen --> phase ports
```

Each path runs v1[n] = -v1[n-1] + 0.375 (x - y) and
v2[n] = -v2[n-1] + 0.533 v1 + 0.4 y, where y is +-0.4 V by the sign of v2.
Cdac2 is connected crossed against Cdac1, because the DAC term enters the two
filters with opposite signs. The second filter runs half a path period ahead
of the first, which leaves the comparator half a path period to decide.

## 2 Ports

The ports of olavex are listed in the table below. Every phase must meet the
phase contract of section 3.

| Port | Direction | Level | Function |
|---|---|---|---|
| vinp, vinn | input | common mode vdd/2 +- 0.1 V | IF input, full scale +-0.4 V peak differential; each side loads the source with about 2.65 kohm to ground (one path's rppd through its transfer switch, about 0.23 mA at mid-rail) and the other path's 4.2 pF Cin through its rppd, and with both paths' rppd, about 1.33 kohm, in the non-overlap gaps and in reset |
| pa, pab, pb, pbb | input | 0 to vdd | non-overlapping path phases at 2.5 MHz and their complements |
| pae, pbe | input | 0 to vdd | early phases, whose falling edges are the sampling instants |
| ra, rb | input | 0 to vdd | output-stage releases, high through reset |
| rst, rstb | input | 0 to vdd | reset, high clears the filter states and the latches |
| sel | input | 0 to vdd | output mux select |
| vrefp | input | 1.0 V | DAC reference, decoupled inside the IP |
| vrefn | input | 0 V | DAC reference return |
| dout | output | 0 to vddd | bitstream at fs, one clock of latency in the output mux, at most one transition a clock period |
| vdd | supply | 1.08 to 1.32 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | supply of the output mux |
| vss | supply | 0 V | ground |

The companion olavex_clkgen takes clk (5 MHz, 0 to vddd, 40 to 60 % duty
cycle) and rst_n (0 to vddd, asynchronous), and drives every phase port from
vdd.

## 3 Phase contract

The phases are the IP's clocking interface. Each rising edge of clk ends one
path phase and, after the non-overlap time, starts the next, so the duty cycle
of clk does not matter. The sampling instant of a path is the falling edge of
its early phase. A skew between the two paths' instants mirrors the tone into
the band, which is why the contract bounds it.

The phases must meet the lines of the following table at every corner, with
vdd and vddd each anywhere from 1.08 to 1.32 V (the Olavex architecture,
section 4). olavex_clkgen is held to every line by the clkgen rows of
section 4, and the IP itself is simulated on bench phases at the contract's
worst edges.

| Contract line | Limit | Row |
|---|---|---|
| non-overlap between pa and pb, and between each phase and the other's release, at vdd/2 at the loads | at least 3 ns | clkgen_nonoverlap |
| early phase (pae, pbe) falling ahead of its phase | at least 1 ns | clkgen_early |
| edge of every phase port, 10 to 90 %, into its load | at most 1 ns | clkgen_edge |
| complement (pab, pbb, rstb) against its phase | within 0.5 ns | clkgen_complement |
| release (ra, rb) after its phase, both edges | 0 to 1.5 ns | clkgen_release |
| releases high through every reset | always | clkgen_release_in_reset |
| sel against the rising edge of clk | within 2 ns | clkgen_sel |
| systematic A-to-B sampling skew | at most 10 ps | clkgen_skew |
| random A-to-B sampling skew, 10 mismatch samples at tt | sigma at most 17.5 ps (35 ps at 2 sigma) | clkgen_skew_mismatch |
| rst falling ahead of the first pa | at least 3 ns | clkgen_rst_lead |
| pa and pb low as rst falls | every release | clkgen_rst_phases_low |
| path A takes the first sample after reset | every release | clkgen_first_sample_a |
| reset state: pa, pb and rstb low, every other port high | every reset | clkgen_reset_state |
| settled levels | within 1 mV of 0 V or vdd | clkgen_level |

## 4 Electrical characteristics

### 4.1 Corners

Every row is judged at the corners in the table below, unless it names fewer.
The drawn opamp's own configuration has no ss_cold corner.

| Corner | Process | vdd, vddd | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_cold | slow | 1.08 V | -20 C | worst case |
| ss_hot | slow | 1.08 V | 85 C | worst case |
| ff_hot | fast | 1.32 V | 85 C | best case |

### 4.2 Characteristics over corners

The table below gives every row of the specification and every row that the
project adds, with its limit and its figure at each corner. The figures come
from `signoff run` of signoff/olavex.toml and signoff/olavex_opamp.toml in a
clean clone at commit c2cb660 (CI). Both ended SIGNOFF OPEN: every binding
row that missed is on the pending list (section 6), and signoff caught every
planted fault, three in olavex and one in the drawn opamp. The locked row
opamp_cm_mismatch names no corners, so signoff draws its 10 samples at tt
alone; the project row opamp_cm_mismatch_corners draws the same samples at
every corner and meets 40 mV at each. opamp_cm_pm is read with one bias
reference for each opamp, so each runs at its own bias.
The Source column says what was simulated. "extracted" is the drawn opamp as
extracted by the project (capacitance only, fingers merged) with every other
block as schematic, and "schematic" is SPICE with junction areas and estimated
wire loads throughout. Every bench that holds an opamp simulates the extracted
one. signoff's own table calls these rows "schematic", because the other
blocks are not drawn. The Bench column names the bench of that run, and a dash
marks a corner with no figure. Mismatch rows give the worst of their samples
and the range, or the statistic that the row judges. The transient runs are
noiseless.

<!-- generated by benches/datasheet_table.py from signoff run at commit c2cb660 in a clean clone -->

| Row | Limit | Source | Bench | tt | ss_cold | ss_hot | ff_hot | State |
|---|---|---|---|---|---|---|---|---|
| opamp_gain | >= 55 dB | extracted | opamp_dc | 56.23 | 55.52 | 54.44 | 56.51 | unmet at ss_hot |
| opamp_settle | <= 150 ns | extracted | opamp_step | 141.7 | 159.8 | 181.7 | 133.8 | unmet at ss_cold, ss_hot |
| opamp_cm | <= 40 mV | extracted | opamp_step | 6.736 | 6.328 | 8.543 | 14.91 | met |
| opamp_cm_mismatch | <= 40 mV | extracted | opamp_step | worst 38.96 of 10 (9.355 to 38.96) | - | - | - | not measured at ss_cold, ss_hot, ff_hot |
| opamp_pm | >= 45 deg | extracted | opamp_loop | 63.02 | 65.06 | 67.96 | 60.12 | met |
| opamp_cm_pm | >= 45 deg | extracted | opamp_loop | 62.02 | 67.06 | 65.80 | 56.67 | met |
| bias_startup | <= 20 us | schematic | bias_startup | 0 | 2.775 | 0 | 0 | met |
| tran_sndr | >= 62 dB | extracted | modulator | 73.19 | 73.58 | 73.01 | 68.44 | met |
| tran_sndr_mismatch | >= 62 dB | extracted | modulator | worst 55.06 of 3 (55.06 to 70.01) |  |  |  | unmet at tt |
| power | <= 1.2 mW | extracted | modulator | 1.140 |  |  |  | met |
| model_agreement | <= 0.5 dB | model and extracted | modulator | 0.03600 | 0.03200 | 0.06400 | 0.05100 | met |
| model_sndr | >= 62 dB | model | model | 65.66 | 68.56 | 59.23 | 63.94 | unmet at ss_hot |
| model_sndr_mismatch | >= 62 dB | model | model | worst 56.99 of 5 (56.99 to 66.65) |  |  |  | unmet at tt |
| model_im3 | <= -55 dBc | model | model | -77.08 | -76.31 | -67.06 | -73.96 | met |
| model_dr | >= 72 dB | model | model | 71.33 | 72.26 | 70.19 | 69.88 | unmet at tt, ss_hot, ff_hot (stretch) |
| model_sndr_stretch | >= 68 dB | model | model | 65.66 | 68.56 | 59.23 | 63.94 | unmet at tt, ss_hot, ff_hot (stretch) |
| logic_bench | <= 0 count | RTL | decimator_bench | 0 |  |  |  | met |
| logic_reset | <= 0 count | RTL | decimator_reset | 0 |  |  |  | met |
| flow_setup | >= 0 ns | routed layout | decimator_flow | 79.63 |  |  |  | met |
| flow_hold | >= 0 ns | routed layout | decimator_flow | 0.1764 |  |  |  | met |
| flow_route | <= 0 count | routed layout | decimator_flow | 0 |  |  |  | met |
| device_stress | <= 1.6 V | extracted | modulator_stress |  |  |  | 1.589 | met |
| modulator_cpu | <= 900 s | extracted | modulator | 2033 | 1978 | 1650 | 2699 | unmet at tt, ss_cold, ss_hot, ff_hot |
| opamp_cm_mismatch_corners | <= 40 mV | extracted | opamp_step | worst 38.96 of 10 (9.355 to 38.96) | worst 31.47 of 10 (12.48 to 31.47) | worst 31.97 of 10 (13.03 to 31.97) | worst 35.00 of 10 (5.155 to 35.00) | met |
| dout_glitches | <= 0 count | extracted | modulator | 0 | 0 | 0 | 0 | met |
| comp_decide_rise | <= 3 ns | schematic | comp | 1.051 | 1.881 | 1.734 | 0.6556 | met |
| comp_decide_fall | <= 3 ns | schematic | comp | 1.247 | 2.149 | 2.078 | 0.8363 | met |
| clkgen_nonoverlap | >= 3 ns | schematic | clkgen | 4.818 | 4.485 | 5.898 | 5.214 | met |
| clkgen_early | >= 1 ns | schematic | clkgen | 2.123 | 2.022 | 2.728 | 2.342 | met |
| clkgen_edge | <= 1 ns | schematic | clkgen | 0.5048 | 0.6685 | 0.7112 | 0.3629 | met |
| clkgen_complement | <= 0.5 ns | schematic | clkgen | 0.1200 | 0.1630 | 0.1700 | 0.09200 | met |
| clkgen_release | 0 to 1.5 ns | schematic | clkgen | 0.1610 to 0.2873 | 0.2040 to 0.3870 | 0.2150 to 0.3840 | 0.1250 to 0.2161 | met |
| clkgen_release_in_reset | >= 1 | schematic | clkgen | 1 | 1 | 1 | 1 | met |
| clkgen_sel | <= 2 ns | schematic | clkgen | 0.7520 | 1.115 | 1.073 | 0.6170 | met |
| clkgen_skew | <= 10 ps | schematic | clkgen | 1.263 | 1.870 | 2.053 | 0.6300 | met |
| clkgen_skew_mismatch | <= 17.5 ps | schematic | clkgen | 8.345 (sigma of 10 samples) |  |  |  | met |
| clkgen_rst_lead | >= 3 ns | schematic | clkgen | 4.859 | 4.538 | 5.952 | 5.246 | met |
| clkgen_rst_phases_low | >= 1 | schematic | clkgen | 1 | 1 | 1 | 1 | met |
| clkgen_first_sample_a | >= 1 | schematic | clkgen | 1 | 1 | 1 | 1 | met |
| clkgen_reset_state | >= 1 | schematic | clkgen | 1 | 1 | 1 | 1 | met |
| clkgen_level | <= 1 mV | schematic | clkgen | 0.0001081 | 0.00001504 | 0.0001140 | 0.004943 | met |
| opamp_idle_power | <= 275 uW | extracted | opamp_idle | 273.7 |  | 229.0 | 323.6 | unmet at ff_hot |

Each row is measured under the conditions below.

| Row | Conditions |
|---|---|
| opamp_gain | transistors: smallest incremental differential DC gain over a 1.0 Vpp differential output swing around VDD/2, worst of both output stages |
| opamp_settle | transistors: from the output stage's enable edge, off-to-on recovery plus settling of a 0.5 V differential step to 0.1%, in the highpass filter's feedback network and load, worst of both stages and both step signs |
| opamp_cm | transistors: \|output common mode - VDD/2\| at the end of the active phase, worst of both output stages |
| opamp_cm_mismatch | transistors with mismatch at every corner, since nothing is trimmed: \|output common mode - VDD/2\| at the end of the active phase, every sample |
| opamp_pm | transistors: phase margin of the differential loop in the active phase's feedback network, worst of both output stages |
| opamp_cm_pm | transistors: phase margin of the common-mode feedback loop, worst of both output stages |
| bias_startup | transistors: time from the supply reaching 90% to the bias current within 5% of its final value, worst of a 10 us and a 1 ms supply ramp |
| tran_sndr | transistors (noiseless transient): in-band SNDR in 30 kHz around 1.25 MHz, 2000 coherent samples of a 1.2525 MHz tone at -6 dBFS |
| tran_sndr_mismatch | transistors with mismatch at typical (noiseless transient): in-band SNDR, path-mismatch image included, every sample |
| power | transistors: mean power from VDD, VDDD, the references and the phase sources into the phase ports over the recorded run |
| model_agreement | model against transistors at the same corner and stimulus: \|in-band fundamental of the 1.2525 MHz tone, transistors - model\| |
| model_sndr | model: peak SNDR in the 30 kHz band for a 1.2525 MHz input, noise estimated from .noise and kT/C |
| model_sndr_mismatch | model with block parameters from mismatch samples of the opamp, comparator, capacitors and input resistors: peak SNDR, every sample |
| model_im3 | model: worse third-order product for tones at 1.248 and 1.252 MHz, each 6 dB below the peak-SNDR input |
| model_dr | model: dynamic range in the 30 kHz band |
| model_sndr_stretch | model: peak SNDR |
| logic_bench | RTL: failed checks of the self-checking bench around the model |
| logic_reset | RTL in Icarus: output bits unknown after reset |
| flow_setup | routed netlist: worst setup slack over the slow and fast corners, with a 5% derate |
| flow_hold | routed netlist: worst hold slack over the slow and fast corners, with a 5% derate |
| flow_route | routed layout: detailed-route violations |
| device_stress | transistors: largest \|VGD\|, \|VGS\| or \|VDS\| of any MOS device of olavex over a whole-modulator run of 240 samples with a 0 dBFS tone at 1.2625 MHz |
| modulator_cpu | transistors: CPU time of one whole-modulator run of 2040 samples, one thread, with the other runs alongside |
| opamp_cm_mismatch_corners | transistors with mismatch at every corner: \|output common mode - VDD/2\| at the end of the active phase, every sample |
| dout_glitches | transistors: transitions of dout beyond one in a clock period, over the recorded run |
| comp_decide_rise | schematic: y rising after the strobe, 7.5 mV at the level shifter's input |
| comp_decide_fall | schematic: y falling after the strobe, -7.5 mV at the level shifter's input |
| clkgen_nonoverlap | schematic: pa against pb, and each phase against the other's release, at half vdd at the loads |
| clkgen_early | schematic: pae and pbe falling ahead of pa and pb, at half vdd |
| clkgen_edge | schematic: 10 % to 90 % edge of every phase port into the phase loads of olavex |
| clkgen_complement | schematic: pab, pbb and rstb against pa, pb and rst, both edges |
| clkgen_release | schematic: ra and rb after pa and pb, both edges; the earliest and the latest are printed |
| clkgen_release_in_reset | schematic: 1 when ra and rb stay above 90 % of vdd for the whole of every reset |
| clkgen_sel | schematic: sel against the rising edge of clk, at half swing |
| clkgen_skew | schematic: magnitude of the systematic A-to-B skew of the sampling edges (pbe and pae falling) |
| clkgen_skew_mismatch | schematic with mismatch: sigma of the signed A-to-B skew, 35 ps at 2 sigma |
| clkgen_rst_lead | schematic: rst falling ahead of the first pa after each release, at half vdd |
| clkgen_rst_phases_low | schematic: 1 when pa and pb are below 10 % of vdd as rst falls, every release |
| clkgen_first_sample_a | schematic: 1 when pbe falls before pae and pa rises before pb after every release |
| clkgen_reset_state | schematic: 1 when pa, pb and rstb are low and every other port is high in every reset |
| clkgen_level | schematic: largest distance of a settled phase port from 0 V or vdd, 10 ns before each edge |
| opamp_idle_power | extracted opamp: mean supply power 160 to 195 ns into the active phase of stage 1, stage 2 released, 2 pF input and feedback and 1 pF load on each side |

<!-- end of generated table -->

The project row dac_polarity came after that run, so the table does not hold
it: the smallest fitted DAC weight of either filter in either path, taken with
its designed sign (-DAC1, +DAC2), at least 0 at tt. The CI run of commit
0340198 (clean clone, extracted opamp) read 0.3751, from DAC1 weights of
-0.3751 and DAC2 weights of 0.3998 in both paths; it is the row on which
signoff judges the planted fault on the second DAC.

The modulator's power includes the 0.065 mW that the phase sources deliver
into the phase ports at tt. olavex_clkgen draws a further 86.4 uW from vdd at
tt (bench clkgen of the same run, schematic), which the power row does not
count. The whole-modulator rows use the bench's simulator settings (gear,
reltol 2e-3, 10 ns step limit), and one 2000-sample record of the ideal loop
scatters by several dB with the tone's start phase and level, so the SNDR rows
need about 4 dB of margin.

### 4.3 Typical performance

The spectrum below is the -6 dBFS level run of section 4.4 at tt, with the
extracted opamp. It reads 70.47 dB SNDR in the 30 kHz band, a fundamental of
-6.49 dBFS and the path-mismatch image at -87.3 dBc. The level runs and this
spectrum were made on the opamp before its CMFB tail and mirror diode were
doubled (Olavex design notes, section 3.26), and were not repeated; on the
present circuit the CI run of section 4.2 reads 73.19 dB at tt for the
-6 dBFS bench tone.

![Output spectrum at tt, -6 dBFS](datasheet_spectrum.png)

The next plot gives SNDR against input level. The curve is the model's sweep
at tt from the CI run of commit 2738dda, 8000 samples a level, and the circles
are the four level runs of section 4.4 (extracted opamp, tt). The model
carries the noise estimate of section 5.1, while the transistor runs are
noiseless, so the model flattens near 66 dB where the transistors go on
rising. Below about -60 dBFS the model's in-band error stays near
-71.5 dBFS, set by the noise estimate and by idle tones near 1.239 MHz, and
that floor gives its dynamic range (model_dr, 71.40 dB at tt against the
72 dB stretch limit). Below about -90 dBFS the curve levels out near -15 dB,
because the noise in the three signal bins then reads as signal.

![SNDR against input level](datasheet_levels.png)

The settling plot is the slowest 0.5 V step of the opamp_step bench at tt
(extracted opamp, output stage 2 of the HPF1 opamp), timed from the output
stage's enable edge. It reaches the 0.1 % band at 141.7 ns against the 150 ns
limit. benches/plot_step.py, as `make datasheet-plots` calls it, drew it from
the step outputs of the opamp_step run at tt in the CI run of section 4.2.

![Opamp recovery and settling at tt](datasheet_step.png)

The drawn opamp with its CMFB is shown below (`make layout-png`). In the
sign-off run of section 4.2 it met the kit's DRC (density rules apply only to
cells marked for them, and antenna rules are not run) and LVS (63 devices and
15 ports), and its extraction holds 992.8 fF of wiring. The cell measures
32126 um^2.

![Opamp layout](olavex_opamp_layout.png)

### 4.4 Level runs

The four level runs of the following table were made by `make levels` at tt
(extracted opamp, on the files of commit 0eb5e71), side by side on four
cores, one thread each, the first minutes alongside the end of a CI
run. The level is that of the tone against the 0.4 V full scale, so -6 dBFS
is 0.2005 V peak here against the bench's 0.2 V of section 4.2. Each run's
transistor record is complete, but its model comparison stopped, because
the level benches did not list the clock generator whose skew the model's
fit reads; the benches list it now, and the runs were not repeated. The
same runs on the same cell and layout files, made on an earlier tree
(Olavex design notes, section 4.12), read 57.67, 66.83, 73.66 and 74.72 dB:
up to 3.2 dB apart, within the scatter of one record under the bench's
settings.

| Level (dBFS) | SNDR (dB) | Fundamental (dBFS) | Image (dBc) | Power (mW) | CPU (s) | Segments run again |
|---|---|---|---|---|---|---|
| -20 | 59.39 | -20.49 | -71.36 | 1.0965 | 1560 | 2 |
| -12 | 68.06 | -12.49 | -92.13 | 1.0966 | 1464 | 0 |
| -6 | 70.47 | -6.49 | -87.25 | 1.0969 | 1624 | 3 |
| -3 | 73.21 | -3.50 | -83.66 | 1.0970 | 1621 | 2 |

The ideal loop reads 63.16, 68.57, 72.48 and 83.29 dB at the same four levels
(`ideal_sweep` of benches/plot_levels.py, no circuit). The transistors read
3.8 dB below it at -20 dBFS, 0.5 dB below at -12 dBFS and 2.0 dB below at
-6 dBFS. At -3 dBFS the ideal record reads 83.29 dB against 75.43 and
72.82 dB at -4 and -2 dBFS, which shows how far one 2000-sample record
scatters. Single records at four levels cannot separate a loss in the
circuit from that scatter, which would take several start phases a level.

## 5 Model and decimator

### 5.1 Real-number model

olavex_model is a real-number SystemVerilog module for the radio's top-level
simulations. On each rising edge of clk it advances the path whose turn it is
through the two filters' difference equations, decides the bit and drives
dout, and rst clears both paths' states. Every coefficient is a parameter of
its own for each path, so that the two paths can differ as the transistors do.
The parameters are listed in the following table.

| Parameter group | Contents |
|---|---|
| weights | input and DAC weights of HPF1, v1 and DAC weights of HPF2, with their signs |
| poles | the part of each filter's state kept over a period, with its loss scaled by the opamp's gain |
| opamp gain | gain at mid-swing and at the end of the swing, linear in dB between 0.25 V and 0.5 V differential |
| offsets | opamp offset of each filter and comparator offset referred to v2 |
| settling | error of each filter output in proportion to the square of its step |
| swing | clip of each state, as the opamp's output clips |
| sampling delay | the path's sampling instant after the clock edge (input branch delay and phase skew) |
| noise | input-referred noise a sample, from a seeded Gaussian source |

The fit runs at each corner and mismatch sample from block simulations of
the transistors (the Olavex architecture, section 6). Both paths' filters,
level shifters and comparators are simulated for 49 us on bench phases with a
1 MHz tone at -12 dBFS. Each filter's DAC is driven open loop on lines of its
own: HPF1 takes the ideal loop's bits for that tone and HPF2 takes random bits
in pairs, so that both states stay bounded whatever the DACs' signs. Each
path's difference equations are fitted to its 120 recorded states by least
squares, and the comparator's offset is the threshold that its bits follow
best. Four more block runs give the rest: the settling error against step
size from the opamp_step deck, the clock generator's skew from its own bench,
which is added to path B's delay, the noise from a .noise run, and the swing
limit from an overdriven HPF1, taken where the incremental gain falls 20 dB
below mid-swing. The gain against swing comes from the opamp_dc deck. A state
beyond its clip stays at the limit, and the loop recovers by itself once the
input returns within full scale. The model is compared with the transistor
modulator on the in-band fundamental of the same tone (row model_agreement).

The noise is an estimate from .noise and kT/C, because ngspice has no
periodic noise analysis and its devices are silent in transient. It adds the
kT/C of Cin and Cdac1 on both sides to the noise that HPF1's integrating
phase leaves on Cf1, from a .noise run at that phase's DC operating point,
referred to the input through the fitted input weight. At tt that is about
650 uV rms a sample at the input, or about 5 nV^2 in the band, against the
2.0 nV^2 that the architecture budgets for HPF1's opamp. The opamp gives
94 % of it.

The model bench (`make model`, benches/model.py) fits the parameters, runs the
model in Icarus over a level sweep of the 1.2525 MHz tone (8000 samples a
level, so that the paths' fs/4 tone falls outside the signal bins), a
two-tone record and an overload burst, and prints the model rows of section 4.2. The fitted
parameters of both paths at tt are given in the following table (CI run of
commit 2738dda, extracted opamp), and they are also olavex_model's defaults.
The sign convention is that of the recorded states, in which the input weight
comes out negative. The fit of the CI run of commit 8b0680e, on the opamp
of Olavex design notes, section 3.26, moves the poles and weights by under
0.02 %, the settling to 29.1e-6 and -6.4e-6 and the comparator offsets to
-1.9 and 12.2 mV; the defaults were not changed.

| Parameter | Path A | Path B |
|---|---|---|
| input weight | -0.3576 | -0.3576 |
| HPF1 DAC weight | -0.3751 | -0.3752 |
| HPF1 pole | 0.99337 | 0.99379 |
| v1 into HPF2 | 0.5320 | 0.5320 |
| HPF2 DAC weight | 0.3999 | 0.3998 |
| HPF2 pole | 0.99164 | 0.99171 |
| comparator offset (mV) | 7.8 | 12.2 |
| sampling delay (ns) | -16.35 | -16.42, the clock generator's 0.41 ps included |
| settling, HPF1 and HPF2 (1/V) | 28.6e-6 and -24.0e-6 | the same |
| opamp gain, mid-swing and end (dB) | 57.0 and 56.4 (HPF1) | 56.6 and 56.2 (HPF2) |
| swing limit (V, differential) | 0.986 | 0.986 |
| noise a sample at the input (uV rms, estimate) | 646 | 646 |

At ss_hot the fit gives the two nominal paths first-resonator poles of
0.99184 and 0.99118 (CI run of section 4.2), a spread that the transistor
modulator does not show: its path-mismatch image reads -84.5 dBc there in the
same run. The fit reads the filter outputs while they still move (Olavex
design notes, section 3.24). Section 6 lists what follows from that. After a
100 us burst at twice full scale the model recovers in 5.4 us at tt and in 4.6
to 6.2 us at the other corners and in the mismatch samples (CI run of commit
8b0680e, with the hold window of design notes, section 4.13), and the
transistors in 5.4 us at ss_cold (`make overload`, on the opamp before section
3.26 of the design notes), with neither path left holding one decision.

### 5.2 Decimator

olavex_decimator is synthesisable SystemVerilog for sg13g2_stdcell. It takes
dout on the falling edge of clk, in the middle of the window in which dout is
stable, and multiplies it by the fs/4 sequences 1, 0, -1, 0 (I) and 0, 1, 0,
-1 (Q), so the mixer is only sign changes. I and Q are each decimated by 64 in
a third-order CIC filter of 20 bits in two's complement, three integrators at
fs and three combs at fs/64. The sums wrap modulo 2^20, which the combs undo
exactly because the output needs no more than 20 bits. The output rate is
78.125 kHz. rst_n clears every register at once and is released through two
flops on clk.

The ports of the decimator are listed in the following table.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | the modulator's 5 MHz clock |
| rst_n | input | 1 | asynchronous reset, low clears every register |
| dout | input | 1 | the modulator's bitstream |
| i_out, q_out | output | 20 | I and Q words, two's complement, one new pair every 64 clocks |
| valid | output | 1 | high for one clock after each new pair |

The decimator is checked by a self-checking testbench in Icarus, which runs
it on olavex_model's bitstream against a direct-form CIC reference, by a
reset test that fails on any unknown output, and by the kit's stock OpenROAD
flow, whose timing is taken at its own slow and fast Liberty corners with a
5 % derate. The testbench checks 498 words, including a run of integrator
wrap-around and a reset in the middle of a word. The routed decimator has 3048
cells, not counting fill, on 167738 um^2 of core at 25 % utilisation, and its
flow takes about 5 minutes on one thread. Its rows are in section 4.2.

## 6 Known limits

The rows and items in the table below are not met, or were not measured in
the run of section 4.2. Each is listed with its best figure and the run that
gave it.

| Item | Limit | Best figure and run | Reason |
|---|---|---|---|
| opamp_gain | >= 55 dB | 54.44 dB at ss_hot, 55.52 to 56.51 dB elsewhere (extracted, section 4.2) | the gain falls at the ends of the swing, where the output PMOS has 0.25 V across it |
| opamp_settle | <= 150 ns | 159.8 ns at ss_cold and 181.7 ns at ss_hot, 141.7 ns at tt (extracted, section 4.2) | the tail follows the output common mode, and the long release switches cost about 8 ns at ss_hot |
| tran_sndr_mismatch | >= 62 dB | 55.06 dB in sample 2, 67.18 and 70.01 dB in samples 1 and 3 (extracted, section 4.2) | the image is at -55.3 dBc; the model fitted to the same sample reads 63.14 dB in the same run, and the cause is not traced |
| model_sndr | >= 62 dB | 59.23 dB at ss_hot, 65.66 dB at tt, 68.56 dB at ss_cold and 63.94 dB at ff_hot (model, section 4.2) | the fitted first-resonator poles of the two paths lie apart at ss_hot (section 5.1) |
| model_sndr_mismatch | >= 62 dB | 56.99 dB in sample 5, 62.51 to 66.65 dB in samples 1 to 4 (model, section 4.2) | the fitted poles of the two paths lie apart over mismatch |
| modulator_cpu | <= 900 s | 1650 s at ss_hot to 2699 s at ff_hot (section 4.2) | device evaluation dominates, and the merged extraction costs what the schematic did |
| opamp_idle_power | <= 275 uW | 323.6 uW at ff_hot, 273.7 uW at tt (extracted, section 4.2) | the output stages and level shifter draw it: before the CMFB changes of Olavex design notes, sections 3.26 and 3.27, the schematic read 310.4 uW at ff_hot in the same deck |
| gain at ff, 1.08 V, 85 C | >= 55 dB | 54.74 dB (extracted opamp, make crossings at commit 8749d2c) | the corner crossings are outside CI, and the gain misses at low supply |
| accuracy of the bench settings | image within 3.8 dB, states within 1 mV | image bins 5.6 and 6.0 dB apart, states 58 mV apart at ss_cold before the first differing bit (make accuracy, on the circuit before the HPF1 switch change) | the bench's tolerances are chosen for run time |
| charge lost on the CMFB sense nodes | <= 2 fC a period | 2.1 to 2.8 fC, and 4.3 to 5.0 fC on the sense-reset stacks, at ff_hot (make leakage, extracted opamp, commit 8749d2c) | switches whose gates are off conduct at ff_hot, and the charge moves only the output common mode, which opamp_cm meets |

The two stretch rows gate nothing. In the run of section 4.2 model_dr read
69.88 dB at ff_hot to 72.26 dB at ss_cold against 72 dB, and
model_sndr_stretch, model_sndr's figure against 68 dB, was met at ss_cold
alone. The companion clock generator driving olavex was run once at tt on an
earlier circuit, reached 77 us before it was ended and gave no SNDR, so every
figure in section 4 comes from bench phases.
