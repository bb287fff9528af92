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

The table gives every transistor row of the specification, and the project's own
rows, with their figures per corner. All figures are from the schematic (SPICE
netlists with junction areas and estimated wire loads). The opamp is drawn
(section 3.1), but the benches below still simulate its schematic, because its
extracted netlist is not yet in signoff/olavex.toml. The figures come from
design runs of the present circuit with `signoff sim signoff/olavex.toml`, which
uses the models, cells and settings of `signoff run`: the opamp benches with
the cell of commit 6941a52, the whole modulator at commit 6941a52 for the four
corners. The mismatch samples of the whole modulator were not run in the
design runs of this circuit, and CI's run gives their figures. A row that is not met
is listed in signoff/pending with its reason.

In every run the IP's phases come from the bench: pulse sources at the phase
contract's worst edges, driven through the clock generator's driver
resistances. olavex_clkgen is a companion cell, signed off against the phase
contract by its own bench (the clkgen rows below). The one run of the clock
generator driving olavex (make sim-system), made on the circuit before the
armed comparator, the HPF1 switch change and the opamp of design notes,
section 3.16, reached 77 us before it was ended, and gives no SNDR (design
notes, section 4.7).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | State |
|---|---|---|---|---|---|---|
| opamp DC gain (dB) | >= 55 | 56.2 | 55.6 | 53.6 | 56.5 | unmet at ss_hot |
| opamp recovery and settling, 0.5 V to 0.1 % (ns) | <= 150 | 132.4 | 172.5 | 180.4 | 119.5 | unmet at ss_cold and ss_hot |
| opamp output common mode error (mV) | <= 40 | 19.2 | 12.3 | 36.9 | 28.2 | met |
| same, 10 mismatch samples at tt (mV) | <= 40 | 28.9 to 48.6 | | | | unmet |
| opamp phase margin (deg) | >= 45 | 67.5 | 68.6 | 69.4 | 66.2 | met |
| opamp CMFB phase margin (deg) | >= 45 | 73.8 | 81.4 | 75.3 | 66.4 | met |
| bias start-up (us) | <= 20 | 0 | 2.8 | 0 | 0 | met |
| whole-modulator SNDR, -6 dBFS at 1.2525 MHz (dB) | >= 62 | 72.4 | 78.7 | 72.1 | 51.0 | unmet at ff_hot |
| same, 3 mismatch samples at tt (dB) | >= 62 | CI only | | | | see signoff/pending |
| power at tt, phase ports included (mW) | <= 1.2 | 1.080 | | | | met |
| model against transistors (dB) | <= 0.5 | | | | | not built |
| CPU time of one whole run (s), project row | <= 900 | 2355 | 1792 | 1641 | 2645 | unmet |
| dout transitions beyond one a period, project row | 0 | 0 | 0 | 0 | 0 | met |
| comparator decision, +-7.5 mV at the shifter, rise / fall (ns), project rows | <= 3 | 1.05 / 1.25 | 1.88 / 2.15 | 1.73 / 2.08 | 0.66 / 0.84 | met |

The whole-modulator figures come from the bench's simulator settings (gear,
reltol 2e-3, 10 ns step limit). The accuracy run, made on an earlier circuit,
compared them with reltol 1e-4: SNDR within 2.7 dB at tt and 2.9 dB at
ss_cold, the fundamental within 0.04 dB and power within 0.2 %, while the
image bins differed by up to 6.0 dB and the states at ss_cold drifted apart
over 71 samples, so that run stays open (design notes, section 4.6). ff_hot
is the corner where HPF2's charge copy loses part of its state (design notes,
section 3.16). doc/spectrum_tt.png, made by benches/plot_spectrum.py (the
command of `make sim`) from the tt run of the present circuit, shows the notch
around the tone. The opamp figures are the worst of both output stages in
both filter networks (HPF1 at 10 uA and HPF2 at 4 uA of bias), read 1 ns
before each early phase falls. A start-up of 0 us means that the bias current
was already within 5 % when the supply passed 90 %. The modulator's power
includes 0.066 mW that the phase sources deliver into the phase ports at tt.
The clock generator draws a further 86 uW at tt from its own supply. The
block benches were also run at three corner crossings outside CI (make
crossings), where the opamp misses its gain at ff with a
1.08 V supply (design notes, section 4.10).

### 3.1 Drawn opamp

layout/olavex_opamp.tcl draws olavex_opamp with its CMFB from the kit's Magic
device generators, and signoff/olavex_opamp.toml holds the drawn cell to the
kit's DRC, to LVS against the schematic less its wire-load estimates, and to
one row of its own. doc/olavex_opamp_layout.png (make layout-png) shows the
cell. The figures below come from `signoff run signoff/olavex_opamp.toml` at
commit c0918d9, on the extracted netlist (capacitance only).

| Check | Limit | tt | ss_hot | ff_hot | State |
|---|---|---|---|---|---|
| DRC, kit KLayout deck | no violation | | | | met |
| LVS | match | | | | met (80 merged devices) |
| idle power of one opamp, stage 1 active (uW), project row | <= 275 | 261.3 | 217.3 | 309.0 | unmet at ff_hot |
| area (um^2) | | 29971 | | | |

The extracted wiring is 903 fF against the 64 fF that the schematic estimates
(design notes, section 4.9).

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
together with ngspice, Magic and the IHP SG13G2 kit under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make test` | what CI runs: reads every netlist, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs the project's own tests |
| `make sim` | the whole modulator at one corner (CORNER=tt by default), and its spectrum in doc/spectrum_tt.png |
| `make accuracy` | the whole modulator at the bench's settings and at reltol 1e-4, at tt and ss_cold, compared by benches/accuracy.py |
| `make sim-system` | olavex_clkgen driving olavex at tt |
| `make reset` | reset, release order and recovery after an overload burst (benches/reset.sp) |
| `make input-branch` | input time constants of both paths with mismatch |
| `make leakage` | lowest voltage and charge through off switches on the filters' floating nodes, at ff_hot and tt (benches/leakage.sp) |
| `make layout` | draws the opamp with Magic into build/layout/olavex_opamp.gds, and writes its LVS netlist |
| `make layout-png` | doc/olavex_opamp_layout.png from that GDS, with KLayout |
| `make crossings` | the block benches at the corner crossings (benches/crossings.toml) |

`signoff` prints a verdict on its last line. Only `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, with its reason.

## 5 Files

The project keeps one block a file.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| benches/ | ngspice decks, the modulator bench, the spectrum and accuracy measurements |
| layout/ | the Magic script that draws the opamp, and the script of its PNG |
| signoff/ | olavex.toml, the locked olavex.limits.toml, olavex_opamp.toml and the pending list |
| tests/ | tests of the measurement code and their inputs, and the planted faults |
| doc/ | design notes, design review table and plots |
