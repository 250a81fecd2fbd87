* halves
.subckt half in out vdd12 vss
XQ1 vdd12 in e vss npn13G2 Nx=1
XMp out in vss vss sg13_lv_nmos w=4u l=0.13u ng=4 m=1
+ as=0.9p ad=0.9p ps=7.8u pd=7.8u
XMl out out vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends half

* a standard cell stand-in, driven from the 2.5 V side
.subckt sg13g2_fake_1 A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
