v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {4x npn a side: halves offset} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=out_n}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=out_n}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=in_p}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=out_n}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=in_p}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=out_p}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=in_n}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=out_p}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=in_n}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=out_p}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=in_n}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1820 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=out_p}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=in_n}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M1 l=0.45u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.4p ad=5.4p ps=37.8u pd=37.8u}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=out_p}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=vpb}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=vdd25}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd25}
T {triode load, about 600 ohm at vpb} 40 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=M2 l=0.45u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.4p ad=5.4p ps=37.8u pd=37.8u}
C {lab_pin.sym} 280 230 0 0 {name=l37 lab=out_n}
C {lab_pin.sym} 240 200 0 0 {name=l38 lab=vpb}
C {lab_pin.sym} 280 170 0 0 {name=l39 lab=vdd25}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=M3 l=0.5u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.4p ad=5.4p ps=37.8u pd=37.8u}
C {lab_pin.sym} 540 170 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 500 200 0 0 {name=l42 lab=vnt}
C {lab_pin.sym} 540 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l44 lab=vss}
T {copy of the vnt diode: 0.5 mA, short for a fast vnt} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 200 0 0 {name=CFp model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l45 lab=out_p}
C {lab_pin.sym} 780 230 0 0 {name=l46 lab=vss}
T {fixed cmim 2.0 um: with the drawn wiring, sets band 0} 820 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=Cp0 model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l47 lab=out_p}
C {lab_pin.sym} 1040 230 0 0 {name=l48 lab=bank_p0}
T {band bank: binary cmim} 1080 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MSp0 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 1320 170 0 0 {name=l49 lab=bank_p0}
C {lab_pin.sym} 1280 200 0 0 {name=l50 lab=band_h0}
C {lab_pin.sym} 1320 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l52 lab=vss}
T {switch: R*C well under a stage delay} 1340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1560 200 0 0 {name=Cp1 model=cap_cmim w=4.4e-6 l=8.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 170 0 0 {name=l53 lab=out_p}
C {lab_pin.sym} 1560 230 0 0 {name=l54 lab=bank_p1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 200 0 0 {name=MSp1 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.4p ad=5.4p ps=37.8u pd=37.8u}
C {lab_pin.sym} 1840 170 0 0 {name=l55 lab=bank_p1}
C {lab_pin.sym} 1800 200 0 0 {name=l56 lab=band_h1}
C {lab_pin.sym} 1840 230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Cp2 model=cap_cmim w=8.8e-6 l=8.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l59 lab=out_p}
C {lab_pin.sym} 0 430 0 0 {name=l60 lab=bank_p2}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=MSp2 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=7.2p ps=49.8u pd=49.8u}
C {lab_pin.sym} 280 370 0 0 {name=l61 lab=bank_p2}
C {lab_pin.sym} 240 400 0 0 {name=l62 lab=band_h2}
C {lab_pin.sym} 280 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 400 0 0 {name=CFn model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l65 lab=out_n}
C {lab_pin.sym} 520 430 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 400 0 0 {name=Cn0 model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 370 0 0 {name=l67 lab=out_n}
C {lab_pin.sym} 780 430 0 0 {name=l68 lab=bank_n0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MSn0 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 1060 370 0 0 {name=l69 lab=bank_n0}
C {lab_pin.sym} 1020 400 0 0 {name=l70 lab=band_h0}
C {lab_pin.sym} 1060 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=Cn1 model=cap_cmim w=4.4e-6 l=8.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l73 lab=out_n}
C {lab_pin.sym} 1300 430 0 0 {name=l74 lab=bank_n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 400 0 0 {name=MSn1 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.4p ad=5.4p ps=37.8u pd=37.8u}
C {lab_pin.sym} 1580 370 0 0 {name=l75 lab=bank_n1}
C {lab_pin.sym} 1540 400 0 0 {name=l76 lab=band_h1}
C {lab_pin.sym} 1580 430 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 400 0 0 {name=Cn2 model=cap_cmim w=8.8e-6 l=8.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l79 lab=out_n}
C {lab_pin.sym} 1820 430 0 0 {name=l80 lab=bank_n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MSn2 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=7.2p ps=49.8u pd=49.8u}
C {lab_pin.sym} 20 570 0 0 {name=l81 lab=bank_n2}
C {lab_pin.sym} -20 600 0 0 {name=l82 lab=band_h2}
C {lab_pin.sym} 20 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l84 lab=vss}
T {output wiring: with the inputs' 2 fF each, 19 fF to vss stand for the drawn 27 fF a phase node (line decks within 2.4%)} 260 520 0 0 0.15 0.15 {}
C {capa.sym} 260 600 0 0 {name=Cw_out_p m=1 value="\{wire*15f\}"}
C {lab_pin.sym} 260 570 0 0 {name=l85 lab=out_p}
C {lab_pin.sym} 260 630 0 0 {name=l86 lab=vss}
C {capa.sym} 520 600 0 0 {name=Cw_out_n m=1 value="\{wire*15f\}"}
C {lab_pin.sym} 520 570 0 0 {name=l87 lab=out_n}
C {lab_pin.sym} 520 630 0 0 {name=l88 lab=vss}
C {capa.sym} 780 600 0 0 {name=Cw_tail m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 780 570 0 0 {name=l89 lab=tail}
C {lab_pin.sym} 780 630 0 0 {name=l90 lab=vss}
C {capa.sym} 1040 600 0 0 {name=Cw_vpb m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1040 570 0 0 {name=l91 lab=vpb}
C {lab_pin.sym} 1040 630 0 0 {name=l92 lab=vss}
C {capa.sym} 1300 600 0 0 {name=Cw_vnt m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1300 570 0 0 {name=l93 lab=vnt}
C {lab_pin.sym} 1300 630 0 0 {name=l94 lab=vss}
C {capa.sym} 1560 600 0 0 {name=Cw_band_h0 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1560 570 0 0 {name=l95 lab=band_h0}
C {lab_pin.sym} 1560 630 0 0 {name=l96 lab=vss}
C {capa.sym} 1820 600 0 0 {name=Cw_band_h1 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1820 570 0 0 {name=l97 lab=band_h1}
C {lab_pin.sym} 1820 630 0 0 {name=l98 lab=vss}
C {capa.sym} 0 800 0 0 {name=Cw_band_h2 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 0 770 0 0 {name=l99 lab=band_h2}
C {lab_pin.sym} 0 830 0 0 {name=l100 lab=vss}
C {capa.sym} 260 800 0 0 {name=Cw_bank_p0 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 260 770 0 0 {name=l101 lab=bank_p0}
C {lab_pin.sym} 260 830 0 0 {name=l102 lab=vss}
C {capa.sym} 520 800 0 0 {name=Cw_bank_p1 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 520 770 0 0 {name=l103 lab=bank_p1}
C {lab_pin.sym} 520 830 0 0 {name=l104 lab=vss}
C {capa.sym} 780 800 0 0 {name=Cw_bank_p2 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 780 770 0 0 {name=l105 lab=bank_p2}
C {lab_pin.sym} 780 830 0 0 {name=l106 lab=vss}
C {capa.sym} 1040 800 0 0 {name=Cw_bank_n0 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1040 770 0 0 {name=l107 lab=bank_n0}
C {lab_pin.sym} 1040 830 0 0 {name=l108 lab=vss}
C {capa.sym} 1300 800 0 0 {name=Cw_bank_n1 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1300 770 0 0 {name=l109 lab=bank_n1}
C {lab_pin.sym} 1300 830 0 0 {name=l110 lab=vss}
C {capa.sym} 1560 800 0 0 {name=Cw_bank_n2 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1560 770 0 0 {name=l111 lab=bank_n2}
C {lab_pin.sym} 1560 830 0 0 {name=l112 lab=vss}
C {capa.sym} 1820 800 0 0 {name=Cw_in_p m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1820 770 0 0 {name=l113 lab=in_p}
C {lab_pin.sym} 1820 830 0 0 {name=l114 lab=vss}
C {capa.sym} 0 1000 0 0 {name=Cw_in_n m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 0 970 0 0 {name=l115 lab=in_n}
C {lab_pin.sym} 0 1030 0 0 {name=l116 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=in_n}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=vpb}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=vnt}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=band_h0}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=band_h1}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=band_h2}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vdd25}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vss}
C {opin.sym} -400 60 0 0 {name=p10 lab=out_p}
C {opin.sym} -400 100 0 0 {name=p11 lab=out_n}
