# seq-05: the wake and retention benches, and their cost

## Wake bench (benches/wake.sp, benches/measure_wake.py)
The deck starts with `uic` from the bounding retention state that the stimulus generator writes:
the pattern preset, VVDD and the bitlines at 0, VGND and every cell's low node at 0.3 V, and both
ports' cycle latches set with a write latched (DR6, DR9). RST_N releases at 5 ns with SLEEP high,
so the macro stays asleep. SLEEP falls at clock-to-Q after CLKA edge 2 (30.4 ns), w0 is edge 3, and
both ports read one row every cycle from edge 3 on; the reads while READY is low must be ignored.
The deck runs four transients with port B's clock and inputs moved by phb = 0, 2.5, 5 and 7.5 ns
against CLKA (DR8). Each run ends at 82 ns: the limit of 50 ns falls at 80.4 ns, and the later
port's first read is in by 72.7 ns at ss_1v62_m20.

The post script reads the four `wrdata` files and prints the figures below.

| Figure | Meaning |
|---|---|
| t_wake_ns | the later port's first correct read after SLEEP's fall, worst of the four runs |
| t_wake_a_ns, t_wake_b_ns | the same for each port |
| vvdd_release_pct | the lowest VVDD, in % of VDD, at any READY rising through VDD/2 (DR13: 95 % at ss) |
| i_wake_peak_ma | the highest supply current from SLEEP's fall to the first READY: the header's rush (DR13: 10 mA at ff) |
| i_supply_peak_ma | the highest supply current from SLEEP's fall to the end, the first reads included |

SLEEP's fall (t0) is its last falling crossing of VDD/2, since the `uic` start can dip the pin
through VDD/2 for picoseconds at t = 0 (benches-04), and SLEEP must be low at the end. A port's
first correct read is the time from which all 16 DOUT bits hold the expected word (above 0.7 VDD
or below 0.3 VDD) to the end of the run. It is interpolated between the last sample with a bad bit
and the next, so the figure does not depend on the simulator's time points. The script fails and
prints no figure on a missing or garbled file, a port whose word is wrong at the end, or a
missing edge.

## Retention bench (benches/retention.sp)
The macro reaches retention through reset, which forces the state in which sleep entry ends
(header and footer off, ISO and WLCLAMP on, ASLEEP high). The operating point is taken with RST_N
low, SLEEP high and both clocks low. The array holds a checkerboard: each cell's high node is set
by `.ic` and its low node is left free, so that the operating point gives VVDD and VGND their
equilibria. The stimulus generator writes the timeline and the windows:

| Time (ns) | What happens |
|---|---|
| 5 | RST_N rises with SLEEP high, so the macro stays in retention |
| 10, 20, 30 | CLKA edges release the reset synchroniser; then both clocks stop low |
| 1500-2000 | stopped window: i_ret_stopped_na, vgnd_ret_mv, vvdd_ret_mv and the lone columns |
| 2000 | both clocks restart at 100 MHz, CLKB 3.7 ns after CLKA |
| 2010-2060 | running window, five whole periods of both clocks: i_ret_na |
| 2060.3 | SLEEP falls, 0.3 ns after a CLKA edge; w0 is at 2070 ns, both ports are released by 2084 ns |
| 2100 | both clocks stop low |
| 2150-2200 | idle window, awake with header and footer on: i_idle_na |

Settling is cheap with the clocks stopped, so it comes first, and the clocked part is kept to the
five periods that the window needs and the wake. The deck quits with an error if a measure fails
or if READY_A or READY_B is not high through the idle window.

Each window's current is the macro's supply charge over the window divided by its length. The
charge comes from a current-controlled source that copies i(vvdd) into a 1 pF capacitor outside the
macro, because averaging i(vvdd) itself misses by more than the leakage once clock edges fall in
the window (seq-08). Each current is printed only when the charge still moving on VVDD and VGND is
small (DR9): C dV/dt under 2% of the current, with C at its upper bound, 25 pF on VVDD (DR13) and
5 pF on VGND (16 footer drains, 256 cells and the grid), and dV/dt from the means of the window's
two halves. A window that does not settle prints a line without a figure, so the row fails.

The clamp's worth is shown by two lone columns (a dpram_slice with its two precharge cells), each
on its own supply in the same retention state. The stimulus' column has its footer off, so the
clamp sets its VGND; the deck's second column has its footer on. Both are in the same operating
point and transient, and are measured in the stopped window.

Figures at ff_1v98_70 on the extracted slice (`signoff sim signoff/dpram.toml retention --corner
ff_1v98_70`, 2026-12-25): i_ret_na 17.838 nA, i_ret_stopped_na 17.743 nA, i_idle_na 10,427 nA,
vgnd_ret_mv 200.82, vvdd_ret_mv 62.82, i_column_footer_off_na 0.8204 and i_column_footer_on_na
1.4016. The bench before this change (RST_N and both clocks held low, commit 72827d8, same day and
slice) gave i_ret_na 17.39 nA. The stopped figure is 0.35 nA higher because RST_N is now high and
the gates hold the port clocks high. A first version with ten running periods (2010-2110 ns) gave
the same i_ret_na to the last digit, and an idle window 150 ns after the clocks stopped gave
10,362 nA.

## Retention at the cold crossings
The retention bench's operating point did not finish at the three crossings at -20 C before this
change (10-17 min of dynamic gmin stepping each, stopped by hand). With the new window it was
retried once at each, one at a time, with the operating point bounded by count instead: a scratch
configuration (not committed) that includes `signoff/crossings/dpram_crossings.toml` and adds
`[spice] options = "gminsteps=10 srcsteps=10 itl1=50"`, so that gmin stepping takes ten fixed
steps and source stepping ten, each of at most 50 Newton iterations (`signoff sim CONFIG retention
--corner CORNER`, 2026-12-25):

| Crossing | Result | CPU |
|---|---|---|
| x1_ss_1v98_m20 | gmin stepping failed, source stepping failed, the transient's own operating point failed (timestep too small): no figure | 4.8 min |
| x4_fs_1v98_m20 | the same: no figure | 4.2 min |
| x5_ss_1v62_m20_rc_low | the same: no figure | 6.3 min |

Each run ends by count and fails, as a check that cannot run must. What is left is the operating
point itself at -20 C, where only leakage holds VVDD and VGND (DR9); the windows after it are not
reached there.

Three more attempts and a diagnostic run followed on 2026-12-26, one crossing at a time, in
another worktree through scratch configurations (not committed) that include
`signoff/crossings/dpram_crossings.toml` and name a scratch copy of the deck. CPU is user plus sys
of `signoff sim`:

| Attempt | Why | Result | CPU, run folder |
|---|---|---|---|
| 3: ngspice's transient operating point alone (`optran 0 0 0`, 10 s in steps up to 0.2 s) | a pseudo-transient passes the states that stop the homotopies | x4: failed at its first time point (timestep too small). x1: finished at VVDD 634 mV and VGND 330 mV, but every cell came out storing the same value (ngspice starts the devices' charges from zero, so the `.ic` pattern is lost) and the supply charge integrator ran up to 7.8e11 V: no figure | 1.2 min `opt_x4`, 4.2 min `opt_x1` |
| 4: one node of each port latch held at 0 by `.ic` (78 nodes) | in the x1 run of attempt 3 those latches hold either value at VVDD 634 mV, and nothing sets them | x1: gmin stepping in ten fixed steps failed, and so did plain Newton from nodesets of VVDD (634 mV) and VGND (330 mV) followed by the same ten steps; dynamic gmin stepping failed after 8.5 min and was stopped by hand | 5.6 min `ics3_x1`, 7.6 min `icns_x1` |
| diagnosis: as 4, with VVDD and VGND held by `.ic` at 634 and 330 mV | which part stops the homotopy | x1: dynamic gmin stepping converged; VVDD then drifted down (C dV/dt 0.28 nA against 5.4 nA): no figure | 6.7 min `ichold_x1` |
| 5: VVDD and VGND held through switches; secant steps on the holds at stops every 150 ns of the transient, opened before the stopped window | one operating point instead of one a step | x1: failed, since at -20 C the periphery's nodes follow a step of VVDD over microseconds and the holds' currents never settled between stops. The 78 latches held by `.ic` moved VVDD at ff_1v98_70 to 19.8 mV (no figure there), so they were dropped | 10.9 min `retx1` |

A sixth attempt took one operating point a secant step: VVDD and VGND held through switches, 78
port latch nodes tied to 0 by `.ic`, each hold moved until it carried under 5 pA (at most eight
operating points), and the holds opened 1 ps after time 0. It gave figures at all three crossings
(i_ret_na 5.474, 5.556 and 3.677 nA at x1, x4 and x5, after 4, 5 and 4 operating points, 30 to 36
CPU-minutes each), and 18.060 nA at ff_1v98_70 against 18.062 nA. That deck was on the branch
`retcold`, which was never merged and is not in this repository, and it is not in the committed
bench: it came after the CI of 1d91b20, and it still needs a review
of its switches on VVDD and VGND, which are ideal elements inside the bench, of the latch states that
it chooses, and of its reliance on dynamic gmin stepping, whose length has no count bound. Some of
its diagnostic runs used that unbounded stepping and were stopped by hand after 6 to 23 minutes.

## Cost
CPU time is `time` around `signoff sim signoff/dpram.toml BENCH --corner CORNER` (user and system),
2026-12-24, with other workers' ngspice runs on the machine. Two runs of the same wake deck at
ss_1v62_m20 took 11.2 and 12.9 minutes, so the figures below carry about 15% of noise.

| Bench, corner | Before | After | What changed |
|---|---|---|---|
| wake, ss_1v62_m20 | 13.4 min | 11.2 min (12.9 in a second run) | four runs end at 82 ns instead of 100 ns; no reload before the first run |
| wake, ff_1v98_70 | not measured | 13.9 min | as above |
| retention, ff_1v98_70 | 11.4 min | 3.2 min | one operating point instead of two; `.option noopiter` |
| retention, ff_1v98_70, extracted slice, 2026-12-25 | 1.3 min (79 s) | 3.5 min (212 s) | the clocks run for five periods and the wake, and the idle window follows; ten periods and a later idle window took 4.3 min (259 s) |

Figures before and after are equal. The wake figures at ss_1v62_m20, per run, match to the last
digit printed (phase 0: t_wake_a 32.262, t_wake_b 42.295 ns, rush 4.162 mA, supply peak 7.182 mA),
since the runs are the same to 82 ns. The interpolated first read moved t_wake_ns from 42.323 to
42.295 ns (the old script on the same waveforms). Retention at ff_1v98_70: i_ret_na 17.258,
vgnd_ret_mv 200.51, vvdd_ret_mv 61.82, i_column_footer_off_na 0.82602 and i_column_footer_on_na
1.4062 before and after.

Where the wake bench's time goes (one run, phase 0, ss_1v62_m20, to 85 ns, `rusage`): the netlist
takes about 48 s to load, once a deck, and the transient 142 s in 4,044 Newton iterations over 800
time points. The first nanosecond from `uic` costs 8 to 10 s, and the 30 ns of retention before SLEEP
falls about a third of the transient. What was tried on that run:

| Change | CPU of the transient | Figures | Kept |
|---|---|---|---|
| tstep 0.5 ns instead of 0.2 ns (the step bound) | 4% less | rush peak read 8% low (3.82 against 4.16 mA), the peak falling between points | no |
| `.option reltol=2e-3` | 7% less | rush +4%, supply peak -8% | no |
| `.option trtol=14` | 3% more | moved | no |
| port B's four sources moved by `alter` on their PWL points instead of `alterparam` and `reset` (whole bench) | the same | equal | no: a reset costs little |

The bench stays at about 11 minutes, short of the 8 minutes aimed at. What is left is the four
82 ns transients themselves. A shorter lead-in in the wake stimulus would cut it further: SLEEP can
fall after CLKA edge 1 rather than edge 2, since the reset synchroniser releases at edge 1, which
saves 10 ns of each run, about a tenth of its CPU (estimate, not run).

For the retention bench the operating point was the cost: the plain Newton attempt on the floating
VVDD fails before gmin stepping starts. Of 330 s of CPU for one operating point and one 2 us
transient, the operating point took 256 s with the plain attempt and 102 s with `noopiter`; the
transient took 16 s. The second transient of the first cut (the lone column's footer switched on
and a new operating point) is replaced by the second column. Switching the footer on in the same
transient (`stop`, `alter`, `resume`) was tried and dropped: the column's floating bitlines settle
over microseconds, and its current was still 1.8% high 2 us later.
