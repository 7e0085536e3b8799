# benches-02: the whole-macro benches cost far more than their budget

**Seen:** on this machine (one ngspice thread a run) the macro bench, 93 cycles of 10 ns on about
5,000 transistors, took 31 minutes at tt_1v80_27 (`signoff sim ... macro`, 05:06-05:37 on
2026-12-24); the wake bench, four 100 ns runs, 13 minutes at ss_1v62_m20; the access bench 4
minutes at tt. The plan's budgets (design review DR15) were 5, 3 and 2 minutes a corner. Each
whole-macro ngspice process also holds about 4.2 GB, because the kit's binned model cards are
copied for every device instance.

**Cause:** the DR15 costing assumed a cheaper simulator step than ngspice's BSIM4 evaluation gives:
about 20 ms a Newton iteration for the whole macro (2,048 array transistors, about 2,000 in the
periphery, the sequencer's and the bench's standard cells), with 4 to 5 iterations a time point and
15 to 20 points a nanosecond while both ports switch.

**Later:** the second review's cases (a one-hot pass written through each port and read through
both, a pulse of RST_N in retention) took the macro bench to 141 cycles, 2,800 bits checked: 47
minutes at tt_1v80_27 (`signoff sim ... macro`, 06:15-07:03 on 2026-12-24), with its time-out in
signoff/dpram.toml raised from 60 to 90 minutes.

**What was done:** CI runs `signoff run -j 4` (four runs at once, about 17 GB), so the run fits the
machine's memory; the benches start from `uic` rather than an operating point (benches-01). The
cost stays over budget: the macro bench's cycle program is what the function rows and the second
review's cases ask for. Not yet tried: fewer cycles, looser tolerances, or a cheaper bitcell model
for the rows of the array that a bench does not read.
