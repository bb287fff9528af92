********************************************************************************
* olavex_bias.spice : self-biased current reference with start-up
********************************************************************************
.subckt olavex_bias ib1a ib1b ib2a ib2b vdd vss

* ptat core
* weak-inversion pair, 4:1, so I R = n Vt ln 4 (about 0.7 uA)
xmp1    vbp  vbp  vdd  vdd  sg13_lv_pmos w=4u  l=4u  ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xmp2    vbn  vbp  vdd  vdd  sg13_lv_pmos w=4u  l=4u  ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xmn1    vbn  vbn  vss  vss  sg13_lv_nmos w=16u l=4u  ng=2 as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u
xmn2    vc   vbn  vr   vss  sg13_lv_nmos w=64u l=4u  ng=8 as=21.76p ad=21.76p ps=128.68u pd=128.68u
* xmc2 holds the drain of xmn2. Without it, barrier lowering in xmn2 moved
* the core current by 3.6 % for a 10 % supply step.
xmc2    vbp  vbo  vc   vss  sg13_lv_nmos w=8u  l=1u  ng=1 as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u
* 61 kohm
xr1     vr   vss  vss  rppd w=1u l=234u

* ctat branch
* follower loop holds vg at the gate voltage of xmna, so I = Vgs / R2
xmpa    vd   vbp  vdd  vdd  sg13_lv_pmos w=4u  l=4u  ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xmna    vd   vg   vss  vss  sg13_lv_nmos w=16u l=4u  ng=2 as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u
xmnb    vcp  vd   vg   vss  sg13_lv_nmos w=8u  l=2u  ng=1 as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u
xmpc    vcp  vcp  vdd  vdd  sg13_lv_pmos w=4u  l=4u  ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
* 128 kohm
xr2     vg   vss  vss  rppd w=1u l=494u

* ptat plus ctat
* 0.7 uA ptat and 1.3 uA ctat cancel in temperature, and the ss and ff
* corners move Vgs against R2, so they cancel too
xmp3    vbo  vbp  vdd  vdd  sg13_lv_pmos w=4u  l=4u  ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xmp4    vbo  vcp  vdd  vdd  sg13_lv_pmos w=4u  l=4u  ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
* long unit: the output pins sit only 0.35 V up at 1.08 V
xmn3    vbo  vbo  vss  vss  sg13_lv_nmos w=4u  l=16u ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u

* start-up
* st follows the supply ramp through xcst and pulls vbp down until vbn
* rises. Once the core runs, st sits at ground and draws no current.
xcst    vdd  st   cap_cmim w=14u l=14u
xmst    vbp  st   vss  vss  sg13_lv_nmos w=1u  l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
xmdis   st   vbn  vss  vss  sg13_lv_nmos w=2u  l=0.5u ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

* outputs
* 5 and 2 units of xmn3 for 10 uA and 4 uA
xmo1a   ib1a vbo  vss  vss  sg13_lv_nmos w=20u l=16u ng=5 as=6.8p   ad=6.8p   ps=40.68u  pd=40.68u
xmo1b   ib1b vbo  vss  vss  sg13_lv_nmos w=20u l=16u ng=5 as=6.8p   ad=6.8p   ps=40.68u  pd=40.68u
xmo2a   ib2a vbo  vss  vss  sg13_lv_nmos w=8u  l=16u ng=2 as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u
xmo2b   ib2b vbo  vss  vss  sg13_lv_nmos w=8u  l=16u ng=2 as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u

* wire load estimates
xwbp    vbp  vss  cparasitic c=5f
xwbn    vbn  vss  cparasitic c=5f
xwc     vc   vss  cparasitic c=3f
xwr     vr   vss  cparasitic c=3f
xwd     vd   vss  cparasitic c=3f
xwg     vg   vss  cparasitic c=3f
xwcp    vcp  vss  cparasitic c=5f
xwbo    vbo  vss  cparasitic c=10f
xwst    st   vss  cparasitic c=2f
.ends olavex_bias
