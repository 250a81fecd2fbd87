# vcdl: replica error pair in saturation

The first replica amplifier took the half-stage node and the 0.3 V reference straight onto an npn13G2
pair with PMOS diode loads. The pair's emitters sat about 1.43 V above ground and its collectors at
1.58 V, so the pair ran with 0.15 V across it at the typical corner and less at ss_cold.

The cause is the reference level itself: both inputs sit 0.3 V under vdd25, and a PMOS diode drops
nearly a volt. Source followers now move both inputs down by one gate-source voltage before the pair,
which is an NMOS pair in weak inversion. The pair then has about 0.8 V across it.
