* npn instances of two cells
.subckt dl_stage inp inn outp outn tail vcc vss
XQ1 outn inp tail vss npn13G2 nx=1
XQ2 outp inn tail vss
+ npn13G2 nx=1
.ends
.subckt bias_core vbg vcc vss
xq1 vcc vbg e1 vss npn13G2 Nx=1 le=0.96e-6
xq9 vcc vbg e9 vss npn13G2 nx=4
.ends
