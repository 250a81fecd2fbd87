# cml2cmos and cp_core: replica npn with its base on the rail

The level-shift replica in cml2cmos (Qr) and the switch-level replica in cp_core (QR2) had their
bases tied straight to vdd25. In the loop deck's power-up, ngspice stopped with a time step too
small on the div32 converter's Qr, first at 150 ns and then as the first clock edges reached div32.
Each base now comes from vdd25 through 200 ohm of rppd, which moves the replica level by a few
microvolts. The run still stalled at the first clock edges until the warm-up used a reltol of
1e-4, so the base resistor alone was not the fix.
