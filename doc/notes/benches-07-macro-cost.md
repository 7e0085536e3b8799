# benches-07: CPU of the macro and power benches

The sign-off must fit 200 core-minutes, and the macro bench at five corners dominated it. Its target
is 16 minutes of CPU a corner at tt_1v80_27, and the power bench's is 4. CPU here is user plus sys
of the whole `signoff sim` (`/usr/bin/time -f "%U %S"`), set-up and post script included, on this
machine with other whole-macro runs beside it (three to six ngspice processes at once). The same
deck's CPU moved by up to 5% from run to run with the load, so ngspice's own counts of time points
and Newton iterations (`rusage all`, in scratch copies and in attempt 1, whose deck carried that one
line more) are given where they were taken.

## Where the time goes
A whole-macro run spends about a minute outside the transient, parsing and setting up (power bench
at 1 ns, attempt 2: 394 s of CPU, 332 s of it the analysis), then about 34 ms a Newton iteration,
three quarters of it evaluating the devices (`Matrix load time`), with about 5.5 iterations a time
point (attempt 1). An active cycle with the two ports' edges apart takes about 155 time points. They
crowd into the 3 ns after each clock edge and around each clock fall, where the circuit switches.
The largest step bounds only the quiet rest of the cycle: in a run of an early version of this
program under `tran 0.2n`, the step sat at its 0.2 ns limit only in the 6-9 ns after CLKA's edge,
about 40 of 148 points a cycle.

## Attempts
| # | Change | Bench, corner | CPU | Figures | Run |
|---|---|---|---|---|---|
| 0 | first program, 141 cycles, `tran 0.2n` | macro, tt | 47 min (wall, one thread) | 0 of 2,800 bits wrong | benches-02 |
| 0 | first program, 16 cycles, `tran 0.2n` | power, tt | 370.9 s | p_active_mw 1.2141 | signoff sim, started 17:32 |
| 1 | program of benches-06, 79 cycles, CLKB stepped every cycle, `tran 1n` | macro, tt | 2,347.9 s (39.1 min); 12,247 points, 67,718 iterations | 2 bits wrong (the lost access of benches-09) | signoff sim, started 18:55 |
| 2 | largest step (tstep) 0.2, 0.5, 1, 2 ns on the first power program | power, tt (scratch) | 404.5, 403.4, 394.0, 416.8 s; 9,921, 9,101, 8,996, 8,918 iterations | p_active_mw 1.2141, 1.2163, 1.2105, 1.2103 | ngspice on copies of the signoff deck, ended 18:54, 18:40, 18:33, 18:47 |
| 3 | CLKB's edge on CLKA's outside the DR3 cycles and B's collisions, and the fix of benches-09 | macro, tt | 2,110.7 s (35.2 min) | 0 of 1,536 bits wrong | signoff sim, started 20:22 |
| 4 | power traffic from the first edge after READY_B, 13 cycles, `tran 1n` (benches-08) | power, tt | 315.5 s (5.3 min) | p_active_mw 1.2463, 0 of 128 bits wrong | signoff sim, started 21:03 |

All runs on 2026-12-24. The largest step is 1 ns in both decks now: from 0.2 ns it saved 9% of the
power bench's iterations and moved p_active_mw by 0.3%; 2 ns saved no more. The strobed DOUT is flat
at the strobe and the power is an average, so neither figure rests on the points dropped.

## Result
| Bench | Corner | Before | After | Target |
|---|---|---|---|---|
| macro | tt_1v80_27 | 47 min (141 cycles, wall, benches-02) | 35.2 min (79 cycles) | 16 min |
| macro | ss_1v62_m20 | not run | 33.2 min (1,994.8 s), 0 of 1,536 bits wrong | none |
| power | tt_1v80_27 | 6.2 min | 5.3 min | 4 min |
| power | ss_1v62_m20 | not run | 5.3 min | none |

Neither target is met. Three changes were tried on the macro bench (attempts 1 to 3) and two on the
power bench (2 and 4). The program is near its shortest for its cases (benches-06): port A must
read the 16 preset rows and write all 16 rows before B's pass can start, the other pass
needs 16 writes and two idle cycles of port B before SLEEP, and the sleep, reset and wake take eight
cycles before the 16 read-back cycles. The power bench cannot drop below its 8 averaged cycles and
the four of the wake. What is left is the cost of a Newton iteration, which is the kit's device
evaluation of about 5,700 instances, and the number of iterations, which the tolerances set. Neither
is in the benches' files, and loosening a tolerance was not tried: it would change the accuracy of
every sense decision that the macro bench judges. At 33 to 35 minutes a corner (the two corners
run), the macro bench alone would take about 170 of the sign-off's 200 core-minutes at five corners.

## Solver settings
Copies of the power bench at tt_1v80_27 (first program of attempt 4, `tran 1n`, ngspice on a copy
of the signoff deck with `rusage all`, 2026-12-24) tried the tolerances that the benches had left
alone:

| Setting | Newton iterations | CPU of the analysis | p_active_mw |
|---|---|---|---|
| as signed off | 7,441 | 301 s | 1.2463 |
| `reltol=2e-3` | 5,993 | 251 s | 1.307 |
| `trtol=14` | 6,085 | 289 s | 1.314 |

Both moved the power figure by 5%, more than the 0.3% that the step limit moved it, so neither was
kept. Dropping the `hsa` compatibility mode made the run slower, and `.option bypass=1` on the
access bench broke its reads.

## The cells of the repaired design
The macro bench on the repaired cells (sense timing, precharge after WEN, READY gating, with the
header's stage 1 still at 480 um), with five to seven ngspice runs at once (`signoff sim ... macro --corner CORNER`,
2026-12-25), took 37.9 (fs_1v62_70), 41.5 (ss_1v62_m20), 41.6 (ff_1v98_70) and 47.8 min
(sf_1v62_m20) of CPU, with 0 of 1,536 bits wrong at each.

## The whole sign-off
`time make signoff` in CI (`.ci/run` in a fresh clone, four jobs, eight cores, 2026-12-25) took
67.6 minutes of wall time and 253.0 core-minutes, user plus sys, against the 200 allowed. From the
run folders' file times the macro bench's five corners took about 177 minutes (25.8 to 41.8 a
corner) and the access bench's 33. The rest of the sign-off takes about 76 core-minutes, so
a macro bench at the 16 minutes a corner aimed at above (80 in all) would bring the whole within
the budget. The macro bench's cost a cycle is what stands between the sign-off and its limit. The row stays open (`r4_signoff_cost`). Three
attempts are recorded above (attempts 1 to 3). The levers left are the device count of the
whole-macro decks and the number of whole-macro benches, and neither was tried.

## On the extracted slice
Each whole-macro bench now simulates sixteen extracted slices: 189 devices a slice against the
schematic's 178 (the footer's and input pairs' extra fingers and the pairs' tied-off dummies) and
871 capacitors a slice. The access bench at tt_1v80_27 took 10.3 min of wall time on one core
against about 6.6 on the schematic. A copy of the extracted netlist with every capacitor under
0.2 fF moved to ground (247 of 871 kept, the total unchanged, through the configuration's
`extracted` key in a scratch copy, 2026-12-25) took 9.25 min against 9.0 min for the full netlist
run beside it, so the capacitors are not what costs. These runs had the timer's twelve copies. The
6% more devices do not explain the rest of the rise, which was not taken apart further.

The first CI of the drawn slice (2026-12-25, four jobs) was stopped after 37 minutes: its four
macro runs had taken 36.5 min of CPU each and none had finished, which put the whole run near
140 minutes against CI's 120. The sign-off now runs at five jobs, so the macro bench's five corners
run together; five runs hold 21 of the machine's 23 GiB.

The next CI (2026-12-25, commit e2c001a, five jobs, both configurations) took 77.3 minutes of wall
time and 344.0 core-minutes: the macro runs took 38.2 to 50.3 minutes each and the access runs 8.8
to 10.1, from the run folders' file times, and the slice's configuration about 6 minutes. Its
changes (the amplifier's input row, the smaller precharge) were for power, not for cost. The row
stays open.

The CI after the clock gating, the amplifier's one-diffusion quad, port B's timer load and the
smaller SAE pfets (2026-12-25, commit 29da7dd, five jobs, both configurations) took 51.8 minutes of
wall time and 222.4 core-minutes (13,191.8 s user, 155.2 s sys). From the run folders' file times
the macro runs took 25.1 to 31.4 minutes each, against 38.2 to 50.3 before, with the same 79-cycle
program and solver settings. The cause of the drop was not traced: none of those changes was made
for cost, and the per-run CPU was not measured. The senseamp bench costs about twice its old CPU a
sample, because each sample now also runs a nominal pass (column-06). The row stays open at 11%
over its limit; at 222.4 core-minutes a 2-core machine would need about 111 minutes for the
sign-off alone, against CI's 120.

The CI on commit e9e7007 (2026-12-26), which changed only the offset bench's nominal ramp, took 52.0
minutes of wall time and 222.7 core-minutes (13,200.2 s user, 159.7 s sys), the macro runs 24 to
30 minutes each.

The CI on commit 1d91b20 (2026-12-26), which added the error model's bench and its fault
(timer_copies_wide) and balanced each pair at the precharge, took 62.0 minutes of wall time and
252.9 core-minutes (14,892.0 s user, 281.8 s sys), with three retention runs of another worktree on
the machine for most of the hour. From the run folders' file times the macro runs took 24.2 to 30.3
minutes each, the model bench 2.4 to 3.0 minutes a corner (13.5 in all) and the slice read bench
20.8 minutes at five corners. The model's stimulus was cut from ten cycles to six before it landed
(3.4 to 2.3 minutes a corner at tt_1v80_27 and ss_1v62_m20, signoff sim), since its fault reruns it
at every corner. On a 2-core machine the sign-off alone would now take about 126 minutes, over CI's
120; the row stays open.

