v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input: en_h against vref, halfway to vdd25} 0 0 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=Rdiva w=0.5e-6 l=38.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 190 0 0 {name=l1 lab=en_h}
C {lab_pin.sym} 0 250 0 0 {name=l2 lab=eh}
T {20k pair: 31 uA only while disabled} -20 265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=Rdivb w=0.5e-6 l=38.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 190 0 0 {name=l3 lab=vdd25}
C {lab_pin.sym} 260 250 0 0 {name=l4 lab=eh}
C {sg13g2_pr/npn13G2.sym} 520 220 0 0 {name=Qip model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 190 0 0 {name=l5 lab=d_n}
C {lab_pin.sym} 500 220 0 0 {name=l6 lab=eh}
C {lab_pin.sym} 540 250 0 0 {name=l7 lab=ie}
C {lab_pin.sym} 540 220 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 220 0 0 {name=Qin model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 190 0 0 {name=l9 lab=d_p}
C {lab_pin.sym} 760 220 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 800 250 0 0 {name=l11 lab=ie}
C {lab_pin.sym} 800 220 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 220 0 0 {name=Rip w=0.5e-6 l=23.1e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 190 0 0 {name=l13 lab=vdd25}
C {lab_pin.sym} 1040 250 0 0 {name=l14 lab=d_p}
T {R 12000: 300 mV swing} 1020 265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 220 0 0 {name=Rin w=0.5e-6 l=23.1e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 190 0 0 {name=l15 lab=vdd25}
C {lab_pin.sym} 1300 250 0 0 {name=l16 lab=d_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 220 0 0 {name=Mi l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
C {lab_pin.sym} 1580 190 0 0 {name=l17 lab=ie}
C {lab_pin.sym} 1540 220 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1580 250 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1580 220 0 0 {name=l20 lab=vss}
T {25 uA: enable is static} 1540 265 0 0 0.15 0.15 {}
T {master, open while ck is high} 0 440 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 660 0 0 {name=Qcmd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 630 0 0 {name=l21 lab=md}
C {lab_pin.sym} -20 660 0 0 {name=l22 lab=ck_p}
C {lab_pin.sym} 20 690 0 0 {name=l23 lab=mt}
C {lab_pin.sym} 20 660 0 0 {name=l24 lab=vss}
T {1x npn: off the compare path} -20 705 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 660 0 0 {name=Qcmh model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 630 0 0 {name=l25 lab=mh}
C {lab_pin.sym} 240 660 0 0 {name=l26 lab=ck_n}
C {lab_pin.sym} 280 690 0 0 {name=l27 lab=mt}
C {lab_pin.sym} 280 660 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 660 0 0 {name=Qdmp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 630 0 0 {name=l29 lab=m_n}
C {lab_pin.sym} 500 660 0 0 {name=l30 lab=d_p}
C {lab_pin.sym} 540 690 0 0 {name=l31 lab=md}
C {lab_pin.sym} 540 660 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 660 0 0 {name=Qdmn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 630 0 0 {name=l33 lab=m_p}
C {lab_pin.sym} 760 660 0 0 {name=l34 lab=d_n}
C {lab_pin.sym} 800 690 0 0 {name=l35 lab=md}
C {lab_pin.sym} 800 660 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 660 0 0 {name=Qhmp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 630 0 0 {name=l37 lab=m_n}
C {lab_pin.sym} 1020 660 0 0 {name=l38 lab=m_p}
C {lab_pin.sym} 1060 690 0 0 {name=l39 lab=mh}
C {lab_pin.sym} 1060 660 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 660 0 0 {name=Qhmn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 630 0 0 {name=l41 lab=m_p}
C {lab_pin.sym} 1280 660 0 0 {name=l42 lab=m_n}
C {lab_pin.sym} 1320 690 0 0 {name=l43 lab=mh}
C {lab_pin.sym} 1320 660 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 1560 660 0 0 {name=Rmp w=0.5e-6 l=11.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1560 630 0 0 {name=l45 lab=vdd25}
C {lab_pin.sym} 1560 690 0 0 {name=l46 lab=m_p}
T {R 6000: 300 mV swing} 1540 705 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 660 0 0 {name=Rmn w=0.5e-6 l=11.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1820 630 0 0 {name=l47 lab=vdd25}
C {lab_pin.sym} 1820 690 0 0 {name=l48 lab=m_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 660 0 0 {name=Mm l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6p ad=6p ps=41.2u pd=41.2u}
C {lab_pin.sym} 2100 630 0 0 {name=l49 lab=mt}
C {lab_pin.sym} 2060 660 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 2100 690 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2100 660 0 0 {name=l52 lab=vss}
T {50 uA tail} 2060 705 0 0 0.15 0.15 {}
T {slave, open while ck is low, so en changes on the falling edge} 0 880 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1100 0 0 {name=Qcsd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1070 0 0 {name=l53 lab=sd}
C {lab_pin.sym} -20 1100 0 0 {name=l54 lab=ck_n}
C {lab_pin.sym} 20 1130 0 0 {name=l55 lab=st}
C {lab_pin.sym} 20 1100 0 0 {name=l56 lab=vss}
T {1x npn: off the compare path} -20 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 1100 0 0 {name=Qcsh model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 1070 0 0 {name=l57 lab=sh}
C {lab_pin.sym} 240 1100 0 0 {name=l58 lab=ck_p}
C {lab_pin.sym} 280 1130 0 0 {name=l59 lab=st}
C {lab_pin.sym} 280 1100 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 1100 0 0 {name=Qdsp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 1070 0 0 {name=l61 lab=en_n}
C {lab_pin.sym} 500 1100 0 0 {name=l62 lab=m_p}
C {lab_pin.sym} 540 1130 0 0 {name=l63 lab=sd}
C {lab_pin.sym} 540 1100 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 1100 0 0 {name=Qdsn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 1070 0 0 {name=l65 lab=en_p}
C {lab_pin.sym} 760 1100 0 0 {name=l66 lab=m_n}
C {lab_pin.sym} 800 1130 0 0 {name=l67 lab=sd}
C {lab_pin.sym} 800 1100 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 1100 0 0 {name=Qhsp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 1070 0 0 {name=l69 lab=en_n}
C {lab_pin.sym} 1020 1100 0 0 {name=l70 lab=en_p}
C {lab_pin.sym} 1060 1130 0 0 {name=l71 lab=sh}
C {lab_pin.sym} 1060 1100 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 1100 0 0 {name=Qhsn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 1070 0 0 {name=l73 lab=en_p}
C {lab_pin.sym} 1280 1100 0 0 {name=l74 lab=en_n}
C {lab_pin.sym} 1320 1130 0 0 {name=l75 lab=sh}
C {lab_pin.sym} 1320 1100 0 0 {name=l76 lab=vss}
C {sg13g2_pr/rppd.sym} 1560 1100 0 0 {name=Rsp w=0.5e-6 l=7.51e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1560 1070 0 0 {name=l77 lab=vdd25}
C {lab_pin.sym} 1560 1130 0 0 {name=l78 lab=en_p}
T {R 4000: 300 mV swing} 1540 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 1100 0 0 {name=Rsn w=0.5e-6 l=7.51e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1820 1070 0 0 {name=l79 lab=vdd25}
C {lab_pin.sym} 1820 1130 0 0 {name=l80 lab=en_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1100 0 0 {name=Ms l=1u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6p ad=6p ps=41.2u pd=41.2u}
C {lab_pin.sym} 2100 1070 0 0 {name=l81 lab=st}
C {lab_pin.sym} 2060 1100 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 2100 1130 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2100 1100 0 0 {name=l84 lab=vss}
T {75 uA tail} 2060 1145 0 0 0.15 0.15 {}
C {capa.sym} 0 1320 0 0 {name=Cw1 m=1 value="\{wire*5f\}"}
C {lab_pin.sym} 0 1290 0 0 {name=l85 lab=en_h}
C {lab_pin.sym} 0 1350 0 0 {name=l86 lab=vss}
C {capa.sym} 260 1320 0 0 {name=Cw2 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 260 1290 0 0 {name=l87 lab=eh}
C {lab_pin.sym} 260 1350 0 0 {name=l88 lab=vss}
C {capa.sym} 520 1320 0 0 {name=Cw3 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 520 1290 0 0 {name=l89 lab=d_p}
C {lab_pin.sym} 520 1350 0 0 {name=l90 lab=vss}
C {capa.sym} 780 1320 0 0 {name=Cw4 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 780 1290 0 0 {name=l91 lab=d_n}
C {lab_pin.sym} 780 1350 0 0 {name=l92 lab=vss}
C {capa.sym} 1040 1320 0 0 {name=Cw5 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1040 1290 0 0 {name=l93 lab=ie}
C {lab_pin.sym} 1040 1350 0 0 {name=l94 lab=vss}
C {capa.sym} 1300 1320 0 0 {name=Cw6 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1300 1290 0 0 {name=l95 lab=md}
C {lab_pin.sym} 1300 1350 0 0 {name=l96 lab=vss}
C {capa.sym} 1560 1320 0 0 {name=Cw7 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1560 1290 0 0 {name=l97 lab=mh}
C {lab_pin.sym} 1560 1350 0 0 {name=l98 lab=vss}
C {capa.sym} 1820 1320 0 0 {name=Cw8 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1820 1290 0 0 {name=l99 lab=mt}
C {lab_pin.sym} 1820 1350 0 0 {name=l100 lab=vss}
C {capa.sym} 2080 1320 0 0 {name=Cw9 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 2080 1290 0 0 {name=l101 lab=m_p}
C {lab_pin.sym} 2080 1350 0 0 {name=l102 lab=vss}
C {capa.sym} 2340 1320 0 0 {name=Cw10 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 2340 1290 0 0 {name=l103 lab=m_n}
C {lab_pin.sym} 2340 1350 0 0 {name=l104 lab=vss}
C {capa.sym} 0 1540 0 0 {name=Cw11 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 0 1510 0 0 {name=l105 lab=sd}
C {lab_pin.sym} 0 1570 0 0 {name=l106 lab=vss}
C {capa.sym} 260 1540 0 0 {name=Cw12 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 260 1510 0 0 {name=l107 lab=sh}
C {lab_pin.sym} 260 1570 0 0 {name=l108 lab=vss}
C {capa.sym} 520 1540 0 0 {name=Cw13 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 520 1510 0 0 {name=l109 lab=st}
C {lab_pin.sym} 520 1570 0 0 {name=l110 lab=vss}
C {capa.sym} 780 1540 0 0 {name=Cw14 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 780 1510 0 0 {name=l111 lab=en_p}
C {lab_pin.sym} 780 1570 0 0 {name=l112 lab=vss}
C {capa.sym} 1040 1540 0 0 {name=Cw15 m=1 value="\{wire*4f\}"}
C {lab_pin.sym} 1040 1510 0 0 {name=l113 lab=en_n}
C {lab_pin.sym} 1040 1570 0 0 {name=l114 lab=vss}
C {capa.sym} 1300 1540 0 0 {name=Cw16 m=1 value="\{wire*4f\}"}
C {lab_pin.sym} 1300 1510 0 0 {name=l115 lab=ck_p}
C {lab_pin.sym} 1300 1570 0 0 {name=l116 lab=vss}
C {capa.sym} 1560 1540 0 0 {name=Cw17 m=1 value="\{wire*4f\}"}
C {lab_pin.sym} 1560 1510 0 0 {name=l117 lab=ck_n}
C {lab_pin.sym} 1560 1570 0 0 {name=l118 lab=vss}
C {capa.sym} 1820 1540 0 0 {name=Cw18 m=1 value="\{wire*4f\}"}
C {lab_pin.sym} 1820 1510 0 0 {name=l119 lab=vref}
C {lab_pin.sym} 1820 1570 0 0 {name=l120 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck_n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en_h}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vref}
C {opin.sym} -400 160 0 0 {name=p5 lab=en_p}
C {opin.sym} -400 200 0 0 {name=p6 lab=en_n}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vbn}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd25}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
