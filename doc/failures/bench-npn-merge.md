# Benches: parallel npn13G2 instances merged, tried and left out

## Tried

The line stages, taps, converters, input buffer, latches, detector flops and bandgap hold their
npn13G2 devices as groups of identical instances on the same nodes (four a group in the timing
path, so that each instance draws its own area error under mismatch). At a corner without
mismatch such a group could run as one instance with the kit model's multiplier (m = N), which cut
the loop bench's 481 npn thermal nodes to 184. A copy of the cell netlist with the groups merged
was given to the line, model and loop benches, and refused where the header holds mismatch models.

## Seen

All runs `signoff sim signoff/murline.toml BENCH --corner C`, schematic, commit 9a3b739 with the
merge against the same commit without it.

| Bench, corner | CPU merged (s) | CPU as drawn (s) | Figures |
|---|---|---|---|
| line, tt | 255 | 364 | the same to 0.001 mV of temp_margin_mv |
| line, ff_cold | 189 | 294 | the same to 0.007 mV |
| model, tt | 127 | 168 | bw_max_mhz 64.35 against 68.34; thermal_tau_ps 10.94 ns against 10.31 ns |
| loop, tt | stopped | 596 | the error jumped by up to 2 ps from cycle to cycle (settle segment -2.61, 0.29, 0.50, -1.86, -4.09, 1.54 ps against a steady -1.04 ps), the bench ran its extension, and ngspice stopped there on a time step too small in div32's converter npn |

## Cause

Not found. The kit's npn13G2 is a subcircuit around one VBIC device with `m=1` and its thermal
network inside the model, and the merged groups sit on the same nodes, so the multiplier should
give the same solution. It did in the line, but not in the loop deck or the model's drift run.

## Outcome

Every bench simulates each instance as drawn. The vcdl_step bench keeps its own load copies of the
converter followers as one instance with m=4 a side, which gave every figure of that bench to the
last digit at four corners (see the note on the vcdl_step bench's CPU budget).
