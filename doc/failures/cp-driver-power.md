# cp: steering drivers take most of the pump's 2.5 V current

Each steering switch pair is driven by an npn pair with rppd loads, an npn follower on each collector
and an NMOS pull-down on each follower output. The pull-down gate rests at the ibias level through
20k and is kicked by the opposite collector through a 45 fF cap_cmim. The UP driver has a 700 uA
tail and 1.6k loads, the DN driver a 450 uA tail and 2k loads, and each pull-down carries about
0.35 mA at rest.

## What was seen

The cp bench reads 3.69 mA on vdd25 at tt against 1.3 mA planned (schematic, ibias excluded). The
collector currents at the idle operating point show where it goes:

| Part | Current at tt |
|------|---------------|
| UP and DN tails | 1.13 mA |
| four followers (pull-down rest current) | 1.31 mA |
| gate and drop replicas (QR1, QR2, MRT) | 0.15 mA |
| remainder (references, source, amplifier, window) | 1.09 mA |

To meet the 1.6 mA target, the drivers and replicas together must fit in about 0.5 mA.

## Cause

Both driver stages are class A, so their speed is bought with standing current. The collector nodes
slew at the tail current over their capacitance, and the kick capacitor with the pull-down gate
behind it is part of that capacitance. The falling gate edge is set by the kicked pull-down, whose
peak current depends on how far above threshold its gate rests. Lowering either current therefore
slows the gates, and the UP and DN charge no longer cancel.

## Attempts that did not meet the target

The following candidates were run in private decks built from the cp bench stimulus at tt, on the
schematic. The follower rest current came from a new diode-connected NMOS fed from icp_ref, and the
replica followers were given the same pull-down device so that gur and gdr still track the switch
gates.

| Candidate | i_vdd25_ma | UP gate low while pulsing | t_gate_up_on_ps | q_on_fc |
|-----------|-----------:|--------------------------:|----------------:|--------:|
| present design | 3.69 | 0.75 V | 45 | -0.06 |
| tails 250/150 uA, rest 7 uA, kick from the opposite gate | 1.73 | 1.70 V | no full edge | -0.92 |
| tails 400/250 uA, rest 19 uA, kick from the opposite collector | 1.92 | 1.33 V | 61 | +2.29 |
| tails as now, rest 19 uA, kick from the opposite collector | 2.41 | 1.15 V | 55 | -1.81 |

Kicking each pull-down from the opposite follower output takes the kick capacitor off the
collectors, but it latches. Once both gates are high, neither pull-down is kicked, and the gates
stay near 1.7 V. With the rest current at 19 uA, the kicked pull-down is too weak to bring the UP
gate below 1.15 V inside the 70 ps pulse, even with the present tails.

None of these candidates went into cells/cp_core.sch, which is unchanged. A driver that meets 1.6 mA
will need a pull-down whose peak current does not come from its rest bias (for example a separate
kick device next to a small precise sink) or a lower capacitance on the collectors. You should also
expect a dynamic floor: switching the four switch gates every cycle at 2 GHz draws current on vdd25
even from a class AB driver.

## Bench figures for the switch gates

The cp bench now prints the 10 to 90 % time of the UP and DN switch gates (gu_v and gd_v) in the last
pulsed cycle at vctrl 1.55 V, taken on the swing the gate reaches in that cycle, together with that
swing and the mean vdd25 current while pulsing. The present design gives, on the schematic:

| Corner | t_gate_up_on_ps | t_gate_up_off_ps | t_gate_dn_on_ps | t_gate_dn_off_ps | UP gate swing | DN gate swing | i_vdd25_pulse_ma |
|--------|----:|----:|----:|----:|------------:|------------:|-----:|
| tt | 45 | 114 | 60 | 89 | 0.75 to 1.69 V | 0.77 to 1.45 V | 3.77 |
| ss_hot | 51 | 130 | 59 | 105 | 0.71 to 1.65 V | 0.63 to 1.32 V | 3.49 |
| ss_cold | 45 | 130 | 61 | 96 | 0.55 to 1.51 V | 0.52 to 1.21 V | 3.59 |
| ff_cold | 42 | 102 | 60 | 79 | 0.86 to 1.76 V | 0.93 to 1.59 V | 4.12 |

Note that neither gate reaches its static level inside a 70 ps pulse (0.52 V for UP and 1.67 V for
DN at tt), so these times are taken on a partial swing.
