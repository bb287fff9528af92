* two-device cell as Magic writes it with fingers merged
.subckt pair a b g vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u M=2
X1 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=50p ps=200u w=2u l=0.5u M=2
X2 b g vss vss sg13_lv_nmos ad=0.6p pd=3u as=0.6p ps=3u w=1u l=0.5u
C0 a vss 1.5f
C1 a b 0.2f
.ends
