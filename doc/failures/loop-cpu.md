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

The 400 s aim was out of reach with that bench. Near lock its error approached its final value
with a time constant of about 7 ns, and a change of the step limit or a handover moved the error
by 0.5 to 1 ps, so the read segment had to wait about 13 ns before its ten cycles.

## Cuts for the two-core budget

The sign-off run of commit 3182cd9 took 914, 1495, 1146 and 937 s at tt, ss_hot, ss_cold and
ff_cold. Runs from its saved states, on the schematic, showed where the time could go.

| Change (tt unless named) | Result |
|---|---|
| Warm-up of 200 ns, 100 ps limit, reltol 1e-3 until 4 ns before the clock, 1e-4 after | 141 s against 300 s; vbg, vpre, vctrl and icp_ref within 0.05 mV of the 300 ns state |
| The same with a 250 ps limit | stopped at 4 ns on a NaN thermal node, and ngspice's `resume` then ran the warm-up again from zero without an error line |
| The same at ss_cold, 250 ps limit | 210 s against 431 s, but pg3 23 mV further from the pump reference (see the note "Loop bench: figures read on an error that was still moving") |
| One run to 56 ns with 10 ps steps, in place of 38 ns at 10 ps and 18 ns at 2.5 ps | 372 s against 545 s. Over the same last ten cycles: spe_ps 1.209 against 1.209, dj_pp_ps 0.003 against 0.009, power_mw 73.49 against 73.43, spe_change_ps 0.032 against 0.071 |
| The same run with trtol 1 set at a pause at 38 ns | 9.0 s/ns after the pause against 6.2 s/ns, and the error stepped by 0.23 ps at the pause |

The 2.5 ps read paid for accuracy that the figures do not need. The error, ripple and power that
it read agree with the 10 ps run within 0.01 ps, 0.01 ps and 0.1% (the power of a ten-cycle
window moves by about 0.3 mW with its place in the 16 ns cycle of div32 anyway). Its handover
cost a netlist parse, an operating point and 26 cycles of guard.

## Bench now

The warm-up runs 250 ns with a 100 ps limit and reltol 1e-3, and sets reltol 1e-4 at a pause 2 ns
before the clock starts. It keeps 250 ns because the pump's trim gates are still settling at
200 ns at ss_cold. The bench counts "simulation(s) aborted" in an ngspice log as a failure, so a
run that ngspice restarts from zero after an abort is never read. The run acquires to 24 ns and
settles for 18 ns, both with 10 ps steps, and runs 18 ns more once if the last ten errors still
move by 0.1 ps.

| Corner | Parameter decks (s) | Warm-up (s) | Acquisition, 24 ns (s) | Settling, 18 ns (s) | Extension, 18 ns (s) | cpu_s | cpu_s, commit 3182cd9 |
|---|---|---|---|---|---|---|---|
| tt | 69 | 151 | 236 | 137 | | 592 | 914 |
| ss_hot | 165 | 135 | 216 | 197 | 186 | 900 | 1495 |
| ss_cold | 86 | 163 | 202 | 157 | | 608 | 1146 |
| ff_cold | 71 | 204 | 218 | 174 | | 667 | 937 |

These come from `signoff sim signoff/murline.toml loop --corner C` on the schematic, with the bench
of commit 9fec938 at tt and ff_cold and of commit 0d7159f at ss_hot and ss_cold (the two differ
only in the guard, 26 against 25 cycles, which both ss runs cleared). Other benches ran on the
machine at the same time, and the same tt run took 15 s more or less from one run to the next.

The 480 s allotment is still out of reach. With 10 ps steps the transistor loop costs 8 to 9 s of
CPU for each nanosecond of acquisition and 7 to 11 s near lock, and every segment adds a netlist
parse and an operating point of about 30 s. The acquisition needs about 24 ns before the gates can
be set near their lock values, and the approach that the model comparison fits lies in its first
20 ns. The handover's operating point kicks the error by about 1 ps, so the second segment needs
25 cycles of guard before its ten cycles. That leaves about 370 s for the run, on top of a
warm-up of 135 to 205 s and parameter decks of 69 to 165 s. At ss_hot the run also needs its
extension, and that corner stands at the 900 s ceiling until the parameter decks get cheaper. A
run that checks the error at a pause, without a new operating point, would save the extension's
guard; it needs ngspice driven through a pipe rather than in batch mode.

The specification also allows a settling run with a behavioural oscillator and dividers beside ten
reference cycles on transistors started in lock. It was not built. The transistor part would still
need the warm-up, the parameter decks and its own operating point, about 300 to 400 s, and ten
cycles started in lock on a pump whose trim gates settle over more than 100 ns at ss_hot would
give no settled `spe_ps`, `dj_pp_ps` or `spe_change_ps`.

## Third round: the warm-up at the start voltage, one run

The warm-up held vctrl at vpre and the run set vctrl, the dump node and the trim gates to their
start values at the handover, so the control path still moved from vpre at release and the trim
gates needed a second segment. The warm-up now holds vctrl at the start voltage with a bench
source (a behavioural current of 10 mS toward the start voltage, released 4 ns before the end),
and the preset stays off. One run then acquires and settles to 40 ns with 10 ps steps, and the
18 ns extension is kept for a loop that has not settled.

| Corner | Parameter decks (s) | Warm-up (s) | Run to 40 ns (s) | cpu_s | cpu_s, commit a41a0e2 |
|---|---|---|---|---|---|
| tt | 84 | 181 | 329 | 593 | 606 |
| ss_hot | 191 | 168 | 364 | 723 | 701 |
| ss_cold | 97 | 199 | 402 | 698 | 634 |
| ff_cold | 89 | 231 | 440 | 760 | 692 |

These are `signoff sim signoff/murline.toml loop --corner C` on commit ea3762a (schematic), the
four corners at once beside four other simulations. A run to 36 ns (commit 7b2ef58, in the
sign-off run of commit 5c4c234) left ss_hot 0.103 ps short of settled, and its extension took the
bench to 926 s there, so the run was taken to 40 ns.

Nothing was saved. The run costs about 8 to 11 s of CPU a simulated nanosecond, the same as the
two segments, and 40 ns is what the two segments less the handover's guard came to. The hold
source made the warm-up slower at tt (221 s against 197 s for the same warm-up of commit d3c8421,
run side by side). A sine in place of the input pulse would drop the pulse's breakpoints (the
36 ns run at ff_cold took 5493 time points where 50 steps a cycle give 3600), but the first run
with it stopped on a time step too small in div32's converter 206 ps after the start, and it was
left out. What the change did bring is a run whose control path starts settled: settle_error_pct
went from 59.7 to 52.0% at ss_hot (the note on model agreement).
