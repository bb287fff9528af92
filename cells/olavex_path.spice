********************************************************************************
* olavex_path.spice : one path, two filters and the quantiser
********************************************************************************
.subckt olavex_path vinp vinn vrefp vrefn p1 p1b p1e p2 p2b p2e rel1 rel2 rst ib1 ib2
+ y vdd vss

* first filter
xh1  vinp vinn vrefp vrefn p1 p1b p1e p2 p2b p2e rel1 rel2 rst dp dn ib1
+    v1p v1n c1p c1n vdd vss olavex_hpf1

* second filter, fed by the first one's copy outputs
xh2  c1p c1n vrefp vrefn p1 p1b p2 p2b p2e rel1 rel2 rst dp dn ib2
+    v2p v2n c2p c2n vdd vss olavex_hpf2

* quantiser
xls  v2p v2n lp ln p2e p2 vdd vss olavex_lshift
xcmp lp ln rel2 rst p2b p1b y yb dp dn vdd vss olavex_comp

* wire load estimates
xwy   y   vss cparasitic c=20f
xwdp  dp  vss cparasitic c=15f
xwdn  dn  vss cparasitic c=15f
.ends olavex_path
