# Bias: Brokaw core latched with the pair saturated

The first bandgap core drove VBG from a PMOS common-source stage whose gate sat on the collector of
the 16-unit side, with the mirror diode on the 2-unit side. At the typical corner the operating point
came out at VBG = 1.99 V, with the bases at 1.75 V and both collectors near 1.0 V, so every npn13G2 of
the pair was saturated. In saturation the collector currents no longer follow the emitter ratio, both
collectors fall, and the low collector keeps the driver fully on. The start-up circuit drives VBG
high, so it could have pushed the core into this state.

The core now has the mirror diode on the 8x side and drives VBG through a four-unit emitter follower
from the 1x collector. If the pair saturates, that collector falls and takes VBG down with it, so
the high state cannot hold. The start-up check in the bias bench starts from a 0 V supply at every
corner.
