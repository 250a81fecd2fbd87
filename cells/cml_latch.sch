v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Qckp1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 0 {name=l1 lab=sa}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=ck_p}
C {lab_pin.sym} 20 630 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=Qckn1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 570 0 0 {name=l5 lab=sb}
C {lab_pin.sym} 580 600 0 0 {name=l6 lab=ck_n}
C {lab_pin.sym} 620 630 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 620 600 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 600 0 0 {name=Qckp2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 570 0 0 {name=l9 lab=sa}
C {lab_pin.sym} 100 600 0 0 {name=l10 lab=ck_p}
C {lab_pin.sym} 140 630 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 140 600 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 600 0 0 {name=Qckn2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 570 0 0 {name=l13 lab=sb}
C {lab_pin.sym} 700 600 0 0 {name=l14 lab=ck_n}
C {lab_pin.sym} 740 630 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 740 600 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 600 0 0 {name=Qckp3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 570 0 0 {name=l17 lab=sa}
C {lab_pin.sym} 220 600 0 0 {name=l18 lab=ck_p}
C {lab_pin.sym} 260 630 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 260 600 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 600 0 0 {name=Qckn3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 570 0 0 {name=l21 lab=sb}
C {lab_pin.sym} 820 600 0 0 {name=l22 lab=ck_n}
C {lab_pin.sym} 860 630 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 860 600 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 600 0 0 {name=Qckp4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 570 0 0 {name=l25 lab=sa}
C {lab_pin.sym} 340 600 0 0 {name=l26 lab=ck_p}
C {lab_pin.sym} 380 630 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 380 600 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 600 0 0 {name=Qckn4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 570 0 0 {name=l29 lab=sb}
C {lab_pin.sym} 940 600 0 0 {name=l30 lab=ck_n}
C {lab_pin.sym} 980 630 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 980 600 0 0 {name=l32 lab=vss}
T {clock pair 4x npn a side: halves offset, 0.36 mA a device} 0 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Qdp1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=q_n}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=d_p}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=sa}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Qdn1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=l37 lab=q_p}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=d_n}
C {lab_pin.sym} 20 430 0 0 {name=l39 lab=sa}
C {lab_pin.sym} 20 400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 300 0 0 {name=Qdp2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 270 0 0 {name=l41 lab=q_n}
C {lab_pin.sym} 100 300 0 0 {name=l42 lab=d_p}
C {lab_pin.sym} 140 330 0 0 {name=l43 lab=sa}
C {lab_pin.sym} 140 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 400 0 0 {name=Qdn2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 370 0 0 {name=l45 lab=q_p}
C {lab_pin.sym} 100 400 0 0 {name=l46 lab=d_n}
C {lab_pin.sym} 140 430 0 0 {name=l47 lab=sa}
C {lab_pin.sym} 140 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=Qhp1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 270 0 0 {name=l49 lab=q_n}
C {lab_pin.sym} 580 300 0 0 {name=l50 lab=q_p}
C {lab_pin.sym} 620 330 0 0 {name=l51 lab=sb}
C {lab_pin.sym} 620 300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=Qhn1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 370 0 0 {name=l53 lab=q_p}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=q_n}
C {lab_pin.sym} 620 430 0 0 {name=l55 lab=sb}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 300 0 0 {name=Qhp2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 270 0 0 {name=l57 lab=q_n}
C {lab_pin.sym} 700 300 0 0 {name=l58 lab=q_p}
C {lab_pin.sym} 740 330 0 0 {name=l59 lab=sb}
C {lab_pin.sym} 740 300 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 400 0 0 {name=Qhn2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 370 0 0 {name=l61 lab=q_p}
C {lab_pin.sym} 700 400 0 0 {name=l62 lab=q_n}
C {lab_pin.sym} 740 430 0 0 {name=l63 lab=sb}
C {lab_pin.sym} 740 400 0 0 {name=l64 lab=vss}
T {data pair 2x npn: 0.7 mA a device, half the load on q} 0 450 0 0 0.2 0.2 {}
T {hold pair 2x npn: loop gain about 3} 600 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=Rp w=4e-6 l=2.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 70 0 0 {name=l65 lab=vdd25}
C {lab_pin.sym} 0 130 0 0 {name=l66 lab=q_p}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=Rn w=4e-6 l=2.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 200 70 0 0 {name=l67 lab=vdd25}
C {lab_pin.sym} 200 130 0 0 {name=l68 lab=q_n}
T {R 193: 300 mV at 4.4 GHz with 1.4 mA, 4u wide for the current} -20 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=Mtail l=0.5u w=145u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=26.1p ad=26.1p ps=177.6u pd=177.6u}
C {lab_pin.sym} 20 770 0 0 {name=l69 lab=tail}
C {lab_pin.sym} -20 800 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 20 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l72 lab=vss}
T {145u/0.5u: 1.4 mA from the 10u master, saturated at 0.3 V} 40 850 0 0 0.2 0.2 {}
C {capa.sym} 1200 300 0 0 {name=Cw1 m=1 value="\{wire*4f\}"}
C {lab_pin.sym} 1200 270 0 0 {name=l73 lab=q_p}
C {lab_pin.sym} 1200 330 0 0 {name=l74 lab=vss}
C {capa.sym} 1280 300 0 0 {name=Cw2 m=1 value="\{wire*4f\}"}
C {lab_pin.sym} 1280 270 0 0 {name=l75 lab=q_n}
C {lab_pin.sym} 1280 330 0 0 {name=l76 lab=vss}
C {capa.sym} 1360 300 0 0 {name=Cw3 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1360 270 0 0 {name=l77 lab=d_p}
C {lab_pin.sym} 1360 330 0 0 {name=l78 lab=vss}
C {capa.sym} 1440 300 0 0 {name=Cw4 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1440 270 0 0 {name=l79 lab=d_n}
C {lab_pin.sym} 1440 330 0 0 {name=l80 lab=vss}
C {capa.sym} 1520 300 0 0 {name=Cw5 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 1520 270 0 0 {name=l81 lab=ck_p}
C {lab_pin.sym} 1520 330 0 0 {name=l82 lab=vss}
C {capa.sym} 1600 300 0 0 {name=Cw6 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 1600 270 0 0 {name=l83 lab=ck_n}
C {lab_pin.sym} 1600 330 0 0 {name=l84 lab=vss}
C {capa.sym} 1680 300 0 0 {name=Cw7 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1680 270 0 0 {name=l85 lab=sa}
C {lab_pin.sym} 1680 330 0 0 {name=l86 lab=vss}
C {capa.sym} 1760 300 0 0 {name=Cw8 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1760 270 0 0 {name=l87 lab=sb}
C {lab_pin.sym} 1760 330 0 0 {name=l88 lab=vss}
C {capa.sym} 1840 300 0 0 {name=Cw9 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 1840 270 0 0 {name=l89 lab=tail}
C {lab_pin.sym} 1840 330 0 0 {name=l90 lab=vss}
C {capa.sym} 1920 300 0 0 {name=Cw10 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 1920 270 0 0 {name=l91 lab=vbn}
C {lab_pin.sym} 1920 330 0 0 {name=l92 lab=vss}
T {wire loads, scaled by wire} 1200 200 0 0 0.2 0.2 {}
C {ipin.sym} -300 100 0 0 {name=p93 lab=d_p}
C {ipin.sym} -300 140 0 0 {name=p94 lab=d_n}
C {ipin.sym} -300 180 0 0 {name=p95 lab=ck_p}
C {ipin.sym} -300 220 0 0 {name=p96 lab=ck_n}
C {opin.sym} -200 100 0 0 {name=p97 lab=q_p}
C {opin.sym} -200 140 0 0 {name=p98 lab=q_n}
C {iopin.sym} -300 300 0 0 {name=p99 lab=vbn}
C {iopin.sym} -300 340 0 0 {name=p100 lab=vdd25}
C {iopin.sym} -300 380 0 0 {name=p101 lab=vss}
