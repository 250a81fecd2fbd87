# Loop bench CPU

## Profile at tt

The loop bench at tt took 805 s of CPU on the schematic before the settled start
(`signoff sim signoff/murline.toml loop --corner tt`, commit 0b5c062). Each ngspice run also
spends about 7 s reading and expanding the netlist.

| Part | CPU (s) | Simulated | Time points per ns |
|---|---|---|---|
| Parameter decks (model bench, preset band) | 123 | line decks of 1.7 to 2.6 ns, drift deck of 30 ns, pfd decks of 5 ns | 120 to 137 in the line decks (10 ps limit), 541 in the pfd decks (2 ps limit) |
| Warm-up | 215 | 300 ns, the clock in the last 5 ns | 14 to 31 without the clock (70 ps limit), 240 with it (gear, reltol 1e-4) |
| Real run, operating point | 72 | | |
| Real run, transient | 388 | 24 ns | 448 (2.5 ps limit) |

The real run's operating point took 145 Newton iterations of about 0.5 s each, against 10 ms for
an iteration of the transient. The direct attempt fails after its 100 iterations, and dynamic
gmin stepping then converges in 45. The cost of an iteration grows with the number of initial
conditions (2425 nodes): leaving out the 481 substrate nodes of the npn devices cut it by 13%.

Runs from the same warm-up state at tt gave the following.

| Change | Result |
|---|---|
| 10 ps step limit in place of 2.5 ps | 150 time points per ns and 8.2 s of CPU per ns, against 448 and 16.2 s |
| `noopiter` (no direct Newton attempt) | operating point in 44 iterations, 21 s |
| `uic` at the handover | fails at once: singular matrix at an npn's inner collector, which the state does not carry |
| dl_vi, the line's bias nodes and the pump amplifier solved at the start voltage (29 fewer initial conditions) | operating point in 55 s; with the pump core and the replica as well it ran over 7 minutes |
| Warm-up with a 250 ps or 500 ps step limit | 164 s or 151 s, with 642 and 683 rejected time points; at 250 ps it later stopped at 48 ns on a time step too small |
| reltol 1e-3 over the warm-up's clocked tail, set at a pause | 640 time points in place of 1204, 6 s less |

## Bench after the settled start

The bench now runs the warm-up with a 250 ps limit first (70 ps and then 40 ps when ngspice stops
on a time step too small), acquires with 10 ps steps and reads with 2.5 ps steps in a second
segment, saves only the vectors that it reads, and skips the direct Newton attempt at each
handover. At tt the 250 ps warm-up stops at 48 ns every time, so it costs about 30 s before the
70 ps one. The settled start needs a longer run (see the note "Loop bench: figures read on an
error that was still moving"), so the bench takes more CPU than before.

| Corner | Parameter decks (s) | Warm-up (s) | Acquisition (s) | Read (s) | cpu_s | Before |
|---|---|---|---|---|---|---|
| tt | 114 | 320 | 285 | 308 | 1027 | 805 |
| ss_hot | 191 | 233 | 786 (38 ns and two extensions of 24 ns) | 345 | 1551 | 965 |
| ss_cold | 176 | 166 | 340 | 341 | 1022 | 922 |
| ff_cold | 135 | 202 | 361 | 350 | 1049 | 931 |

The figures come from `signoff sim signoff/murline.toml loop --corner C` on the schematic, the
"before" column from the sign-off run of commit 5e812b2 (tt from the profile above). Other benches
ran on the machine at the same time. The tt, ss_cold and ff_cold runs used the bench of commit
3ad6034, which had no extension rule (their acquisitions ended with a ten-cycle change of 0.20,
0.07 and 0.14 ps, so the rule would not have run), and the ss_hot run that of commit 2ba9955.

The 400 s aim is out of reach with this loop. Near lock its error approaches its final value with
a time constant of about 7 ns, and a change of the step limit or a handover moves the error by
0.5 to 1 ps, so the read segment must wait about 13 ns before its ten cycles. The acquisition then
needs about 38 ns at 50 steps a cycle (270 to 360 s) and the read about 18 ns at 200 steps a cycle
(about 300 s), beside the parameter decks and the warm-up.
