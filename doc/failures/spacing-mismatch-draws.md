# Spacing bench: a device added anywhere changes the sample

The kit draws the mismatch of every device from one random sequence, seeded per sample, in the
order in which ngspice expands the deck. A device that is added, removed or replaced therefore
moves the draws of every device expanded after it, and the sample becomes a different sample.
One lv_nmos tied to vss in all four terminals, placed after the samplers in a copy of
`spice/phases.spice`, moved mismatch_ps of tt sample 1 from 29.811 to 30.304 ps and the rising
tap0 to tap8 delay by 0.027 ps, with no change to any load (schematic, full-load deck of the
sign-off run of commit 3182cd9 at vctrl 1.1112 V).

Each instance of the kit's sg13_lv_nmos or sg13_lv_pmos takes 24 draws with the mismatch
sections, because ngspice evaluates the agauss calls of every `.if` branch of the model
subcircuit, not only of the branch it keeps. A resistor whose value holds 24 agauss calls
reproduced the lv_nmos's effect exactly (30.304 ps again).

## Fix

A bench that simplifies a load must keep the draws of every device that stays. The spacing
bench's full run replaces each left-out flop device by a resistor from VSS to VSS that holds as
many agauss calls as the model subcircuit that the header loads. Without those placeholders, the
reduced flop loads moved mismatch_ps of tt sample 1 to 30.549 ps. With them, every converter
edge from 0.4 to 3.9 ns stayed within 0.02 ps of the whole flops' run and mismatch_ps was
29.807 ps.

Keep this in mind for any change of a sampled deck, the cells included. A figure that moves by
a few tenths of a ps after a change that should not touch it may come from shifted draws, so
compare the edges of the unchanged blocks before reading it as a design effect.
