# Loop deck: no operating point for the whole macro

The first loop deck asked ngspice for the operating point of the whole macro. Every method failed:
Newton from zero, dynamic and true gmin stepping, source stepping and the transient operating
point. The npn13G2 self-heating model reported a NaN temperature on the first iteration, and the
NaN spread to every node. Node sets taken from each block's own solution, and later from a settled
power-up of the whole deck, still failed in gmin stepping. The line alone converged only with its
band switches off, and even then not every time.

Starting the real run from zero instead, with the clock running, cost 15 s of CPU a nanosecond
while the bandgap settled for over 60 ns. A first warm-up with the clock stopped left the detector's
retiming flop in an arbitrary state, so DN stayed asserted when the real run began and vctrl fell to
0.3 V within a nanosecond. The line then nearly stopped, and the loop never locked.

The loop bench now powers the deck up from zero with large time steps, vctrl preset and the input
clock started only for the last 5 ns (a whole number of input periods). That state becomes the
initial conditions of the real run, whose operating point then only solves the devices' inner
nodes. The warm-up uses gear with a reltol of 1e-4. The real run holds the preset until 1.5 ns before
the detector is enabled.
