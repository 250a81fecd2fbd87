# logic: lock left low at the entry into lock

The first lock block returned the sequencer to the lock count only when a comparator edge fell
while the sequencer was already in lock. The lock flag is set on the edge that enters lock and is
cleared asynchronously while vctrl is outside the lock window. When that clear was held across the
entry edge and released within a few cycles, lock stayed low, no edge had been caught in lock, and
the synchronised windows showed too short an excursion for a restart. The sequencer then sat in
lock with the flag low for good. The cocotb case `glitch_at_lock_entry` holds the lock-low
comparator low from 2 ns before to 2 ns after the entry edge and failed on that RTL.

The lock flag is now synchronised through two flops, and two cycles after the entry into lock a
low flag sends the sequencer back to the lock count. The comparator-clocked flag now only sets
lol. The case passes, with lock set 20 cycles after the clear (LOCK_COUNT 16).
