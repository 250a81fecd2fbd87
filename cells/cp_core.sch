v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=21.2u pd=21.2u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {master 10u/1u: 100 uA ibias} 40 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MR0 l=1.2u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18p ad=18p ps=123u pd=123u}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=vdd25}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=icp_ref}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=c0}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd25}
T {8 units: icp_ref/8 a unit} 360 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MRC l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=31.8u pd=31.8u}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=c0}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=gur}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=icp_ref}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd25}
T {switch copy: diode drain at the source drain level} 680 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MR1 l=1.2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=24.6u pd=24.6u}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=vdd25}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=icp_ref}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=c1}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd25}
T {1 unit copy for the sink} 1000 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MRP l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.75p ad=0.75p ps=5.6u pd=5.6u}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=c1}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=gur}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=nref}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd25}
T {switch copy at 1/8} 1320 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MRS l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.45p ad=0.45p ps=3.6u pd=3.6u}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=nref}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=gdr}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {switch copy at 1/8} 1640 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=MR3 l=1.2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=nref}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {sink unit master} 1960 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=RR w=1e-6 l=92.61e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 2240 -30 0 0 {name=l29 lab=vdd25}
C {lab_pin.sym} 2240 30 0 0 {name=l30 lab=cur}
T {drop of the drivers at 50 uA, 5% more for the smaller VBE} 2280 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MRT l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.5p ad=1.5p ps=10.6u pd=10.6u}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=cur}
C {lab_pin.sym} -20 260 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l34 lab=vss}
T {50 uA} 40 190 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 320 260 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 230 0 0 {name=l35 lab=vdd25}
C {lab_pin.sym} 300 260 0 0 {name=l36 lab=cur}
C {lab_pin.sym} 340 290 0 0 {name=l37 lab=gur}
C {lab_pin.sym} 340 260 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 260 0 0 {name=MRF1 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.5p ad=1.5p ps=10.6u pd=10.6u}
C {lab_pin.sym} 660 230 0 0 {name=l39 lab=gur}
C {lab_pin.sym} 620 260 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 660 290 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 260 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 230 0 0 {name=l43 lab=vdd25}
C {lab_pin.sym} 940 260 0 0 {name=l44 lab=br2}
C {lab_pin.sym} 980 290 0 0 {name=l45 lab=er2}
C {lab_pin.sym} 980 260 0 0 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 1280 260 0 0 {name=RRB w=1e-6 l=0.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1280 230 0 0 {name=l47 lab=vdd25}
C {lab_pin.sym} 1280 290 0 0 {name=l48 lab=br2}
T {200 ohm: a base tied straight to the rail diverges in ngspice} 1320 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=RR2 w=1e-6 l=3.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1600 230 0 0 {name=l49 lab=er2}
C {lab_pin.sym} 1600 290 0 0 {name=l50 lab=gdr}
T {1k: matches the follower VBE at 6x the current} 1640 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 260 0 0 {name=MRF2 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.5p ad=1.5p ps=10.6u pd=10.6u}
C {lab_pin.sym} 1940 230 0 0 {name=l51 lab=gdr}
C {lab_pin.sym} 1900 260 0 0 {name=l52 lab=ibias}
C {lab_pin.sym} 1940 290 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1940 260 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 260 0 0 {name=MP0 l=1.2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=24.6u pd=24.6u}
C {lab_pin.sym} 2260 230 0 0 {name=l55 lab=vdd25}
C {lab_pin.sym} 2220 260 0 0 {name=l56 lab=icp_ref}
C {lab_pin.sym} 2260 290 0 0 {name=l57 lab=su}
C {lab_pin.sym} 2260 260 0 0 {name=l58 lab=vdd25}
T {always-on unit: trim 0 gives icp_ref/8} 2280 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MN0 l=1.2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
C {lab_pin.sym} 20 490 0 0 {name=l59 lab=sd}
C {lab_pin.sym} -20 520 0 0 {name=l60 lab=nref}
C {lab_pin.sym} 20 550 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l62 lab=vss}
T {always-on unit} 40 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 520 0 0 {name=MTI0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 340 490 0 0 {name=l63 lab=vdd25}
C {lab_pin.sym} 300 520 0 0 {name=l64 lab=trim_h0}
C {lab_pin.sym} 340 550 0 0 {name=l65 lab=trim_b0}
C {lab_pin.sym} 340 520 0 0 {name=l66 lab=vdd25}
T {small inverter: static bit} 360 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=MTN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 660 490 0 0 {name=l67 lab=trim_b0}
C {lab_pin.sym} 620 520 0 0 {name=l68 lab=trim_h0}
C {lab_pin.sym} 660 550 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 660 520 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 520 0 0 {name=MP1 l=1.2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=24.6u pd=24.6u}
C {lab_pin.sym} 980 490 0 0 {name=l71 lab=vdd25}
C {lab_pin.sym} 940 520 0 0 {name=l72 lab=pg0}
C {lab_pin.sym} 980 550 0 0 {name=l73 lab=su}
C {lab_pin.sym} 980 520 0 0 {name=l74 lab=vdd25}
T {1 unit: binary trim} 1000 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 520 0 0 {name=MPS0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1300 490 0 0 {name=l75 lab=icp_ref}
C {lab_pin.sym} 1260 520 0 0 {name=l76 lab=trim_b0}
C {lab_pin.sym} 1300 550 0 0 {name=l77 lab=pg0}
C {lab_pin.sym} 1300 520 0 0 {name=l78 lab=vdd25}
T {gate switch: carries no current} 1320 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 520 0 0 {name=MPU0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1620 490 0 0 {name=l79 lab=vdd25}
C {lab_pin.sym} 1580 520 0 0 {name=l80 lab=trim_h0}
C {lab_pin.sym} 1620 550 0 0 {name=l81 lab=pg0}
C {lab_pin.sym} 1620 520 0 0 {name=l82 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 520 0 0 {name=MN1 l=1.2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
C {lab_pin.sym} 1940 490 0 0 {name=l83 lab=sd}
C {lab_pin.sym} 1900 520 0 0 {name=l84 lab=ng0}
C {lab_pin.sym} 1940 550 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1940 520 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 520 0 0 {name=MNS0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2260 490 0 0 {name=l87 lab=nref}
C {lab_pin.sym} 2220 520 0 0 {name=l88 lab=trim_h0}
C {lab_pin.sym} 2260 550 0 0 {name=l89 lab=ng0}
C {lab_pin.sym} 2260 520 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MND0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 750 0 0 {name=l91 lab=ng0}
C {lab_pin.sym} -20 780 0 0 {name=l92 lab=trim_b0}
C {lab_pin.sym} 20 810 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 780 0 0 {name=MTI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 340 750 0 0 {name=l95 lab=vdd25}
C {lab_pin.sym} 300 780 0 0 {name=l96 lab=trim_h1}
C {lab_pin.sym} 340 810 0 0 {name=l97 lab=trim_b1}
C {lab_pin.sym} 340 780 0 0 {name=l98 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 780 0 0 {name=MTN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 660 750 0 0 {name=l99 lab=trim_b1}
C {lab_pin.sym} 620 780 0 0 {name=l100 lab=trim_h1}
C {lab_pin.sym} 660 810 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 660 780 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 780 0 0 {name=MP2 l=1.2u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=7.2p ps=49.2u pd=49.2u}
C {lab_pin.sym} 980 750 0 0 {name=l103 lab=vdd25}
C {lab_pin.sym} 940 780 0 0 {name=l104 lab=pg1}
C {lab_pin.sym} 980 810 0 0 {name=l105 lab=su}
C {lab_pin.sym} 980 780 0 0 {name=l106 lab=vdd25}
T {2 units: binary trim} 1000 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 780 0 0 {name=MPS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1300 750 0 0 {name=l107 lab=icp_ref}
C {lab_pin.sym} 1260 780 0 0 {name=l108 lab=trim_b1}
C {lab_pin.sym} 1300 810 0 0 {name=l109 lab=pg1}
C {lab_pin.sym} 1300 780 0 0 {name=l110 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 780 0 0 {name=MPU1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1620 750 0 0 {name=l111 lab=vdd25}
C {lab_pin.sym} 1580 780 0 0 {name=l112 lab=trim_h1}
C {lab_pin.sym} 1620 810 0 0 {name=l113 lab=pg1}
C {lab_pin.sym} 1620 780 0 0 {name=l114 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 780 0 0 {name=MN2 l=1.2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6p ad=6p ps=41.2u pd=41.2u}
C {lab_pin.sym} 1940 750 0 0 {name=l115 lab=sd}
C {lab_pin.sym} 1900 780 0 0 {name=l116 lab=ng1}
C {lab_pin.sym} 1940 810 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1940 780 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 780 0 0 {name=MNS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2260 750 0 0 {name=l119 lab=nref}
C {lab_pin.sym} 2220 780 0 0 {name=l120 lab=trim_h1}
C {lab_pin.sym} 2260 810 0 0 {name=l121 lab=ng1}
C {lab_pin.sym} 2260 780 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MND1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 1010 0 0 {name=l123 lab=ng1}
C {lab_pin.sym} -20 1040 0 0 {name=l124 lab=trim_b1}
C {lab_pin.sym} 20 1070 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1040 0 0 {name=MTI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 340 1010 0 0 {name=l127 lab=vdd25}
C {lab_pin.sym} 300 1040 0 0 {name=l128 lab=trim_h2}
C {lab_pin.sym} 340 1070 0 0 {name=l129 lab=trim_b2}
C {lab_pin.sym} 340 1040 0 0 {name=l130 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1040 0 0 {name=MTN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 660 1010 0 0 {name=l131 lab=trim_b2}
C {lab_pin.sym} 620 1040 0 0 {name=l132 lab=trim_h2}
C {lab_pin.sym} 660 1070 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 660 1040 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1040 0 0 {name=MP3 l=1.2u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.8p ad=10.8p ps=73.8u pd=73.8u}
C {lab_pin.sym} 980 1010 0 0 {name=l135 lab=vdd25}
C {lab_pin.sym} 940 1040 0 0 {name=l136 lab=pg2}
C {lab_pin.sym} 980 1070 0 0 {name=l137 lab=su}
C {lab_pin.sym} 980 1040 0 0 {name=l138 lab=vdd25}
T {4 units: binary trim} 1000 970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1040 0 0 {name=MPS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1300 1010 0 0 {name=l139 lab=icp_ref}
C {lab_pin.sym} 1260 1040 0 0 {name=l140 lab=trim_b2}
C {lab_pin.sym} 1300 1070 0 0 {name=l141 lab=pg2}
C {lab_pin.sym} 1300 1040 0 0 {name=l142 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1040 0 0 {name=MPU2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1620 1010 0 0 {name=l143 lab=vdd25}
C {lab_pin.sym} 1580 1040 0 0 {name=l144 lab=trim_h2}
C {lab_pin.sym} 1620 1070 0 0 {name=l145 lab=pg2}
C {lab_pin.sym} 1620 1040 0 0 {name=l146 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1040 0 0 {name=MN3 l=1.2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9p ad=9p ps=61.8u pd=61.8u}
C {lab_pin.sym} 1940 1010 0 0 {name=l147 lab=sd}
C {lab_pin.sym} 1900 1040 0 0 {name=l148 lab=ng2}
C {lab_pin.sym} 1940 1070 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1940 1040 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1040 0 0 {name=MNS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2260 1010 0 0 {name=l151 lab=nref}
C {lab_pin.sym} 2220 1040 0 0 {name=l152 lab=trim_h2}
C {lab_pin.sym} 2260 1070 0 0 {name=l153 lab=ng2}
C {lab_pin.sym} 2260 1040 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MND2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 1270 0 0 {name=l155 lab=ng2}
C {lab_pin.sym} -20 1300 0 0 {name=l156 lab=trim_b2}
C {lab_pin.sym} 20 1330 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1300 0 0 {name=MTI3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 340 1270 0 0 {name=l159 lab=vdd25}
C {lab_pin.sym} 300 1300 0 0 {name=l160 lab=trim_h3}
C {lab_pin.sym} 340 1330 0 0 {name=l161 lab=trim_b3}
C {lab_pin.sym} 340 1300 0 0 {name=l162 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1300 0 0 {name=MTN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 660 1270 0 0 {name=l163 lab=trim_b3}
C {lab_pin.sym} 620 1300 0 0 {name=l164 lab=trim_h3}
C {lab_pin.sym} 660 1330 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 660 1300 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1300 0 0 {name=MP4 l=1.2u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18p ad=18p ps=123u pd=123u}
C {lab_pin.sym} 980 1270 0 0 {name=l167 lab=vdd25}
C {lab_pin.sym} 940 1300 0 0 {name=l168 lab=pg3}
C {lab_pin.sym} 980 1330 0 0 {name=l169 lab=su}
C {lab_pin.sym} 980 1300 0 0 {name=l170 lab=vdd25}
T {8 units: binary trim} 1000 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1300 0 0 {name=MPS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1300 1270 0 0 {name=l171 lab=icp_ref}
C {lab_pin.sym} 1260 1300 0 0 {name=l172 lab=trim_b3}
C {lab_pin.sym} 1300 1330 0 0 {name=l173 lab=pg3}
C {lab_pin.sym} 1300 1300 0 0 {name=l174 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1300 0 0 {name=MPU3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1620 1270 0 0 {name=l175 lab=vdd25}
C {lab_pin.sym} 1580 1300 0 0 {name=l176 lab=trim_h3}
C {lab_pin.sym} 1620 1330 0 0 {name=l177 lab=pg3}
C {lab_pin.sym} 1620 1300 0 0 {name=l178 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1300 0 0 {name=MN4 l=1.2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15p ad=15p ps=103u pd=103u}
C {lab_pin.sym} 1940 1270 0 0 {name=l179 lab=sd}
C {lab_pin.sym} 1900 1300 0 0 {name=l180 lab=ng3}
C {lab_pin.sym} 1940 1330 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1940 1300 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1300 0 0 {name=MNS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2260 1270 0 0 {name=l183 lab=nref}
C {lab_pin.sym} 2220 1300 0 0 {name=l184 lab=trim_h3}
C {lab_pin.sym} 2260 1330 0 0 {name=l185 lab=ng3}
C {lab_pin.sym} 2260 1300 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MND3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 1530 0 0 {name=l187 lab=ng3}
C {lab_pin.sym} -20 1560 0 0 {name=l188 lab=trim_b3}
C {lab_pin.sym} 20 1590 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1560 0 0 {name=MSU1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=31.8u pd=31.8u}
C {lab_pin.sym} 340 1530 0 0 {name=l191 lab=su}
C {lab_pin.sym} 300 1560 0 0 {name=l192 lab=gu_v}
C {lab_pin.sym} 340 1590 0 0 {name=l193 lab=vctrl}
C {lab_pin.sym} 340 1560 0 0 {name=l194 lab=vdd25}
T {source switch: 20u, node near 2 V} 360 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1560 0 0 {name=MSU2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=31.8u pd=31.8u}
C {lab_pin.sym} 660 1530 0 0 {name=l195 lab=su}
C {lab_pin.sym} 620 1560 0 0 {name=l196 lab=gu_d}
C {lab_pin.sym} 660 1590 0 0 {name=l197 lab=dump}
C {lab_pin.sym} 660 1560 0 0 {name=l198 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1560 0 0 {name=MSD1 l=0.45u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=17.2u pd=17.2u}
C {lab_pin.sym} 980 1530 0 0 {name=l199 lab=vctrl}
C {lab_pin.sym} 940 1560 0 0 {name=l200 lab=gd_v}
C {lab_pin.sym} 980 1590 0 0 {name=l201 lab=sd}
C {lab_pin.sym} 980 1560 0 0 {name=l202 lab=vss}
T {sink switch: off by 0.9 V swing} 1000 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1560 0 0 {name=MSD2 l=0.45u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=17.2u pd=17.2u}
C {lab_pin.sym} 1300 1530 0 0 {name=l203 lab=dump}
C {lab_pin.sym} 1260 1560 0 0 {name=l204 lab=gd_d}
C {lab_pin.sym} 1300 1590 0 0 {name=l205 lab=sd}
C {lab_pin.sym} 1300 1560 0 0 {name=l206 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1560 0 0 {name=QU1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1530 0 0 {name=l207 lab=cu_v}
C {lab_pin.sym} 1580 1560 0 0 {name=l208 lab=up_p}
C {lab_pin.sym} 1620 1590 0 0 {name=l209 lab=tu}
C {lab_pin.sym} 1620 1560 0 0 {name=l210 lab=vss}
T {pair: 1.1 V swing at L0} 1640 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1920 1560 0 0 {name=QU2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 1530 0 0 {name=l211 lab=cu_d}
C {lab_pin.sym} 1900 1560 0 0 {name=l212 lab=up_n}
C {lab_pin.sym} 1940 1590 0 0 {name=l213 lab=tu}
C {lab_pin.sym} 1940 1560 0 0 {name=l214 lab=vss}
C {sg13g2_pr/rppd.sym} 2240 1560 0 0 {name=RU1 w=1e-6 l=6.3e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 2240 1530 0 0 {name=l215 lab=vdd25}
C {lab_pin.sym} 2240 1590 0 0 {name=l216 lab=cu_v}
T {rppd 1.6k: 1.1 V at 700 uA} 2280 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RU2 w=1e-6 l=6.3e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 1790 0 0 {name=l217 lab=vdd25}
C {lab_pin.sym} 0 1850 0 0 {name=l218 lab=cu_d}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1820 0 0 {name=MUT l=1u w=70u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12p ad=12p ps=84.8u pd=84.8u}
C {lab_pin.sym} 340 1790 0 0 {name=l219 lab=tu}
C {lab_pin.sym} 300 1820 0 0 {name=l220 lab=ibias}
C {lab_pin.sym} 340 1850 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 340 1820 0 0 {name=l222 lab=vss}
T {tail 700 uA} 360 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 640 1820 0 0 {name=QU3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 1790 0 0 {name=l223 lab=vdd25}
C {lab_pin.sym} 620 1820 0 0 {name=l224 lab=cu_v}
C {lab_pin.sym} 660 1850 0 0 {name=l225 lab=gu_v}
C {lab_pin.sym} 660 1820 0 0 {name=l226 lab=vss}
T {follower: gate level L0 - VBE} 680 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 960 1820 0 0 {name=QU4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 1790 0 0 {name=l227 lab=vdd25}
C {lab_pin.sym} 940 1820 0 0 {name=l228 lab=cu_d}
C {lab_pin.sym} 980 1850 0 0 {name=l229 lab=gu_d}
C {lab_pin.sym} 980 1820 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1820 0 0 {name=MUF1 l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=24.6u pd=24.6u}
C {lab_pin.sym} 1300 1790 0 0 {name=l231 lab=gu_v}
C {lab_pin.sym} 1260 1820 0 0 {name=l232 lab=puv}
C {lab_pin.sym} 1300 1850 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1300 1820 0 0 {name=l234 lab=vss}
T {active pull-down: about 0.35 mA at rest} 1320 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1820 0 0 {name=MUF2 l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=24.6u pd=24.6u}
C {lab_pin.sym} 1620 1790 0 0 {name=l235 lab=gu_d}
C {lab_pin.sym} 1580 1820 0 0 {name=l236 lab=pud}
C {lab_pin.sym} 1620 1850 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 1620 1820 0 0 {name=l238 lab=vss}
C {sg13g2_pr/rppd.sym} 1920 1820 0 0 {name=RU3 w=0.5e-6 l=38e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1920 1790 0 0 {name=l239 lab=ibias}
C {lab_pin.sym} 1920 1850 0 0 {name=l240 lab=puv}
T {rppd 20k: gate rests at the ibias level} 1960 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2240 1820 0 0 {name=RU4 w=0.5e-6 l=38e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 2240 1790 0 0 {name=l241 lab=ibias}
C {lab_pin.sym} 2240 1850 0 0 {name=l242 lab=pud}
C {sg13g2_pr/cap_cmim.sym} 0 2080 0 0 {name=CU1 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l243 lab=cu_d}
C {lab_pin.sym} 0 2110 0 0 {name=l244 lab=puv}
T {45 fF: opposite collector kicks the pull-down} 40 2010 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 2080 0 0 {name=CU2 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2050 0 0 {name=l245 lab=cu_v}
C {lab_pin.sym} 320 2110 0 0 {name=l246 lab=pud}
C {sg13g2_pr/npn13G2.sym} 640 2080 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 2050 0 0 {name=l247 lab=cd_v}
C {lab_pin.sym} 620 2080 0 0 {name=l248 lab=dn_n}
C {lab_pin.sym} 660 2110 0 0 {name=l249 lab=td}
C {lab_pin.sym} 660 2080 0 0 {name=l250 lab=vss}
T {pair: 0.9 V swing at L0} 680 2010 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 960 2080 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 2050 0 0 {name=l251 lab=cd_d}
C {lab_pin.sym} 940 2080 0 0 {name=l252 lab=dn_p}
C {lab_pin.sym} 980 2110 0 0 {name=l253 lab=td}
C {lab_pin.sym} 980 2080 0 0 {name=l254 lab=vss}
C {sg13g2_pr/rppd.sym} 1280 2080 0 0 {name=RD1 w=1e-6 l=7.65e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1280 2050 0 0 {name=l255 lab=vdd25}
C {lab_pin.sym} 1280 2110 0 0 {name=l256 lab=cd_v}
T {rppd 2k: 0.9 V at 450 uA} 1320 2010 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 2080 0 0 {name=RD2 w=1e-6 l=7.65e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1600 2050 0 0 {name=l257 lab=vdd25}
C {lab_pin.sym} 1600 2110 0 0 {name=l258 lab=cd_d}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2080 0 0 {name=MDT l=1u w=45u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.5p ad=7.5p ps=53u pd=53u}
C {lab_pin.sym} 1940 2050 0 0 {name=l259 lab=td}
C {lab_pin.sym} 1900 2080 0 0 {name=l260 lab=ibias}
C {lab_pin.sym} 1940 2110 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 1940 2080 0 0 {name=l262 lab=vss}
T {tail 450 uA} 1960 2010 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2240 2080 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 2050 0 0 {name=l263 lab=vdd25}
C {lab_pin.sym} 2220 2080 0 0 {name=l264 lab=cd_v}
C {lab_pin.sym} 2260 2110 0 0 {name=l265 lab=gd_v}
C {lab_pin.sym} 2260 2080 0 0 {name=l266 lab=vss}
T {follower: gate level L0 - VBE} 2280 2010 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 2340 0 0 {name=QD4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2310 0 0 {name=l267 lab=vdd25}
C {lab_pin.sym} -20 2340 0 0 {name=l268 lab=cd_d}
C {lab_pin.sym} 20 2370 0 0 {name=l269 lab=gd_d}
C {lab_pin.sym} 20 2340 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2340 0 0 {name=MDF1 l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=24.6u pd=24.6u}
C {lab_pin.sym} 340 2310 0 0 {name=l271 lab=gd_v}
C {lab_pin.sym} 300 2340 0 0 {name=l272 lab=pdv}
C {lab_pin.sym} 340 2370 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 340 2340 0 0 {name=l274 lab=vss}
T {active pull-down: about 0.35 mA at rest} 360 2270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2340 0 0 {name=MDF2 l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=24.6u pd=24.6u}
C {lab_pin.sym} 660 2310 0 0 {name=l275 lab=gd_d}
C {lab_pin.sym} 620 2340 0 0 {name=l276 lab=pdd}
C {lab_pin.sym} 660 2370 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 660 2340 0 0 {name=l278 lab=vss}
C {sg13g2_pr/rppd.sym} 960 2340 0 0 {name=RD3 w=0.5e-6 l=38e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 960 2310 0 0 {name=l279 lab=ibias}
C {lab_pin.sym} 960 2370 0 0 {name=l280 lab=pdv}
T {rppd 20k: gate rests at the ibias level} 1000 2270 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 2340 0 0 {name=RD4 w=0.5e-6 l=38e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1280 2310 0 0 {name=l281 lab=ibias}
C {lab_pin.sym} 1280 2370 0 0 {name=l282 lab=pdd}
C {sg13g2_pr/cap_cmim.sym} 1600 2340 0 0 {name=CD1 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2310 0 0 {name=l283 lab=cd_d}
C {lab_pin.sym} 1600 2370 0 0 {name=l284 lab=pdv}
T {45 fF: opposite collector kicks the pull-down} 1640 2270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1920 2340 0 0 {name=CD2 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 2310 0 0 {name=l285 lab=cd_v}
C {lab_pin.sym} 1920 2370 0 0 {name=l286 lab=pdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 2340 0 0 {name=MFI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2260 2310 0 0 {name=l287 lab=vdd25}
C {lab_pin.sym} 2220 2340 0 0 {name=l288 lab=fallback_h}
C {lab_pin.sym} 2260 2370 0 0 {name=l289 lab=fb_b}
C {lab_pin.sym} 2260 2340 0 0 {name=l290 lab=vdd25}
T {small inverter: static bit} 2280 2270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MFN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 20 2570 0 0 {name=l291 lab=fb_b}
C {lab_pin.sym} -20 2600 0 0 {name=l292 lab=fallback_h}
C {lab_pin.sym} 20 2630 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 20 2600 0 0 {name=l294 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2600 0 0 {name=MFN l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=21.2u pd=21.2u}
C {lab_pin.sym} 340 2570 0 0 {name=l295 lab=dump}
C {lab_pin.sym} 300 2600 0 0 {name=l296 lab=fallback_h}
C {lab_pin.sym} 340 2630 0 0 {name=l297 lab=vfix}
C {lab_pin.sym} 340 2600 0 0 {name=l298 lab=vss}
T {fallback: dump to vfix} 360 2530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2600 0 0 {name=MFP l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=31.8u pd=31.8u}
C {lab_pin.sym} 660 2570 0 0 {name=l299 lab=vfix}
C {lab_pin.sym} 620 2600 0 0 {name=l300 lab=fb_b}
C {lab_pin.sym} 660 2630 0 0 {name=l301 lab=dump}
C {lab_pin.sym} 660 2600 0 0 {name=l302 lab=vdd25}
C {sg13g2_pr/cap_cmim.sym} 960 2600 0 0 {name=CD model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2570 0 0 {name=l303 lab=dump}
C {lab_pin.sym} 960 2630 0 0 {name=l304 lab=vss}
T {holds dump through an edge} 1000 2530 0 0 0.15 0.15 {}
C {capa.sym} 0 3120 0 0 {name=Cw1 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 0 3090 0 0 {name=l305 lab=puv}
C {lab_pin.sym} 0 3150 0 0 {name=l306 lab=vss}
C {capa.sym} 100 3120 0 0 {name=Cw2 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 100 3090 0 0 {name=l307 lab=pud}
C {lab_pin.sym} 100 3150 0 0 {name=l308 lab=vss}
C {capa.sym} 200 3120 0 0 {name=Cw3 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 200 3090 0 0 {name=l309 lab=pdv}
C {lab_pin.sym} 200 3150 0 0 {name=l310 lab=vss}
C {capa.sym} 300 3120 0 0 {name=Cw4 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 300 3090 0 0 {name=l311 lab=pdd}
C {lab_pin.sym} 300 3150 0 0 {name=l312 lab=vss}
C {capa.sym} 400 3120 0 0 {name=Cw5 m=1 value="\{wire*5f\}"}
C {lab_pin.sym} 400 3090 0 0 {name=l313 lab=su}
C {lab_pin.sym} 400 3150 0 0 {name=l314 lab=vss}
C {capa.sym} 500 3120 0 0 {name=Cw6 m=1 value="\{wire*5f\}"}
C {lab_pin.sym} 500 3090 0 0 {name=l315 lab=sd}
C {lab_pin.sym} 500 3150 0 0 {name=l316 lab=vss}
C {capa.sym} 600 3120 0 0 {name=Cw7 m=1 value="\{wire*4f\}"}
C {lab_pin.sym} 600 3090 0 0 {name=l317 lab=gu_v}
C {lab_pin.sym} 600 3150 0 0 {name=l318 lab=vss}
C {capa.sym} 700 3120 0 0 {name=Cw8 m=1 value="\{wire*4f\}"}
C {lab_pin.sym} 700 3090 0 0 {name=l319 lab=gu_d}
C {lab_pin.sym} 700 3150 0 0 {name=l320 lab=vss}
C {capa.sym} 800 3120 0 0 {name=Cw9 m=1 value="\{wire*4f\}"}
C {lab_pin.sym} 800 3090 0 0 {name=l321 lab=gd_v}
C {lab_pin.sym} 800 3150 0 0 {name=l322 lab=vss}
C {capa.sym} 900 3120 0 0 {name=Cw10 m=1 value="\{wire*4f\}"}
C {lab_pin.sym} 900 3090 0 0 {name=l323 lab=gd_d}
C {lab_pin.sym} 900 3150 0 0 {name=l324 lab=vss}
C {capa.sym} 1000 3120 0 0 {name=Cw11 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1000 3090 0 0 {name=l325 lab=cu_v}
C {lab_pin.sym} 1000 3150 0 0 {name=l326 lab=vss}
C {capa.sym} 1100 3120 0 0 {name=Cw12 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1100 3090 0 0 {name=l327 lab=cu_d}
C {lab_pin.sym} 1100 3150 0 0 {name=l328 lab=vss}
C {capa.sym} 0 3240 0 0 {name=Cw13 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 0 3210 0 0 {name=l329 lab=cd_v}
C {lab_pin.sym} 0 3270 0 0 {name=l330 lab=vss}
C {capa.sym} 100 3240 0 0 {name=Cw14 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 100 3210 0 0 {name=l331 lab=cd_d}
C {lab_pin.sym} 100 3270 0 0 {name=l332 lab=vss}
C {capa.sym} 200 3240 0 0 {name=Cw15 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 200 3210 0 0 {name=l333 lab=tu}
C {lab_pin.sym} 200 3270 0 0 {name=l334 lab=vss}
C {capa.sym} 300 3240 0 0 {name=Cw16 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 300 3210 0 0 {name=l335 lab=td}
C {lab_pin.sym} 300 3270 0 0 {name=l336 lab=vss}
C {capa.sym} 400 3240 0 0 {name=Cw17 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 400 3210 0 0 {name=l337 lab=c0}
C {lab_pin.sym} 400 3270 0 0 {name=l338 lab=vss}
C {capa.sym} 500 3240 0 0 {name=Cw18 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 500 3210 0 0 {name=l339 lab=c1}
C {lab_pin.sym} 500 3270 0 0 {name=l340 lab=vss}
C {capa.sym} 600 3240 0 0 {name=Cw19 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 600 3210 0 0 {name=l341 lab=n1}
C {lab_pin.sym} 600 3270 0 0 {name=l342 lab=vss}
C {capa.sym} 700 3240 0 0 {name=Cw20 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 700 3210 0 0 {name=l343 lab=cur}
C {lab_pin.sym} 700 3270 0 0 {name=l344 lab=vss}
C {capa.sym} 800 3240 0 0 {name=Cw21 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 800 3210 0 0 {name=l345 lab=gur}
C {lab_pin.sym} 800 3270 0 0 {name=l346 lab=vss}
C {capa.sym} 900 3240 0 0 {name=Cw22 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 900 3210 0 0 {name=l347 lab=gdr}
C {lab_pin.sym} 900 3270 0 0 {name=l348 lab=vss}
C {capa.sym} 1000 3240 0 0 {name=Cw23 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1000 3210 0 0 {name=l349 lab=er2}
C {lab_pin.sym} 1000 3270 0 0 {name=l350 lab=vss}
C {capa.sym} 1100 3240 0 0 {name=Cw24 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 1100 3210 0 0 {name=l351 lab=nref}
C {lab_pin.sym} 1100 3270 0 0 {name=l352 lab=vss}
C {capa.sym} 0 3360 0 0 {name=Cw25 m=1 value="\{wire*5f\}"}
C {lab_pin.sym} 0 3330 0 0 {name=l353 lab=dump}
C {lab_pin.sym} 0 3390 0 0 {name=l354 lab=vss}
C {capa.sym} 100 3360 0 0 {name=Cw26 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 100 3330 0 0 {name=l355 lab=fb_b}
C {lab_pin.sym} 100 3390 0 0 {name=l356 lab=vss}
C {capa.sym} 200 3360 0 0 {name=Cw27 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 200 3330 0 0 {name=l357 lab=trim_b0}
C {lab_pin.sym} 200 3390 0 0 {name=l358 lab=vss}
C {capa.sym} 300 3360 0 0 {name=Cw28 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 300 3330 0 0 {name=l359 lab=pg0}
C {lab_pin.sym} 300 3390 0 0 {name=l360 lab=vss}
C {capa.sym} 400 3360 0 0 {name=Cw29 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 400 3330 0 0 {name=l361 lab=ng0}
C {lab_pin.sym} 400 3390 0 0 {name=l362 lab=vss}
C {capa.sym} 500 3360 0 0 {name=Cw30 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 500 3330 0 0 {name=l363 lab=trim_b1}
C {lab_pin.sym} 500 3390 0 0 {name=l364 lab=vss}
C {capa.sym} 600 3360 0 0 {name=Cw31 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 600 3330 0 0 {name=l365 lab=pg1}
C {lab_pin.sym} 600 3390 0 0 {name=l366 lab=vss}
C {capa.sym} 700 3360 0 0 {name=Cw32 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 700 3330 0 0 {name=l367 lab=ng1}
C {lab_pin.sym} 700 3390 0 0 {name=l368 lab=vss}
C {capa.sym} 800 3360 0 0 {name=Cw33 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 800 3330 0 0 {name=l369 lab=trim_b2}
C {lab_pin.sym} 800 3390 0 0 {name=l370 lab=vss}
C {capa.sym} 900 3360 0 0 {name=Cw34 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 900 3330 0 0 {name=l371 lab=pg2}
C {lab_pin.sym} 900 3390 0 0 {name=l372 lab=vss}
C {capa.sym} 1000 3360 0 0 {name=Cw35 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1000 3330 0 0 {name=l373 lab=ng2}
C {lab_pin.sym} 1000 3390 0 0 {name=l374 lab=vss}
C {capa.sym} 1100 3360 0 0 {name=Cw36 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1100 3330 0 0 {name=l375 lab=trim_b3}
C {lab_pin.sym} 1100 3390 0 0 {name=l376 lab=vss}
C {capa.sym} 0 3480 0 0 {name=Cw37 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 0 3450 0 0 {name=l377 lab=pg3}
C {lab_pin.sym} 0 3510 0 0 {name=l378 lab=vss}
C {capa.sym} 100 3480 0 0 {name=Cw38 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 100 3450 0 0 {name=l379 lab=ng3}
C {lab_pin.sym} 100 3510 0 0 {name=l380 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=up_n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=dn_p}
C {ipin.sym} -400 120 0 0 {name=p4 lab=dn_n}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vctrl}
C {iopin.sym} -400 200 0 0 {name=p6 lab=dump}
C {iopin.sym} -400 240 0 0 {name=p7 lab=icp_ref}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim_h0}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trim_h1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=trim_h2}
C {ipin.sym} -400 400 0 0 {name=p11 lab=trim_h3}
C {ipin.sym} -400 440 0 0 {name=p12 lab=fallback_h}
C {ipin.sym} -400 480 0 0 {name=p13 lab=vfix}
C {iopin.sym} -400 520 0 0 {name=p14 lab=ibias}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vdd25}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vss}
T {n side of the gate switch: the p switch alone passes 1.0 to 1.3 V too weakly at 125 C} 2580 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 520 0 0 {name=MPN0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 2580 490 0 0 {name=l1000 lab=icp_ref}
C {lab_pin.sym} 2540 520 0 0 {name=l1001 lab=trim_h0}
C {lab_pin.sym} 2580 550 0 0 {name=l1002 lab=pg0}
C {lab_pin.sym} 2580 520 0 0 {name=l1003 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 780 0 0 {name=MPN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 2580 750 0 0 {name=l1004 lab=icp_ref}
C {lab_pin.sym} 2540 780 0 0 {name=l1005 lab=trim_h1}
C {lab_pin.sym} 2580 810 0 0 {name=l1006 lab=pg1}
C {lab_pin.sym} 2580 780 0 0 {name=l1007 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 1040 0 0 {name=MPN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 2580 1010 0 0 {name=l1008 lab=icp_ref}
C {lab_pin.sym} 2540 1040 0 0 {name=l1009 lab=trim_h2}
C {lab_pin.sym} 2580 1070 0 0 {name=l1010 lab=pg2}
C {lab_pin.sym} 2580 1040 0 0 {name=l1011 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 1300 0 0 {name=MPN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 2580 1270 0 0 {name=l1012 lab=icp_ref}
C {lab_pin.sym} 2540 1300 0 0 {name=l1013 lab=trim_h3}
C {lab_pin.sym} 2580 1330 0 0 {name=l1014 lab=pg3}
C {lab_pin.sym} 2580 1300 0 0 {name=l1015 lab=vss}
