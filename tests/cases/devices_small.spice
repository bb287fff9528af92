* a two-level cell for the device list: an inverter under a buffer, with a
* kit capacitor, an extractor's c-card, an inline comment and a continuation
.subckt inv in out vdd vss
xmp out in vdd vdd sg13_lv_pmos w=2u l=0.13u  $ pull-up
xmn out in vss vss sg13_lv_nmos
+ w=1u l=0.13u
c1 out vss 1f
.ends inv

.subckt buf a y vdd gnd
xi1 a mid vdd gnd inv
xi2 mid y vdd gnd inv
xcm mid gnd cap_cmim w=5u l=5u
.ends buf
