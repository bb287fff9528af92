********************************************************************************
* olavex.spice : two-path bandpass delta-sigma modulator, top level
********************************************************************************
.subckt olavex vinp vinn clk rst_n vrefp vrefn dout vdd vddd vss

* clocks and reset
xck  clk rst_n pa pab pb pbb pae pbe ra rb rst rstb sel vdd vddd vss olavex_clkgen

* bias
xbi  ib1a ib1b ib2a ib2b vdd vss olavex_bias

* path A computes in phi_a, path B in phi_b
xpa  vinp vinn vrefp vrefn pa pab pb pbb pbe rb ra rst ib1a ib2a ya vdd vss olavex_path
xpb  vinp vinn vrefp vrefn pb pbb pa pab pae ra rb rst ib1b ib2b yb vdd vss olavex_path

* output
xmx  ya yb sel dout vddd vss olavex_outmux

* reference decoupling
* 10 pF against the DAC's 2 pC a phase: the 50 ohm source refills it in 2.5 ns
xcref vrefp vrefn cap_cmim w=81.6u l=81.6u

* wire load estimates
xwpa  pa   vss cparasitic c=80f
xwpb  pb   vss cparasitic c=80f
xwpab pab  vss cparasitic c=60f
xwpbb pbb  vss cparasitic c=60f
xwra  ra   vss cparasitic c=60f
xwrb  rb   vss cparasitic c=60f
xwpae pae  vss cparasitic c=30f
xwpbe pbe  vss cparasitic c=30f
xwrs  rst  vss cparasitic c=40f
.ends olavex
