********************************************************************************
* olavex_hpf1.spice : first highpass filter, switched-RC input
********************************************************************************
.subckt olavex_hpf1 inp inn vrefp vrefn p1 p1b p1e p2 p2b p2e rel1 rel2 rst dp dn ib
+ o1p o1n o2p o2n vdd vss

* switched-RC input
* 6.5 um x 66 um rppd: 2.65 kohm, 429 um^2 for matching; with the 100 ohm
* source and the ground switch, tau = 11.7 ns at 4.2 pF, 15 ns at the slow corners
xrp     inp  ap  vss  rppd w=6.5u l=66u
xrn     inn  an  vss  rppd w=6.5u l=66u
* transfer: a to ground whenever p2 is low, 0.2 mA from the source. On p2b,
* a is held from 1 ns after the sampling instant, so that the plates that
* move while bp floats (p2b on Ccm, the DAC's new code) cannot lift a above
* vdd through Cin: the charge on bp is fixed when p2e falls, whatever a does
* after it. The gate also holds a in the non-overlap gaps and in reset.
* 12 um for about 17 ohm: at the end of the transfer a sits at the source
* current times this switch, a part of the input 200 ns after its sample,
* and the two paths' switch mismatch turned that part into a path mismatch
xsap    ap   p2b  vss  vss  sg13_lv_nmos w=12u  l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
xsan    an   p2b  vss  vss  sg13_lv_nmos w=12u  l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u

* sampling capacitors and their top-plate switches
* Cin 4.2 pF: 1 % / sqrt(2800 um^2) for the path-gain image
xcinp   bp   ap   cap_cmim w=52.9u l=52.9u
xcinn   bn   an   cap_cmim w=52.9u l=52.9u
* early ground switch: its opening is the sampling instant, 8 um for 25 ohm
xsbp    bp   p2e  vss  vss  sg13_lv_nmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xsbn    bn   p2e  vss  vss  sg13_lv_nmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
* to the virtual ground on the early phase: it opens 1 ns before the ground
* switch of a, so the current that charges a from the source after the
* transfer never reaches the virtual ground. On the release it opened when the
* release fell, with the stage already off, and the charge taken depended on
* the release's delay behind its phase (1e-3 of gain for 11 ps). In reset the
* early phases are high, so bp still clears the virtual ground.
xsxp    bp   p1e  xp   vss  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsxn    bn   p1e  xn   vss  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* common-mode charge compensation
* 3.3 pF, free plate on p2b: cancels the input and DAC common-mode charge and
* holds the virtual grounds 0.25 V above ground, so that the release of an
* output (its common mode falls to 0 V at once) never pulls them below ground,
* where the NMOS switches on them would conduct
xccmp   bp   p2b  cap_cmim w=47.0u l=47.0u
xccmn   bn   p2b  cap_cmim w=47.0u l=47.0u

* feedback DAC
* Cdac1 = 0.4 Cin = 1.68 pF, full scale 0.4 V differential
xcdacp  bp   dacp cap_cmim w=33.5u l=33.5u
xcdacn  bn   dacn cap_cmim w=33.5u l=33.5u
xdpp    dacp dp   vrefp vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdpn    dacp dp   vrefn vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdnp    dacn dn   vrefp vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdnn    dacn dn   vrefn vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integrating capacitors
* Cin : Cf1 = 3 : 8 scales the state to 0.75
xcfp    xp   o1n  cap_cmim w=86.4u l=86.4u
xcfn    xn   o1p  cap_cmim w=86.4u l=86.4u

* charge-copy capacitors
* CA1 = Cf1 exactly, so the resonator pole stays at z = -1
xcap    cap  o2n  cap_cmim w=86.4u l=86.4u
xcan    can  o2p  cap_cmim w=86.4u l=86.4u
xsap1   cap  rel1 xp   vss  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsan1   can  rel1 xn   vss  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* crossed in p1: the copy returns negated
xsap2   cap  p1   xn   vss  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsan2   can  p1   xp   vss  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output release
* Long channels limit the release current, so that the stage turning on can
* follow the falling outputs. The 1 um / 0.13 um release pulled the virtual
* grounds to -0.37 V through 11.2 pF at ff_hot, and the off switches on them
* passed 0.6 pC a period. 0.8 um keeps the copy-out dip above -0.08 V, and
* 2 um is the narrowest copy-back release that keeps stage 1 within 150 ns
* at ff_hot.
xsr1p   o1p  rel1 vss  vss  sg13_lv_nmos w=0.8u l=1u    as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsr1n   o1n  rel1 vss  vss  sg13_lv_nmos w=0.8u l=1u    as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsr2p   o2p  rel2 vss  vss  sg13_lv_nmos w=2u   l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsr2n   o2n  rel2 vss  vss  sg13_lv_nmos w=2u   l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u

* opamp
xop     xp xn o1p o1n o2p o2n p1 p1b p2 p2b rel1 rel2 ib vdd vss olavex_opamp

* wire load estimates
xwap    ap   vss  cparasitic c=15f
xwan    an   vss  cparasitic c=15f
xwbp    bp   vss  cparasitic c=25f
xwbn    bn   vss  cparasitic c=25f
xwxp    xp   vss  cparasitic c=20f
xwxn    xn   vss  cparasitic c=20f
xwcap   cap  vss  cparasitic c=20f
xwcan   can  vss  cparasitic c=20f
xwo1p   o1p  vss  cparasitic c=30f
xwo1n   o1n  vss  cparasitic c=30f
xwo2p   o2p  vss  cparasitic c=40f
xwo2n   o2n  vss  cparasitic c=40f
xwdp    dacp vss  cparasitic c=10f
xwdn    dacn vss  cparasitic c=10f
.ends olavex_hpf1
