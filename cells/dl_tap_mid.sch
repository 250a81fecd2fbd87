v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd25}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=out_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {4x npn a side: halves offset} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd25}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=out_p}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd25}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=in_p}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=out_p}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd25}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=in_p}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=out_p}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd25}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=in_n}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=out_n}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd25}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=in_n}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=out_n}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=vdd25}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=in_n}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=out_n}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1820 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=vdd25}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=in_n}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=out_n}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M1 l=1u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=9.6u pd=9.6u}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=out_p}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {1.5 ibias units: 75 uA a side. Drives only the detector copy, and the current saved pays for the detector taps. A converter fed from here needs the detector taps' current and load} 40 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=M2 l=1u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=9.6u pd=9.6u}
C {lab_pin.sym} 280 170 0 0 {name=l37 lab=out_n}
C {lab_pin.sym} 240 200 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 280 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=vss}
C {capa.sym} 520 200 0 0 {name=Cw_in_p m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 520 170 0 0 {name=l41 lab=in_p}
C {lab_pin.sym} 520 230 0 0 {name=l42 lab=vss}
C {capa.sym} 780 200 0 0 {name=Cw_in_n m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 780 170 0 0 {name=l43 lab=in_n}
C {lab_pin.sym} 780 230 0 0 {name=l44 lab=vss}
C {capa.sym} 1040 200 0 0 {name=Cw_out_p m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1040 170 0 0 {name=l45 lab=out_p}
C {lab_pin.sym} 1040 230 0 0 {name=l46 lab=vss}
C {capa.sym} 1300 200 0 0 {name=Cw_out_n m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1300 170 0 0 {name=l47 lab=out_n}
C {lab_pin.sym} 1300 230 0 0 {name=l48 lab=vss}
C {capa.sym} 1560 200 0 0 {name=Cw_ibias m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1560 170 0 0 {name=l49 lab=ibias}
C {lab_pin.sym} 1560 230 0 0 {name=l50 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=in_n}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd25}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {opin.sym} -400 -100 0 0 {name=p6 lab=out_p}
C {opin.sym} -400 -60 0 0 {name=p7 lab=out_n}
