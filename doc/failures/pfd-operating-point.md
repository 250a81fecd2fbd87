# pfd: operating point from zero bias

Every deck that held the pfd failed its operating point. Gmin stepping and source stepping both
gave up, and the HBT self-heating nodes went to NaN. A single pfd_ff with fixed inputs failed the
same way, while its master or its slave alone converged. The cause is the start with all tail
gates at 0 V, where every npn sits without current.

A nodeset of 0.85 V on the pfd's ibias net (the gate line of all its tails) converges at every
corner. A deck that instantiates the pfd, including the top level, needs the same nodeset or an
equivalent start for the bias block's output.
