**********************************************************************
* olavex_lshift.spice : dynamic level shifter, gain 2/3
**********************************************************************
.subckt olavex_lshift inp inn outp outn clr drv vdd vss

* Cs, twice Cdc
xcsp   inp    outp   cap_cmim w=10u l=20u
xcsn   inn    outn   cap_cmim w=10u l=20u

* Cdc, 150 fF against the comparator gate
xcdcp  outp   plate  cap_cmim w=10u l=10u
xcdcn  outn   plate  cap_cmim w=10u l=10u

* slow plate drive
* drv falls while the opamp output is still released at 0 V, and the opamp
* output first dips 0.25 V below ground as its stage turns on. A fast plate
* pulled outp and outn 0.45 V below ground, where the clear switches leaked
* up to 70 mV of the held difference at tt. The 500 kohm rppd (150 ns with
* both Cdc) lets the plate fall as the opamp recovers; the plate is common to
* both sides, so its slow settling is common mode only.
xrplate drv   plate  vss    rppd w=0.5u l=960u

* clear switches
* Minimum length on purpose: the halo implant gives short devices the higher
* threshold, and the negative output side leaks six times less at ff_hot.
xclrp  outp   clr    vss    vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xclrn  outn   clr    vss    vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads
xwoutp outp   vss cparasitic c=3f
xwoutn outn   vss cparasitic c=3f
xwplate plate vss cparasitic c=3f

.ends olavex_lshift
