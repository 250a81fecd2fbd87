# Model bench: operating points of the parameter decks

The first pump deck put the bias block, the line and the pump in one circuit, with icp_ref joined
as in the macro. Its operating point failed at tt (singular matrix on the pump's steering nodes,
then an npn self-heating node turned NaN), although each block converged alone. The deck was split
in two: the line alone gives dl_vi's pump reference at each vctrl, and the pump alone takes that
current from a source. The bias block's references are measured in their own deck and passed in.

The line's operating point fails at some vctrl levels at ss_hot, as in the vcdl bench. From the
deck's own node set it failed at 1.5 V (band 0) through every stepping, because the node set holds
the converter's input node `xdut.xvi.x` at 1.3 V. Where no solved node set is in use, each round now
starts from the deck's own node set with that node at the round's vctrl, and the same operating
point converges by gmin stepping. A line run that still fails (one round at 1.05 V in the last
ss_hot run) is run again from the operating point at 1.3 V with vctrl ramped to its level in 0.5 ns
and 2 ns more to settle, and every later run of the bench starts that way.

The pfd deck (detector and pump at 2 GHz) found no operating point at ss_hot from a nodeset on the
bias nodes alone, and a run with uic stopped on a time step too small on the amplifier's node. It
now starts from the typical corner's operating point, which `benches/model.py --write-nodeset`
writes to `benches/params/pfd_nodeset.spice`.

The start at the run's vctrl described above was taken back after the loop bench's ss_hot drift
run failed from it (see the note on the model bench's CPU).
