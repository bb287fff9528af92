********************************************************************************
* olavex_hpf2.spice : second highpass filter
********************************************************************************
.subckt olavex_hpf2 inp inn vrefp vrefn p1 p1b p2 p2b p2e rel1 rel2 rst dp dn ib
+ o1p o1n o2p o2n vdd vss

* input capacitors
* inp/inn are the first filter's stage-2 outputs, which fall from v1 to 0 in p1
* Cin2 = 0.533 Cf2 = 1.067 pF; the sign of v1 is taken here, so both DACs share dp/dn
xcinp   bp   inp  cap_cmim w=26.7u l=26.7u
xcinn   bn   inn  cap_cmim w=26.7u l=26.7u
xsbp    bp   p2e  vss  vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsbn    bn   p2e  vss  vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsxp    bp   rel2 xp   vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsxn    bn   rel2 xn   vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* common-mode charge compensation
* 0.87 pF, free plate on p2b: holds the virtual grounds 0.25 V above ground,
* as in the first filter
xccmp   bp   p2b  cap_cmim w=24.1u l=24.1u
xccmn   bn   p2b  cap_cmim w=24.1u l=24.1u

* feedback DAC
* Cdac2 = 0.16 Cf2 = 0.32 pF, weight 0.4 of the 0.4 V full scale
xcdacp  bp   dacp cap_cmim w=14.6u l=14.6u
xcdacn  bn   dacn cap_cmim w=14.6u l=14.6u
xdpp    dacp dp   vrefp vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdpn    dacp dp   vrefn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdnp    dacn dn   vrefp vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdnn    dacn dn   vrefn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* integrating capacitors
* 2 pF: kT/C here is shaped by the first resonator
xcfp    xp   o1n  cap_cmim w=36.5u l=36.5u
xcfn    xn   o1p  cap_cmim w=36.5u l=36.5u

* charge-copy capacitors
xcap    cap  o2n  cap_cmim w=36.5u l=36.5u
xcan    can  o2p  cap_cmim w=36.5u l=36.5u
xscp1   cap  rel1 xp   vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscn1   can  rel1 xn   vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* crossed in p1: the copy returns negated
xscp2   cap  p1   xn   vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscn2   can  p1   xp   vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output release
* long and slow: a fast release drags the virtual ground 0.3 V below ground
* through 2 pF, and the off switches on it then conduct at ff_hot. The
* copy-out release is 2 um long, because at 1 um the virtual grounds still
* fell to -0.19 V and passed up to 5 fC a period at ff_hot.
xsr1p   o1p  rel1 vss  vss  sg13_lv_nmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsr1n   o1n  rel1 vss  vss  sg13_lv_nmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsr2p   o2p  rel2 vss  vss  sg13_lv_nmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsr2n   o2n  rel2 vss  vss  sg13_lv_nmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

* opamp
xop     xp xn o1p o1n o2p o2n p1 p1b p2 p2b rel1 rel2 ib vdd vss olavex_opamp

* wire load estimates
xwbp    bp   vss  cparasitic c=15f
xwbn    bn   vss  cparasitic c=15f
xwxp    xp   vss  cparasitic c=15f
xwxn    xn   vss  cparasitic c=15f
xwcap   cap  vss  cparasitic c=10f
xwcan   can  vss  cparasitic c=10f
xwo1p   o1p  vss  cparasitic c=25f
xwo1n   o1n  vss  cparasitic c=25f
xwo2p   o2p  vss  cparasitic c=20f
xwo2n   o2n  vss  cparasitic c=20f
xwdp    dacp vss  cparasitic c=5f
xwdn    dacn vss  cparasitic c=5f
.ends olavex_hpf2
