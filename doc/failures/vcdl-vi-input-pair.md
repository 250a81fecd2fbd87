# vcdl: npn input pair in dl_vi

dl_vi first used an npn13G2 pair to hold vctrl across the rppd. Two things went wrong. The amplifier
output, which drives the PMOS gate, sat at 0.89 V while the emitters at vctrl = 1.7 V sit near 0.9 V,
so the input device saturated at the top of the lock window. The operating point also failed after
`alter` moved vctrl, with ngspice blaming the input npn.

The PMOS devices are now 60 um wide so the gate stays near 1.5 V, and the pair is an NMOS pair in weak
inversion, which converged at every vctrl tried.
