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
specification with its figure at each corner, generated from the clean-clone
CI run of commit c2cb660, together with the model, the decimator and the known
limits. The table below repeats the transistor rows of that run. Every bench
that holds an opamp simulates the drawn opamp as the project extracts it, with
every other block as schematic.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | State |
|---|---|---|---|---|---|---|
| opamp DC gain (dB) | >= 55 | 56.23 | 55.52 | 54.44 | 56.51 | unmet at ss_hot |
| opamp recovery and settling, 0.5 V to 0.1 % (ns) | <= 150 | 141.7 | 159.8 | 181.7 | 133.8 | unmet at ss_cold and ss_hot |
| opamp output common mode error (mV) | <= 40 | 6.7 | 6.3 | 8.5 | 14.9 | met |
| same, worst of 10 mismatch samples at each corner (mV) | <= 40 | 39.0 | 31.5 | 32.0 | 35.0 | met |
| opamp phase margin (deg) | >= 45 | 63.0 | 65.1 | 68.0 | 60.1 | met |
| opamp CMFB phase margin (deg) | >= 45 | 62.0 | 67.1 | 65.8 | 56.7 | met |
| whole-modulator SNDR, -6 dBFS at 1.2525 MHz (dB) | >= 62 | 73.2 | 73.6 | 73.0 | 68.4 | met |
| same, 3 mismatch samples at tt (dB) | >= 62 | 67.2, 55.1, 70.0 | | | | unmet in sample 2 |
| power at tt, phase ports included (mW) | <= 1.2 | 1.140 | | | | met |
| model against transistors, fundamental (dB) | <= 0.5 | 0.036 | 0.032 | 0.064 | 0.051 | met |
| largest voltage between two terminals of any device, 0 dBFS (V) | <= 1.6 | | | | 1.589 | met |

The common-mode samples at every corner are the project row
opamp_cm_mismatch_corners, because the locked row names no corners and signoff
draws its samples at tt alone. A row that is not met stands in signoff/pending
with its reason and best figure; that CI run ended SIGNOFF OPEN for both
configurations. The last row is device_stress, read at ff_hot over 240
samples of a 0 dBFS tone at 1.2625 MHz against the kit's 1.6 V for its
thin-oxide devices (design notes, section 4.15).

### 3.1 Drawn opamp

layout/olavex_opamp.tcl draws olavex_opamp with its CMFB from the kit's Magic
device generators, and doc/olavex_opamp_layout.png (make layout-png) shows the
cell. `make layout` extracts it with capacitance only and with the fingers of
each device merged into one instance, written in a sorted order, which keeps
the modulator's run time at that of the schematic and makes one layout give
one netlist (design notes, sections 3.25 and 4.9). signoff/olavex_opamp.toml
holds the drawn cell to the kit's DRC, and that extracted netlist to LVS
against the schematic less its wire-load estimates, to pex and to the idle
power row. In the CI run of commit c2cb660 it met DRC and LVS (63 devices),
held 992.8 fF of wiring on 32126 um^2, and read an idle power of 273.7, 229.0
and 323.6 uW at tt, ss_hot and ff_hot against 275 uW.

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
| `make datasheet-plots` | the datasheet's spectrum, SNDR-against-level and opamp-step pictures, from `make levels` and the sign-off run of `make signoff` |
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
| benches/ | ngspice decks, the modulator bench, the spectrum, accuracy and device-voltage measurements |
| layout/ | the Magic scripts that draw and extract the opamp, the writer of its merged netlist and the script of its PNG |
| model/ | olavex_model.sv, the block characterisation that fits its parameters, and the overload and two-tone measurements |
| rtl/, tb/ | the decimator olavex_decimator and its testbenches |
| flow/ | the decimator's configuration of the stock OpenROAD flow, its SDC and the script that runs and times it |
| signoff/ | olavex.toml, the locked olavex.limits.toml, olavex_opamp.toml and the pending list |
| tests/ | tests of the measurement code and their inputs, and the planted faults |
| doc/ | datasheet, design notes, design review table and plots |
