* div2
.subckt div2 ck_p ck_n out_p out_n outq_p outq_n ibias vdd25 vss

* tail bias master
XMbias ibias ibias vss vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1 as=3p ad=3p ps=20.6u pd=20.6u

* master, transparent while ck_p is high
Xmaster out_n out_p ck_p ck_n outq_p outq_n ibias vdd25 vss cml_latch

* slave
Xslave outq_p outq_n ck_n ck_p out_p out_n ibias vdd25 vss cml_latch

* route loads
Cwo1 out_p vss {wire*8f}
Cwo2 out_n vss {wire*8f}
Cwq1 outq_p vss {wire*8f}
Cwq2 outq_n vss {wire*8f}
Cwc1 ck_p vss {wire*4f}
Cwc2 ck_n vss {wire*4f}
Cwb ibias vss {wire*3f}
.ends
