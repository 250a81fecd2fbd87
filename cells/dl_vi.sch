v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=17.2u pd=17.2u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ibias master, 2 units of 50 uA} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M14 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6p ad=6p ps=41.2u pd=41.2u}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=g}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=etail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {error pair: keeps vctrl across R1, weak inversion} 300 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M15 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6p ad=6p ps=41.2u pd=41.2u}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=pd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=etail}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=etail}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {about 3 uA: slows the loop} 820 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=pd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd25}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=g}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=vdd25}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=M5 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12p ad=12p ps=82.4u pd=82.4u}
C {lab_pin.sym} 1580 30 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=g}
C {lab_pin.sym} 1580 -30 0 0 {name=l27 lab=vdd25}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd25}
T {wide: low gate drive leaves the pair room} 1600 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=R1 w=0.5e-6 l=22.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1820 -30 0 0 {name=l29 lab=x}
C {lab_pin.sym} 1820 30 0 0 {name=l30 lab=vss}
T {11.7k: vctrl/R sets the slope} 1860 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 170 0 0 {name=l31 lab=x}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l34 lab=vss}
T {pulls V0/R1 out of x: offset current} 40 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=M7 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12p ad=12p ps=82.4u pd=82.4u}
C {lab_pin.sym} 280 230 0 0 {name=l35 lab=vnt}
C {lab_pin.sym} 240 200 0 0 {name=l36 lab=g}
C {lab_pin.sym} 280 170 0 0 {name=l37 lab=vdd25}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=M8 l=1u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=25.2u pd=25.2u}
C {lab_pin.sym} 540 170 0 0 {name=l39 lab=vnt}
C {lab_pin.sym} 500 200 0 0 {name=l40 lab=vnt}
C {lab_pin.sym} 540 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l42 lab=vss}
T {tail master, 2 units} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=M9 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
C {lab_pin.sym} 800 170 0 0 {name=l43 lab=icp_ref}
C {lab_pin.sym} 760 200 0 0 {name=l44 lab=vnt}
C {lab_pin.sym} 800 230 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l46 lab=vss}
T {5 units against 8 in a tail} 820 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=M10 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
C {lab_pin.sym} 1060 170 0 0 {name=l47 lab=icp_ref}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=vnt}
C {lab_pin.sym} 1060 230 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=M11 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
C {lab_pin.sym} 1320 170 0 0 {name=l51 lab=icp_ref}
C {lab_pin.sym} 1280 200 0 0 {name=l52 lab=vnt}
C {lab_pin.sym} 1320 230 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 200 0 0 {name=M12 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
C {lab_pin.sym} 1580 170 0 0 {name=l55 lab=icp_ref}
C {lab_pin.sym} 1540 200 0 0 {name=l56 lab=vnt}
C {lab_pin.sym} 1580 230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 200 0 0 {name=M13 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
C {lab_pin.sym} 1840 170 0 0 {name=l59 lab=icp_ref}
C {lab_pin.sym} 1800 200 0 0 {name=l60 lab=vnt}
C {lab_pin.sym} 1840 230 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l63 lab=g}
C {lab_pin.sym} 0 430 0 0 {name=l64 lab=vdd25}
T {150 fF: compensation} 40 340 0 0 0.15 0.15 {}
C {capa.sym} 260 400 0 0 {name=Cw_ibias m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 260 370 0 0 {name=l65 lab=ibias}
C {lab_pin.sym} 260 430 0 0 {name=l66 lab=vss}
C {capa.sym} 520 400 0 0 {name=Cw_vctrl m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 520 370 0 0 {name=l67 lab=vctrl}
C {lab_pin.sym} 520 430 0 0 {name=l68 lab=vss}
C {capa.sym} 780 400 0 0 {name=Cw_x m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 780 370 0 0 {name=l69 lab=x}
C {lab_pin.sym} 780 430 0 0 {name=l70 lab=vss}
C {capa.sym} 1040 400 0 0 {name=Cw_g m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1040 370 0 0 {name=l71 lab=g}
C {lab_pin.sym} 1040 430 0 0 {name=l72 lab=vss}
C {capa.sym} 1300 400 0 0 {name=Cw_pd m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1300 370 0 0 {name=l73 lab=pd}
C {lab_pin.sym} 1300 430 0 0 {name=l74 lab=vss}
C {capa.sym} 1560 400 0 0 {name=Cw_etail m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1560 370 0 0 {name=l75 lab=etail}
C {lab_pin.sym} 1560 430 0 0 {name=l76 lab=vss}
C {capa.sym} 1820 400 0 0 {name=Cw_vnt m=1 value="\{wire*5f\}"}
C {lab_pin.sym} 1820 370 0 0 {name=l77 lab=vnt}
C {lab_pin.sym} 1820 430 0 0 {name=l78 lab=vss}
C {capa.sym} 0 600 0 0 {name=Cw_icp_ref m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 0 570 0 0 {name=l79 lab=icp_ref}
C {lab_pin.sym} 0 630 0 0 {name=l80 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=ibias}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=icp_ref}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd25}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {opin.sym} -400 -100 0 0 {name=p6 lab=vnt}
