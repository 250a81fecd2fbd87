v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=vbg}
C {opin.sym} -400 40 0 0 {name=p2 lab=nbias}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd25}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {Brokaw pair, 4 to 32 emitters} -40 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=collector1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=base}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=emitter}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {4 units: area error sets VBG spread} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=collector1}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=base}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=emitter}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=collector1}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=base}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=emitter}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=collector1}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=base}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=emitter}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=collector8}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=base}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=emitter8}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=vss}
T {8x side, 32 units} -40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 260 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 230 0 0 {name=l21 lab=collector8}
C {lab_pin.sym} 300 260 0 0 {name=l22 lab=base}
C {lab_pin.sym} 340 290 0 0 {name=l23 lab=emitter8}
C {lab_pin.sym} 340 260 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 260 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 230 0 0 {name=l25 lab=collector8}
C {lab_pin.sym} 620 260 0 0 {name=l26 lab=base}
C {lab_pin.sym} 660 290 0 0 {name=l27 lab=emitter8}
C {lab_pin.sym} 660 260 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 260 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 230 0 0 {name=l29 lab=collector8}
C {lab_pin.sym} 940 260 0 0 {name=l30 lab=base}
C {lab_pin.sym} 980 290 0 0 {name=l31 lab=emitter8}
C {lab_pin.sym} 980 260 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 260 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 230 0 0 {name=l33 lab=collector8}
C {lab_pin.sym} 1260 260 0 0 {name=l34 lab=base}
C {lab_pin.sym} 1300 290 0 0 {name=l35 lab=emitter8}
C {lab_pin.sym} 1300 260 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 260 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 230 0 0 {name=l37 lab=collector8}
C {lab_pin.sym} 1580 260 0 0 {name=l38 lab=base}
C {lab_pin.sym} 1620 290 0 0 {name=l39 lab=emitter8}
C {lab_pin.sym} 1620 260 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 490 0 0 {name=l41 lab=collector8}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=base}
C {lab_pin.sym} 20 550 0 0 {name=l43 lab=emitter8}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 520 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 490 0 0 {name=l45 lab=collector8}
C {lab_pin.sym} 300 520 0 0 {name=l46 lab=base}
C {lab_pin.sym} 340 550 0 0 {name=l47 lab=emitter8}
C {lab_pin.sym} 340 520 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 520 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 490 0 0 {name=l49 lab=collector8}
C {lab_pin.sym} 620 520 0 0 {name=l50 lab=base}
C {lab_pin.sym} 660 550 0 0 {name=l51 lab=emitter8}
C {lab_pin.sym} 660 520 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 520 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 490 0 0 {name=l53 lab=collector8}
C {lab_pin.sym} 940 520 0 0 {name=l54 lab=base}
C {lab_pin.sym} 980 550 0 0 {name=l55 lab=emitter8}
C {lab_pin.sym} 980 520 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 520 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 490 0 0 {name=l57 lab=collector8}
C {lab_pin.sym} 1260 520 0 0 {name=l58 lab=base}
C {lab_pin.sym} 1300 550 0 0 {name=l59 lab=emitter8}
C {lab_pin.sym} 1300 520 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 520 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 490 0 0 {name=l61 lab=collector8}
C {lab_pin.sym} 1580 520 0 0 {name=l62 lab=base}
C {lab_pin.sym} 1620 550 0 0 {name=l63 lab=emitter8}
C {lab_pin.sym} 1620 520 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 780 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 750 0 0 {name=l65 lab=collector8}
C {lab_pin.sym} -20 780 0 0 {name=l66 lab=base}
C {lab_pin.sym} 20 810 0 0 {name=l67 lab=emitter8}
C {lab_pin.sym} 20 780 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 780 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 750 0 0 {name=l69 lab=collector8}
C {lab_pin.sym} 300 780 0 0 {name=l70 lab=base}
C {lab_pin.sym} 340 810 0 0 {name=l71 lab=emitter8}
C {lab_pin.sym} 340 780 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 780 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 750 0 0 {name=l73 lab=collector8}
C {lab_pin.sym} 620 780 0 0 {name=l74 lab=base}
C {lab_pin.sym} 660 810 0 0 {name=l75 lab=emitter8}
C {lab_pin.sym} 660 780 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 780 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 750 0 0 {name=l77 lab=collector8}
C {lab_pin.sym} 940 780 0 0 {name=l78 lab=base}
C {lab_pin.sym} 980 810 0 0 {name=l79 lab=emitter8}
C {lab_pin.sym} 980 780 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 780 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 750 0 0 {name=l81 lab=collector8}
C {lab_pin.sym} 1260 780 0 0 {name=l82 lab=base}
C {lab_pin.sym} 1300 810 0 0 {name=l83 lab=emitter8}
C {lab_pin.sym} 1300 780 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 780 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 750 0 0 {name=l85 lab=collector8}
C {lab_pin.sym} 1580 780 0 0 {name=l86 lab=base}
C {lab_pin.sym} 1620 810 0 0 {name=l87 lab=emitter8}
C {lab_pin.sym} 1620 780 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1010 0 0 {name=l89 lab=collector8}
C {lab_pin.sym} -20 1040 0 0 {name=l90 lab=base}
C {lab_pin.sym} 20 1070 0 0 {name=l91 lab=emitter8}
C {lab_pin.sym} 20 1040 0 0 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1040 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 1010 0 0 {name=l93 lab=collector8}
C {lab_pin.sym} 300 1040 0 0 {name=l94 lab=base}
C {lab_pin.sym} 340 1070 0 0 {name=l95 lab=emitter8}
C {lab_pin.sym} 340 1040 0 0 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 1040 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 1010 0 0 {name=l97 lab=collector8}
C {lab_pin.sym} 620 1040 0 0 {name=l98 lab=base}
C {lab_pin.sym} 660 1070 0 0 {name=l99 lab=emitter8}
C {lab_pin.sym} 660 1040 0 0 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 1040 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 1010 0 0 {name=l101 lab=collector8}
C {lab_pin.sym} 940 1040 0 0 {name=l102 lab=base}
C {lab_pin.sym} 980 1070 0 0 {name=l103 lab=emitter8}
C {lab_pin.sym} 980 1040 0 0 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 1040 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 1010 0 0 {name=l105 lab=collector8}
C {lab_pin.sym} 1260 1040 0 0 {name=l106 lab=base}
C {lab_pin.sym} 1300 1070 0 0 {name=l107 lab=emitter8}
C {lab_pin.sym} 1300 1040 0 0 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1040 0 0 {name=Q28 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1010 0 0 {name=l109 lab=collector8}
C {lab_pin.sym} 1580 1040 0 0 {name=l110 lab=base}
C {lab_pin.sym} 1620 1070 0 0 {name=l111 lab=emitter8}
C {lab_pin.sym} 1620 1040 0 0 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=Q29 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1270 0 0 {name=l113 lab=collector8}
C {lab_pin.sym} -20 1300 0 0 {name=l114 lab=base}
C {lab_pin.sym} 20 1330 0 0 {name=l115 lab=emitter8}
C {lab_pin.sym} 20 1300 0 0 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1300 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 1270 0 0 {name=l117 lab=collector8}
C {lab_pin.sym} 300 1300 0 0 {name=l118 lab=base}
C {lab_pin.sym} 340 1330 0 0 {name=l119 lab=emitter8}
C {lab_pin.sym} 340 1300 0 0 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 1300 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 1270 0 0 {name=l121 lab=collector8}
C {lab_pin.sym} 620 1300 0 0 {name=l122 lab=base}
C {lab_pin.sym} 660 1330 0 0 {name=l123 lab=emitter8}
C {lab_pin.sym} 660 1300 0 0 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 1300 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 1270 0 0 {name=l125 lab=collector8}
C {lab_pin.sym} 940 1300 0 0 {name=l126 lab=base}
C {lab_pin.sym} 980 1330 0 0 {name=l127 lab=emitter8}
C {lab_pin.sym} 980 1300 0 0 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 1300 0 0 {name=Q33 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 1270 0 0 {name=l129 lab=collector8}
C {lab_pin.sym} 1260 1300 0 0 {name=l130 lab=base}
C {lab_pin.sym} 1300 1330 0 0 {name=l131 lab=emitter8}
C {lab_pin.sym} 1300 1300 0 0 {name=l132 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1300 0 0 {name=Q34 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1270 0 0 {name=l133 lab=collector8}
C {lab_pin.sym} 1580 1300 0 0 {name=l134 lab=base}
C {lab_pin.sym} 1620 1330 0 0 {name=l135 lab=emitter8}
C {lab_pin.sym} 1620 1300 0 0 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1560 0 0 {name=Q35 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1530 0 0 {name=l137 lab=collector8}
C {lab_pin.sym} -20 1560 0 0 {name=l138 lab=base}
C {lab_pin.sym} 20 1590 0 0 {name=l139 lab=emitter8}
C {lab_pin.sym} 20 1560 0 0 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1560 0 0 {name=Q36 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 1530 0 0 {name=l141 lab=collector8}
C {lab_pin.sym} 300 1560 0 0 {name=l142 lab=base}
C {lab_pin.sym} 340 1590 0 0 {name=l143 lab=emitter8}
C {lab_pin.sym} 340 1560 0 0 {name=l144 lab=vss}
C {sg13g2_pr/rppd.sym} 640 1560 0 0 {name=R1 w=1e-6 l=20.67e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 640 1530 0 0 {name=l145 lab=emitter8}
C {lab_pin.sym} 640 1590 0 0 {name=l146 lab=emitter}
T {R1: dVBE 54 mV at 10 uA} 600 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1560 0 0 {name=R2 w=1e-6 l=67.65e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 960 1530 0 0 {name=l147 lab=emitter}
C {lab_pin.sym} 960 1590 0 0 {name=l148 lab=vss}
T {R2: sets the PTAT gain, zero TC} 920 1605 0 0 0.2 0.2 {}
T {collector mirror and follower} -40 1730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=M1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 20 1850 0 0 {name=l149 lab=collector8}
C {lab_pin.sym} -20 1820 0 0 {name=l150 lab=collector8}
C {lab_pin.sym} 20 1790 0 0 {name=l151 lab=vdd25}
C {lab_pin.sym} 20 1820 0 0 {name=l152 lab=vdd25}
T {8/4: long L, rout for PSRR} -40 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1820 0 0 {name=M2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 340 1850 0 0 {name=l153 lab=collector1}
C {lab_pin.sym} 300 1820 0 0 {name=l154 lab=collector8}
C {lab_pin.sym} 340 1790 0 0 {name=l155 lab=vdd25}
C {lab_pin.sym} 340 1820 0 0 {name=l156 lab=vdd25}
T {same as M1} 280 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 1820 0 0 {name=Q37 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 1790 0 0 {name=l157 lab=vdd25}
C {lab_pin.sym} 620 1820 0 0 {name=l158 lab=collector1}
C {lab_pin.sym} 660 1850 0 0 {name=l159 lab=vbg}
C {lab_pin.sym} 660 1820 0 0 {name=l160 lab=vss}
T {4 units: less VBE at 2.375 V} 600 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 1820 0 0 {name=Q38 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 1790 0 0 {name=l161 lab=vdd25}
C {lab_pin.sym} 940 1820 0 0 {name=l162 lab=collector1}
C {lab_pin.sym} 980 1850 0 0 {name=l163 lab=vbg}
C {lab_pin.sym} 980 1820 0 0 {name=l164 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 1820 0 0 {name=Q39 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 1790 0 0 {name=l165 lab=vdd25}
C {lab_pin.sym} 1260 1820 0 0 {name=l166 lab=collector1}
C {lab_pin.sym} 1300 1850 0 0 {name=l167 lab=vbg}
C {lab_pin.sym} 1300 1820 0 0 {name=l168 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1820 0 0 {name=Q40 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1790 0 0 {name=l169 lab=vdd25}
C {lab_pin.sym} 1580 1820 0 0 {name=l170 lab=collector1}
C {lab_pin.sym} 1620 1850 0 0 {name=l171 lab=vbg}
C {lab_pin.sym} 1620 1820 0 0 {name=l172 lab=vss}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=R3 w=1e-6 l=30.13e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 2050 0 0 {name=l173 lab=vbg}
C {lab_pin.sym} 0 2110 0 0 {name=l174 lab=base}
T {R3/R4: lifts 1.04 V to 1.2 V} -40 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2080 0 0 {name=R4 w=1e-6 l=202.88e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 320 2050 0 0 {name=l175 lab=base}
C {lab_pin.sym} 320 2110 0 0 {name=l176 lab=vss}
T {20 uA divider} 280 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 2080 0 0 {name=C1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 2050 0 0 {name=l177 lab=collector1}
C {lab_pin.sym} 640 2110 0 0 {name=l178 lab=vss}
T {0.07 pF: parasitics set the pole} 600 2125 0 0 0.2 0.2 {}
T {amplifier bias} -40 2250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2340 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 20 2370 0 0 {name=l179 lab=nbias}
C {lab_pin.sym} -20 2340 0 0 {name=l180 lab=collector8}
C {lab_pin.sym} 20 2310 0 0 {name=l181 lab=vdd25}
C {lab_pin.sym} 20 2340 0 0 {name=l182 lab=vdd25}
T {copy of the 10 uA PTAT} -40 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2340 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 340 2310 0 0 {name=l183 lab=nbias}
C {lab_pin.sym} 300 2340 0 0 {name=l184 lab=nbias}
C {lab_pin.sym} 340 2370 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 340 2340 0 0 {name=l186 lab=vss}
T {unit tail master} 280 2385 0 0 0.2 0.2 {}
T {start-up} -40 2510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=M5 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u}
C {lab_pin.sym} 20 2630 0 0 {name=l187 lab=start}
C {lab_pin.sym} -20 2600 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 20 2570 0 0 {name=l189 lab=vdd25}
C {lab_pin.sym} 20 2600 0 0 {name=l190 lab=vdd25}
T {weak pull-up, 4 uA} -40 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2600 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 340 2570 0 0 {name=l191 lab=start}
C {lab_pin.sym} 300 2600 0 0 {name=l192 lab=vbg}
C {lab_pin.sym} 340 2630 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 340 2600 0 0 {name=l194 lab=vss}
T {releases above VTH} 280 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2600 0 0 {name=M7 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 660 2570 0 0 {name=l195 lab=collector8}
C {lab_pin.sym} 620 2600 0 0 {name=l196 lab=start}
C {lab_pin.sym} 660 2630 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 660 2600 0 0 {name=l198 lab=vss}
T {gentle kick: little overshoot} 600 2645 0 0 0.2 0.2 {}
T {wire loads} -40 2770 0 0 0.3 0.3 {}
C {capa.sym} 0 2860 0 0 {name=Cw1 m=1 value="\{wire*4f\}"}
C {lab_pin.sym} 0 2830 0 0 {name=l199 lab=base}
C {lab_pin.sym} 0 2890 0 0 {name=l200 lab=vss}
C {capa.sym} 320 2860 0 0 {name=Cw2 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 320 2830 0 0 {name=l201 lab=collector1}
C {lab_pin.sym} 320 2890 0 0 {name=l202 lab=vss}
C {capa.sym} 640 2860 0 0 {name=Cw3 m=1 value="\{wire*5f\}"}
C {lab_pin.sym} 640 2830 0 0 {name=l203 lab=collector8}
C {lab_pin.sym} 640 2890 0 0 {name=l204 lab=vss}
C {capa.sym} 960 2860 0 0 {name=Cw4 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 960 2830 0 0 {name=l205 lab=emitter}
C {lab_pin.sym} 960 2890 0 0 {name=l206 lab=vss}
C {capa.sym} 1280 2860 0 0 {name=Cw5 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 1280 2830 0 0 {name=l207 lab=emitter8}
C {lab_pin.sym} 1280 2890 0 0 {name=l208 lab=vss}
C {capa.sym} 1600 2860 0 0 {name=Cw6 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 1600 2830 0 0 {name=l209 lab=nbias}
C {lab_pin.sym} 1600 2890 0 0 {name=l210 lab=vss}
C {capa.sym} 0 3120 0 0 {name=Cw7 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 0 3090 0 0 {name=l211 lab=start}
C {lab_pin.sym} 0 3150 0 0 {name=l212 lab=vss}
C {capa.sym} 320 3120 0 0 {name=Cw8 m=1 value="\{wire*5f\}"}
C {lab_pin.sym} 320 3090 0 0 {name=l213 lab=vbg}
C {lab_pin.sym} 320 3150 0 0 {name=l214 lab=vss}
