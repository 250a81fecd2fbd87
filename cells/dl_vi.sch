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
T {error pair: short, so x stays light} 300 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M14 l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=g}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=etail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M15 l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=pd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=etail}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {50 uA tail} 820 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=etail}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {mirror load} 1080 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=pd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd25}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=g}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=vdd25}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd25}
T {V to I, saturated up to x = 1.7 V at ss_cold} 1600 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=M5 l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.5p ad=7.5p ps=53u pd=53u}
C {lab_pin.sym} 1580 30 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=g}
C {lab_pin.sym} 1580 -30 0 0 {name=l27 lab=vdd25}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd25}
T {3.0k: vctrl/R sets the slope} 1860 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=R1 w=1e-6 l=11.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1820 -30 0 0 {name=l29 lab=x}
C {lab_pin.sym} 1820 30 0 0 {name=l30 lab=vss}
T {100 uA offset: tails stay on while x is above 0.1 V} 40 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=17.2u pd=17.2u}
C {lab_pin.sym} 20 170 0 0 {name=l31 lab=x}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l34 lab=vss}
T {copy of M5 into the tails} 300 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=M7 l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.5p ad=7.5p ps=53u pd=53u}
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
T {600 fF: no overshoot past the mirror and x poles} 1860 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1820 200 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l59 lab=g}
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
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=ibias}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=icp_ref}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd25}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {opin.sym} -400 -100 0 0 {name=p6 lab=vnt}
