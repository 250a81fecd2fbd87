# Logic: a SETTLE write that stalled the search

## Seen

Writing SETTLE below the count already reached while a band was tried made the search's wait run
on until its 9-bit counter wrapped. With a SETTLE of 200, a write of 3 at cycle 100 of the wait
held the search for about 520 cycles (8.3 us at 62.5 MHz) before the band was decided.

## Cause

The wait ended only when its count equalled SETTLE plus the synchroniser latency, so a SETTLE that
fell below the count was never met until the count came round again.

## Fix

The wait now ends once the count reaches or passes SETTLE plus the latency, so a band being tried
uses the SETTLE in force at each cycle and a lower value decides at the next cycle. The cocotb case
`settle_lowered_during_trial` (`logic` bench) lowers SETTLE from 200 to 3 after 100 cycles of the
first trial, and it fails on the logic before the fix.
