# array-09: holdnm's 10 us ramps lagged at -20 C

**What failed.** After the move from DC sweeps to transient ramps (array-04), holdnm at
sf_1v62_m20 (nominal) gave lobes of 501 and 475 mV, where a DC sweep of the same deck gives 490
and 490 mV: the margin read 15 mV low, and the two lobes of a cell without mismatch differed.

**Cause.** In retention at -20 C the inverter under test has little current to spare in the
high-gain part of its curve, so its output lagged a 10 us ramp: up to 27 mV in z = Q + QB near
the trip point (curves compared point by point against the DC sweep). A 100 us ramp still left
2 mV of asymmetry.

**Fix.** 1 ms ramps with the same 500 time steps (`tran 2u 1.002m 0 2u`), so no dearer. Against
the DC sweep (nominal): sf 488.9 against 490.0 mV, ss 561.4 against 559.7, tt 629.9 against
630.0; readnm with the same ramp is within 0.1 mV of its DC sweep at tt, ff and sf. Found because
the nominal lobes of a symmetric cell must agree; each bench prints both lobes for that reason.
