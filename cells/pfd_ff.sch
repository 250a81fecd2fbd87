v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master: tracks a one while the clock is low, held or reset while it is high} 0 0 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=Rcmm w=2e-6 l=5.56e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 190 0 0 {name=l1 lab=vdd25}
C {lab_pin.sym} 0 250 0 0 {name=l2 lab=topm}
T {R 750: mp high 150 mV under vdd25} -20 265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=Rmp w=1e-6 l=5.56e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 190 0 0 {name=l3 lab=topm}
C {lab_pin.sym} 260 250 0 0 {name=l4 lab=mp}
T {R 1500: 300 mV swing} 240 265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=Rmn w=1e-6 l=5.56e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 190 0 0 {name=l5 lab=topm}
C {lab_pin.sym} 520 250 0 0 {name=l6 lab=mn}
C {sg13g2_pr/npn13G2.sym} 780 220 0 0 {name=Qckm1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 190 0 0 {name=l7 lab=mn}
C {lab_pin.sym} 760 220 0 0 {name=l8 lab=ck_n}
C {lab_pin.sym} 800 250 0 0 {name=l9 lab=tm}
C {lab_pin.sym} 800 220 0 0 {name=l10 lab=vss}
T {4x npn: halves offset} 760 265 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1040 220 0 0 {name=Qckm2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 190 0 0 {name=l11 lab=mn}
C {lab_pin.sym} 1020 220 0 0 {name=l12 lab=ck_n}
C {lab_pin.sym} 1060 250 0 0 {name=l13 lab=tm}
C {lab_pin.sym} 1060 220 0 0 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 220 0 0 {name=Qckm3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 190 0 0 {name=l15 lab=mn}
C {lab_pin.sym} 1280 220 0 0 {name=l16 lab=ck_n}
C {lab_pin.sym} 1320 250 0 0 {name=l17 lab=tm}
C {lab_pin.sym} 1320 220 0 0 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 220 0 0 {name=Qckm4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 190 0 0 {name=l19 lab=mn}
C {lab_pin.sym} 1540 220 0 0 {name=l20 lab=ck_n}
C {lab_pin.sym} 1580 250 0 0 {name=l21 lab=tm}
C {lab_pin.sym} 1580 220 0 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1820 220 0 0 {name=Qckh1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 190 0 0 {name=l23 lab=hm}
C {lab_pin.sym} 1800 220 0 0 {name=l24 lab=ck_p}
C {lab_pin.sym} 1840 250 0 0 {name=l25 lab=tm}
C {lab_pin.sym} 1840 220 0 0 {name=l26 lab=vss}
T {4x npn: halves offset} 1800 265 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2080 220 0 0 {name=Qckh2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2100 190 0 0 {name=l27 lab=hm}
C {lab_pin.sym} 2060 220 0 0 {name=l28 lab=ck_p}
C {lab_pin.sym} 2100 250 0 0 {name=l29 lab=tm}
C {lab_pin.sym} 2100 220 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2340 220 0 0 {name=Qckh3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2360 190 0 0 {name=l31 lab=hm}
C {lab_pin.sym} 2320 220 0 0 {name=l32 lab=ck_p}
C {lab_pin.sym} 2360 250 0 0 {name=l33 lab=tm}
C {lab_pin.sym} 2360 220 0 0 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=Qckh4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 410 0 0 {name=l35 lab=hm}
C {lab_pin.sym} -20 440 0 0 {name=l36 lab=ck_p}
C {lab_pin.sym} 20 470 0 0 {name=l37 lab=tm}
C {lab_pin.sym} 20 440 0 0 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 440 0 0 {name=Qhmp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 410 0 0 {name=l39 lab=mn}
C {lab_pin.sym} 240 440 0 0 {name=l40 lab=mp}
C {lab_pin.sym} 280 470 0 0 {name=l41 lab=hm}
C {lab_pin.sym} 280 440 0 0 {name=l42 lab=vss}
T {1x npn: static in hold} 240 485 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 520 440 0 0 {name=Qhmn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 410 0 0 {name=l43 lab=mp}
C {lab_pin.sym} 500 440 0 0 {name=l44 lab=mn}
C {lab_pin.sym} 540 470 0 0 {name=l45 lab=hm}
C {lab_pin.sym} 540 440 0 0 {name=l46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 440 0 0 {name=Qrm model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 410 0 0 {name=l47 lab=mp}
C {lab_pin.sym} 760 440 0 0 {name=l48 lab=rst}
C {lab_pin.sym} 800 470 0 0 {name=l49 lab=hm}
C {lab_pin.sym} 800 440 0 0 {name=l50 lab=vss}
T {rst high beats mp by 150 mV} 760 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 440 0 0 {name=Mtm l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15p ad=15p ps=103u pd=103u}
C {lab_pin.sym} 1060 410 0 0 {name=l51 lab=tm}
C {lab_pin.sym} 1020 440 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 1060 470 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1060 440 0 0 {name=l54 lab=vss}
T {200 uA tail} 1020 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 440 0 0 {name=Mbm l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
C {lab_pin.sym} 1320 410 0 0 {name=l55 lab=hm}
C {lab_pin.sym} 1280 440 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 1320 470 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1320 440 0 0 {name=l58 lab=vss}
T {25 uA bleed: hm must not float up while idle} 1280 485 0 0 0.15 0.15 {}
T {slave: passes the master while the clock is high} 0 660 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=Rcms w=2e-6 l=1.67e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 850 0 0 {name=l59 lab=vdd25}
C {lab_pin.sym} 0 910 0 0 {name=l60 lab=tops}
T {R 250: q high 150 mV under vdd25} -20 925 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 880 0 0 {name=Rqp w=1e-6 l=1.67e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 850 0 0 {name=l61 lab=tops}
C {lab_pin.sym} 260 910 0 0 {name=l62 lab=q_p}
T {R 500: 300 mV swing} 240 925 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 880 0 0 {name=Rqn w=1e-6 l=1.67e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 850 0 0 {name=l63 lab=tops}
C {lab_pin.sym} 520 910 0 0 {name=l64 lab=q_n}
C {sg13g2_pr/npn13G2.sym} 780 880 0 0 {name=Qcks1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 850 0 0 {name=l65 lab=ts}
C {lab_pin.sym} 760 880 0 0 {name=l66 lab=ck_p}
C {lab_pin.sym} 800 910 0 0 {name=l67 lab=tl}
C {lab_pin.sym} 800 880 0 0 {name=l68 lab=vss}
T {4x npn: halves offset} 760 925 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1040 880 0 0 {name=Qcks2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 850 0 0 {name=l69 lab=ts}
C {lab_pin.sym} 1020 880 0 0 {name=l70 lab=ck_p}
C {lab_pin.sym} 1060 910 0 0 {name=l71 lab=tl}
C {lab_pin.sym} 1060 880 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 880 0 0 {name=Qcks3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 850 0 0 {name=l73 lab=ts}
C {lab_pin.sym} 1280 880 0 0 {name=l74 lab=ck_p}
C {lab_pin.sym} 1320 910 0 0 {name=l75 lab=tl}
C {lab_pin.sym} 1320 880 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 880 0 0 {name=Qcks4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 850 0 0 {name=l77 lab=ts}
C {lab_pin.sym} 1540 880 0 0 {name=l78 lab=ck_p}
C {lab_pin.sym} 1580 910 0 0 {name=l79 lab=tl}
C {lab_pin.sym} 1580 880 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1820 880 0 0 {name=Qckl1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 850 0 0 {name=l81 lab=hs}
C {lab_pin.sym} 1800 880 0 0 {name=l82 lab=ck_n}
C {lab_pin.sym} 1840 910 0 0 {name=l83 lab=tl}
C {lab_pin.sym} 1840 880 0 0 {name=l84 lab=vss}
T {4x npn: halves offset} 1800 925 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2080 880 0 0 {name=Qckl2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2100 850 0 0 {name=l85 lab=hs}
C {lab_pin.sym} 2060 880 0 0 {name=l86 lab=ck_n}
C {lab_pin.sym} 2100 910 0 0 {name=l87 lab=tl}
C {lab_pin.sym} 2100 880 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2340 880 0 0 {name=Qckl3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2360 850 0 0 {name=l89 lab=hs}
C {lab_pin.sym} 2320 880 0 0 {name=l90 lab=ck_n}
C {lab_pin.sym} 2360 910 0 0 {name=l91 lab=tl}
C {lab_pin.sym} 2360 880 0 0 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1100 0 0 {name=Qckl4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1070 0 0 {name=l93 lab=hs}
C {lab_pin.sym} -20 1100 0 0 {name=l94 lab=ck_n}
C {lab_pin.sym} 20 1130 0 0 {name=l95 lab=tl}
C {lab_pin.sym} 20 1100 0 0 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 1100 0 0 {name=Qtp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 1070 0 0 {name=l97 lab=q_n}
C {lab_pin.sym} 240 1100 0 0 {name=l98 lab=mp}
C {lab_pin.sym} 280 1130 0 0 {name=l99 lab=ts}
C {lab_pin.sym} 280 1100 0 0 {name=l100 lab=vss}
T {1x npn: master is settled at the edge} 240 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 520 1100 0 0 {name=Qtn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 1070 0 0 {name=l101 lab=q_p}
C {lab_pin.sym} 500 1100 0 0 {name=l102 lab=mn}
C {lab_pin.sym} 540 1130 0 0 {name=l103 lab=ts}
C {lab_pin.sym} 540 1100 0 0 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 1100 0 0 {name=Qrt model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 1070 0 0 {name=l105 lab=q_p}
C {lab_pin.sym} 760 1100 0 0 {name=l106 lab=rst}
C {lab_pin.sym} 800 1130 0 0 {name=l107 lab=ts}
C {lab_pin.sym} 800 1100 0 0 {name=l108 lab=vss}
T {rst high beats q_p by 150 mV} 760 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1040 1100 0 0 {name=Qhsp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 1070 0 0 {name=l109 lab=q_n}
C {lab_pin.sym} 1020 1100 0 0 {name=l110 lab=q_p}
C {lab_pin.sym} 1060 1130 0 0 {name=l111 lab=hs}
C {lab_pin.sym} 1060 1100 0 0 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 1100 0 0 {name=Qhsn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 1070 0 0 {name=l113 lab=q_p}
C {lab_pin.sym} 1280 1100 0 0 {name=l114 lab=q_n}
C {lab_pin.sym} 1320 1130 0 0 {name=l115 lab=hs}
C {lab_pin.sym} 1320 1100 0 0 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 1100 0 0 {name=Qrh model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 1070 0 0 {name=l117 lab=q_p}
C {lab_pin.sym} 1540 1100 0 0 {name=l118 lab=rst}
C {lab_pin.sym} 1580 1130 0 0 {name=l119 lab=hs}
C {lab_pin.sym} 1580 1100 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1100 0 0 {name=Mts l=1u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=39p ad=39p ps=267.8u pd=267.8u}
C {lab_pin.sym} 1840 1070 0 0 {name=l121 lab=tl}
C {lab_pin.sym} 1800 1100 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 1840 1130 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1840 1100 0 0 {name=l124 lab=vss}
T {600 uA: q settles before reset} 1800 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1100 0 0 {name=Mbt l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
C {lab_pin.sym} 2100 1070 0 0 {name=l125 lab=ts}
C {lab_pin.sym} 2060 1100 0 0 {name=l126 lab=vbn}
C {lab_pin.sym} 2100 1130 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2100 1100 0 0 {name=l128 lab=vss}
T {25 uA bleeds: ts and hs must not float up while idle} 2060 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1100 0 0 {name=Mbh l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
C {lab_pin.sym} 2360 1070 0 0 {name=l129 lab=hs}
C {lab_pin.sym} 2320 1100 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 2360 1130 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2360 1100 0 0 {name=l132 lab=vss}
T {output followers to the pump switches} 0 1320 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1540 0 0 {name=Qop1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1510 0 0 {name=l133 lab=vdd25}
C {lab_pin.sym} -20 1540 0 0 {name=l134 lab=q_p}
C {lab_pin.sym} 20 1570 0 0 {name=l135 lab=o_p}
C {lab_pin.sym} 20 1540 0 0 {name=l136 lab=vss}
T {2x npn: light load on q} -20 1585 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 1540 0 0 {name=Qop2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 1510 0 0 {name=l137 lab=vdd25}
C {lab_pin.sym} 240 1540 0 0 {name=l138 lab=q_p}
C {lab_pin.sym} 280 1570 0 0 {name=l139 lab=o_p}
C {lab_pin.sym} 280 1540 0 0 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 1540 0 0 {name=Qon1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 1510 0 0 {name=l141 lab=vdd25}
C {lab_pin.sym} 500 1540 0 0 {name=l142 lab=q_n}
C {lab_pin.sym} 540 1570 0 0 {name=l143 lab=o_n}
C {lab_pin.sym} 540 1540 0 0 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 1540 0 0 {name=Qon2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 1510 0 0 {name=l145 lab=vdd25}
C {lab_pin.sym} 760 1540 0 0 {name=l146 lab=q_n}
C {lab_pin.sym} 800 1570 0 0 {name=l147 lab=o_n}
C {lab_pin.sym} 800 1540 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1540 0 0 {name=Mop l=1u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9p ad=9p ps=61.8u pd=61.8u}
C {lab_pin.sym} 1060 1510 0 0 {name=l149 lab=o_p}
C {lab_pin.sym} 1020 1540 0 0 {name=l150 lab=vbn}
C {lab_pin.sym} 1060 1570 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1060 1540 0 0 {name=l152 lab=vss}
T {125 uA: slews 20 fF} 1020 1585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1540 0 0 {name=Mon l=1u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9p ad=9p ps=61.8u pd=61.8u}
C {lab_pin.sym} 1320 1510 0 0 {name=l153 lab=o_n}
C {lab_pin.sym} 1280 1540 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 1320 1570 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1320 1540 0 0 {name=l156 lab=vss}
C {capa.sym} 0 1760 0 0 {name=Cw1 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 0 1730 0 0 {name=l157 lab=topm}
C {lab_pin.sym} 0 1790 0 0 {name=l158 lab=vss}
C {capa.sym} 260 1760 0 0 {name=Cw2 m=1 value="\{wire*4f\}"}
C {lab_pin.sym} 260 1730 0 0 {name=l159 lab=mp}
C {lab_pin.sym} 260 1790 0 0 {name=l160 lab=vss}
C {capa.sym} 520 1760 0 0 {name=Cw3 m=1 value="\{wire*4f\}"}
C {lab_pin.sym} 520 1730 0 0 {name=l161 lab=mn}
C {lab_pin.sym} 520 1790 0 0 {name=l162 lab=vss}
C {capa.sym} 780 1760 0 0 {name=Cw4 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 780 1730 0 0 {name=l163 lab=tm}
C {lab_pin.sym} 780 1790 0 0 {name=l164 lab=vss}
C {capa.sym} 1040 1760 0 0 {name=Cw5 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1040 1730 0 0 {name=l165 lab=hm}
C {lab_pin.sym} 1040 1790 0 0 {name=l166 lab=vss}
C {capa.sym} 1300 1760 0 0 {name=Cw6 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1300 1730 0 0 {name=l167 lab=tops}
C {lab_pin.sym} 1300 1790 0 0 {name=l168 lab=vss}
C {capa.sym} 1560 1760 0 0 {name=Cw7 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 1560 1730 0 0 {name=l169 lab=q_p}
C {lab_pin.sym} 1560 1790 0 0 {name=l170 lab=vss}
C {capa.sym} 1820 1760 0 0 {name=Cw8 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 1820 1730 0 0 {name=l171 lab=q_n}
C {lab_pin.sym} 1820 1790 0 0 {name=l172 lab=vss}
C {capa.sym} 2080 1760 0 0 {name=Cw9 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 2080 1730 0 0 {name=l173 lab=ts}
C {lab_pin.sym} 2080 1790 0 0 {name=l174 lab=vss}
C {capa.sym} 2340 1760 0 0 {name=Cw10 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 2340 1730 0 0 {name=l175 lab=hs}
C {lab_pin.sym} 2340 1790 0 0 {name=l176 lab=vss}
C {capa.sym} 0 1980 0 0 {name=Cw11 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 0 1950 0 0 {name=l177 lab=tl}
C {lab_pin.sym} 0 2010 0 0 {name=l178 lab=vss}
C {capa.sym} 260 1980 0 0 {name=Cw12 m=1 value="\{wire*5f\}"}
C {lab_pin.sym} 260 1950 0 0 {name=l179 lab=o_p}
C {lab_pin.sym} 260 2010 0 0 {name=l180 lab=vss}
C {capa.sym} 520 1980 0 0 {name=Cw13 m=1 value="\{wire*5f\}"}
C {lab_pin.sym} 520 1950 0 0 {name=l181 lab=o_n}
C {lab_pin.sym} 520 2010 0 0 {name=l182 lab=vss}
C {capa.sym} 780 1980 0 0 {name=Cw14 m=1 value="\{wire*6f\}"}
C {lab_pin.sym} 780 1950 0 0 {name=l183 lab=ck_p}
C {lab_pin.sym} 780 2010 0 0 {name=l184 lab=vss}
C {capa.sym} 1040 1980 0 0 {name=Cw15 m=1 value="\{wire*6f\}"}
C {lab_pin.sym} 1040 1950 0 0 {name=l185 lab=ck_n}
C {lab_pin.sym} 1040 2010 0 0 {name=l186 lab=vss}
C {capa.sym} 1300 1980 0 0 {name=Cw16 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1300 1950 0 0 {name=l187 lab=rst}
C {lab_pin.sym} 1300 2010 0 0 {name=l188 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck_n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=rst}
C {opin.sym} -400 120 0 0 {name=p4 lab=q_p}
C {opin.sym} -400 160 0 0 {name=p5 lab=q_n}
C {opin.sym} -400 200 0 0 {name=p6 lab=o_p}
C {opin.sym} -400 240 0 0 {name=p7 lab=o_n}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vbn}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd25}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
