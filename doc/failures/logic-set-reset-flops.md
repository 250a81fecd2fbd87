# logic: flops with both an asynchronous set and reset

The first lock block set lol and its excursion flag through flops with an asynchronous reset from
rst_n and an asynchronous set from vctrl outside the lock window. Icarus ran them, but Yosys with
`read_slang` stops on them with "multiple asynchronous loads unsupported", and the kit's plain
flops have only a reset.

The excursion flag is now a flop clocked by the rising edge of the window comparators' "outside"
signal, taking the sequencer's locked state, with a single asynchronous clear (reset, or the
clocked side having taken the flag). lol is the OR of this flag and a plain sticky flop. Yosys
synthesises the block with no warning.
