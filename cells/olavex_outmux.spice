**********************************************************************
* olavex_outmux.spice : path bit interleaver onto vddd
**********************************************************************
.subckt olavex_outmux da db sel dout vddd vss

* select inverter
xsn     selb   sel    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xsp     selb   sel    vddd   vddd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* transmission gates
* The gates pass vdd-level bits whole, so the mux node may sit 0.24 V above
* vddd; the first inverter then only sees its PMOS held harder off.
xtan    da     sel    mux    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xtap    da     selb   mux    vddd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xtbn    db     selb   mux    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xtbp    db     sel    mux    vddd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* output buffer, 100 fF
xb1n    muxb   mux    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xb1p    muxb   mux    vddd   vddd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xb2n    dout   muxb   vss    vss   sg13_lv_nmos w=1.5u l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
xb2p    dout   muxb   vddd   vddd  sg13_lv_pmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u pd=6.68u

* wire loads
xwmux   mux    vss    cparasitic c=3f
xwmuxb  muxb   vss    cparasitic c=2f

.ends olavex_outmux
