v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {opin.sym} -400 120 0 0 {name=p4 lab=outb}
C {opin.sym} -400 160 0 0 {name=p5 lab=guard}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd25}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd12}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {Followers, replica level shift (2.5 V)} -400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qp1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd25}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ef_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {4x npn: halves offset, 25 uA each} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Qp2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd25}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=ef_p}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Qp3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd25}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=in_p}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=ef_p}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Qp4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd25}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=in_p}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=ef_p}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=Rsp w=0.5e-6 l=12.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 900 -30 0 0 {name=l17 lab=ef_p}
C {lab_pin.sym} 900 30 0 0 {name=l18 lab=lv_p}
T {R 6.6k: 0.7 V shift at 100 uA} 940 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=Csp model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l19 lab=ef_p}
C {lab_pin.sym} 1100 30 0 0 {name=l20 lab=lv_p}
T {63 fF: bypass, 10x the gate load} 1140 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Msp l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=7.8u pd=7.8u}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=lv_p}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=sg}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {4 fingers of the replica master} 1340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Qn1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd25}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=in_n}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=ef_n}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {4x npn: halves offset, 25 uA each} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Qn2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=vdd25}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=in_n}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=ef_n}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Qn3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=vdd25}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=in_n}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=ef_n}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Qn4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=vdd25}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=in_n}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=ef_n}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=Rsn w=0.5e-6 l=12.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 900 170 0 0 {name=l41 lab=ef_n}
C {lab_pin.sym} 900 230 0 0 {name=l42 lab=lv_n}
T {R 6.6k: 0.7 V shift at 100 uA} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 200 0 0 {name=Csn model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l43 lab=ef_n}
C {lab_pin.sym} 1100 230 0 0 {name=l44 lab=lv_n}
T {63 fF: bypass, 10x the gate load} 1140 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=Msn l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=7.8u pd=7.8u}
C {lab_pin.sym} 1320 170 0 0 {name=l45 lab=lv_n}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=sg}
C {lab_pin.sym} 1320 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l48 lab=vss}
T {4 fingers of the replica master} 1340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Qr model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=vdd25}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=b_r}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=ef_r}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {one npn at 1/4 current: same VBE} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -200 400 0 0 {name=Rrb w=1e-6 l=0.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -200 370 0 0 {name=l53 lab=vdd25}
C {lab_pin.sym} -200 430 0 0 {name=l54 lab=b_r}
T {R 200: a base tied straight to the rail diverges in ngspice} -160 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=Rr w=0.5e-6 l=88e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 200 370 0 0 {name=l55 lab=ef_r}
C {lab_pin.sym} 200 430 0 0 {name=l56 lab=sg}
T {R 45k: 4 Rs plus 18k of lift above the master} 240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mr l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 420 370 0 0 {name=l57 lab=sg}
C {lab_pin.sym} 380 400 0 0 {name=l58 lab=sg}
C {lab_pin.sym} 420 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l60 lab=vss}
T {1u/1u: Vgs near zero TC at 25 uA} 440 440 0 0 0.15 0.15 {}
T {The replica sets the shift current from vdd25 - VBE, which holds lv_p and lv_n at a fixed height above an lv threshold over temperature and supply.} 0 330 0 0 0.3 0.3 {}
T {Differential stage (1.2 V)} -400 580 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=Rb w=0.5e-6 l=30e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 670 0 0 {name=l61 lab=ibias}
C {lab_pin.sym} 0 730 0 0 {name=l62 lab=nb}
T {R 15k: lifts the pin above 0.5 V} 40 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=Mb l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 220 670 0 0 {name=l63 lab=nb}
C {lab_pin.sym} 180 700 0 0 {name=l64 lab=nb}
C {lab_pin.sym} 220 730 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l66 lab=vss}
T {master, 1/9 of the block ibias} 240 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=Mt l=0.5u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=36.8u pd=36.8u}
C {lab_pin.sym} 420 670 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 380 700 0 0 {name=l68 lab=nb}
C {lab_pin.sym} 420 730 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l70 lab=vss}
T {14x master: 140 uA, L 0.5u for headroom} 440 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=Mp l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=7.8u pd=7.8u}
C {lab_pin.sym} 620 670 0 0 {name=l71 lab=d_p}
C {lab_pin.sym} 580 700 0 0 {name=l72 lab=lv_p}
C {lab_pin.sym} 620 730 0 0 {name=l73 lab=tail}
C {lab_pin.sym} 620 700 0 0 {name=l74 lab=vss}
T {4u: switches fully on 0.5 V} 640 740 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=Rlp w=0.5e-6 l=12e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 470 0 0 {name=l75 lab=vdd12}
C {lab_pin.sym} 600 530 0 0 {name=l76 lab=d_p}
T {R 6k: 0.8 V at DC, 0.45 V at 2 GHz} 640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=Mn l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=7.8u pd=7.8u}
C {lab_pin.sym} 820 670 0 0 {name=l77 lab=d_n}
C {lab_pin.sym} 780 700 0 0 {name=l78 lab=lv_n}
C {lab_pin.sym} 820 730 0 0 {name=l79 lab=tail}
C {lab_pin.sym} 820 700 0 0 {name=l80 lab=vss}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=Rln w=0.5e-6 l=12e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 800 470 0 0 {name=l81 lab=vdd12}
C {lab_pin.sym} 800 530 0 0 {name=l82 lab=d_n}
T {Self-biased inverters, outputs} -400 880 0 0 0.3 0.3 {}
T {The coupling needs a running clock. With the input stopped for more than a few ns, g_p and g_n settle at the trip point and the outputs sit near mid-rail.} 0 900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=Ccp model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l83 lab=d_p}
C {lab_pin.sym} 0 1030 0 0 {name=l84 lab=g_p}
T {37 fF: 0.9 of the swing passes} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=Rfp w=0.5e-6 l=40e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 200 970 0 0 {name=l85 lab=e_p}
C {lab_pin.sym} 200 1030 0 0 {name=l86 lab=g_p}
T {R 20k: holds g at the trip point} 240 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=Mipn l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.36p ad=0.36p ps=3u pd=3u}
C {lab_pin.sym} 420 970 0 0 {name=l87 lab=e_p}
C {lab_pin.sym} 380 1000 0 0 {name=l88 lab=g_p}
C {lab_pin.sym} 420 1030 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l90 lab=vss}
T {wide, pmos 2.5x: even edges at ss_cold} 440 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=Mipp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
C {lab_pin.sym} 420 870 0 0 {name=l91 lab=vdd12}
C {lab_pin.sym} 380 900 0 0 {name=l92 lab=g_p}
C {lab_pin.sym} 420 930 0 0 {name=l93 lab=e_p}
C {lab_pin.sym} 420 900 0 0 {name=l94 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=Mopn l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.222p ad=0.222p ps=2.08u pd=2.08u}
C {lab_pin.sym} 820 970 0 0 {name=l95 lab=outb}
C {lab_pin.sym} 780 1000 0 0 {name=l96 lab=e_p}
C {lab_pin.sym} 820 1030 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l98 lab=vss}
T {inv_1 with 1.7u pmos: evens rise and fall} 840 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=Mopp l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=4u pd=4u}
C {lab_pin.sym} 820 870 0 0 {name=l99 lab=vdd12}
C {lab_pin.sym} 780 900 0 0 {name=l100 lab=e_p}
C {lab_pin.sym} 820 930 0 0 {name=l101 lab=outb}
C {lab_pin.sym} 820 900 0 0 {name=l102 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=Mgan l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u}
C {lab_pin.sym} 1020 970 0 0 {name=l103 lab=gb}
C {lab_pin.sym} 980 1000 0 0 {name=l104 lab=e_p}
C {lab_pin.sym} 1020 1030 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l106 lab=vss}
T {guard chain from e_p: sharp edges for the sampler, light load on e_p} 1040 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=Mgap l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.18p ad=0.18p ps=1.8u pd=1.8u}
C {lab_pin.sym} 1020 870 0 0 {name=l107 lab=vdd12}
C {lab_pin.sym} 980 900 0 0 {name=l108 lab=e_p}
C {lab_pin.sym} 1020 930 0 0 {name=l109 lab=gb}
C {lab_pin.sym} 1020 900 0 0 {name=l110 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=Mgbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 1220 970 0 0 {name=l111 lab=guard}
C {lab_pin.sym} 1180 1000 0 0 {name=l112 lab=gb}
C {lab_pin.sym} 1220 1030 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l114 lab=vss}
T {half an inv_1} 1240 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=Mgbp l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.27p ad=0.27p ps=2.4u pd=2.4u}
C {lab_pin.sym} 1220 870 0 0 {name=l115 lab=vdd12}
C {lab_pin.sym} 1180 900 0 0 {name=l116 lab=gb}
C {lab_pin.sym} 1220 930 0 0 {name=l117 lab=guard}
C {lab_pin.sym} 1220 900 0 0 {name=l118 lab=vdd12}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Ccn model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l119 lab=d_n}
C {lab_pin.sym} 0 1230 0 0 {name=l120 lab=g_n}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=Rfn w=0.5e-6 l=40e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 200 1170 0 0 {name=l121 lab=e_n}
C {lab_pin.sym} 200 1230 0 0 {name=l122 lab=g_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=Minn l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.36p ad=0.36p ps=3u pd=3u}
C {lab_pin.sym} 420 1170 0 0 {name=l123 lab=e_n}
C {lab_pin.sym} 380 1200 0 0 {name=l124 lab=g_n}
C {lab_pin.sym} 420 1230 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=Minp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
C {lab_pin.sym} 420 1070 0 0 {name=l127 lab=vdd12}
C {lab_pin.sym} 380 1100 0 0 {name=l128 lab=g_n}
C {lab_pin.sym} 420 1130 0 0 {name=l129 lab=e_n}
C {lab_pin.sym} 420 1100 0 0 {name=l130 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Monn l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.222p ad=0.222p ps=2.08u pd=2.08u}
C {lab_pin.sym} 820 1170 0 0 {name=l131 lab=out}
C {lab_pin.sym} 780 1200 0 0 {name=l132 lab=e_n}
C {lab_pin.sym} 820 1230 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=Monp l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=4u pd=4u}
C {lab_pin.sym} 820 1070 0 0 {name=l135 lab=vdd12}
C {lab_pin.sym} 780 1100 0 0 {name=l136 lab=e_n}
C {lab_pin.sym} 820 1130 0 0 {name=l137 lab=out}
C {lab_pin.sym} 820 1100 0 0 {name=l138 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=Mgdn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u}
C {lab_pin.sym} 1020 1170 0 0 {name=l139 lab=gdum}
C {lab_pin.sym} 980 1200 0 0 {name=l140 lab=e_n}
C {lab_pin.sym} 1020 1230 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l142 lab=vss}
T {dummy: same load on e_n} 1040 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=Mgdp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.18p ad=0.18p ps=1.8u pd=1.8u}
C {lab_pin.sym} 1020 1070 0 0 {name=l143 lab=vdd12}
C {lab_pin.sym} 980 1100 0 0 {name=l144 lab=e_n}
C {lab_pin.sym} 1020 1130 0 0 {name=l145 lab=gdum}
C {lab_pin.sym} 1020 1100 0 0 {name=l146 lab=vdd12}
T {Wire loads} -400 1380 0 0 0.3 0.3 {}
C {capa.sym} 0 1500 0 0 {name=Cw1 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 0 1470 0 0 {name=l147 lab=ef_p}
C {lab_pin.sym} 0 1530 0 0 {name=l148 lab=vss}
C {capa.sym} 80 1500 0 0 {name=Cw2 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 80 1470 0 0 {name=l149 lab=ef_n}
C {lab_pin.sym} 80 1530 0 0 {name=l150 lab=vss}
C {capa.sym} 160 1500 0 0 {name=Cw3 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 160 1470 0 0 {name=l151 lab=lv_p}
C {lab_pin.sym} 160 1530 0 0 {name=l152 lab=vss}
C {capa.sym} 240 1500 0 0 {name=Cw4 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 240 1470 0 0 {name=l153 lab=lv_n}
C {lab_pin.sym} 240 1530 0 0 {name=l154 lab=vss}
C {capa.sym} 320 1500 0 0 {name=Cw5 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 320 1470 0 0 {name=l155 lab=ef_r}
C {lab_pin.sym} 320 1530 0 0 {name=l156 lab=vss}
C {capa.sym} 400 1500 0 0 {name=Cw6 m=1 value="\{wire*4f\}"}
C {lab_pin.sym} 400 1470 0 0 {name=l157 lab=sg}
C {lab_pin.sym} 400 1530 0 0 {name=l158 lab=vss}
C {capa.sym} 480 1500 0 0 {name=Cw7 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 480 1470 0 0 {name=l159 lab=nb}
C {lab_pin.sym} 480 1530 0 0 {name=l160 lab=vss}
C {capa.sym} 560 1500 0 0 {name=Cw8 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 560 1470 0 0 {name=l161 lab=tail}
C {lab_pin.sym} 560 1530 0 0 {name=l162 lab=vss}
C {capa.sym} 640 1500 0 0 {name=Cw9 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 640 1470 0 0 {name=l163 lab=d_p}
C {lab_pin.sym} 640 1530 0 0 {name=l164 lab=vss}
C {capa.sym} 720 1500 0 0 {name=Cw10 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 720 1470 0 0 {name=l165 lab=d_n}
C {lab_pin.sym} 720 1530 0 0 {name=l166 lab=vss}
C {capa.sym} 800 1500 0 0 {name=Cw11 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 800 1470 0 0 {name=l167 lab=g_p}
C {lab_pin.sym} 800 1530 0 0 {name=l168 lab=vss}
C {capa.sym} 880 1500 0 0 {name=Cw12 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 880 1470 0 0 {name=l169 lab=g_n}
C {lab_pin.sym} 880 1530 0 0 {name=l170 lab=vss}
C {capa.sym} 960 1500 0 0 {name=Cw13 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 960 1470 0 0 {name=l171 lab=e_p}
C {lab_pin.sym} 960 1530 0 0 {name=l172 lab=vss}
C {capa.sym} 1040 1500 0 0 {name=Cw14 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1040 1470 0 0 {name=l173 lab=e_n}
C {lab_pin.sym} 1040 1530 0 0 {name=l174 lab=vss}
C {capa.sym} 1120 1500 0 0 {name=Cw15 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1120 1470 0 0 {name=l175 lab=gb}
C {lab_pin.sym} 1120 1530 0 0 {name=l176 lab=vss}
C {capa.sym} 1200 1500 0 0 {name=Cw16 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1200 1470 0 0 {name=l177 lab=gdum}
C {lab_pin.sym} 1200 1530 0 0 {name=l178 lab=vss}
