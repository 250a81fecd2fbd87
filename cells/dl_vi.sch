v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ibias master, 100 uA} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=17.2u pd=17.2u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {error pair at 75 uA a side} 300 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M14 l=0.5u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=25.2u pd=25.2u}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=g}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=etail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M15 l=0.5u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=25.2u pd=25.2u}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=pd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=etail}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {150 uA tail} 820 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M2 l=1u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=25.2u pd=25.2u}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=etail}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {mirror load: short, mirror pole above 2 GHz} 1080 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=pd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd25}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=g}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=vdd25}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd25}
T {V to I: wide, so g leaves M14 saturated at 1.7 V and 125 C} 1600 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=M5 l=0.5u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.25p ad=11.25p ps=79.5u pd=79.5u}
C {lab_pin.sym} 1580 30 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=g}
C {lab_pin.sym} 1580 -30 0 0 {name=l27 lab=vdd25}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd25}
T {2.91k rhigh: 85% of the V to I conductance, NTC} 1860 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1820 0 0 0 {name=R1 w=1e-6 l=1.86e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1820 -30 0 0 {name=l29 lab=x}
C {lab_pin.sym} 1820 30 0 0 {name=l30 lab=vss}
T {16.5k rppd: the other 15%, so the tail slope stays near 2000 ppm/K} 2120 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=R6 w=1e-6 l=64e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 2080 -30 0 0 {name=l121 lab=x}
C {lab_pin.sym} 2080 30 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l31 lab=x}
C {lab_pin.sym} 20 200 0 0 {name=l34 lab=vss}
T {copy of M5 into the tails} 300 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=M7 l=0.5u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.25p ad=11.25p ps=79.5u pd=79.5u}
C {lab_pin.sym} 280 230 0 0 {name=l35 lab=vnt}
C {lab_pin.sym} 240 200 0 0 {name=l36 lab=g}
C {lab_pin.sym} 280 170 0 0 {name=l37 lab=vdd25}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=vdd25}
T {one tail: 1:1 mirror, vnt pole near 600 MHz} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=M8 l=0.5u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.4p ad=5.4p ps=37.8u pd=37.8u}
C {lab_pin.sym} 540 170 0 0 {name=l39 lab=vnt}
C {lab_pin.sym} 500 200 0 0 {name=l40 lab=vnt}
C {lab_pin.sym} 540 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l42 lab=vss}
T {4 units: icp_ref 0.62 of a tail} 820 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=M9 l=0.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
C {lab_pin.sym} 800 170 0 0 {name=l43 lab=icp_ref}
C {lab_pin.sym} 760 200 0 0 {name=l44 lab=vnt}
C {lab_pin.sym} 800 230 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=M10 l=0.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
C {lab_pin.sym} 1060 170 0 0 {name=l47 lab=icp_ref}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=vnt}
C {lab_pin.sym} 1060 230 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=M11 l=0.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
C {lab_pin.sym} 1320 170 0 0 {name=l51 lab=icp_ref}
C {lab_pin.sym} 1280 200 0 0 {name=l52 lab=vnt}
C {lab_pin.sym} 1320 230 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 200 0 0 {name=M12 l=0.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
C {lab_pin.sym} 1580 170 0 0 {name=l55 lab=icp_ref}
C {lab_pin.sym} 1540 200 0 0 {name=l56 lab=vnt}
C {lab_pin.sym} 1580 230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l58 lab=vss}
T {500 fF with a zero from R3 near 2 GHz} 1860 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1820 200 0 0 {name=C1 model=cap_cmim w=18.5e-6 l=18.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l59 lab=gz}
C {lab_pin.sym} 1820 230 0 0 {name=l60 lab=vdd25}
C {capa.sym} 0 400 0 0 {name=Cw_ibias m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 0 370 0 0 {name=l61 lab=ibias}
C {lab_pin.sym} 0 430 0 0 {name=l62 lab=vss}
C {capa.sym} 260 400 0 0 {name=Cw_vctrl m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 260 370 0 0 {name=l63 lab=vctrl}
C {lab_pin.sym} 260 430 0 0 {name=l64 lab=vss}
C {capa.sym} 520 400 0 0 {name=Cw_x m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 520 370 0 0 {name=l65 lab=x}
C {lab_pin.sym} 520 430 0 0 {name=l66 lab=vss}
C {capa.sym} 780 400 0 0 {name=Cw_g m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 780 370 0 0 {name=l67 lab=g}
C {lab_pin.sym} 780 430 0 0 {name=l68 lab=vss}
C {capa.sym} 1040 400 0 0 {name=Cw_pd m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1040 370 0 0 {name=l69 lab=pd}
C {lab_pin.sym} 1040 430 0 0 {name=l70 lab=vss}
C {capa.sym} 1300 400 0 0 {name=Cw_etail m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1300 370 0 0 {name=l71 lab=etail}
C {lab_pin.sym} 1300 430 0 0 {name=l72 lab=vss}
C {capa.sym} 1560 400 0 0 {name=Cw_vnt m=1 value="\{wire*5f\}"}
C {lab_pin.sym} 1560 370 0 0 {name=l73 lab=vnt}
C {lab_pin.sym} 1560 430 0 0 {name=l74 lab=vss}
C {capa.sym} 1820 400 0 0 {name=Cw_icp_ref m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 1820 370 0 0 {name=l75 lab=icp_ref}
C {lab_pin.sym} 1820 430 0 0 {name=l76 lab=vss}
T {zero resistor} 2120 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2080 200 0 0 {name=R3 w=2e-6 l=2.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 2080 170 0 0 {name=l77 lab=g}
C {lab_pin.sym} 2080 230 0 0 {name=l78 lab=gz}
T {floor: x never falls below vfloor, so the tails keep about 0.3 mA at vctrl = 0} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M16 l=0.5u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=25.2u pd=25.2u}
C {lab_pin.sym} 20 570 0 0 {name=l79 lab=g}
C {lab_pin.sym} -20 600 0 0 {name=l80 lab=vfloor}
C {lab_pin.sym} 20 630 0 0 {name=l81 lab=etail}
C {lab_pin.sym} 20 600 0 0 {name=l82 lab=vss}
T {25 uA copy of ibias} 300 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 280 570 0 0 {name=l83 lab=pref}
C {lab_pin.sym} 240 600 0 0 {name=l84 lab=ibias}
C {lab_pin.sym} 280 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 600 0 0 {name=M18 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 540 630 0 0 {name=l87 lab=pref}
C {lab_pin.sym} 500 600 0 0 {name=l88 lab=pref}
C {lab_pin.sym} 540 570 0 0 {name=l89 lab=vdd25}
C {lab_pin.sym} 540 600 0 0 {name=l90 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 600 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 800 630 0 0 {name=l91 lab=vfloor}
C {lab_pin.sym} 760 600 0 0 {name=l92 lab=pref}
C {lab_pin.sym} 800 570 0 0 {name=l93 lab=vdd25}
C {lab_pin.sym} 800 600 0 0 {name=l94 lab=vdd25}
T {about 0.75 V, below the lock window} 1080 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 600 0 0 {name=R2 w=0.5e-6 l=53e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 570 0 0 {name=l95 lab=vfloor}
C {lab_pin.sym} 1040 630 0 0 {name=l96 lab=vss}
C {capa.sym} 1300 600 0 0 {name=Cw_vfloor m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1300 570 0 0 {name=l97 lab=vfloor}
C {lab_pin.sym} 1300 630 0 0 {name=l98 lab=vss}
C {capa.sym} 1560 600 0 0 {name=Cw_pref m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1560 570 0 0 {name=l99 lab=pref}
C {lab_pin.sym} 1560 630 0 0 {name=l100 lab=vss}
C {capa.sym} 1820 600 0 0 {name=Cw_gz m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1820 570 0 0 {name=l119 lab=gz}
C {lab_pin.sym} 1820 630 0 0 {name=l120 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=ibias}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=icp_ref}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd25}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {opin.sym} -400 -100 0 0 {name=p6 lab=vnt}
