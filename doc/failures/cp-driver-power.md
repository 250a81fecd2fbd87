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

## Second attempt: light pull-downs with a large kick capacitor

The kick capacitor and the pull-down gate form a series pair on the opposite collector, so the load
that the collector sees is set by the smaller of the two, which is the pull-down gate (about 25 fF).
A larger kick capacitor therefore raises the kick on the pull-down gate at almost no cost in collector
load, and the rest current can fall. The candidate below uses this. It was not committed, and
cells/cp_core.sch is unchanged, because its charge per cycle spreads further over the corners than
that of the present design.

| Device | Present design | Candidate |
|--------|----------------|-----------|
| CU1, CU2, CD1, CD2 (kick from the opposite collector) | 5.5 x 5.5 um, 45 fF | 14 x 14 um, about 300 fF |
| rest bias of the pull-down gates (through the 20k rppd) | ibias | new node kb: MKB 12u/0.45u diode, fed 50 uA by MRK 16u/1.2u from icp_ref |
| MUF1, MUF2 | 12u/0.45u, about 0.35 mA at rest | 12u/0.45u, 50 uA at rest |
| MDF1, MDF2 | 12u/0.45u, about 0.35 mA at rest | 14u/0.45u, 58 uA at rest |
| RU1, RU2 | 1.6k (l 6.3 um), 1.12 V swing | 1.75k (l 6.86 um), 1.22 V swing, which keeps the UP gate low level with the lighter follower |
| RR (gur replica) | l 92.61 um, 5% over the driver drop | l 96.08 um, equal to the driver drop, because the followers now carry the replica current |
| RR2 (gdr replica) | 1k | 200 ohm |
| tails MUT, MDT | 700 and 450 uA | unchanged |

### Candidates at tt

These runs used a private deck that holds the pump-current, charge-per-cycle and gate-edge parts of
the cp bench, on the schematic netlist with the sizes edited. The rest current is that of each
pull-down. Kick sizes are the side of the square cap_cmim.

| Candidate | i_vdd25_ma | UP gate low | DN gate high | q_on_v130_fc | q_on_fc |
|-----------|-----------:|------------:|-------------:|-------------:|--------:|
| present design | 3.78 | 0.75 V | 1.45 V | -0.64 | -0.08 |
| kick from the opposite gate, rest 10 uA, tails as now | 2.54 | 1.71 V (no edge) | 1.71 V | -30.8 | -30.3 |
| kick from the opposite gate, rest 10 uA, tails 450/300 uA | 2.14 | 1.71 V (no edge) | 1.65 V | -21.0 | -20.5 |
| kick 9 um, rest 80 uA | 2.90 | 0.89 V | 1.39 V | -3.17 | -2.78 |
| kick 11 um, rest 50 uA | 2.75 | 0.94 V | 1.38 V | -2.03 | -1.71 |
| kick 14 um, rest 50 uA, UP swing 1.22 V, MDF 14u (the candidate) | 2.76 | 0.88 V | 1.34 V | -0.37 | -0.01 |
| candidate with DN tail 560 uA | 2.87 | 0.88 V | 1.41 V | -4.15 | -3.79 |
| candidate with DN kick 8 um | 2.76 | 0.88 V | 1.38 V | -1.58 | -1.22 |
| candidate with DN kick 8 um and MDF 16u | 2.78 | 0.88 V | 1.36 V | -0.47 | -0.12 |
| candidate with rest 150 uA | 3.30 | 0.78 V | 1.34 V | -1.34 | -0.68 |

A kick taken from the opposite follower output takes no charge from the collectors, but it stalls
with both gates high, as in the first attempt, even at full tail current. The charge per cycle moves
by about 0.6 fC for each micrometre of MDF width, so MDF sets the balance at tt.

### Candidate over the corners

The cp bench was run with `signoff sim signoff/murline.toml cp --corner C` on the schematic, for the
candidate and for the present design. The present design at ff_cold comes from the private deck, which
sweeps trims 7 and 15 only. Each cp bench run takes 80 to 105 CPU seconds.

| Corner | Design | i_vdd25_ma | i_vdd25_pulse_ma | q_on_v130_fc | q_on_fc | UP gate swing | DN gate swing | t_gate_up_on/off_ps | t_gate_dn_on/off_ps | worst mismatch, trims 0 and 7 | worst mismatch, trim 15 | worst amp offset |
|--------|--------|-----:|-----:|------:|------:|--------------|--------------|---------|---------|------:|------:|--------:|
| tt | present | 3.78 | 3.87 | -0.64 | -0.08 | 0.75 to 1.69 V | 0.77 to 1.45 V | 45/114 | 60/89 | 1.22% | 6.26% | 1.79 mV |
| tt | candidate | 2.76 | 2.95 | -0.24 | +0.12 | 0.88 to 1.75 V | 0.81 to 1.34 V | 46/135 | 62/136 | 1.37% | 4.99% | 1.64 mV |
| ss_hot | present | 3.53 | 3.58 | -0.58 | +0.13 | 0.71 to 1.65 V | 0.63 to 1.32 V | 51/130 | 59/105 | 4.43% | 18.2% | 6.17 mV |
| ss_hot | candidate | 2.72 | 2.87 | -1.41 | -1.11 | 0.91 to 1.71 V | 0.68 to 1.22 V | 50/151 | 57/160 | 4.28% | 18.6% | 6.49 mV |
| ss_cold | present | 3.58 | 3.68 | +1.45 | +2.53 | 0.55 to 1.51 V | 0.52 to 1.21 V | 45/130 | 61/96 | 2.49% | 4.24% | 1.24 mV |
| ss_cold | candidate | 2.68 | 2.92 | +3.14 | +3.65 | 0.63 to 1.55 V | 0.56 to 1.10 V | 45/137 | 63/143 | 2.27% | 3.24% | 1.24 mV |
| ff_cold | present | 4.11 | 4.21 | -0.64 | -0.31 | 0.86 to 1.76 V | 0.93 to 1.59 V | 42/102 | 60/78 | 0.37% (trim 7 only) | 1.30% | 0.77 mV |
| ff_cold | candidate | 2.82 | 3.04 | -0.71 | -0.36 | 0.94 to 1.82 V | 0.96 to 1.49 V | 43/127 | 66/119 | 1.25% | 0.94% | 0.76 mV |

The candidate saves 1.0 mA at tt (2.5 mW) and keeps the balance at tt and ff_cold, but the charge
per cycle spans -1.41 to +3.65 fC over the corners against -0.64 to +2.53 fC now. Note that the
present design also misses the +-0.5 fC goal at ss_cold, and its mismatch at ss_hot (vctrl 1.7 V)
and at trim 15 misses 1.5% at every corner but ff_cold. The off edges, which the pull-downs make,
are 20 to 55 ps slower in the candidate, and neither gate reaches its static level inside the pulse.
Changing the DN tail, the DN kick or the rest current moves tt and ss_cold together, so the spread of
about 3.4 fC between them stayed in every variant tried.

The loop bench was run once with the candidate at tt (`signoff sim signoff/murline.toml loop
--corner tt`, schematic, 927 CPU seconds). The loop locked with a static phase error of 0.56 ps
(2.36 ps with the present design in the last sign-off run) and drew 71.38 mW. The loop with the
present design was not rerun here, and the candidate was not run in the loop at the other corners,
where its bench balance is worse.

A driver that meets the goal at every corner will need pull-down edges that vary less with the
corner than these do. Smaller switches, a class AB driver and a rest current that tracks the npn
followers instead of icp_ref were not tried.

## Third attempt: lighter pull-downs at the same current density

This attempt keeps the topology and the kick capacitors and saves current in three ways. Each
pull-down is made narrower while its gate still rests at the ibias level, so its rest current falls
with its width but its overdrive and its tracking over the corners stay those of the present design.
The tails are lowered and the loads raised to keep the swings. The DN swing is made smaller, and a
common resistor (RUC) is placed above the two UP loads, which lowers the UP off level while the UP
on level stays where the DC mismatch needs it. The replica resistor RR2 was shortened to follow the
lower follower current.

| Device | Present design | Candidate |
|--------|----------------|-----------|
| MUF1, MUF2 | 12u/0.45u, about 0.35 mA at rest | 5u/0.45u, about 0.15 mA at rest |
| MDF1, MDF2 | 12u/0.45u, about 0.35 mA at rest | 6.5u/0.45u, about 0.19 mA at rest |
| MUT, RU1, RU2 | 700 uA, 1.69k (l 6.3 um) | 500 uA (50u, ng 10), 2.15k (l 8.09 um), on level unchanged at 0.52 V |
| RUC (new, from vdd25 to the UP loads) | none | 300 ohm (w 2 um, l 2.06 um), UP off level 0.15 V lower |
| MDT, RD1, RD2 | 450 uA, 2.04k (l 7.65 um), 0.92 V swing | 225 uA (22.5u, ng 4), 3.11k (l 11.84 um), 0.70 V swing |
| RR2 | 1.05k (l 3.8 um) | 670 ohm (l 2.32 um) |
| CU1, CU2, CD1, CD2, switches, replicas | | unchanged |

### What sets the charge per cycle

The net charge is not set by the gate crossing times alone. At tt the UP gates cross for 79.5 ps and
the DN gates for 69.2 ps, yet the present design is balanced. Much of the charge comes from the
switch source nodes (su and sd). At each crossing su rises by about 0.23 V and sd falls by about
0.15 V (tt, vctrl 1.55 V), and the current that charges or discharges these nodes does not reach
vctrl. Because neither gate reaches its static level inside the pulse, the share of this charge that
lands on vctrl rather than on dump depends on the gate edges. In the candidate with the full DN swing
(fifth row of the next table), sd falls to 0.19 V at ss_cold, which leaves the sink mirror little
headroom, and this is the likely reason the charge turns positive there. A smaller DN swing raises
the DN low level and with it the crossing level, so sd falls less (to 0.23 V at ss_cold in the final
candidate).

### Candidates at tt

These runs used a private deck that holds the pump-current, supply, charge-per-cycle and gate-edge
parts of the cp bench with the same stimulus, on the schematic netlist with the sizes edited. On the
present design it gives the cp bench figures exactly. A run takes 40 to 80 CPU seconds a corner.

| Candidate | i_vdd25_ma | q_on_v130_fc | q_on_fc | worst mismatch, trims 0 and 7 | worst mismatch, trim 15 |
|-----------|-----------:|-------------:|--------:|------:|------:|
| present design | 3.78 | -0.64 | -0.08 | 1.22% | 6.26% |
| pull-downs 6u, all else as now | 3.17 | -6.53 | -6.12 | 1.35% | 7.35% |
| pull-downs 4u, kick 8 um | 2.97 | -8.83 | -8.44 | 1.41% | 7.92% |
| pull-downs 5u and 6u, tails 500 and 300 uA | 2.77 | -1.68 | -1.26 | 1.35% | 7.51% |
| pull-downs 5u and 6.5u, tails 500 and 290 uA, UP on level and RR2 restored | 2.79 | -0.60 | -0.15 | 1.16% | 6.39% |
| as above, DN swing 0.70 V | 2.79 | -7.24 | -6.78 | 1.16% | 6.40% |
| as above, RUC drop 0.15 V | 2.79 | -4.51 | -3.97 | 1.16% | 6.33% |
| as above, RUC drop 0.25 V | 2.79 | -2.37 | -1.78 | 1.16% | 6.12% |
| RUC drop 0.15 V, DN tail 225 uA, UP swing 20 mV larger (the candidate) | 2.73 | -0.50 | +0.08 | 1.18% | 5.60% |
| present drivers, switches and replica copies at 0.6 of their width, pull-downs 7.2u | 3.29 | -5.20 | -4.98 | 3.68% | 26.3% |

Note that smaller switches ruin the DC mismatch. With its gate at the on level, the UP switch
already drops 0.5 V at trim 15 and vctrl 1.7 V, which leaves the source mirror 0.28 V, so a
narrower switch pushes the mirror out of saturation.

The DN swing sets how far ss_cold lies from tt, and the other sizes mostly move both corners
together.

| DN swing | q at tt (1.30 V, 1.55 V) | q at ss_cold (1.30 V, 1.55 V) | ss_cold minus tt |
|---------:|----------------|-----------------|----------------|
| 0.92 V (present design) | -0.64, -0.08 | +1.45, +2.53 | 2.09, 2.61 |
| 0.92 V (fifth row above) | -0.60, -0.15 | +2.14, +3.02 | 2.74, 3.17 |
| 0.78 V | -4.82, -4.36 | -2.65, -1.76 | 2.17, 2.60 |
| 0.70 V | -7.24, -6.78 | -5.69, -4.79 | 1.55, 1.99 |

A RUC drop of 0.25 V brings the UP off gate so close to su that the off switch probably leaks at
ss_cold, and the trim 15 mismatch there rises from 4.24% to 5.46%. The drop was therefore held at 0.15 V, and
the DN tail was lowered instead to balance tt.

### Candidate over the corners

| Corner | Design | i_vdd25_ma | i_vdd25_pulse_ma | q_on_v130_fc | q_on_fc | UP gate swing | DN gate swing | t_gate_up_on/off_ps | t_gate_dn_on/off_ps | worst mismatch, trims 0 and 7 | worst mismatch, trim 15 | worst amp offset |
|--------|--------|-----:|-----:|------:|------:|--------------|--------------|---------|---------|------:|------:|--------:|
| tt | present | 3.78 | 3.87 | -0.64 | -0.08 | 0.75 to 1.69 V | 0.77 to 1.45 V | 45/114 | 60/89 | 1.22% | 6.26% | 1.79 mV |
| tt | candidate | 2.73 | 2.78 | -0.50 | +0.08 | 0.79 to 1.56 V | 1.00 to 1.48 V | 56/90 | 61/105 | 1.18% | 5.60% | 1.72 mV |
| ss_hot | present | 3.53 | 3.58 | -0.58 | +0.13 | 0.71 to 1.65 V | 0.63 to 1.32 V | 51/130 | 59/105 | 4.43% | 18.2% | 6.17 mV |
| ss_hot | candidate | 2.56 | 2.60 | -1.60 | -0.82 | 0.82 to 1.52 V | 0.89 to 1.37 V | 62/107 | 60/124 | 4.22% | 18.6% | 6.39 mV |
| ss_cold | present | 3.58 | 3.68 | +1.45 | +2.53 | 0.55 to 1.51 V | 0.52 to 1.21 V | 45/130 | 61/96 | 2.49% | 4.24% | 1.24 mV |
| ss_cold | candidate | 2.63 | 2.69 | +1.35 | +2.52 | 0.56 to 1.37 V | 0.77 to 1.25 V | 55/101 | 62/115 | 2.29% | 4.23% | 1.24 mV |
| ff_cold | present | 4.11 | 4.21 | -0.64 | -0.31 | 0.86 to 1.76 V | 0.93 to 1.59 V | 42/102 | 60/78 | 1.11% | 1.30% | 0.77 mV |
| ff_cold | candidate | 2.95 | 3.00 | +0.44 | +0.76 | 0.83 to 1.64 V | 1.14 to 1.60 V | 51/78 | 62/92 | 1.10% | 1.02% | 0.76 mV |

The present design's rows come from the cp bench (`signoff sim signoff/murline.toml cp --corner C
-j 1`, schematic, 84 to 96 CPU seconds a run) and the candidate's from the private deck. The
candidate saves 1.05 mA at tt (2.6 mW) and keeps its UP and DN on edges inside the 70 ps pulse at
every corner. It holds the charge per cycle at tt and ss_cold and the mismatch at tt, ss_cold and
ff_cold. It fails at ss_hot, where the charge reaches -1.60 fC against -0.58 fC and the trim 15
mismatch 18.6% against 18.2%, and at ff_cold, where the charge reaches +0.76 fC against -0.64 fC.
Over the corners it spans -1.60 to +2.52 fC against -0.64 to +2.53 fC now.

The smaller DN swing that brings ss_cold closer to tt pushes ss_hot below it, and the lower DN tail
adds to this. The table gives ss_hot minus tt at both vctrl values (private deck).

| DN swing | DN tail | RUC drop | ss_hot minus tt (fC) |
|---------:|--------:|---------:|---------------------:|
| 0.92 V (present design) | 450 uA | none | +0.06, +0.21 |
| 0.92 V | 290 uA | none | -0.22, -0.14 |
| 0.70 V | 290 uA | none | -0.84, -0.73 |
| 0.70 V | 290 uA | 0.15 V | -0.82, -0.61 |
| 0.78 V | 225 uA | 0.15 V | -0.91, -0.73 |
| 0.70 V | 225 uA | 0.05 V | -1.17, -1.06 |
| 0.70 V | 225 uA | 0.15 V (the candidate) | -1.10, -0.90 |

The DN swing therefore trades ss_cold against ss_hot, and no swing was found that holds both.

The candidate did not go into cells/cp_core.sch, which is unchanged, and the loop was not run with
it. A driver that meets every corner will need the su and sd steps at the crossings to settle inside
the pulse, or to match between UP and DN over temperature. A class AB driver and a rest current that
tracks the npn followers were still not tried.
