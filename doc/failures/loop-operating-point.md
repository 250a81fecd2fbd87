# Loop deck: no operating point for the whole macro

The first loop deck asked ngspice for the operating point of the whole macro. Every method failed:
Newton from zero, dynamic and true gmin stepping, source stepping and the transient operating
point. The npn13G2 self-heating model reported a NaN temperature on the first iteration, and the
NaN spread to every node. Node sets taken from each block's own solution, and later from a settled
power-up of the whole deck, still failed in gmin stepping. The line alone converged only with its
band switches off, and even then not every time.

The loop bench now runs in two steps. A warm-up transient powers the deck up from zero with the
input clock stopped and large time steps, so the bias and the replica settle cheaply. Its node
voltages become initial conditions of the real run, whose operating point then only solves the
devices' inner nodes. Starting the real run from zero with the clock running cost 15 s of CPU a
nanosecond while the bandgap settled for over 60 ns.
