# Olavex

Olavex is a one-bit, fourth-order bandpass delta-sigma modulator for a 1.25 MHz
IF on IHP SG13G2. It samples at 5 MHz from a 1.2 V supply and converts a 30 kHz
band around 1.25 MHz. The loop is split into two identical second-order
highpass paths, A and B, each running at 2.5 MHz on its own phase, so that each
opamp has a full 200 ns phase to settle. Every opamp is a switched opamp with
two class-AB output pairs that are switched on and off instead of switching
their outputs, so no switch in the IP passes a mid-rail voltage and no switch is
bootstrapped. The IF input enters through a switched-RC branch.

The IP takes its clock as phases on its ports. The companion cell
olavex_clkgen makes those phases from one 5 MHz clock and is kept outside the
IP, so that one generator can drive both channels of a later image-rejecting
pair.

## 1 Block diagram

One path is drawn. Path B is identical and runs on the opposite phases.

```
             rppd           HPF1                    HPF2               level      latched      SR
 vinp/vinn --R--+--Cin--> [opamp, Cf1, CA1] --Cin2--> [opamp, Cf2, CA2] --> shifter --> comparator --> latch --+
                |            ^                           ^                 Cs = 2Cdc                            |
        switch to ground     |  -0.375 y                 |  +0.4 y                                              |
                           Cdac1 <----------------------- Cdac2 <------------- 1-bit DAC (vrefp/vrefn) <--------+
                                                              ya, yb --> output mux (two latches, sel) --> dout
 pa pab pb pbb pae pbe ra rb rst rstb sel --> both paths and the output mux (phase ports of olavex)
 bias --> four opamps (10 uA for HPF1, 4 uA for HPF2)

 companion cell, outside olavex:
 clk, rst_n --> olavex_clkgen (reset synchroniser, divide by 2, non-overlapping and early phases, releases, drivers)
```

## 2 Ports

The ports of olavex are listed below. The phases must meet the phase contract
of the Olavex architecture (section 4), which olavex_clkgen is signed off
against.

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | input | IF input, common mode VDD/2, full scale +-0.4 V differential |
| pa, pab, pb, pbb | input | non-overlapping path phases at 2.5 MHz and their complements |
| pae, pbe | input | early phases: their falling edges are the sampling instants, and each ends its path's first-filter transfer at least 1 ns ahead of the phase |
| ra, rb | input | output-stage releases, high through reset |
| rst, rstb | input | reset, high clears the filter states and the latches |
| sel | input | output mux select |
| vrefp, vrefn | input | DAC reference, 1.0 V and 0 V |
| dout | output | bitstream at 5 MHz on vddd, one clock of latency in the output mux |
| vdd, vddd, vss | supply | analog supply, output-mux supply, ground |

## 3 Results

doc/datasheet.md is the IP's datasheet. It holds every row of the
specification with its figures per corner, generated from a CI run, the
model and the decimator, and the known limits. The sections below keep the
design runs behind those figures.

The table gives every transistor row of the specification, and the project's own
rows, with their figures per corner. The Netlist column says what was
simulated: "extracted" is the drawn opamp as extracted by the project
(section 3.1) with every other block as schematic, "schematic" is SPICE with
junction areas and estimated wire loads throughout. Every bench of
signoff/olavex.toml simulates the extracted opamp. The figures come from design
runs of commit 8749d2c's circuit with `signoff sim signoff/olavex.toml`, which
uses the models, cells and settings of `signoff run`. A row that is not met is
listed in signoff/pending with its reason. Clean-clone runs of CI (.ci/run)
took 2207 s on commit 7f91145 and 2551 s on commit 814eff3, and 2749 s on
commit d387456 with the model, the decimator and its flow (wall time, 8
cores), which passed its 137 project tests with both configurations SIGNOFF
OPEN. The run of commit f037cf2, with the open-loop fit and the model's block
runs, took about 4700 s to the end of sign-off and failed: olavex ended
SIGNOFF FAIL on the planted fault in the second DAC only. The run of commit
2738dda, with the settling fit that counts its large steps, passed in
4043 s: both configurations ended SIGNOFF OPEN, signoff caught all four
planted faults, and the 202 project tests passed. The run of commit bb83586,
the last one with code changes (the overload measure's hold window and the
design runs' cell lists), passed in 3940 s of wall time on 8 cores with the
same result.

In every run the IP's phases come from the bench: pulse sources at the phase
contract's worst edges, driven through the clock generator's driver
resistances. olavex_clkgen is a companion cell, signed off against the phase
contract by its own bench (the clkgen rows below). The one run of the clock
generator driving olavex (make sim-system), made on the circuit before the
armed comparator, the HPF1 switch change and the opamp of design notes,
section 3.16, reached 77 us before it was ended, and gives no SNDR (design
notes, section 4.7).

| Row | Limit | Netlist | tt | ss_cold | ss_hot | ff_hot | State |
|---|---|---|---|---|---|---|---|
| opamp DC gain (dB) | >= 55 | extracted | 56.2 | 55.4 | 54.3 | 56.7 | unmet at ss_hot |
| opamp recovery and settling, 0.5 V to 0.1 % (ns) | <= 150 | extracted | 144.4 | 162.3 | 183.9 | 135.6 | unmet at ss_cold and ss_hot |
| opamp output common mode error (mV) | <= 40 | extracted | 6.9 | 3.5 | 31.1 | 17.7 | met |
| same, 10 mismatch samples at tt (mV) | <= 40 | extracted | 15.1 to 35.4 | | | | met |
| opamp phase margin (deg) | >= 45 | extracted | 65.1 | 66.2 | 67.2 | 63.6 | met |
| opamp CMFB phase margin (deg) | >= 45 | extracted | 55.2 | 62.7 | 55.3 | 47.5 | met |
| bias start-up (us) | <= 20 | schematic | 0 | 2.8 | 0 | 0 | met |
| whole-modulator SNDR, -6 dBFS at 1.2525 MHz (dB) | >= 62 | extracted | 72.2 | 77.4 | 72.5 | 70.3 | met |
| same, image bins (dBc) | | extracted | -86.8 | -91.5 | -83.8 | -85.9 | |
| same, 3 mismatch samples at tt (dB) | >= 62 | extracted | 62.1, 57.9, 63.0 | | | | unmet in sample 2 |
| same, image bins of the 3 samples (dBc) | | extracted | -63.0, -58.0, -65.0 | | | | |
| power at tt, phase ports included (mW) | <= 1.2 | extracted | 1.097 | | | | met |
| model against transistors, fundamental (dB) | <= 0.5 | model and extracted | 0.036 | 0.032 | 0.063 | 0.061 | met |
| CPU time of one whole run (s), project row | <= 900 | extracted | 1960 | 1989 | 1780 | 2419 | unmet |
| dout transitions beyond one a period, project row | 0 | extracted | 0 | 0 | 0 | 0 | met |
| comparator decision, +-7.5 mV at the shifter, rise / fall (ns), project rows | <= 3 | schematic | 1.05 / 1.25 | 1.88 / 2.15 | 1.73 / 2.08 | 0.66 / 0.84 | met |

The opamp rows were run at commit 8749d2c, the whole modulator at commit
8c82b11, whose circuit is the same (the commits between them changed benches,
the layout script's device names and a trial that was taken back). The bias
and comparator benches hold no opamp and did not change. The whole-modulator
figures come from the bench's simulator settings (gear, reltol 2e-3, 10 ns
step limit). The accuracy run, made on an earlier circuit, compared them with
reltol 1e-4: SNDR within 2.7 dB at tt and 2.9 dB at ss_cold, the fundamental
within 0.04 dB and power within 0.2 %, while the image bins differed by up to
6.0 dB and the states at ss_cold drifted apart over 71 samples, so that run
stays open (design notes, section 4.6). The opamp figures are the worst of
both output stages in both filter networks (HPF1 at 10 uA and HPF2 at 4 uA of
bias), read 1 ns before each early phase falls. A start-up of 0 us means that
the bias current was already within 5 % when the supply passed 90 %. The
modulator's power includes 0.066 mW that the phase sources deliver into the
phase ports at tt. The clock generator draws a further 86 uW at tt from its
own supply. The block benches were also run at three corner crossings outside
CI (make crossings), where the extracted opamp misses its gain at ff with a
1.08 V supply (54.74 dB, design notes, section 4.10).

The mismatch samples miss because the two paths' first resonators lose
slightly different parts of their state: the loss, 0.7 % a period, is set by
the opamp's finite gain, the opamp's mismatch moves it, and a difference of
1e-3 in the first resonator's pole gives an image near -61 dBc (design notes,
section 3.21). doc/spectrum_tt.png is the spectrum of the tt run of commit 8c82b11
(extracted), drawn by benches/plot_spectrum.py from that run's dout.txt.

The CI run of commit 7f91145 simulated the same cells and layout (its extracted devices take
the schematic's names) and read tran_sndr 77.3, 74.4, 70.6
and 74.5 dB at tt, ss_cold, ss_hot and ff_hot, the mismatch samples 62.8,
57.8 and 64.7 dB (image -63.1, -58.0 and -65.2 dBc) and power 1.097 mW at tt
(extracted). Its figures differ from the design runs' by up to 5 dB; a single run
scatters that far, as the ideal loop's own SNDR spans 7.3 dB over runs that
differ by a 1e-4 dB change of level (design notes, section 4.5). Sample 2
misses in both. The run of commit 814eff3, whose only circuit-file change
is a comment, read 72.7, 73.3, 71.3 and 71.4 dB and the samples 62.6, 57.9
and 62.5 dB. The run of commit d387456, with the same circuit, read
72.9, 76.9, 71.3 and 69.5 dB, power 1.097 mW, and the samples 62.5, 57.8
and 64.4 dB; there the samples stopped in the model comparison that follows
the transistor run, so signoff took no value from them. The run of commit
f037cf2, with the same circuit and the open-loop fit, read 78.0, 73.5, 69.4
and 73.2 dB, power 1.097 mW, and the samples 62.5, 57.8 and 64.7 dB, each
with its model comparison. The run of commit 2738dda read 71.5, 74.0, 68.1
and 72.4 dB, power 1.097 mW, and the samples 62.1, 57.9 and 64.4 dB; the run
of commit bb83586, with the same circuit, read 72.7, 73.2, 73.4 and 73.4 dB
and the samples 62.8, 57.9 and 64.3 dB.

The model rows, the decimator and its flow are in the datasheet. In the run of
commit 2738dda the model met model_agreement at every corner (0.032 to
0.063 dB) and model_im3 (-65.1 dBc at worst, ss_hot), met model_sndr at tt,
ss_cold and ff_hot (65.8, 69.3 and 63.2 dB, 8000 samples a level), and
missed it at ss_hot (56.6 dB), where the fit gives the two nominal paths
first-resonator poles 0.9 thousandths apart, and in every mismatch sample
(50.9 to 61.7 dB; design notes, section 3.24). The stretch row model_dr
read 69.9 to 71.6 dB against 72 dB. The run of commit bb83586 read the
model's peak SNDR as 65.1, 69.3, 56.6 and 64.9 dB: its block runs gave
fitted parameters that differ from the earlier run's in the sixth digit, and
the single records of the sweep turn that into up to 1.6 dB (design notes,
section 3.24). The decimator met logic_bench,
logic_reset, flow_setup (79.6 ns), flow_hold (0.176 ns) and flow_route (no
violation).

### 3.1 Drawn opamp

layout/olavex_opamp.tcl draws olavex_opamp with its CMFB from the kit's Magic
device generators, and doc/olavex_opamp_layout.png (make layout-png) shows the
cell. `make layout` extracts it with capacitance only and with the fingers of
each device merged into one instance, which keeps the modulator's run time at
that of the schematic (design notes, section 4.9). signoff/olavex_opamp.toml
holds the drawn cell to the kit's DRC, and that extracted netlist to LVS
against the schematic less its wire-load estimates, to pex and to one row of
its own. The figures below come from `signoff run signoff/olavex_opamp.toml` at
commit 8749d2c.

| Check | Limit | tt | ss_hot | ff_hot | State |
|---|---|---|---|---|---|
| DRC, kit KLayout deck | no violation | | | | met |
| LVS | match | | | | met (61 devices) |
| idle power of one opamp, stage 1 active (uW), project row | <= 275 | 261.7 | 216.3 | 309.9 | unmet at ff_hot |
| area (um^2) | | 29407 | | | |

The extracted wiring is 926.9 fF, against the 64 fF that the schematic
estimates.

The clock generator's rows hold every line of the phase contract at each
corner, with vdd and vddd also 0.24 V apart both ways (worst of the three
cases).

| Contract line | Limit | tt | ss_cold | ss_hot | ff_hot | State |
|---|---|---|---|---|---|---|
| non-overlap (ns) | >= 3 | 4.82 | 4.48 | 5.90 | 5.21 | met |
| early phase ahead of its phase (ns) | >= 1 | 2.12 | 2.02 | 2.73 | 2.34 | met |
| edges, 10 to 90 % (ns) | <= 1 | 0.50 | 0.67 | 0.71 | 0.36 | met |
| complements (ns) | <= 0.5 | 0.12 | 0.16 | 0.17 | 0.09 | met |
| release after its phase (ns) | 0 to 1.5 | 0.16 to 0.29 | 0.20 to 0.39 | 0.22 to 0.38 | 0.13 to 0.22 | met |
| releases high through reset, reset state, path A first | all | yes | yes | yes | yes | met |
| sel against clk (ns) | <= 2 | 0.75 | 1.12 | 1.07 | 0.62 | met |
| rst ahead of the first pa (ns) | >= 3 | 4.86 | 4.54 | 5.95 | 5.25 | met |
| systematic A-to-B skew (ps) | <= 10 | 1.26 | 1.87 | 2.05 | 0.63 | met |
| random A-to-B skew, sigma of 10 samples at tt (ps) | <= 17.5 | 8.3 | | | | met |
| settled levels, distance from a rail (mV) | <= 1 | 0.0001 | 0.00002 | 0.0001 | 0.005 | met |

The loop itself was checked with its difference equations alone
(benches/ideal_loop.py, no circuit): 72.2 dB SNDR in the 30 kHz band for the
-6 dBFS bench tone, as doc/spectrum_ideal_loop.png shows.

## 4 Use

Every command needs `signoff`, the project's sign-off tool, on the PATH,
together with ngspice, Magic, Icarus Verilog, Yosys, OpenROAD with its stock
flow under `$FLOW_HOME`, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make test` | what CI runs: reads every netlist, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs the project's own tests |
| `make sim` | the whole modulator at one corner (CORNER=tt by default), and its spectrum in doc/spectrum_tt.png |
| `make accuracy` | the whole modulator at the bench's settings and at reltol 1e-4, at tt and ss_cold, compared by benches/accuracy.py |
| `make sim-system` | olavex_clkgen driving olavex at tt |
| `make reset` | reset, release order and recovery after an overload burst (benches/reset.sp) |
| `make input-branch` | input time constants of both paths with mismatch |
| `make leakage` | lowest voltage and charge through off switches on the filters' floating nodes, at ff_hot and tt (benches/leakage.sp) |
| `make layout` | draws the opamp with Magic into build/layout/olavex_opamp.gds, and writes its LVS netlist and its merged extraction |
| `make layout-png` | doc/olavex_opamp_layout.png from that GDS, with KLayout |
| `make crossings` | the block benches at the corner crossings (benches/crossings.toml) |
| `make model` | the block characterisation and the real-number model at one corner (benches/model.py) |
| `make overload` | the whole modulator at ss_cold with 100 us at twice full scale ahead of the tone |
| `make levels` | the whole modulator at -20, -12, -6 and -3 dBFS at tt |
| `make datasheet-plots` | the datasheet's spectrum, SNDR-against-level and opamp-step pictures |
| `make decimator`, `make decimator-reset` | the decimator's self-checking testbench and its reset test in Icarus |
| `make flow` | the decimator through the stock OpenROAD flow, with its setup and hold slack and route violations |

`signoff` prints a verdict on its last line. Only `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, with its reason.

## 5 Files

The project keeps one block a file.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| benches/ | ngspice decks, the modulator bench, the spectrum and accuracy measurements |
| layout/ | the Magic scripts that draw and extract the opamp, the writer of its merged netlist and the script of its PNG |
| model/ | olavex_model.sv, the block characterisation that fits its parameters, and the overload and two-tone measurements |
| rtl/, tb/ | the decimator olavex_decimator and its testbenches |
| flow/ | the decimator's configuration of the stock OpenROAD flow, its SDC and the script that runs and times it |
| signoff/ | olavex.toml, the locked olavex.limits.toml, olavex_opamp.toml and the pending list |
| tests/ | tests of the measurement code and their inputs, and the planted faults |
| doc/ | datasheet, design notes, design review table and plots |
