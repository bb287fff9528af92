********************************************************************************
* olavex_opamp.spice : switchable opamp, two class-AB stages, capacitive CMFB
********************************************************************************
.subckt olavex_opamp inp inn o1p o1n o2p o2n en1 en1b en2 en2b rel1 rel2 ib vdd vss

* bias reference
* 10u/0.5u holds ib about 0.45 V below vdd at 10 uA
xmb     ib      ib      vdd     vdd  sg13_lv_pmos w=10u    l=0.5u   ng=2  as=3.4p ad=3.4p ps=20.68u pd=20.68u

* input pair
* 4 x ib tail; wide pair in weak inversion for gm and for headroom at 0 V input
xmt     tail    ib      vdd     vdd  sg13_lv_pmos w=40u    l=0.5u   ng=8  as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm1p    firstp  inp     tail    vdd  sg13_lv_pmos w=48u    l=0.5u   ng=10 as=16.32p ad=16.32p ps=96.68u pd=96.68u
xm1n    firstn  inn     tail    vdd  sg13_lv_pmos w=48u    l=0.5u   ng=10 as=16.32p ad=16.32p ps=96.68u pd=96.68u

* first-stage loads
* cross-coupled pair at 0.94 of the diodes: differential gain, diode common mode
xmdp    firstp  firstp  vss     vss  sg13_lv_nmos w=4u     l=1u     ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdn    firstn  firstn  vss     vss  sg13_lv_nmos w=4u     l=1u     ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmxp    firstp  firstn  vss     vss  sg13_lv_nmos w=3.76u  l=1u     ng=1  as=1.278p ad=1.278p ps=8.2u pd=8.2u
xmxn    firstn  firstp  vss     vss  sg13_lv_nmos w=3.76u  l=1u     ng=1  as=1.278p ad=1.278p ps=8.2u pd=8.2u

* cascode bias for the level-shifter sinks
* the cascodes hold the sink drains near 0.16 V, so the sink mirrors keep their
* ratio while the gate nodes move from 0.5 V (ss_hot) to 0.85 V (ff_hot)
xmbc    casc    ib      vdd     vdd  sg13_lv_pmos w=2u     l=0.5u   ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbd    casc    casc    vss     vss  sg13_lv_nmos w=0.5u   l=4u     ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* common-mode feedback pair, shared by both stages
* the released stage's sense node is held at ground, so its device is the
* reference of the pair; wide devices in weak inversion for loop gain; the
* tail carries 1.5 ib, so the active stage's mirror diode takes 0.75 ib at
* balance, which pays for the diode's area without lowering its pole
xmct    cmtail  ib      vdd     vdd  sg13_lv_pmos w=15u    l=0.5u   ng=3  as=5.1p ad=5.1p ps=30.68u pd=30.68u
xmc1    cmfb1   sense1  cmtail  vdd  sg13_lv_pmos w=32u    l=1u     ng=8  as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmc2    cmfb2   sense2  cmtail  vdd  sg13_lv_pmos w=32u    l=1u     ng=8  as=10.88p ad=10.88p ps=64.68u pd=64.68u

********************************************************************************
* Output stage 1
********************************************************************************

* output devices
* NMOS at 6 x the first-stage diodes, PMOS at 15 x its gate diode, about 66 uA
* a side, for the output pole and for the climb from ground at each turn-on
xmn1p   o1p     firstp  vss     vss  sg13_lv_nmos w=24u    l=1u     ng=6  as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmn1n   o1n     firstn  vss     vss  sg13_lv_nmos w=24u    l=1u     ng=6  as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmp1p   o1p     gate1p  vdd     vdd  sg13_lv_pmos w=24u    l=0.5u   ng=6  as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmp1n   o1n     gate1n  vdd     vdd  sg13_lv_pmos w=24u    l=0.5u   ng=6  as=8.16p ad=8.16p ps=48.68u pd=48.68u

* level shifter
* the source current cancels most of the sinks, so the diode carries about
* 4.5 uA and the output mirror sees a large relative swing (class AB); the
* CMFB sinks (about 11 uA, 1.4 x the pair's branch) are the largest share of
* the node's current, which gives the CMFB its hold on the common mode
xmq1p   gate1p  gate1p  vdd     vdd  sg13_lv_pmos w=1.6u   l=0.5u   ng=1  as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmq1n   gate1n  gate1n  vdd     vdd  sg13_lv_pmos w=1.6u   l=0.5u   ng=1  as=0.544p ad=0.544p ps=3.88u pd=3.88u
xms1p   gate1p  ib      vdd     vdd  sg13_lv_pmos w=10.6u  l=0.5u   ng=3  as=3.604p ad=3.604p ps=21.88u pd=21.88u
xms1n   gate1n  ib      vdd     vdd  sg13_lv_pmos w=10.6u  l=0.5u   ng=3  as=3.604p ad=3.604p ps=21.88u pd=21.88u
xml1p   sink1p  firstn  foot1   vss  sg13_lv_nmos w=2u     l=1u     ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml1n   sink1n  firstp  foot1   vss  sg13_lv_nmos w=2u     l=1u     ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmh1p   gate1p  casc    sink1p vss  sg13_lv_nmos w=4u     l=0.5u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmh1n   gate1n  casc    sink1n vss  sg13_lv_nmos w=4u     l=0.5u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CMFB mirror
* the diode carries 7.5 uA (3 uA at HPF2's bias) into 6 um^2 of gate, whose
* threshold offset is the largest part of the common mode's spread over
* mismatch; the sinks, at about the diode's current density, carry 1.4 times
* its current. The diode's cascode, at the sinks' cascode bias, holds its
* drain near the sinks' drains, so the drain-induced threshold shift of the
* 0.5 um channels no longer sets the ratio (without it the common mode
* spread 140 mV across the corners); 2 um diode fingers against 4.2 um
* sink fingers left the least spread, -8.5 to 14.8 mV nominal in both
* filter networks at the four corners (design notes, section 3.27)
xmd1    cmd1    cmfb1   vss     vss  sg13_lv_nmos w=12u    l=0.5u   ng=6  as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmhd1   cmfb1   casc    cmd1    vss  sg13_lv_nmos w=4.5u   l=0.5u   ng=1  as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmk1p   sink1p  cmfb1   foot1   vss  sg13_lv_nmos w=16.8u  l=0.5u   ng=4  as=5.712p ad=5.712p ps=34.28u pd=34.28u
xmk1n   sink1n  cmfb1   foot1   vss  sg13_lv_nmos w=16.8u  l=0.5u   ng=4  as=5.712p ad=5.712p ps=34.28u pd=34.28u

* enable
* an open footing cuts every sink, so the sources pull both gates to vdd and
* the stage draws no current
xmf1    foot1   en1     vss     vss  sg13_lv_nmos w=8u     l=0.13u  ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u

* sense reset
* stacked, because the sense node dips about VDD/5 below ground at turn-on and
* a single switch would conduct from its source side and lose the stored charge;
* the stack still loses 2 to 5 fC a period at ff_hot (design notes, section 3.20);
* the output release switches are sized by each filter for its own capacitors
xmr1s   sense1  rel1    stack1  vss  sg13_lv_nmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmr1t   stack1  rel1    vss     vss  sg13_lv_nmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Miller capacitors, 0.8 pF
xcc1p   firstp  o1p     cap_cmim w=23.1u  l=23.1u
xcc1n   firstn  o1n     cap_cmim w=23.1u  l=23.1u

* sense capacitors
* Cout = Cdc = 0.2 pF; en1b falls by VDD while the sense node floats, so the
* outputs end at VDD/2 when the sense node is back at ground
xco1p   sense1  o1p     cap_cmim w=11.55u l=11.55u
xco1n   sense1  o1n     cap_cmim w=11.55u l=11.55u
xcd1    sense1  en1b    cap_cmim w=11.55u l=11.55u
* 0.4 pF to ground keeps the turn-on dip at VDD/5, clear of the reset
* switches' threshold at ff_hot, where VDD/3 let them conduct
xcg1    sense1  vss     cap_cmim w=16.33u l=16.33u

********************************************************************************
* Output stage 2
********************************************************************************

* output devices
xmn2p   o2p     firstp  vss     vss  sg13_lv_nmos w=24u    l=1u     ng=6  as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmn2n   o2n     firstn  vss     vss  sg13_lv_nmos w=24u    l=1u     ng=6  as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmp2p   o2p     gate2p  vdd     vdd  sg13_lv_pmos w=24u    l=0.5u   ng=6  as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmp2n   o2n     gate2n  vdd     vdd  sg13_lv_pmos w=24u    l=0.5u   ng=6  as=8.16p ad=8.16p ps=48.68u pd=48.68u

* level shifter
xmq2p   gate2p  gate2p  vdd     vdd  sg13_lv_pmos w=1.6u   l=0.5u   ng=1  as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmq2n   gate2n  gate2n  vdd     vdd  sg13_lv_pmos w=1.6u   l=0.5u   ng=1  as=0.544p ad=0.544p ps=3.88u pd=3.88u
xms2p   gate2p  ib      vdd     vdd  sg13_lv_pmos w=10.6u  l=0.5u   ng=3  as=3.604p ad=3.604p ps=21.88u pd=21.88u
xms2n   gate2n  ib      vdd     vdd  sg13_lv_pmos w=10.6u  l=0.5u   ng=3  as=3.604p ad=3.604p ps=21.88u pd=21.88u
xml2p   sink2p  firstn  foot2   vss  sg13_lv_nmos w=2u     l=1u     ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml2n   sink2n  firstp  foot2   vss  sg13_lv_nmos w=2u     l=1u     ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmh2p   gate2p  casc    sink2p vss  sg13_lv_nmos w=4u     l=0.5u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmh2n   gate2n  casc    sink2n vss  sg13_lv_nmos w=4u     l=0.5u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CMFB mirror
xmd2    cmd2    cmfb2   vss     vss  sg13_lv_nmos w=12u    l=0.5u   ng=6  as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmhd2   cmfb2   casc    cmd2    vss  sg13_lv_nmos w=4.5u   l=0.5u   ng=1  as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmk2p   sink2p  cmfb2   foot2   vss  sg13_lv_nmos w=16.8u  l=0.5u   ng=4  as=5.712p ad=5.712p ps=34.28u pd=34.28u
xmk2n   sink2n  cmfb2   foot2   vss  sg13_lv_nmos w=16.8u  l=0.5u   ng=4  as=5.712p ad=5.712p ps=34.28u pd=34.28u

* enable
xmf2    foot2   en2     vss     vss  sg13_lv_nmos w=8u     l=0.13u  ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u

* sense reset
xmr2s   sense2  rel2    stack2  vss  sg13_lv_nmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmr2t   stack2  rel2    vss     vss  sg13_lv_nmos w=0.3u   l=0.13u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Miller capacitors
xcc2p   firstp  o2p     cap_cmim w=23.1u  l=23.1u
xcc2n   firstn  o2n     cap_cmim w=23.1u  l=23.1u

* sense capacitors
xco2p   sense2  o2p     cap_cmim w=11.55u l=11.55u
xco2n   sense2  o2n     cap_cmim w=11.55u l=11.55u
xcd2    sense2  en2b    cap_cmim w=11.55u l=11.55u
xcg2    sense2  vss     cap_cmim w=16.33u l=16.33u

********************************************************************************
* Wire load estimates
********************************************************************************
xwtail     tail    vss  cparasitic c=5f
xwfirstp   firstp  vss  cparasitic c=10f
xwfirstn   firstn  vss  cparasitic c=10f
xwcmtail   cmtail  vss  cparasitic c=3f
xwcmfb1    cmfb1   vss  cparasitic c=2f
xwcmfb2    cmfb2   vss  cparasitic c=2f
xwcmd1     cmd1    vss  cparasitic c=1f
xwcmd2     cmd2    vss  cparasitic c=1f
xwgate1p   gate1p  vss  cparasitic c=5f
xwgate1n   gate1n  vss  cparasitic c=5f
xwgate2p   gate2p  vss  cparasitic c=5f
xwgate2n   gate2n  vss  cparasitic c=5f
xwsense1   sense1  vss  cparasitic c=3f
xwsense2   sense2  vss  cparasitic c=3f
xwfoot1    foot1   vss  cparasitic c=3f
xwfoot2    foot2   vss  cparasitic c=3f
.ends olavex_opamp
