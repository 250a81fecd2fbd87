v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {half stage: half a load and half a tail} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=25.2u pd=25.2u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=half}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vpb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd25}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M2 l=0.5u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=25.2u pd=25.2u}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=half}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vnt}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {3k at 100 uA: 0.3 V below vdd25} 560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=1e-6 l=10.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=vdd25}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=ref}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=17.2u pd=17.2u}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=ref}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=vss}
T {followers: pair well out of saturation} 1080 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l15 lab=vdd25}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=ref}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=fa}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 lab=vdd25}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=half}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=fb}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=M11 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=17.2u pd=17.2u}
C {lab_pin.sym} 1580 -30 0 0 {name=l23 lab=fa}
C {lab_pin.sym} 1540 0 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} 1580 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=M12 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=17.2u pd=17.2u}
C {lab_pin.sym} 1840 -30 0 0 {name=l27 lab=fb}
C {lab_pin.sym} 1800 0 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 1840 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l30 lab=vss}
T {error pair, output taken on the ref side} 40 140 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=l31 lab=ca}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=fb}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=e}
C {lab_pin.sym} 20 200 0 0 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 170 0 0 {name=l35 lab=cb}
C {lab_pin.sym} 240 200 0 0 {name=l36 lab=fa}
C {lab_pin.sym} 280 230 0 0 {name=l37 lab=e}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=vss}
T {200 uA tail} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=M4 l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=25.8u pd=25.8u}
C {lab_pin.sym} 540 170 0 0 {name=l39 lab=e}
C {lab_pin.sym} 500 200 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 540 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l42 lab=vss}
T {8.8k loads: gain near 30} 820 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=R2 w=0.5e-6 l=16.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 780 170 0 0 {name=l43 lab=vdd25}
C {lab_pin.sym} 780 230 0 0 {name=l44 lab=ca}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=R3 w=0.5e-6 l=16.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 170 0 0 {name=l45 lab=vdd25}
C {lab_pin.sym} 1040 230 0 0 {name=l46 lab=cb}
T {dominant pole with a zero from R4, so the loop keeps its phase margin at the floor current} 1340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=C1 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l47 lab=cz}
C {lab_pin.sym} 1300 230 0 0 {name=l48 lab=vdd25}
C {sg13g2_pr/rppd.sym} 1300 -100 0 0 {name=R4 w=1e-6 l=3e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 -130 0 0 {name=l77 lab=cb}
C {lab_pin.sym} 1300 -70 0 0 {name=l78 lab=cz}
T {follower drives the 1.1 pF of load gates} 1600 140 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1560 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 170 0 0 {name=l49 lab=vdd25}
C {lab_pin.sym} 1540 200 0 0 {name=l50 lab=cb}
C {lab_pin.sym} 1580 230 0 0 {name=l51 lab=vpb}
C {lab_pin.sym} 1580 200 0 0 {name=l52 lab=vss}
T {500 uA: follower pole above 2 GHz} 1860 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 200 0 0 {name=M5 l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.5p ad=7.5p ps=53u pd=53u}
C {lab_pin.sym} 1840 170 0 0 {name=l53 lab=vpb}
C {lab_pin.sym} 1800 200 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 1840 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l56 lab=vss}
C {capa.sym} 0 400 0 0 {name=Cw_half m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 0 370 0 0 {name=l57 lab=half}
C {lab_pin.sym} 0 430 0 0 {name=l58 lab=vss}
C {capa.sym} 260 400 0 0 {name=Cw_ref m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 260 370 0 0 {name=l59 lab=ref}
C {lab_pin.sym} 260 430 0 0 {name=l60 lab=vss}
C {capa.sym} 520 400 0 0 {name=Cw_fa m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 520 370 0 0 {name=l61 lab=fa}
C {lab_pin.sym} 520 430 0 0 {name=l62 lab=vss}
C {capa.sym} 780 400 0 0 {name=Cw_fb m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 780 370 0 0 {name=l63 lab=fb}
C {lab_pin.sym} 780 430 0 0 {name=l64 lab=vss}
C {capa.sym} 1040 400 0 0 {name=Cw_e m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1040 370 0 0 {name=l65 lab=e}
C {lab_pin.sym} 1040 430 0 0 {name=l66 lab=vss}
C {capa.sym} 1300 400 0 0 {name=Cw_ca m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1300 370 0 0 {name=l67 lab=ca}
C {lab_pin.sym} 1300 430 0 0 {name=l68 lab=vss}
C {capa.sym} 1560 400 0 0 {name=Cw_cb m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1560 370 0 0 {name=l69 lab=cb}
C {lab_pin.sym} 1560 430 0 0 {name=l70 lab=vss}
C {capa.sym} 1820 400 0 0 {name=Cw_vpb m=1 value="\{wire*5f\}"}
C {lab_pin.sym} 1820 370 0 0 {name=l71 lab=vpb}
C {lab_pin.sym} 1820 430 0 0 {name=l72 lab=vss}
C {capa.sym} 0 600 0 0 {name=Cw_vnt m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 0 570 0 0 {name=l73 lab=vnt}
C {lab_pin.sym} 0 630 0 0 {name=l74 lab=vss}
C {capa.sym} 260 600 0 0 {name=Cw_ibias m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 260 570 0 0 {name=l75 lab=ibias}
C {lab_pin.sym} 260 630 0 0 {name=l76 lab=vss}
C {capa.sym} 520 600 0 0 {name=Cw_cz m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 520 570 0 0 {name=l79 lab=cz}
C {lab_pin.sym} 520 630 0 0 {name=l80 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vnt}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=ibias}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vdd25}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
C {opin.sym} -400 -140 0 0 {name=p5 lab=vpb}
