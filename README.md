# Olavex

Olavex is a one-bit, fourth-order bandpass delta-sigma modulator for a 1.25 MHz
IF on IHP SG13G2. It samples at 5 MHz from a 1.2 V supply and converts a 30 kHz
band around 1.25 MHz. The loop is split into two identical second-order
highpass paths, A and B, each running at 2.5 MHz on its own phase, so that each
opamp has a full 200 ns phase to settle. Every opamp is a switched opamp with
two class-AB output pairs that are switched on and off instead of switching
their outputs, so no switch in the IP passes a mid-rail voltage and no switch is
bootstrapped. The IF input enters through a switched-RC branch.

## 1 Block diagram

One path is drawn. Path B is identical and runs on the opposite phases.

```
             rppd           HPF1                    HPF2               level      latched      SR
 vinp/vinn --R--+--Cin--> [opamp, Cf1, CA1] --Cin2--> [opamp, Cf2, CA2] --> shifter --> comparator --> latch --+
                |            ^                           ^                 Cs = 2Cdc                            |
        switch to ground     |  -0.375 y                 |  +0.4 y                                              |
                           Cdac1 <----------------------- Cdac2 <------------- 1-bit DAC (vrefp/vrefn) <--------+
                                                                           ya, yb --> output mux --> dout
 clk, rst_n --> clock generator (reset synchroniser, divide by 2, non-overlapping and early phases, releases)
 bias --> four opamps (10 uA for HPF1, 4 uA for HPF2)
```

## 2 Results

The table gives the state of every transistor row of the specification. All
figures are from the schematic (SPICE netlists with junction areas and estimated
wire loads, no layout), made by `signoff run signoff/olavex.toml` in CI unless
the row says otherwise. A row that is not met is listed in signoff/pending.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | State |
|---|---|---|---|---|---|---|
| opamp DC gain (dB) | >= 55 | 56.7 | 54.7 | 51.1 | 56.9 | unmet |
| opamp recovery and settling, 0.5 V to 0.1 % (ns) | <= 150 | 152.2 | 185.0 | 191.6 | 157.4 | unmet |
| opamp output common mode error (mV) | <= 40 | 35.3 | 55.0 | 73.3 | 108.3 | unmet |
| same, 10 mismatch samples at tt (mV) | <= 40 | 28.2 to 66.7 | | | | unmet |
| opamp phase margin (deg) | >= 45 | 63.9 | none | none | 62.4 | unmet (no figure at ss) |
| opamp CMFB phase margin (deg) | >= 45 | 48.1 | none | none | 37.8 | unmet |
| bias start-up (us) | <= 20 | 0 | 2.8 | 0 | 0 | met |
| whole-modulator SNDR, power | see specification | | | | | not measured in CI |

The opamp figures are the worst of both output stages in both filter networks
(HPF1 at 10 uA and HPF2 at 4 uA of bias). A start-up of 0 us means that the bias
current was already within 5 % when the supply passed 90 %. The whole-modulator
transient needs about 90 minutes of one core a run and has stopped at clock
edges, so it runs outside CI as `make sim` (design notes, sections 3.3 and 3.8).

Two design runs outside CI give the figures below, also from the schematic.

| Figure | Value | Run |
|---|---|---|
| input time constant, tt / ss_hot | 12.2 ns / 14.9 ns | `make input-branch` (benches/input_branch.sp) |
| A-to-B input delay, 10 mismatch samples at tt | -10.2 to +24.0 ps, sigma 9.4 ps | `make input-branch` |
| comparator decision after its strobe, 5 mV input, tt | 1.0 ns rising, 1.2 ns falling | benches/comp.sp in `make blocks` |

The loop itself was checked with its difference equations alone
(benches/ideal_loop.py, no circuit): 72.2 dB SNDR in the 30 kHz band for the
-6 dBFS bench tone, as doc/spectrum_ideal_loop.png shows.

## 3 Use

Two commands serve the design. Both need `signoff`, the project's sign-off tool,
on the PATH, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make sim` | the whole modulator on transistors at the typical corner, nominal and three mismatch samples: prints SNDR, power, the filters' peak outputs and CPU time, and writes the spectrum to doc/spectrum_tt.png |
| `make test` | what CI runs: reads every netlist, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs the project's own tests |

`signoff` prints a verdict on its last line. Only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending,
with its reason. The longer design runs are make targets outside CI:
`make reset` (reset and release at the slow-cold and fast-hot corners) and
`make input-branch` (input time constants of both paths with mismatch) and
`make blocks` (clock generator and comparator at every corner, and the clock
generator with vdd and vddd 0.24 V apart both ways).

## 4 Files

The project keeps one block a file.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| benches/ | ngspice decks, the modulator bench and the spectrum measurement |
| signoff/ | olavex.toml, the locked olavex.limits.toml and the pending list |
| tests/ | tests of the measurement code and their inputs |
| doc/ | design notes, design review table and plots |
