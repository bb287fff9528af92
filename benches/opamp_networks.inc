********************************************************************************
* opamp_networks.inc : HPF1 and HPF2 networks of the opamp benches
********************************************************************************
.include cells/olavex_hpf1.spice
.include cells/olavex_hpf2.spice
.csparam vsupply = {vdd}

*-------------------------------------------------------------------------------
* Supplies, references, bias
*-------------------------------------------------------------------------------
vdd     vdd   0 {vdd}
vrefp   vrps  0 1.0
rrefp   vrps  vrefp 50
vrefn   vrns  0 0
rrefn   vrns  vrefn 50
xcref   vrefp vrefn cap_cmim w=81.6u l=81.6u
* reference currents sunk through 10 kohm, as the bias block's mirrors do
iba     ibas  0 10u
rba     iba   ibas 10k
ibl     ibls  0 4u
rbl     ibl   ibls 10k
ibb     ibbs  0 4u
rbb     ibb   ibbs 10k

*-------------------------------------------------------------------------------
* Phases: path A timing, 400 ns period, reset released at 796 ns
*-------------------------------------------------------------------------------
* A phase that is high in reset is a reset level in series with its pulse.
* p1e and p2e fall 2 ns ahead of p1 and p2.
vp1     p1s   0      pulse(0 {vdd} 1000n 1n 1n 195n 400n 8)
rp1     p1s   p1     100
vp1b    p1bs  0      pulse({vdd} 0 1000n 1n 1n 195n 400n 8)
rp1b    p1bs  p1b    100
vp1er   p1es  p1eh   pwl(0 {vdd} 795n {vdd} 796n 0)
vp1e    p1eh  0      pulse(0 {vdd} 1000n 1n 1n 193n 400n 8)
rp1e    p1es  p1e    100
vp2     p2s   0      pulse(0 {vdd} 800n 1n 1n 195n 400n 8)
rp2     p2s   p2     100
vp2b    p2bs  0      pulse({vdd} 0 800n 1n 1n 195n 400n 8)
rp2b    p2bs  p2b    100
vp2er   p2es  p2eh   pwl(0 {vdd} 800n {vdd} 801n 0)
vp2e    p2eh  0      pulse(0 {vdd} 800n 1n 1n 193n 400n 8)
rp2e    p2es  p2e    100
vrel1r  rel1s rel1h  pwl(0 {vdd} 800n {vdd} 801n 0)
vrel1   rel1h 0      pulse(0 {vdd} 800n 1n 1n 195n 400n 8)
rrel1   rel1s rel1   100
vrel2r  rel2s rel2h  pwl(0 {vdd} 795n {vdd} 796n 0)
vrel2   rel2h 0      pulse(0 {vdd} 1000n 1n 1n 195n 400n 8)
rrel2   rel2s rel2   100
vrst    rsts  0      pwl(0 {vdd} 795n {vdd} 796n 0)
rrst    rsts  rst    100

*-------------------------------------------------------------------------------
* Stimulus sources
*-------------------------------------------------------------------------------
* The control section sets their waveforms from the level lists.
vinp    inps  0      dc {vdd/2}
rinp    inps  inp    100
vinn    inns  0      dc {vdd/2}
rinn    inns  inn    100
vdpa    dpas  0      dc {vdd}
rdpa    dpas  dpa    100
vdna    dnas  0      dc {vdd}
rdna    dnas  dna    100
vcpp    cpps  0      dc 0
rcpp    cpps  cpp    100
vcpn    cpns  0      dc 0
rcpn    cpns  cpn    100
vdpb    dpbs  0      dc {vdd}
rdpb    dpbs  dpb    100
vdnb    dnbs  0      dc {vdd}
rdnb    dnbs  dnb    100

*-------------------------------------------------------------------------------
* First filter network: second filter and level shifter as its load
*-------------------------------------------------------------------------------
xa1     inp inn vrefp vrefn p1 p1b p1e p2 p2b p2e rel1 rel2 rst dpa dna iba
+       a1p a1n a2p a2n vdd 0 olavex_hpf1
xal     a2p a2n vrefp vrefn p1 p1b p2 p2b p2e rel1 rel2 rst dpa dna ibl
+       l1p l1n l2p l2n vdd 0 olavex_hpf2
xals    l1p l1n lsp lsn p2e p2 vdd 0 olavex_lshift

*-------------------------------------------------------------------------------
* Second filter network: fed by a copy-output waveform, level shifter as load
*-------------------------------------------------------------------------------
xb2     cpp cpn vrefp vrefn p1 p1b p2 p2b p2e rel1 rel2 rst dpb dnb ibb
+       b1p b1n b2p b2n vdd 0 olavex_hpf2
xbls    b1p b1n bsp bsn p2e p2 vdd 0 olavex_lshift

.control
set num_threads=1
* 0.1 % of 0.5 V is 0.5 mV, so the default reltol is too coarse here
option reltol=1e-4

* The including deck gives the level lists xin, bita, bitb and xcp, one
* entry a 400 ns period, in a control block ahead of this one.
let vcm = vsupply/2
let n = length(xin)
if length(bita) ne n or length(bitb) ne n or length(xcp) ne n
  echo "error: level lists of unequal length"
  quit 1
end

* input
let wp = vector(4*n + 2)*0
let wn = vector(4*n + 2)*0
let wp[1] = vcm
let wn[1] = vcm
let wp[2] = 600e-9
let wp[3] = vcm
let wn[2] = 600e-9
let wn[3] = vcm
let wp[4] = 601e-9
let wp[5] = vcm + xin[0]
let wn[4] = 601e-9
let wn[5] = vcm - xin[0]
let k = 1
while k lt n
  let j = 4*k + 2
  let wp[j] = (610 + 400*k)*1e-9
  let wp[j+1] = vcm + xin[k-1]
  let wp[j+2] = (611 + 400*k)*1e-9
  let wp[j+3] = vcm + xin[k]
  let wn[j] = wp[j]
  let wn[j+1] = vcm - xin[k-1]
  let wn[j+2] = wp[j+2]
  let wn[j+3] = vcm - xin[k]
  let k = k + 1
end
alter @vinp[pwl] = wp
alter @vinn[pwl] = wn

* DAC bits, in 200 ns slots from 997 ns; both lines are high in p2
let dpa = vector(4*2*n + 2)*0
let dna = vector(4*2*n + 2)*0
let dpb = vector(4*2*n + 2)*0
let dnb = vector(4*2*n + 2)*0
let dpa[1] = vsupply
let dna[1] = vsupply
let dpb[1] = vsupply
let dnb[1] = vsupply
let k = 0
while k lt 2*n
  let j = 4*k + 2
  let first = (996 + 200*k)*1e-9
  let second = (997 + 200*k)*1e-9
  let dpa[j] = first
  let dna[j] = first
  let dpb[j] = first
  let dnb[j] = first
  let dpa[j+2] = second
  let dna[j+2] = second
  let dpb[j+2] = second
  let dnb[j+2] = second
  let dpa[j+1] = dpa[j-1]
  let dna[j+1] = dna[j-1]
  let dpb[j+1] = dpb[j-1]
  let dnb[j+1] = dnb[j-1]
  let dpa[j+3] = vsupply
  let dna[j+3] = vsupply
  let dpb[j+3] = vsupply
  let dnb[j+3] = vsupply
  if k % 2 eq 0
    let m = k/2
    let dpa[j+3] = vsupply*(bita[m] gt 0)
    let dna[j+3] = vsupply*(bita[m] lt 0)
    let dpb[j+3] = vsupply*(bitb[m] gt 0)
    let dnb[j+3] = vsupply*(bitb[m] lt 0)
  end
  let k = k + 1
end
alter @vdpa[pwl] = dpa
alter @vdna[pwl] = dna
alter @vdpb[pwl] = dpb
alter @vdnb[pwl] = dnb

* copy output
let wp = vector(8*n + 2)*0
let wn = vector(8*n + 2)*0
let k = 0
while k lt n
  let j = 8*k + 2
  let wp[j] = (802 + 400*k)*1e-9
  let wp[j+2] = (822 + 400*k)*1e-9
  let wp[j+3] = vcm + xcp[k]
  let wp[j+4] = (1002 + 400*k)*1e-9
  let wp[j+5] = vcm + xcp[k]
  let wp[j+6] = (1022 + 400*k)*1e-9
  let wn[j] = wp[j]
  let wn[j+2] = wp[j+2]
  let wn[j+3] = vcm - xcp[k]
  let wn[j+4] = wp[j+4]
  let wn[j+5] = vcm - xcp[k]
  let wn[j+6] = wp[j+6]
  let k = k + 1
end
alter @vcpp[pwl] = wp
alter @vcpn[pwl] = wn
.endc
