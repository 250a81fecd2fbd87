v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=half}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vpb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd25}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd25}
T {one load finger at a quarter of the tail} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M2 l=1u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=25.2u pd=25.2u}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=half}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vnt}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {2 units: a quarter of a stage tail} 300 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=1e-6 l=10.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=vdd25}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=ref}
T {3k at 100 uA: 0.3 V below vdd25} 560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=17.2u pd=17.2u}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=ref}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=vss}
T {ibias copy, 100 uA} 820 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M13 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
C {lab_pin.sym} 1060 -30 0 0 {name=l15 lab=vdd25}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=ref}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=fa}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=vss}
T {followers: room for the pair under the diodes} 1080 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M14 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 lab=vdd25}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=half}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=fb}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1580 -30 0 0 {name=l23 lab=fa}
C {lab_pin.sym} 1540 0 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} 1580 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=vss}
T {25 uA} 1600 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1840 -30 0 0 {name=l27 lab=fb}
C {lab_pin.sym} 1800 0 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 1840 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M15 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6p ad=6p ps=41.2u pd=41.2u}
C {lab_pin.sym} 20 170 0 0 {name=l31 lab=pa}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=fa}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=etail}
C {lab_pin.sym} 20 200 0 0 {name=l34 lab=vss}
T {error pair, weak inversion} 40 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=M16 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6p ad=6p ps=41.2u pd=41.2u}
C {lab_pin.sym} 280 170 0 0 {name=l35 lab=pb}
C {lab_pin.sym} 240 200 0 0 {name=l36 lab=fb}
C {lab_pin.sym} 280 230 0 0 {name=l37 lab=etail}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 540 170 0 0 {name=l39 lab=etail}
C {lab_pin.sym} 500 200 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 540 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l42 lab=vss}
T {50 uA: sets the loop bandwidth} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 200 0 0 {name=M5 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 800 230 0 0 {name=l43 lab=pa}
C {lab_pin.sym} 760 200 0 0 {name=l44 lab=pa}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=vdd25}
C {lab_pin.sym} 800 200 0 0 {name=l46 lab=vdd25}
T {wide diodes keep the pair out of saturation} 820 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=M6 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 1060 230 0 0 {name=l47 lab=pb}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=pb}
C {lab_pin.sym} 1060 170 0 0 {name=l49 lab=vdd25}
C {lab_pin.sym} 1060 200 0 0 {name=l50 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=M7 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=33.2u pd=33.2u}
C {lab_pin.sym} 1320 230 0 0 {name=l51 lab=mir}
C {lab_pin.sym} 1280 200 0 0 {name=l52 lab=pa}
C {lab_pin.sym} 1320 170 0 0 {name=l53 lab=vdd25}
C {lab_pin.sym} 1320 200 0 0 {name=l54 lab=vdd25}
T {mirrors x2} 1340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 200 0 0 {name=M8 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=33.2u pd=33.2u}
C {lab_pin.sym} 1580 230 0 0 {name=l55 lab=vpb}
C {lab_pin.sym} 1540 200 0 0 {name=l56 lab=pb}
C {lab_pin.sym} 1580 170 0 0 {name=l57 lab=vdd25}
C {lab_pin.sym} 1580 200 0 0 {name=l58 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 200 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1840 170 0 0 {name=l59 lab=mir}
C {lab_pin.sym} 1800 200 0 0 {name=l60 lab=mir}
C {lab_pin.sym} 1840 230 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M10 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 20 370 0 0 {name=l63 lab=vpb}
C {lab_pin.sym} -20 400 0 0 {name=l64 lab=mir}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l67 lab=vpb}
C {lab_pin.sym} 260 430 0 0 {name=l68 lab=vdd25}
T {1 pF to vdd25: the loads follow the rail} 300 340 0 0 0.15 0.15 {}
C {capa.sym} 520 400 0 0 {name=Cw_half m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 520 370 0 0 {name=l69 lab=half}
C {lab_pin.sym} 520 430 0 0 {name=l70 lab=vss}
C {capa.sym} 780 400 0 0 {name=Cw_ref m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 780 370 0 0 {name=l71 lab=ref}
C {lab_pin.sym} 780 430 0 0 {name=l72 lab=vss}
C {capa.sym} 1040 400 0 0 {name=Cw_pa m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1040 370 0 0 {name=l73 lab=pa}
C {lab_pin.sym} 1040 430 0 0 {name=l74 lab=vss}
C {capa.sym} 1300 400 0 0 {name=Cw_pb m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1300 370 0 0 {name=l75 lab=pb}
C {lab_pin.sym} 1300 430 0 0 {name=l76 lab=vss}
C {capa.sym} 1560 400 0 0 {name=Cw_etail m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1560 370 0 0 {name=l77 lab=etail}
C {lab_pin.sym} 1560 430 0 0 {name=l78 lab=vss}
C {capa.sym} 1820 400 0 0 {name=Cw_mir m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1820 370 0 0 {name=l79 lab=mir}
C {lab_pin.sym} 1820 430 0 0 {name=l80 lab=vss}
C {capa.sym} 0 600 0 0 {name=Cw_fa m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 0 570 0 0 {name=l81 lab=fa}
C {lab_pin.sym} 0 630 0 0 {name=l82 lab=vss}
C {capa.sym} 260 600 0 0 {name=Cw_fb m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 260 570 0 0 {name=l83 lab=fb}
C {lab_pin.sym} 260 630 0 0 {name=l84 lab=vss}
C {capa.sym} 520 600 0 0 {name=Cw_vpb m=1 value="\{wire*5f\}"}
C {lab_pin.sym} 520 570 0 0 {name=l85 lab=vpb}
C {lab_pin.sym} 520 630 0 0 {name=l86 lab=vss}
C {capa.sym} 780 600 0 0 {name=Cw_vnt m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 780 570 0 0 {name=l87 lab=vnt}
C {lab_pin.sym} 780 630 0 0 {name=l88 lab=vss}
C {capa.sym} 1040 600 0 0 {name=Cw_ibias m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1040 570 0 0 {name=l89 lab=ibias}
C {lab_pin.sym} 1040 630 0 0 {name=l90 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vnt}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=ibias}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vdd25}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
C {opin.sym} -400 -140 0 0 {name=p5 lab=vpb}
