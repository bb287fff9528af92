********************************************************************************
* olavex.spice : two-path bandpass delta-sigma modulator, top level
********************************************************************************
.subckt olavex vinp vinn pa pab pb pbb pae pbe ra rb rst rstb sel vrefp vrefn
+ dout vdd vddd vss

* bias
xbi  ib1a ib1b ib2a ib2b vdd vss olavex_bias

* path A computes in pa, path B in pb
xpa  vinp vinn vrefp vrefn pa pab pae pb pbb pbe rb ra rst ib1a ib2a ya vdd vss olavex_path
xpb  vinp vinn vrefp vrefn pb pbb pbe pa pab pae ra rb rst ib1b ib2b yb vdd vss olavex_path

* output
xmx  ya yb sel rstb dout vddd vss olavex_outmux

* reference decoupling
* 10 pF against the DAC's 2 pC a phase: the 50 ohm source refills it in 2.5 ns
xcref vrefp vrefn cap_cmim w=81.6u l=81.6u

* wire load estimates, phase nets across both paths
xwpa  pa   vss cparasitic c=80f
xwpb  pb   vss cparasitic c=80f
xwpab pab  vss cparasitic c=60f
xwpbb pbb  vss cparasitic c=60f
xwra  ra   vss cparasitic c=60f
xwrb  rb   vss cparasitic c=60f
xwpae pae  vss cparasitic c=30f
xwpbe pbe  vss cparasitic c=30f
xwrs  rst  vss cparasitic c=40f
xwrsb rstb vss cparasitic c=10f
xwsel sel  vss cparasitic c=10f
xwya  ya   vss cparasitic c=15f
xwyb  yb   vss cparasitic c=15f
.ends olavex
