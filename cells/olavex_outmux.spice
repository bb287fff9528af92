**********************************************************************
* olavex_outmux.spice : path bit interleaver onto vddd
**********************************************************************
.subckt olavex_outmux da db sel rstb dout vddd vss

* select inverter
xsn     selb   sel    vss    vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xsp     selb   sel    vddd   vddd  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* path latches
* Each path's bit changes just after the edge that ends its phase, which is
* also an edge of sel. A latch closes on the edge where its own bit is still
* held and reopens on the edge where the other one is, so dout never shows a
* bit while it resolves. The price is one clock of latency.
* path A, transparent while sel is high, read while it is low
xlan    da     sel    ma     vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xlap    da     selb   ma     vddd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xian    mab    ma     vss    vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xiap    mab    ma     vddd   vddd  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xkan    ma     mab    vss    vss   sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkap    ma     mab    vddd   vddd  sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
* path B, transparent while sel is low, read while it is high
xlbn    db     selb   mb     vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xlbp    db     sel    mb     vddd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xibn    mbb    mb     vss    vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xibp    mbb    mb     vddd   vddd  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xkbn    mb     mbb    vss    vss   sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkbp    mb     mbb    vddd   vddd  sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output select
xman    mab    selb   mux    vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmap    mab    sel    mux    vddd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmbn    mbb    sel    mux    vss   sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xmbp    mbb    selb   mux    vddd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* output nand, 100 fF
* dout is held high through reset
xon1    dout   mux    on     vss   sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xon2    on     rstb   vss    vss   sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xop1    dout   mux    vddd   vddd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xop2    dout   rstb   vddd   vddd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* wire loads
xwma    ma     vss    cparasitic c=2f
xwmb    mb     vss    cparasitic c=2f
xwmux   mux    vss    cparasitic c=3f
xwon    on     vss    cparasitic c=1f

.ends olavex_outmux
