v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd25}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=fallback_h}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=fb_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=fb_b}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=fallback_h}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=fb_b}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {bias line cut in fallback} 680 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=fallback_h}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MB3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=vdd25}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=fb_b}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=x}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd25}
T {output device off in fallback} 1320 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=31.8u pd=31.8u}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=a}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=dump}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=ta}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {wide pair: weak inversion down to 0.9 V} 1640 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=31.8u pd=31.8u}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=vctrl}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=ta}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=MT l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.8p ps=17.2u pd=8.9u}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=ta}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
T {tail 80 uA: 0.37 V/ns on the Miller cap} 2280 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.8p ps=17.2u pd=8.9u}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=vdd25}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=a}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=a}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=M4 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.8p ps=17.2u pd=8.9u}
C {lab_pin.sym} 340 230 0 0 {name=l37 lab=vdd25}
C {lab_pin.sym} 300 260 0 0 {name=l38 lab=a}
C {lab_pin.sym} 340 290 0 0 {name=l39 lab=x}
C {lab_pin.sym} 340 260 0 0 {name=l40 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=M6 l=0.45u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=7.2p ps=51.6u pd=51.6u}
C {lab_pin.sym} 660 230 0 0 {name=l41 lab=vdd25}
C {lab_pin.sym} 620 260 0 0 {name=l42 lab=x}
C {lab_pin.sym} 660 290 0 0 {name=l43 lab=dump}
C {lab_pin.sym} 660 260 0 0 {name=l44 lab=vdd25}
T {short channel lifts the output pole, W/L to M4 at the current ratio} 680 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=M7 l=1u w=45u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.3p ad=11.3p ps=61.5u pd=61.5u}
C {lab_pin.sym} 980 230 0 0 {name=l45 lab=dump}
C {lab_pin.sym} 940 260 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 980 290 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l48 lab=vss}
T {standing sink 450 uA: gm of M6 sets the output pole} 1000 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 260 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1300 230 0 0 {name=l49 lab=vdd25}
C {lab_pin.sym} 1260 260 0 0 {name=l50 lab=fallback_h}
C {lab_pin.sym} 1300 290 0 0 {name=l51 lab=sfd}
C {lab_pin.sym} 1300 260 0 0 {name=l52 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1620 230 0 0 {name=l53 lab=sfd}
C {lab_pin.sym} 1580 260 0 0 {name=l54 lab=x}
C {lab_pin.sym} 1620 290 0 0 {name=l55 lab=y}
C {lab_pin.sym} 1620 260 0 0 {name=l56 lab=vss}
T {follower: x shifted down one VGS} 1640 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 260 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1940 230 0 0 {name=l57 lab=y}
C {lab_pin.sym} 1900 260 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 1940 290 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1940 260 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 260 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2260 230 0 0 {name=l61 lab=y}
C {lab_pin.sym} 2220 260 0 0 {name=l62 lab=fallback_h}
C {lab_pin.sym} 2260 290 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2260 260 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M12 l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.5p ad=7.5p ps=53u pd=53u}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=dump}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=y}
C {lab_pin.sym} 20 550 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=vss}
T {push-pull sink: absorbs the idle source current} 40 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 520 0 0 {name=RZ w=1e-6 l=12e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 320 490 0 0 {name=l69 lab=x}
C {lab_pin.sym} 320 550 0 0 {name=l70 lab=xc}
T {zero at the output pole} 360 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 520 0 0 {name=CC model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l71 lab=xc}
C {lab_pin.sym} 640 550 0 0 {name=l72 lab=dump}
T {Miller: 100 to 290 MHz unity gain, 64 deg or more} 680 450 0 0 0.15 0.15 {}
C {capa.sym} 0 1040 0 0 {name=Cw1 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 0 1010 0 0 {name=l73 lab=a}
C {lab_pin.sym} 0 1070 0 0 {name=l74 lab=vss}
C {capa.sym} 100 1040 0 0 {name=Cw2 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 100 1010 0 0 {name=l75 lab=x}
C {lab_pin.sym} 100 1070 0 0 {name=l76 lab=vss}
C {capa.sym} 200 1040 0 0 {name=Cw3 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 200 1010 0 0 {name=l77 lab=xc}
C {lab_pin.sym} 200 1070 0 0 {name=l78 lab=vss}
C {capa.sym} 300 1040 0 0 {name=Cw4 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 300 1010 0 0 {name=l79 lab=ta}
C {lab_pin.sym} 300 1070 0 0 {name=l80 lab=vss}
C {capa.sym} 400 1040 0 0 {name=Cw5 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 400 1010 0 0 {name=l81 lab=nb}
C {lab_pin.sym} 400 1070 0 0 {name=l82 lab=vss}
C {capa.sym} 500 1040 0 0 {name=Cw6 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 500 1010 0 0 {name=l83 lab=fb_b}
C {lab_pin.sym} 500 1070 0 0 {name=l84 lab=vss}
C {capa.sym} 600 1040 0 0 {name=Cw7 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 600 1010 0 0 {name=l85 lab=y}
C {lab_pin.sym} 600 1070 0 0 {name=l86 lab=vss}
C {capa.sym} 700 1040 0 0 {name=Cw8 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 700 1010 0 0 {name=l87 lab=sfd}
C {lab_pin.sym} 700 1070 0 0 {name=l88 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 40 0 0 {name=p2 lab=dump}
C {ipin.sym} -400 80 0 0 {name=p3 lab=fallback_h}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd25}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
