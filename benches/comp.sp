Olavex comparator decision bench

********************************************************************************
* comp.sp : comparator decision through the level shifter
********************************************************************************

* supplies
vdd    vdd    0  {vdd}
vss    vss    0  0

* path clocks, 400 ns period
.param period=400n half=200n gap=3n early=2n edge=1n
vp2    p2s    0  pulse(0 {vdd} 0      {edge} {edge} {half-gap-edge}       {period})
vp2e   p2es   0  pulse(0 {vdd} 0      {edge} {edge} {half-gap-early-edge} {period})
vp2b   p2bs   0  pulse({vdd} 0 0      {edge} {edge} {half-gap-edge}       {period})
vp1b   p1bs   0  pulse({vdd} 0 {half} {edge} {edge} {half-gap-edge}       {period})
vp1    p1s    0  pulse(0 1     {half} {edge} {edge} {half-gap-edge}       {period})
rp2    p2s    p2    100
rp2e   p2es   p2e   100
rp2b   p2bs   p2b   100
rp1b   p1bs   p1b   100
xlp2   p2     0  cparasitic c=50f
xlp2e  p2e    0  cparasitic c=50f
xlp2b  p2b    0  cparasitic c=50f
xlp1b  p1b    0  cparasitic c=50f
vrsts  rsts   0  pwl(0 {vdd} 250n {vdd} 251n 0)
rrst   rsts   rst   100

* stage-one output of HPF2: 0 V while released, VDD/2 +- v/2 while active
.param vin=7.5m
vdiff  diff   0  pwl(0 {vin} 599n {vin} 600n {-vin} 999n {-vin} 1000n {vin})
bsrcp  srcp   0  v = v(p1s) * (0.5*{vdd} + 0.5*v(diff))
bsrcn  srcn   0  v = v(p1s) * (0.5*{vdd} - 0.5*v(diff))
rsrcp  srcp   hp    2k
rsrcn  srcn   hn    2k
xlhp   hp     0  cparasitic c=100f
xlhn   hn     0  cparasitic c=100f

* shifter, comparator and DAC inverter load
xls    hp hn cp cn p2e p2 vdd vss olavex_lshift
vhold  holds  0  pulse(0 {vdd} {half} {edge} {edge} {half-gap-edge}       {period})
rhold  holds  hold   100
xlhold hold   0  cparasitic c=50f
xcmp   cp cn hold rst p2b p1b y yb dp dn vdd vss olavex_comp
xldp   dp     0  cparasitic c=200f
xldn   dn     0  cparasitic c=200f
xly    y      0  cparasitic c=10f
xlyb   yb     0  cparasitic c=10f

.control
set num_threads=1
save vdd p1b y yb dp dn cp cn
tran 0.05n 1300n
meas tran vddv  find v(vdd) at=10n
let half = vddv/2
meas tran tup   trig v(p1b) val=half rise=1 targ v(y) val=half rise=1
meas tran tdown trig v(p1b) val=half rise=2 targ v(y) val=half fall=1
meas tran yone  find v(y) at=750n
meas tran yzero find v(y) at=1150n
let decide_rise_ns = tup/1n
let decide_fall_ns = tdown/1n
let y_one_v  = yone
let y_zero_v = yzero
echo "decide_rise_ns = $&decide_rise_ns"
echo "decide_fall_ns = $&decide_fall_ns"
echo "y_one_v = $&y_one_v"
echo "y_zero_v = $&y_zero_v"
.endc
.end
