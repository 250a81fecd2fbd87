v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Qinp1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=col_n}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=ckin_p}
C {lab_pin.sym} 20 430 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=Qinn1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 370 0 0 {name=l5 lab=col_p}
C {lab_pin.sym} 580 400 0 0 {name=l6 lab=ckin_n}
C {lab_pin.sym} 620 430 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 620 400 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 400 0 0 {name=Qinp2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 370 0 0 {name=l9 lab=col_n}
C {lab_pin.sym} 100 400 0 0 {name=l10 lab=ckin_p}
C {lab_pin.sym} 140 430 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 140 400 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 400 0 0 {name=Qinn2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 370 0 0 {name=l13 lab=col_p}
C {lab_pin.sym} 700 400 0 0 {name=l14 lab=ckin_n}
C {lab_pin.sym} 740 430 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 740 400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 400 0 0 {name=Qinp3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 370 0 0 {name=l17 lab=col_n}
C {lab_pin.sym} 220 400 0 0 {name=l18 lab=ckin_p}
C {lab_pin.sym} 260 430 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 260 400 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 400 0 0 {name=Qinn3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 370 0 0 {name=l21 lab=col_p}
C {lab_pin.sym} 820 400 0 0 {name=l22 lab=ckin_n}
C {lab_pin.sym} 860 430 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 860 400 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 400 0 0 {name=Qinp4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 370 0 0 {name=l25 lab=col_n}
C {lab_pin.sym} 340 400 0 0 {name=l26 lab=ckin_p}
C {lab_pin.sym} 380 430 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 380 400 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 400 0 0 {name=Qinn4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 370 0 0 {name=l29 lab=col_p}
C {lab_pin.sym} 940 400 0 0 {name=l30 lab=ckin_n}
C {lab_pin.sym} 980 430 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 980 400 0 0 {name=l32 lab=vss}
T {input pair 4x npn: halves offset} 0 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=Rp w=2e-6 l=2.3e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 70 0 0 {name=l33 lab=vdd25}
C {lab_pin.sym} 0 130 0 0 {name=l34 lab=col_p}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=Rn w=2e-6 l=2.3e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 200 70 0 0 {name=l35 lab=vdd25}
C {lab_pin.sym} 200 130 0 0 {name=l36 lab=col_n}
T {R 333: 270 mV static at 0.8 mA, 300 mV at 4.4 GHz} -20 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Qfp1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=vdd25}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=col_p}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=out_p}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=Qfn1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 370 0 0 {name=l41 lab=vdd25}
C {lab_pin.sym} 1180 400 0 0 {name=l42 lab=col_n}
C {lab_pin.sym} 1220 430 0 0 {name=l43 lab=out_n}
C {lab_pin.sym} 1220 400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 200 0 0 {name=Qfp2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 170 0 0 {name=l45 lab=vdd25}
C {lab_pin.sym} 1300 200 0 0 {name=l46 lab=col_p}
C {lab_pin.sym} 1340 230 0 0 {name=l47 lab=out_p}
C {lab_pin.sym} 1340 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 400 0 0 {name=Qfn2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 370 0 0 {name=l49 lab=vdd25}
C {lab_pin.sym} 1300 400 0 0 {name=l50 lab=col_n}
C {lab_pin.sym} 1340 430 0 0 {name=l51 lab=out_n}
C {lab_pin.sym} 1340 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 200 0 0 {name=Qfp3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 170 0 0 {name=l53 lab=vdd25}
C {lab_pin.sym} 1420 200 0 0 {name=l54 lab=col_p}
C {lab_pin.sym} 1460 230 0 0 {name=l55 lab=out_p}
C {lab_pin.sym} 1460 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 400 0 0 {name=Qfn3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 370 0 0 {name=l57 lab=vdd25}
C {lab_pin.sym} 1420 400 0 0 {name=l58 lab=col_n}
C {lab_pin.sym} 1460 430 0 0 {name=l59 lab=out_n}
C {lab_pin.sym} 1460 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 200 0 0 {name=Qfp4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 170 0 0 {name=l61 lab=vdd25}
C {lab_pin.sym} 1540 200 0 0 {name=l62 lab=col_p}
C {lab_pin.sym} 1580 230 0 0 {name=l63 lab=out_p}
C {lab_pin.sym} 1580 200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 400 0 0 {name=Qfn4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 370 0 0 {name=l65 lab=vdd25}
C {lab_pin.sym} 1540 400 0 0 {name=l66 lab=col_n}
C {lab_pin.sym} 1580 430 0 0 {name=l67 lab=out_n}
C {lab_pin.sym} 1580 400 0 0 {name=l68 lab=vss}
T {followers 4x npn: drive 8 clock-pair bases a side} 1200 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=Mbias l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
C {lab_pin.sym} 20 770 0 0 {name=l69 lab=ibias}
C {lab_pin.sym} -20 800 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 20 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l72 lab=vss}
T {master 10u/0.5u: 100 uA at 0.2 V overdrive} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=Mtail l=0.5u w=72u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.5p ad=13.5p ps=93u pd=93u}
C {lab_pin.sym} 320 770 0 0 {name=l73 lab=tail}
C {lab_pin.sym} 280 800 0 0 {name=l74 lab=ibias}
C {lab_pin.sym} 320 830 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l76 lab=vss}
T {72u: 0.8 mA, drain 0.7 V above the master} 340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=Mfp l=0.5u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9p ad=9p ps=61.8u pd=61.8u}
C {lab_pin.sym} 620 770 0 0 {name=l77 lab=out_p}
C {lab_pin.sym} 580 800 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 620 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=Mfn l=0.5u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9p ad=9p ps=61.8u pd=61.8u}
C {lab_pin.sym} 920 770 0 0 {name=l81 lab=out_n}
C {lab_pin.sym} 880 800 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 920 830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l84 lab=vss}
T {50u: 0.5 mA a follower, fall limited to 50 ps} 640 850 0 0 0.2 0.2 {}
C {capa.sym} 1800 400 0 0 {name=Cw1 m=1 value="\{wire*5f\}"}
C {lab_pin.sym} 1800 370 0 0 {name=l85 lab=ckin_p}
C {lab_pin.sym} 1800 430 0 0 {name=l86 lab=vss}
C {capa.sym} 1880 400 0 0 {name=Cw2 m=1 value="\{wire*5f\}"}
C {lab_pin.sym} 1880 370 0 0 {name=l87 lab=ckin_n}
C {lab_pin.sym} 1880 430 0 0 {name=l88 lab=vss}
C {capa.sym} 1960 400 0 0 {name=Cw3 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 1960 370 0 0 {name=l89 lab=col_p}
C {lab_pin.sym} 1960 430 0 0 {name=l90 lab=vss}
C {capa.sym} 2040 400 0 0 {name=Cw4 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 2040 370 0 0 {name=l91 lab=col_n}
C {lab_pin.sym} 2040 430 0 0 {name=l92 lab=vss}
C {capa.sym} 2120 400 0 0 {name=Cw5 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=tail}
C {lab_pin.sym} 2120 430 0 0 {name=l94 lab=vss}
C {capa.sym} 2200 400 0 0 {name=Cw6 m=1 value="\{wire*6f\}"}
C {lab_pin.sym} 2200 370 0 0 {name=l95 lab=out_p}
C {lab_pin.sym} 2200 430 0 0 {name=l96 lab=vss}
C {capa.sym} 2280 400 0 0 {name=Cw7 m=1 value="\{wire*6f\}"}
C {lab_pin.sym} 2280 370 0 0 {name=l97 lab=out_n}
C {lab_pin.sym} 2280 430 0 0 {name=l98 lab=vss}
C {capa.sym} 2360 400 0 0 {name=Cw8 m=1 value="\{wire*5f\}"}
C {lab_pin.sym} 2360 370 0 0 {name=l99 lab=ibias}
C {lab_pin.sym} 2360 430 0 0 {name=l100 lab=vss}
T {wire loads, scaled by wire, 6f on the run to div2} 1800 300 0 0 0.2 0.2 {}
C {ipin.sym} -300 100 0 0 {name=p101 lab=ckin_p}
C {ipin.sym} -300 140 0 0 {name=p102 lab=ckin_n}
C {opin.sym} -200 100 0 0 {name=p103 lab=out_p}
C {opin.sym} -200 140 0 0 {name=p104 lab=out_n}
C {iopin.sym} -300 300 0 0 {name=p105 lab=ibias}
C {iopin.sym} -300 340 0 0 {name=p106 lab=vdd25}
C {iopin.sym} -300 380 0 0 {name=p107 lab=vss}
