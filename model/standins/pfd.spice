* Phase-frequency detector stand-in
.subckt standin_pfd ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n pfd_en_h ibias vdd25 vss
.model standin_and_reset d_and(rise_delay=60p fall_delay=5p)
rib ibias vss 5k
bref refd vss v = v(ref_p) - v(ref_n)
bfb fbd vss v = v(fb_p) - v(fb_n)
ben end vss v = v(pfd_en_h) - v(vdd25)/2
aref [refd fbd end] [ref fb en] standin_adc
arefb ref refb standin_inv
aone one standin_one
azero zero standin_zero
aretime en refb zero zero enable enableb standin_dff
aand [up dn] both standin_and_reset
aclear [both enableb] clear standin_or
aup one ref zero clear up upb standin_dff
adn one fb zero clear dn dnb standin_dff
adac [up dn] [dup ddn] standin_dac
bup up_p vss v = v(vdd25) - 1.05 + 0.15*v(dup)
bun up_n vss v = v(vdd25) - 1.05 - 0.15*v(dup)
bdp dn_p vss v = v(vdd25) - 1.05 + 0.15*v(ddn)
bdn dn_n vss v = v(vdd25) - 1.05 - 0.15*v(ddn)
.ends
