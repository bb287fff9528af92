* schematic of the two-device cell, without wire loads
.subckt pair a b g vss
xin     a  g  vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1p ad=1p ps=6u pd=6u
xout    b  g  vss vss sg13_lv_nmos w=1.2u l=0.5u ng=1 as=0.4p ad=0.4p ps=3u pd=3u
.ends
