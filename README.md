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

RESULTS_TABLE

## 3 Use

Two commands serve the design. Both need `signoff`, the project's sign-off tool,
on the PATH, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make sim` | the whole modulator on transistors at the typical corner: prints SNDR, power and CPU time and writes the spectrum to doc/spectrum_tt.png |
| `make test` | what CI runs: reads every netlist, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs the project's own tests |

`signoff` prints a verdict on its last line. Only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending,
with its reason. The longer design runs are make targets outside CI:
`make reset` (reset and release at the slow-cold and fast-hot corners) and
`make input-branch` (input time constants of both paths with mismatch).

## 4 Files

The project keeps one block a file.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| benches/ | ngspice decks, the modulator bench and the spectrum measurement |
| signoff/ | olavex.toml, the locked olavex.limits.toml and the pending list |
| tests/ | tests of the measurement code and their inputs |
| doc/ | design notes, design review table and plots |
