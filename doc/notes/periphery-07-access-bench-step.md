# periphery-07: the access bench's time step hid the split

**Seen:** the first access runs with the bitlines saved (sf_1v62_m20 and ss_1v62_m20, 2026-12-24)
had 1497 time points in 120 ns: 75-100 ps apart across the wordline's rise and the split, and the
replica wordline crossed 0.1 to 1.5 V in three steps. The same scratch deck of one port, run with
the bench's `tran 0.1n` and then with a 1 ps step, placed SAE 25 ps apart and differed by 80 mV in
the split at SAE (1034 against 953 mV).

**Cause:** ngspice limits the step to the print step (100 ps) and otherwise only by its truncation
error estimate, which the default trtol=7 lets grow across the bitline ramp.

**Fix:** the access bench runs with `.option trtol=1`. On the scratch deck the split then agreed
with the 1 ps run within 7 mV and SAE within 2 ps, at 1383 points against 729. On the whole macro it
costs about 2400 points against 1500 (about 1.6 times the CPU).
