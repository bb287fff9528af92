opamp_idle: supply power of the opamp with one stage active in its capacitive network

********************************************************************************
* opamp_idle.sp : quiescent power, stage 1 active, stage 2 released
********************************************************************************

*-------------------------------------------------------------------------------
* Supplies and bias
*-------------------------------------------------------------------------------
vdd     vdd   0 {vdd}
vss     vss   0 0
* bias current sunk through 10 kohm, as the bias block's mirror does
iba     ibas  0 10u
rba     ib    ibas 10k
* virtual-ground level of the first filter
vcm     vcms  0 0.25
rcm     vcms  vcm 100

*-------------------------------------------------------------------------------
* Phases: reset and release until 300 ns, then stage 1 active
*-------------------------------------------------------------------------------
vrst    rsts  0 pwl(0 {vdd} 298n {vdd} 299n 0)
rrst    rsts  rst 100
vrel1   rel1s 0 pwl(0 {vdd} 300n {vdd} 301n 0)
rrel1   rel1s rel1 100
ven1    en1s  0 pwl(0 0 301n 0 302n {vdd})
ren1    en1s  en1 100
ven1b   en1bs 0 pwl(0 {vdd} 301n {vdd} 302n 0)
ren1b   en1bs en1b 100
* stage 2 stays released
ven2    en2s  0 0
ren2    en2s  en2 100
ven2b   en2bs 0 {vdd}
ren2b   en2bs en2b 100
vrel2   rel2s 0 {vdd}
rrel2   rel2s rel2 100

*-------------------------------------------------------------------------------
* Network: 2 pF input and feedback capacitors, 1 pF next-stage load
*-------------------------------------------------------------------------------
xsrp    xp    rst  vcm   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsrn    xn    rst  vcm   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcip    xp    vss  cap_cmim w=36.5u l=36.5u
xcin    xn    vss  cap_cmim w=36.5u l=36.5u
xcfp    xp    o1n  cap_cmim w=36.5u l=36.5u
xcfn    xn    o1p  cap_cmim w=36.5u l=36.5u
xclp    o1p   vss  cap_cmim w=25.8u l=25.8u
xcln    o1n   vss  cap_cmim w=25.8u l=25.8u
* output release switches of the first filter
xsr1p   o1p   rel1 vss   vss  sg13_lv_nmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsr1n   o1n   rel1 vss   vss  sg13_lv_nmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsr2p   o2p   rel2 vss   vss  sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsr2n   o2n   rel2 vss   vss  sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xdut    xp xn o1p o1n o2p o2n en1 en1b en2 en2b rel1 rel2 ib vdd vss olavex_opamp

*-------------------------------------------------------------------------------
* Run
*-------------------------------------------------------------------------------
.control
set num_threads=1
save vdd i(vdd) o1p o1n
tran 0.5n 500n
let supply = v(vdd)[0]

* a failed measure keeps its old value, so each starts from a mark
let ivdd = 1e9
let cmp = 1e9
let cmn = 1e9
meas tran ivdd avg i(vdd) from=460n to=495n
meas tran cmp  avg v(o1p) from=460n to=495n
meas tran cmn  avg v(o1n) from=460n to=495n
if ivdd gt 1e8 or cmp gt 1e8 or cmn gt 1e8
  echo "error: supply current or output level not measured"
  quit 1
end
let power_uw = -ivdd * supply * 1e6
let out_cm_mv = (cmp + cmn) / 2 * 1000
let out_diff_mv = (cmp - cmn) * 1000
echo "power_uw = $&power_uw"
echo "out_cm_mv = $&out_cm_mv"
echo "out_diff_mv = $&out_diff_mv"
.endc
.end
