v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=ib_inbuf}
C {opin.sym} -400 40 0 0 {name=p2 lab=ib_div2}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib_vcdl}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_pfd}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_cp}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_phases}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib_div32}
C {opin.sym} -400 280 0 0 {name=p8 lab=vpre}
C {opin.sym} -400 320 0 0 {name=p9 lab=vfix}
C {opin.sym} -400 360 0 0 {name=p10 lab=vref0}
C {opin.sym} -400 400 0 0 {name=p11 lab=vref1}
C {opin.sym} -400 440 0 0 {name=p12 lab=vref2}
C {opin.sym} -400 480 0 0 {name=p13 lab=vref3}
C {ipin.sym} -400 520 0 0 {name=p14 lab=vbg}
C {ipin.sym} -400 560 0 0 {name=p15 lab=nbias}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vdd25}
C {iopin.sym} -400 640 0 0 {name=p17 lab=vss}
T {VBG to current} -40 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.0p ad=6.0p ps=40.6u pd=40.6u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vi_diode}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sense}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vi_tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {20/2: VGS low enough at ss_cold} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M2 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.0p ad=6.0p ps=40.6u pd=40.6u}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=pgate}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=vbg}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vi_tail}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {same as M1} 280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=vi_diode}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vi_diode}
C {lab_pin.sym} 660 -30 0 0 {name=l11 lab=vdd25}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd25}
T {8/2 at 20 uA} 600 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=pgate}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=vi_diode}
C {lab_pin.sym} 980 -30 0 0 {name=l15 lab=vdd25}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd25}
T {same as M3} 920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M5 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=25.8u pd=25.8u}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=vi_tail}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {4 units: 40 uA, faster pgate slew} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M6 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.0p ad=9.0p ps=61.8u pd=61.8u}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=sense}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=vdd25}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd25}
T {40/2: 100 uA, saturated at 0.7 V} 1560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=1e-6 l=46.44e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 230 0 0 {name=l25 lab=sense}
C {lab_pin.sym} 0 290 0 0 {name=l26 lab=vss}
T {R1: VBG/100 uA} -40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 260 0 0 {name=C1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l27 lab=pgate}
C {lab_pin.sym} 320 290 0 0 {name=l28 lab=vdd25}
T {0.25 pF: mirror gates add 2 pF} 280 305 0 0 0.2 0.2 {}
T {block currents, 100 uA each} -40 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M7 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.0p ad=9.0p ps=61.8u pd=61.8u}
C {lab_pin.sym} 20 550 0 0 {name=l29 lab=ib_inbuf}
C {lab_pin.sym} -20 520 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} 20 490 0 0 {name=l31 lab=vdd25}
C {lab_pin.sym} 20 520 0 0 {name=l32 lab=vdd25}
T {copy of M6, L 2u for rout} -40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 520 0 0 {name=M8 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.0p ad=9.0p ps=61.8u pd=61.8u}
C {lab_pin.sym} 340 550 0 0 {name=l33 lab=ib_div2}
C {lab_pin.sym} 300 520 0 0 {name=l34 lab=pgate}
C {lab_pin.sym} 340 490 0 0 {name=l35 lab=vdd25}
C {lab_pin.sym} 340 520 0 0 {name=l36 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 520 0 0 {name=M9 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.0p ad=9.0p ps=61.8u pd=61.8u}
C {lab_pin.sym} 660 550 0 0 {name=l37 lab=ib_vcdl}
C {lab_pin.sym} 620 520 0 0 {name=l38 lab=pgate}
C {lab_pin.sym} 660 490 0 0 {name=l39 lab=vdd25}
C {lab_pin.sym} 660 520 0 0 {name=l40 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 520 0 0 {name=M10 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.0p ad=9.0p ps=61.8u pd=61.8u}
C {lab_pin.sym} 980 550 0 0 {name=l41 lab=ib_pfd}
C {lab_pin.sym} 940 520 0 0 {name=l42 lab=pgate}
C {lab_pin.sym} 980 490 0 0 {name=l43 lab=vdd25}
C {lab_pin.sym} 980 520 0 0 {name=l44 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 520 0 0 {name=M11 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.0p ad=9.0p ps=61.8u pd=61.8u}
C {lab_pin.sym} 1300 550 0 0 {name=l45 lab=ib_cp}
C {lab_pin.sym} 1260 520 0 0 {name=l46 lab=pgate}
C {lab_pin.sym} 1300 490 0 0 {name=l47 lab=vdd25}
C {lab_pin.sym} 1300 520 0 0 {name=l48 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 520 0 0 {name=M12 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.0p ad=9.0p ps=61.8u pd=61.8u}
C {lab_pin.sym} 1620 550 0 0 {name=l49 lab=ib_phases}
C {lab_pin.sym} 1580 520 0 0 {name=l50 lab=pgate}
C {lab_pin.sym} 1620 490 0 0 {name=l51 lab=vdd25}
C {lab_pin.sym} 1620 520 0 0 {name=l52 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=M13 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.0p ad=9.0p ps=61.8u pd=61.8u}
C {lab_pin.sym} 20 810 0 0 {name=l53 lab=ib_div32}
C {lab_pin.sym} -20 780 0 0 {name=l54 lab=pgate}
C {lab_pin.sym} 20 750 0 0 {name=l55 lab=vdd25}
C {lab_pin.sym} 20 780 0 0 {name=l56 lab=vdd25}
T {ladder, 25 uA} -40 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=M14 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.0p ad=9.0p ps=61.8u pd=61.8u}
C {lab_pin.sym} 20 1070 0 0 {name=l57 lab=vref3}
C {lab_pin.sym} -20 1040 0 0 {name=l58 lab=pgate}
C {lab_pin.sym} 20 1010 0 0 {name=l59 lab=vdd25}
C {lab_pin.sym} 20 1040 0 0 {name=l60 lab=vdd25}
T {copy of M6: 100 uA, 4x faster ladder} -40 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1040 0 0 {name=R2 w=4e-6 l=22.986e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 320 1010 0 0 {name=l61 lab=vref3}
C {lab_pin.sym} 320 1070 0 0 {name=l62 lab=vref2}
T {1.7 to 1.55 V} 280 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1040 0 0 {name=R3 w=4e-6 l=38.489e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 640 1010 0 0 {name=l63 lab=vref2}
C {lab_pin.sym} 640 1070 0 0 {name=l64 lab=fix_tap}
T {1.55 to 1.3 V} 600 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1040 0 0 {name=R4 w=4e-6 l=38.489e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 960 1010 0 0 {name=l65 lab=fix_tap}
C {lab_pin.sym} 960 1070 0 0 {name=l66 lab=vref1}
T {1.3 to 1.05 V} 920 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1040 0 0 {name=R5 w=4e-6 l=22.986e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1280 1010 0 0 {name=l67 lab=vref1}
C {lab_pin.sym} 1280 1070 0 0 {name=l68 lab=vref0}
T {1.05 to 0.9 V} 1240 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1040 0 0 {name=R6 w=4e-6 l=139.256e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1600 1010 0 0 {name=l69 lab=vref0}
C {lab_pin.sym} 1600 1070 0 0 {name=l70 lab=vss}
T {0.9 V to ground} 1560 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l71 lab=vref0}
C {lab_pin.sym} 0 1330 0 0 {name=l72 lab=vss}
T {0.2 pF: comparator kickback} -40 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1300 0 0 {name=C3 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l73 lab=vref1}
C {lab_pin.sym} 320 1330 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 1300 0 0 {name=C4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 0 {name=l75 lab=vref2}
C {lab_pin.sym} 640 1330 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1300 0 0 {name=C5 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1270 0 0 {name=l77 lab=vref3}
C {lab_pin.sym} 960 1330 0 0 {name=l78 lab=vss}
T {vfix buffer} -40 1470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=M20 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.0p ad=6.0p ps=40.6u pd=40.6u}
C {lab_pin.sym} 20 1530 0 0 {name=l79 lab=fix_diode}
C {lab_pin.sym} -20 1560 0 0 {name=l80 lab=vfix}
C {lab_pin.sym} 20 1590 0 0 {name=l81 lab=fix_tail}
C {lab_pin.sym} 20 1560 0 0 {name=l82 lab=vss}
T {20/2: offset, headroom} -40 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1560 0 0 {name=M21 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.0p ad=6.0p ps=40.6u pd=40.6u}
C {lab_pin.sym} 340 1530 0 0 {name=l83 lab=fix_stage}
C {lab_pin.sym} 300 1560 0 0 {name=l84 lab=fix_tap}
C {lab_pin.sym} 340 1590 0 0 {name=l85 lab=fix_tail}
C {lab_pin.sym} 340 1560 0 0 {name=l86 lab=vss}
T {same as M20} 280 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1560 0 0 {name=M22 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 660 1590 0 0 {name=l87 lab=fix_diode}
C {lab_pin.sym} 620 1560 0 0 {name=l88 lab=fix_diode}
C {lab_pin.sym} 660 1530 0 0 {name=l89 lab=vdd25}
C {lab_pin.sym} 660 1560 0 0 {name=l90 lab=vdd25}
T {8/2 at 10 uA: density of M25} 600 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1560 0 0 {name=M23 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 980 1590 0 0 {name=l91 lab=fix_stage}
C {lab_pin.sym} 940 1560 0 0 {name=l92 lab=fix_diode}
C {lab_pin.sym} 980 1530 0 0 {name=l93 lab=vdd25}
C {lab_pin.sym} 980 1560 0 0 {name=l94 lab=vdd25}
T {same as M22} 920 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1560 0 0 {name=M24 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=17.2u pd=17.2u}
C {lab_pin.sym} 1300 1530 0 0 {name=l95 lab=fix_tail}
C {lab_pin.sym} 1260 1560 0 0 {name=l96 lab=nbias}
C {lab_pin.sym} 1300 1590 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1300 1560 0 0 {name=l98 lab=vss}
T {2 units: 20 uA, power-up slew} 1240 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1560 0 0 {name=M25 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.0p ad=9.0p ps=61.8u pd=61.8u}
C {lab_pin.sym} 1620 1590 0 0 {name=l99 lab=vfix}
C {lab_pin.sym} 1580 1560 0 0 {name=l100 lab=fix_stage}
C {lab_pin.sym} 1620 1530 0 0 {name=l101 lab=vdd25}
C {lab_pin.sym} 1620 1560 0 0 {name=l102 lab=vdd25}
T {100 uA at the density of M23} 1560 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=M26 l=2u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=7.2p ps=51.6u pd=51.6u}
C {lab_pin.sym} 20 1790 0 0 {name=l103 lab=vfix}
C {lab_pin.sym} -20 1820 0 0 {name=l104 lab=sink_bias}
C {lab_pin.sym} 20 1850 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 20 1820 0 0 {name=l106 lab=vss}
T {4x M16: 100 uA} -40 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1820 0 0 {name=C20 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l107 lab=fix_stage}
C {lab_pin.sym} 320 1850 0 0 {name=l108 lab=fix_zero}
T {Miller 1.5 pF} 280 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1820 0 0 {name=R20 w=1e-6 l=15.3e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 640 1790 0 0 {name=l109 lab=fix_zero}
C {lab_pin.sym} 640 1850 0 0 {name=l110 lab=vfix}
T {zero into the LHP} 600 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1820 0 0 {name=C21 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1790 0 0 {name=l111 lab=vfix}
C {lab_pin.sym} 960 1850 0 0 {name=l112 lab=vss}
T {2 pF: takes the pump steps} 920 1865 0 0 0.2 0.2 {}
T {vpre buffer} -40 1990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=M30 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.0p ad=6.0p ps=40.6u pd=40.6u}
C {lab_pin.sym} 20 2050 0 0 {name=l113 lab=pre_diode}
C {lab_pin.sym} -20 2080 0 0 {name=l114 lab=pre_feedback}
C {lab_pin.sym} 20 2110 0 0 {name=l115 lab=pre_tail_a}
C {lab_pin.sym} 20 2080 0 0 {name=l116 lab=vss}
T {20/2: offset, headroom} -40 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2080 0 0 {name=M31 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.0p ad=6.0p ps=40.6u pd=40.6u}
C {lab_pin.sym} 340 2050 0 0 {name=l117 lab=pre_stage}
C {lab_pin.sym} 300 2080 0 0 {name=l118 lab=fix_tap}
C {lab_pin.sym} 340 2110 0 0 {name=l119 lab=pre_tail_b}
C {lab_pin.sym} 340 2080 0 0 {name=l120 lab=vss}
T {same as M30} 280 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2080 0 0 {name=M32 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
C {lab_pin.sym} 660 2110 0 0 {name=l121 lab=pre_diode}
C {lab_pin.sym} 620 2080 0 0 {name=l122 lab=pre_diode}
C {lab_pin.sym} 660 2050 0 0 {name=l123 lab=vdd25}
C {lab_pin.sym} 660 2080 0 0 {name=l124 lab=vdd25}
T {16/2 at 20 uA: density of M35} 600 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2080 0 0 {name=M33 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
C {lab_pin.sym} 980 2110 0 0 {name=l125 lab=pre_stage}
C {lab_pin.sym} 940 2080 0 0 {name=l126 lab=pre_diode}
C {lab_pin.sym} 980 2050 0 0 {name=l127 lab=vdd25}
C {lab_pin.sym} 980 2080 0 0 {name=l128 lab=vdd25}
T {same as M32} 920 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2080 0 0 {name=M34 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=17.2u pd=17.2u}
C {lab_pin.sym} 1300 2050 0 0 {name=l129 lab=pre_tail_a}
C {lab_pin.sym} 1260 2080 0 0 {name=l130 lab=nbias}
C {lab_pin.sym} 1300 2110 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1300 2080 0 0 {name=l132 lab=vss}
T {2 units: 20 uA per side} 1240 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2080 0 0 {name=M35 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.0p ad=21.0p ps=144.2u pd=144.2u}
C {lab_pin.sym} 1620 2110 0 0 {name=l133 lab=vpre}
C {lab_pin.sym} 1580 2080 0 0 {name=l134 lab=pre_stage}
C {lab_pin.sym} 1620 2050 0 0 {name=l135 lab=vdd25}
C {lab_pin.sym} 1620 2080 0 0 {name=l136 lab=vdd25}
T {300 uA: fast return after a preset} 1560 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2340 0 0 {name=M36 l=2u w=120u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=19.2p ad=19.2p ps=137.6u pd=137.6u}
C {lab_pin.sym} 20 2310 0 0 {name=l137 lab=vpre}
C {lab_pin.sym} -20 2340 0 0 {name=l138 lab=sink_bias}
C {lab_pin.sym} 20 2370 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 20 2340 0 0 {name=l140 lab=vss}
T {12x M16: 300 uA} -40 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 2340 0 0 {name=C30 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2310 0 0 {name=l141 lab=pre_stage}
C {lab_pin.sym} 320 2370 0 0 {name=l142 lab=pre_zero}
T {Miller 0.5 pF} 280 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2340 0 0 {name=R30 w=1e-6 l=25e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 640 2310 0 0 {name=l143 lab=pre_zero}
C {lab_pin.sym} 640 2370 0 0 {name=l144 lab=vpre}
T {6.5 k: zero into the LHP} 600 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 2340 0 0 {name=C31 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2310 0 0 {name=l145 lab=vpre}
C {lab_pin.sym} 960 2370 0 0 {name=l146 lab=vss}
T {2 pF: takes the preset steps} 920 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 2340 0 0 {name=R32 w=1e-6 l=97.04e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1280 2310 0 0 {name=l147 lab=vpre}
C {lab_pin.sym} 1280 2370 0 0 {name=l148 lab=pre_feedback}
T {gain 18/13 from the 1.3 V tap} 1240 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2340 0 0 {name=R33 w=1e-6 l=252.74e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1600 2310 0 0 {name=l149 lab=pre_feedback}
C {lab_pin.sym} 1600 2370 0 0 {name=l150 lab=vss}
T {20 uA divider} 1560 2385 0 0 0.2 0.2 {}
T {wire loads} -40 2510 0 0 0.3 0.3 {}
C {capa.sym} 0 2600 0 0 {name=Cw1 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 0 2570 0 0 {name=l151 lab=fix_diode}
C {lab_pin.sym} 0 2630 0 0 {name=l152 lab=vss}
C {capa.sym} 320 2600 0 0 {name=Cw2 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 320 2570 0 0 {name=l153 lab=fix_stage}
C {lab_pin.sym} 320 2630 0 0 {name=l154 lab=vss}
C {capa.sym} 640 2600 0 0 {name=Cw3 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 640 2570 0 0 {name=l155 lab=fix_tail}
C {lab_pin.sym} 640 2630 0 0 {name=l156 lab=vss}
C {capa.sym} 960 2600 0 0 {name=Cw4 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 960 2570 0 0 {name=l157 lab=fix_tap}
C {lab_pin.sym} 960 2630 0 0 {name=l158 lab=vss}
C {capa.sym} 1280 2600 0 0 {name=Cw5 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1280 2570 0 0 {name=l159 lab=fix_zero}
C {lab_pin.sym} 1280 2630 0 0 {name=l160 lab=vss}
C {capa.sym} 1600 2600 0 0 {name=Cw6 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 1600 2570 0 0 {name=l161 lab=ib_cp}
C {lab_pin.sym} 1600 2630 0 0 {name=l162 lab=vss}
C {capa.sym} 0 2860 0 0 {name=Cw7 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 0 2830 0 0 {name=l163 lab=ib_div2}
C {lab_pin.sym} 0 2890 0 0 {name=l164 lab=vss}
C {capa.sym} 320 2860 0 0 {name=Cw8 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 320 2830 0 0 {name=l165 lab=ib_div32}
C {lab_pin.sym} 320 2890 0 0 {name=l166 lab=vss}
C {capa.sym} 640 2860 0 0 {name=Cw9 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 640 2830 0 0 {name=l167 lab=ib_inbuf}
C {lab_pin.sym} 640 2890 0 0 {name=l168 lab=vss}
C {capa.sym} 960 2860 0 0 {name=Cw10 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 960 2830 0 0 {name=l169 lab=ib_pfd}
C {lab_pin.sym} 960 2890 0 0 {name=l170 lab=vss}
C {capa.sym} 1280 2860 0 0 {name=Cw11 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 1280 2830 0 0 {name=l171 lab=ib_phases}
C {lab_pin.sym} 1280 2890 0 0 {name=l172 lab=vss}
C {capa.sym} 1600 2860 0 0 {name=Cw12 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 1600 2830 0 0 {name=l173 lab=ib_vcdl}
C {lab_pin.sym} 1600 2890 0 0 {name=l174 lab=vss}
C {capa.sym} 0 3120 0 0 {name=Cw13 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 0 3090 0 0 {name=l175 lab=nbias}
C {lab_pin.sym} 0 3150 0 0 {name=l176 lab=vss}
C {capa.sym} 320 3120 0 0 {name=Cw14 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 320 3090 0 0 {name=l177 lab=pgate}
C {lab_pin.sym} 320 3150 0 0 {name=l178 lab=vss}
C {capa.sym} 640 3120 0 0 {name=Cw15 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 640 3090 0 0 {name=l179 lab=pre_diode}
C {lab_pin.sym} 640 3150 0 0 {name=l180 lab=vss}
C {capa.sym} 960 3120 0 0 {name=Cw16 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 960 3090 0 0 {name=l181 lab=pre_feedback}
C {lab_pin.sym} 960 3150 0 0 {name=l182 lab=vss}
C {capa.sym} 1280 3120 0 0 {name=Cw17 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1280 3090 0 0 {name=l183 lab=pre_stage}
C {lab_pin.sym} 1280 3150 0 0 {name=l184 lab=vss}
C {capa.sym} 1600 3120 0 0 {name=Cw18 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1600 3090 0 0 {name=l185 lab=pre_tail_a}
C {lab_pin.sym} 1600 3150 0 0 {name=l186 lab=vss}
C {capa.sym} 0 3380 0 0 {name=Cw19 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 0 3350 0 0 {name=l187 lab=pre_zero}
C {lab_pin.sym} 0 3410 0 0 {name=l188 lab=vss}
C {capa.sym} 320 3380 0 0 {name=Cw20 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 320 3350 0 0 {name=l189 lab=sense}
C {lab_pin.sym} 320 3410 0 0 {name=l190 lab=vss}
C {capa.sym} 640 3380 0 0 {name=Cw21 m=1 value="\{wire*5f\}"}
C {lab_pin.sym} 640 3350 0 0 {name=l191 lab=vbg}
C {lab_pin.sym} 640 3410 0 0 {name=l192 lab=vss}
C {capa.sym} 960 3380 0 0 {name=Cw22 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 960 3350 0 0 {name=l193 lab=vfix}
C {lab_pin.sym} 960 3410 0 0 {name=l194 lab=vss}
C {capa.sym} 1280 3380 0 0 {name=Cw23 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1280 3350 0 0 {name=l195 lab=vi_diode}
C {lab_pin.sym} 1280 3410 0 0 {name=l196 lab=vss}
C {capa.sym} 1600 3380 0 0 {name=Cw24 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1600 3350 0 0 {name=l197 lab=vi_tail}
C {lab_pin.sym} 1600 3410 0 0 {name=l198 lab=vss}
C {capa.sym} 0 3640 0 0 {name=Cw25 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 0 3610 0 0 {name=l199 lab=vpre}
C {lab_pin.sym} 0 3670 0 0 {name=l200 lab=vss}
C {capa.sym} 320 3640 0 0 {name=Cw26 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 320 3610 0 0 {name=l201 lab=vref0}
C {lab_pin.sym} 320 3670 0 0 {name=l202 lab=vss}
C {capa.sym} 640 3640 0 0 {name=Cw27 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 640 3610 0 0 {name=l203 lab=vref1}
C {lab_pin.sym} 640 3670 0 0 {name=l204 lab=vss}
C {capa.sym} 960 3640 0 0 {name=Cw28 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 960 3610 0 0 {name=l205 lab=vref2}
C {lab_pin.sym} 960 3670 0 0 {name=l206 lab=vss}
C {capa.sym} 1280 3640 0 0 {name=Cw29 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 1280 3610 0 0 {name=l207 lab=vref3}
C {lab_pin.sym} 1280 3670 0 0 {name=l208 lab=vss}
C {capa.sym} 1600 3640 0 0 {name=Cw30 m=1 value="\{wire*10f\}"}
C {lab_pin.sym} 1600 3610 0 0 {name=l300 lab=sink_bias}
C {lab_pin.sym} 1600 3670 0 0 {name=l301 lab=vss}
C {capa.sym} 0 3900 0 0 {name=Cw31 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 0 3870 0 0 {name=l302 lab=kick}
C {lab_pin.sym} 0 3930 0 0 {name=l303 lab=vss}
C {capa.sym} 320 3900 0 0 {name=Cw32 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 320 3870 0 0 {name=l304 lab=pre_tail_b}
C {lab_pin.sym} 320 3930 0 0 {name=l305 lab=vss}
T {current start-up} -40 4030 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4120 0 0 {name=M17 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 4090 0 0 {name=l306 lab=pgate}
C {lab_pin.sym} -20 4120 0 0 {name=l307 lab=kick}
C {lab_pin.sym} 20 4150 0 0 {name=l308 lab=vss}
C {lab_pin.sym} 20 4120 0 0 {name=l309 lab=vss}
T {pulls pgate down at power-up} -40 4165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 4120 0 0 {name=M18 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u}
C {lab_pin.sym} 340 4090 0 0 {name=l310 lab=vdd25}
C {lab_pin.sym} 300 4120 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 340 4150 0 0 {name=l312 lab=kick}
C {lab_pin.sym} 340 4120 0 0 {name=l313 lab=vdd25}
T {weak pull-up, 1.5 uA} 280 4165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 4120 0 0 {name=M19 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 660 4090 0 0 {name=l314 lab=kick}
C {lab_pin.sym} 620 4120 0 0 {name=l315 lab=sense}
C {lab_pin.sym} 660 4150 0 0 {name=l316 lab=vss}
C {lab_pin.sym} 660 4120 0 0 {name=l317 lab=vss}
T {lets go once sense is up} 600 4165 0 0 0.2 0.2 {}
T {sink bias} -40 4290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4380 0 0 {name=M15 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.0p ad=3.0p ps=20.6u pd=20.6u}
C {lab_pin.sym} 20 4350 0 0 {name=l318 lab=vdd25}
C {lab_pin.sym} -20 4380 0 0 {name=l319 lab=pgate}
C {lab_pin.sym} 20 4410 0 0 {name=l320 lab=sink_bias}
C {lab_pin.sym} 20 4380 0 0 {name=l321 lab=vdd25}
T {one finger of M6: 25 uA} -40 4425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 4380 0 0 {name=M16 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.0p ad=3.0p ps=21.2u pd=21.2u}
C {lab_pin.sym} 340 4350 0 0 {name=l322 lab=sink_bias}
C {lab_pin.sym} 300 4380 0 0 {name=l323 lab=sink_bias}
C {lab_pin.sym} 340 4410 0 0 {name=l324 lab=vss}
C {lab_pin.sym} 340 4380 0 0 {name=l325 lab=vss}
T {sinks off nbias: fast power-up} 280 4425 0 0 0.2 0.2 {}
T {vpre pair degeneration} -40 4550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4640 0 0 {name=M37 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=17.2u pd=17.2u}
C {lab_pin.sym} 20 4610 0 0 {name=l326 lab=pre_tail_b}
C {lab_pin.sym} -20 4640 0 0 {name=l327 lab=nbias}
C {lab_pin.sym} 20 4670 0 0 {name=l328 lab=vss}
C {lab_pin.sym} 20 4640 0 0 {name=l329 lab=vss}
T {same as M34} -40 4685 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 4640 0 0 {name=R34 w=1e-6 l=39e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 320 4610 0 0 {name=l330 lab=pre_tail_a}
C {lab_pin.sym} 320 4670 0 0 {name=l331 lab=pre_tail_b}
T {10 k: pair stays linear on a preset} 280 4685 0 0 0.2 0.2 {}
