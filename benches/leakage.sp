leakage: dips below ground and charge through off switches on the filters' floating nodes

********************************************************************************
* leakage.sp : charge lost through off switches
********************************************************************************
.control

*-------------------------------------------------------------------------------
* Stimulus, one level a 400 ns period
*-------------------------------------------------------------------------------
* The levels of opamp_step: full-scale and 0.9 V output steps of both signs,
* which drive the released outputs and the virtual grounds furthest.
compose xin   values 0.4665 0.4665 (-0.4665) (-0.4665) 0.4 (-0.4) 0.2 0.2
compose bita  values 1 1 (-1) (-1) 1 (-1) (-1) (-1)
compose bitb  values (-1) (-1) 1 1 (-1) 1 (-1) (-1)
compose xcp   values (-0.32) (-0.32) 0.32 0.32 (-0.272) 0.272 0.15 0.15
.endc
.include benches/opamp_networks.inc

.control
* Tighter than the design runs' 1 nA, because the currents read here are
* nanoamps.
option abstol=1e-12

*-------------------------------------------------------------------------------
* Switches that open, their terminals and gates
*-------------------------------------------------------------------------------
* Every device's terminals and gate are checked against these lists after the
* run, so a wrong name or net stops the deck. A grounded second terminal is
* marked in tied.
set devices = ( xa1.xsxp       xa1.xsxn       xa1.xsap1      xa1.xsan1      xa1.xsap2      xa1.xsan2      xa1.xsap       xa1.xsan     )
set side_a  = ( xa1.bp         xa1.bn         xa1.cap        xa1.can        xa1.cap        xa1.can        xa1.ap         xa1.an       )
set side_b  = ( xa1.xp         xa1.xn         xa1.xp         xa1.xn         xa1.xn         xa1.xp         xa1.ap         xa1.an       )
set gates   = ( p1e            p1e            rel1           rel1           p1             p1             p2b            p2b          )
foreach filter xal xb2
  set devices = ( $devices {$filter}.xsxp {$filter}.xsxn {$filter}.xscp1 {$filter}.xscn1 {$filter}.xscp2 {$filter}.xscn2 )
  set side_a  = ( $side_a  {$filter}.bp   {$filter}.bn   {$filter}.cap   {$filter}.can   {$filter}.cap   {$filter}.can   )
  set side_b  = ( $side_b  {$filter}.xp   {$filter}.xn   {$filter}.xp    {$filter}.xn    {$filter}.xn    {$filter}.xp    )
  set gates   = ( $gates   rel2           rel2           rel1            rel1            p1              p1              )
end
foreach opamp xa1.xop xal.xop xb2.xop
  set devices = ( $devices {$opamp}.xmr1s  {$opamp}.xmr1t  {$opamp}.xmr2s  {$opamp}.xmr2t  )
  set side_a  = ( $side_a  {$opamp}.sense1 {$opamp}.stack1 {$opamp}.sense2 {$opamp}.stack2 )
  set side_b  = ( $side_b  {$opamp}.stack1 {$opamp}.stack1 {$opamp}.stack2 {$opamp}.stack2 )
  set gates   = ( $gates   rel1            rel1            rel2            rel2            )
end
compose tied values 0 0 0 0 0 0 1 1  0 0 0 0 0 0  0 0 0 0 0 0  0 1 0 1  0 1 0 1  0 1 0 1
let ndev = length(tied)

*-------------------------------------------------------------------------------
* Nodes and the switches on each
*-------------------------------------------------------------------------------
* Indices into the device list, -1 for none.
set nodes  = ( xa1.xp xa1.xn xa1.ap xa1.an )
set nodes  = ( $nodes xal.xp xal.xn xal.cap xal.can xb2.xp xb2.xn xb2.cap xb2.can )
set nodes  = ( $nodes xa1.xop.sense1 xa1.xop.sense2 xa1.xop.stack1 xa1.xop.stack2 )
set nodes  = ( $nodes xal.xop.sense1 xal.xop.sense2 xal.xop.stack1 xal.xop.stack2 )
set nodes  = ( $nodes xb2.xop.sense1 xb2.xop.sense2 xb2.xop.stack1 xb2.xop.stack2 )
set labels = ( xa1_xp xa1_xn xa1_ap xa1_an )
set labels = ( $labels xal_xp xal_xn xal_cap xal_can xb2_xp xb2_xn xb2_cap xb2_can )
set labels = ( $labels xa1_xop_sense1 xa1_xop_sense2 xa1_xop_stack1 xa1_xop_stack2 )
set labels = ( $labels xal_xop_sense1 xal_xop_sense2 xal_xop_stack1 xal_xop_stack2 )
set labels = ( $labels xb2_xop_sense1 xb2_xop_sense2 xb2_xop_stack1 xb2_xop_stack2 )
compose dev1 values 0 1 6 7     8 9 10 11   14 15 16 17   20 22 20 22   24 26 24 26   28 30 28 30
compose dev2 values 2 3 (-1) (-1)   10 11 12 13   16 17 18 19   (-1) (-1) 21 23   (-1) (-1) 25 27   (-1) (-1) 29 31
compose dev3 values 5 4 (-1) (-1)   13 12 (-1) (-1)   19 18 (-1) (-1)   (-1) (-1) (-1) (-1)   (-1) (-1) (-1) (-1)   (-1) (-1) (-1) (-1)
let nnode = length(dev1)

*-------------------------------------------------------------------------------
* Transient
*-------------------------------------------------------------------------------
save p1 p1e rel1 rel2 vdd
let i = 1
while i le ndev
  set k = "$&i"
  set device = $devices[$k].nsg13_lv_nmos
  save @n.{$device}[ids] @n.{$device}[vds] @n.{$device}[vgs]
  save $side_a[$k] $side_b[$k]
  let i = i + 1
end
tran 0.2n 4000n 0 0.5n
let vdd = v(vdd)[0]

*-------------------------------------------------------------------------------
* Charge through each switch while its gate is low
*-------------------------------------------------------------------------------
* Steady periods run from 1200 ns, each from the start of p2. The gate counts
* as off below 5 % of vdd, so that its edges are left out.
let periods = 7
let start = 1200e-9
let threshold = 0.05*vdd
let charge = vector(ndev*periods)*0
let failed = 0
if time[length(time) - 1] lt start + 400e-9*periods - 1e-9
  echo "error: transient stopped at $&time[length(time) - 1] s"
  let failed = failed + 1
end

let i = 0
while i lt ndev
  let j = i + 1
  set k = "$&j"
  set device = $devices[$k].nsg13_lv_nmos
  set gate = $gates[$k]
  set a = $side_a[$k]
  set b = $side_b[$k]
  let current = 0
  let vds = 0
  let vgs = 0
  let va = 0
  let vb = 0
  let current = @n.{$device}[ids]
  let vds = @n.{$device}[vds]
  let vgs = @n.{$device}[vgs]
  let va = v($a)
  let vb = v($b)*(1 - tied[i])
  if length(current) ne length(time) or length(vds) ne length(time) or length(vgs) ne length(time) or length(va) ne length(time) or length(vb) ne length(time)
    echo "error: {$device} not read"
    let failed = failed + 1
  else
    * The model takes the lower terminal as its source.
    let vsource = (va + vb - abs(va - vb))/2
    let terminal_err = vecmax(abs(abs(vds) - abs(va - vb)))
    let gate_err = vecmax(abs(vgs - (v($gate) - vsource)))
    if terminal_err gt 1e-3 or gate_err gt 1e-3
      echo "error: {$device} is not between $a and $b with its gate on $gate"
      let failed = failed + 1
    end
    let q = integ(abs(current)*(v($gate) lt threshold))
    let p = 0
    while p lt periods
      let t0 = start + 400e-9*p
      let t1 = t0 + 400e-9
      let charge[i*periods + p] = vecmax(q*(time le t1)) - vecmax(q*(time lt t0))
      let p = p + 1
    end
  end
  let i = i + 1
end

*-------------------------------------------------------------------------------
* Figures, worst steady period of each node
*-------------------------------------------------------------------------------
* Lowest voltage over the steady periods, and the charge through every off
* switch on the node, summed in each period and taken at its worst.
if failed gt 0
  echo "error: $&failed devices failed, no figure printed"
  quit 1
end
let steady = (time ge start)
let i = 0
while i lt nnode
  let j = i + 1
  set k = "$&j"
  set node = $nodes[$k]
  set label = $labels[$k]
  let lowest = vecmin(v($node)*steady + 10*(1 - steady))
  let total = vector(periods)*0
  let p = 0
  while p lt periods
    if dev1[i] ge 0
      let total[p] = total[p] + charge[dev1[i]*periods + p]
    end
    if dev2[i] ge 0
      let total[p] = total[p] + charge[dev2[i]*periods + p]
    end
    if dev3[i] ge 0
      let total[p] = total[p] + charge[dev3[i]*periods + p]
    end
    let p = p + 1
  end
  let worst = vecmax(total)*1e15
  echo "{$label}_min_v = $&lowest"
  echo "{$label}_loss_fc = $&worst"
  let i = i + 1
end
.endc
.end
