# Loop deck: warm-up stops on a NaN, and a start voltage that did not hold

## Seen

With the warm-up's step limit raised from 50 ps to 500 ps, ngspice stopped the ss_hot warm-up at
237 ns with a time step too small. The log blamed the div32 converter's replica npn (Qr) after
"The temperature limiting function received NaN". With 100 ps steps the tt warm-up stopped the same
way at 48 ns, and with 80 ps at 37 ns, while 70 ps and 60 ps ran through. The failure moves with
the step history, not with the corner.

The first real run that set vctrl to a start voltage through `.ic` showed vctrl back at 1.76 V
10 ps after the start, though the initial condition said 1.41 V.

## Cause

On a long step the Newton iteration can overshoot an npn's junction voltage far enough that its
self-heating node turns NaN, and no later step recovers. Qr sits on a lightly loaded node behind
45k, so it is the first to go.

A kit cmim is a series resistor of 55 mohm into an inner node that carries the capacitance. The
`.ic` on vctrl moved only the terminal, and the inner node, still at the warm-up voltage, pulled
vctrl back at once.

## Fix

The warm-up runs with 70 ps steps, and when ngspice stops it on a time step too small it is run
once more with 40 ps steps. The bench says so in its output. The real run sets the start voltage
on vctrl, on the dump node and on the inner nodes of the loop capacitor and of the dump capacitor.

The warm-up now starts the bias under reltol 1e-3 with a 100 ps limit and tightens reltol to 1e-4
at a pause 2 ns before the clock. That ran through at every corner. With a 250 ps limit the tt
warm-up stopped at 4 ns, and the `resume` after the pause then started the transient again from
zero, so ngspice wrote a full warm-up with no error line. The bench now treats
"simulation(s) aborted" in a log as a failure.
