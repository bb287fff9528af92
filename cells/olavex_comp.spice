**********************************************************************
* olavex_comp.spice : latched comparator, SR latch and DAC gating
**********************************************************************
.subckt olavex_comp inp inn hold rst en arm y yb dp dn vdd vss

* hold is high in p1 and in reset
* arm is the complement of the path's own phase, low while the path computes
* The latch stays reset through reset, so it never sits balanced on equal
* inputs, which it would otherwise do for the whole reset.

* armed node
* rst discharges it and the path's first phase after reset charges it, and
* each later phase refreshes it. Until it is charged the strobe stays high and
* the DAC plates sit neutral, so the release of rst, which lowers the path's
* release while its level shifter is still cleared, strobes no decision on
* equal inputs, and the first phase takes the cleared latch's low bit through
* the DAC, as the loop's difference equations assume. Dynamic: it floats high
* for at most one period. The discharge device is twice as strong as the
* charge device, so phases that run during reset leave it low.
xarmp  armed  arm    vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xarmn  armed  rst    vss    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* strobe buffer
* hold arrives with a 1 ns edge. Driven by it directly, the latch began to
* regenerate while both its tail and its reset devices were half on, during
* the common-mode step that the phase edge puts on the inputs, and at ff_hot
* it decided against inputs of 40 to 57 mV. Two inverters make the strobe
* edge sharp. The second stage is a NAND with the armed node, its series
* pull-down twice as wide as the inverter's was, so the falling edge that
* starts a decision keeps its speed.
xsb1n  holdb  hold   vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb1p  holdb  hold   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsb2n  strobe holdb  sbs    vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=2.88u pd=2.88u
xsb3n  sbs    armed  vss    vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=2.88u pd=2.88u
xsb2p  strobe holdb  vdd    vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=2.88u pd=2.88u
xsb3p  strobe armed  vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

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

* DAC gating, NAND3 of en, armed and the bit, for the four DAC inverters
* The armed input never switches within a period once charged, so its devices
* are narrow; the series stack keeps en and the bit nearest the output.
xdp1p  dp     en     vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdp2p  dp     y      vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdp3p  dp     armed  vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp1n  dp     en     dps    vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdp2n  dps    y      dpa    vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdp3n  dpa    armed  vss    vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdn1p  dn     en     vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdn2p  dn     yb     vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdn3p  dn     armed  vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn1n  dn     en     dns    vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdn2n  dns    yb     dna    vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xdn3n  dna    armed  vss    vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* wire loads
xwstrb strobe vss cparasitic c=2f
xwarm  armed  vss cparasitic c=3f
xwtail tail   vss cparasitic c=2f
xwregp regp   vss cparasitic c=2f
xwregn regn   vss cparasitic c=2f
xwy    y      vss cparasitic c=3f
xwyb   yb     vss cparasitic c=3f

.ends olavex_comp
