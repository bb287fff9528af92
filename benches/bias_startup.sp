olavex_bias start-up from a 10 us and a 1 ms supply ramp

********************************************************************************
* bias_startup.sp : bias start-up against supply ramp
********************************************************************************

* supplies
* each copy of the bias block has its own ramp, through 1 ohm
vfast   sf      0       pwl(0 0 5u 0 15u {vdd})
vslow   ss      0       pwl(0 0 5u 0 1005u {vdd})
rfast   sf      vddf    1
rslow   ss      vdds    1
v90     r90     0       {0.9*vdd}

* bias blocks
xbf     pf1a pf1b pf2a pf2b vddf 0 olavex_bias
xbs     ps1a ps1b ps2a ps2b vdds 0 olavex_bias

* opamp reference diodes
vmf     lf1a    pf1a    0
vms     ls1a    ps1a    0
xlf1a   lf1a lf1a vddf vddf sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlf1b   pf1b pf1b vddf vddf sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlf2a   pf2a pf2a vddf vddf sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlf2b   pf2b pf2b vddf vddf sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls1a   ls1a ls1a vdds vdds sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls1b   ps1b ps1b vdds vdds sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls2a   ps2a ps2a vdds vdds sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls2b   ps2b ps2b vdds vdds sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save v(vddf) v(vdds) v(r90) i(vmf) i(vms) i(vslow)
tran 20n 1.3m 0 50n

* sentinels: a measure that fails leaves them negative
let t90f = -1
let t90s = -1
meas tran t90f when v(vddf)=v(r90) rise=1
meas tran t90s when v(vdds)=v(r90) rise=1

* last time outside 5 % of the final current
let ifast = i(vmf)
let islow = i(vms)
let nf = length(ifast)
let finf = ifast[nf - 1]
let fins = islow[nf - 1]
let badf = abs(ifast - finf) gt 0.05 * abs(finf)
let bads = abs(islow - fins) gt 0.05 * abs(fins)
let lastf = vecmax(time * badf)
let lasts = vecmax(time * bads)

* a block left at zero current reads as settled, so its figure is withheld
let ib1a_ua = fins * 1e6
let itotal_ua = -i(vslow)[nf - 1] * 1e6
if (t90f > 0) & (t90s > 0) & (finf > 5e-6) & (fins > 5e-6)
  let startf = lastf - t90f
  let starts = lasts - t90s
  if startf < 0
    let startf = 0
  end
  if starts < 0
    let starts = 0
  end
  let start_fast_us = 1e6 * startf
  let start_slow_us = 1e6 * starts
  let start_us = start_fast_us
  if start_slow_us > start_us
    let start_us = start_slow_us
  end
  echo "start_fast_us = $&start_fast_us"
  echo "start_slow_us = $&start_slow_us"
  echo "start_us = $&start_us"
  echo "ib1a_ua = $&ib1a_ua"
  echo "itotal_ua = $&itotal_ua"
else
  echo "bias_startup: no supply crossing or no bias current, figure withheld"
end
.endc

.end
