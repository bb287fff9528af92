**********************************************************************
* olavex_comp.spice : latched comparator, SR latch and DAC gating
**********************************************************************
.subckt olavex_comp inp inn hold rst en y yb dp dn vdd vss

* hold is high in p1 and in reset
* The latch stays reset through reset, so it never sits balanced on equal
* inputs, which it would otherwise do for the whole reset.

* strobe buffer
* hold arrives with a 1 ns edge. Driven by it directly, the latch began to
* regenerate while both its tail and its reset devices were half on, during
* the common-mode step that the phase edge puts on the inputs, and at ff_hot
* it decided against inputs of 40 to 57 mV. Two inverters make the strobe
* edge sharp.
xsb1n  holdb  hold   vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb1p  holdb  hold   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsb2n  strobe holdb  vss    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsb2p  strobe holdb  vdd    vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=2.88u pd=2.88u

* tail and input pair, 10 fF per input
xtail  tail   strobe vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xinp   sidep  inp    tail   vdd  sg13_lv_pmos w=2u   l=0.3u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xinn   siden  inn    tail   vdd  sg13_lv_pmos w=2u   l=0.3u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* regenerative latch, long for matching
xlatpp regp   regn   sidep  vdd  sg13_lv_pmos w=1.5u l=0.25u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
xlatpn regn   regp   siden  vdd  sg13_lv_pmos w=1.5u l=0.25u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
xlatnp regp   regn   vss    vss  sg13_lv_nmos w=1u   l=0.25u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xlatnn regn   regp   vss    vss  sg13_lv_nmos w=1u   l=0.25u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* reset while the strobe is high
xrstp  regp   strobe vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The two reset devices must match. A hundredth of a femtofarad more on one
* regeneration node outweighed a 2 mV input in the comparator bench.
xrstn  regn   strobe vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch input inverters
* The SR latch gates see Miller charge that depends on the stored bit, so the
* regeneration nodes drive it through inverters and see the same load always.
xbpn   regpb  regp   vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbpp   regpb  regp   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbnn   regnb  regn   vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbnp   regnb  regn   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* SR latch, y = not((regnb and yb) or rst)
xy1n   y      regnb  y1     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xy2n   y1     yb     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xy3n   y      rst    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xy1p   y2     regnb  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xy2p   y2     yb     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xy3p   y      rst    y2     vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xyb1n  yb     regpb  yb1    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xyb2n  yb1    y      vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xyb1p  yb     regpb  vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xyb2p  yb     y      vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* DAC gating, four inverter gates each
xdp1p  dp     en     vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdp2p  dp     y      vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdp1n  dp     en     dps    vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdp2n  dps    y      vss    vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdn1p  dn     en     vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdn2p  dn     yb     vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdn1n  dn     en     dns    vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdn2n  dns    yb     vss    vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* wire loads
xwstrb strobe vss cparasitic c=2f
xwtail tail   vss cparasitic c=2f
xwregp regp   vss cparasitic c=2f
xwregn regn   vss cparasitic c=2f
xwy    y      vss cparasitic c=3f
xwyb   yb     vss cparasitic c=3f

.ends olavex_comp
