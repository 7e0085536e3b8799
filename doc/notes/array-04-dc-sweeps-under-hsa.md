# array-04: DC sweeps ran 25 times slower under signoff (readnm, holdnm)

**What failed.** The first holdnm traced the two transfer curves with `dc` sweeps (5 mV steps).
Run by hand the deck took 3.5 s; under `signoff sim` one nominal run took 73 s, and readnm's
mismatch samples cost about 5 s each against 2 s by hand.

**Cause.** signoff starts ngspice with `set ngbehavior=hsa` in its start-up file. With that mode
the same sweep needed about 50 Newton iterations a point (16 520 for the first 325-point sweep of
holdnm, 5 140 against 619 for a 0-0.5 V test sweep; readnm 4 884 against 855). The options
(`option` listing) were the same in both modes, and neither the `.nodeset`, the 1e15 ohm forcing
resistors nor a direct forcing source changed the count; a transient of the same circuit needed
753 iterations with the mode against 686 without.

**Fix.** Both benches trace each curve with a transient of a 10 us ramp of the forcing source
(`tran 20n 10u 0 20n`, about 500 points). The ramp is static for the cell (C dV/dt under 1 nA
against the uA of the inverter under test). Check: the transient and the DC sweep agree within
0.05 mV (holdnm fs nominal 574.69 against 574.71 mV, readnm fs 400.57 against 400.53 mV, tt
384.75 against 384.75 mV). holdnm now takes about 4 s a run under signoff, readnm about 1.8 s a
sample (20 samples in about 18 s of wall time at -j 2).
