* pfd
.subckt pfd ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n pfd_en_h ibias vdd25 vss

* compare ref with fb, and clear both flops together
xup ref_p ref_n rst upq_p upq_n up_p up_n ibias vdd25 vss pfd_ff
xdn fb_p fb_n rst dnq_p dnq_n dn_p dn_n ibias vdd25 vss pfd_ff
xand upq_n dnq_n dis rst vref ibias vdd25 vss pfd_and

* retime the enable on ref, with a twin on fb so both inputs carry the same load
xret ref_p ref_n pfd_en_h vref en dis ibias vdd25 vss pfd_retime
xretfb fb_p fb_n pfd_en_h vref enfb disfb ibias vdd25 vss pfd_retime

* load the routes between the cells
Cwrst rst vss {wire*4f}
Cwupq upq_n vss {wire*3f}
Cwdnq dnq_n vss {wire*3f}
Cwdis dis vss {wire*3f}
Cwref vref vss {wire*4f}
.ends
