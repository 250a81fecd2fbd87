# Pump: trim gates that followed the reference too slowly

## Seen

At ss_hot the loop bench's error kept moving after acquisition while vctrl fell by 0.3 to
0.5 mV/ns with the dump node within 1 mV of it. The saved node voltages of the sign-off run of
commit 3182cd9 showed the mirror gate of the 96 µm up segment (pg3) still 30 mV below the pump
reference icp_ref 86 ns after release (see the note on the loop bench's settling, section on the
drift at ss_hot).

## Cause

Each up segment's gate reached icp_ref through one sg13_hv_pmos switch of 1 µm by 0.45 µm. The
reference sits at 1.0 to 1.3 V, so the switch had about 0.3 V of overdrive at ss_hot and, with the
0.6 pF gate of the large segment behind it, a time constant of tens of nanoseconds. The reference
follows vctrl, so every move of vctrl in acquisition left the segment currents, and with them the
pump's balance, behind.

## Fix

cp_core now has an sg13_hv_nmos of 4 µm by 0.45 µm beside each p switch (MPN0 to MPN3), driven by
the trim bit's true level. With its gate at the 2.5 V rail it has well over 1 V of overdrive at
1.0 to 1.3 V, so the gates follow the reference within a few nanoseconds. The switch carries no
DC current, so the static pump figures do not move: the cp bench at tt gives UP and DN 300.2 and
300.6 µA at trim 7 and 1.3 V, -0.074 fC a cycle with the amplifier on (-0.063 before) and
4.14 mA (`signoff sim signoff/murline.toml cp --corner tt`, schematic).

## Results

`signoff sim signoff/murline.toml loop --corner C`, schematic, with the loop bench that starts the
trim gates at the reference after acquisition. ss_hot no longer needs its extension.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| spe_signed_ps | -1.039 | +2.744 | -1.220 | -3.654 |
| spe_change_ps | 0.006 | 0.037 | 0.010 | 0.019 |
| dj_pp_ps | 0.000 | 0.002 | 0.002 | 0.001 |
| power_mw | 73.49 | 61.35 | 62.50 | 93.86 |
| vctrl_v | 1.0796 | 0.9746 | 1.6541 | 1.4004 |
| cpu_s | 596 | 698 | 614 | 685 |

The static phase error moved by up to 1.1 ps against the runs with the slow switch, because those
were read while the gates still drifted.
