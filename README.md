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
| pae, pbe | input | early phases, whose falling edges are the sampling instants |
| ra, rb | input | output-stage releases, high through reset |
| rst, rstb | input | reset, high clears the filter states and the latches |
| sel | input | output mux select |
| vrefp, vrefn | input | DAC reference, 1.0 V and 0 V |
| dout | output | bitstream at 5 MHz on vddd, one clock of latency in the output mux |
| vdd, vddd, vss | supply | analog supply, output-mux supply, ground |

## 3 Results

@RESULTS@

## 4 Use

Every command needs `signoff`, the project's sign-off tool, on the PATH,
together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make test` | what CI runs: reads every netlist, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs the project's own tests |
| `make sim` | the whole modulator at one corner (CORNER=tt by default), and its spectrum in doc/spectrum_tt.png |
| `make accuracy` | the whole modulator at the bench's settings and at reltol 1e-4, at tt and ss_cold, compared by benches/accuracy.py |
| `make sim-system` | olavex_clkgen driving olavex at tt |
| `make reset` | reset, release order and recovery after an overload burst (benches/reset.sp) |
| `make input-branch` | input time constants of both paths with mismatch |

`signoff` prints a verdict on its last line. Only `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, with its reason.

## 5 Files

The project keeps one block a file.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| benches/ | ngspice decks, the modulator bench, the spectrum and accuracy measurements |
| signoff/ | olavex.toml, the locked olavex.limits.toml and the pending list |
| tests/ | tests of the measurement code and their inputs |
| doc/ | design notes, design review table and plots |
