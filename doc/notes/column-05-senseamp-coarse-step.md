# column-05: a coarser time step moved the offset by 4 mV

**Seen:** while shortening the senseamp bench (column-04), one mismatch sample at tt_1v80_27
(sample 1 of the fixed-seed run, whose offset is 5.02 mV with the old bench) was rerun with coarser
ramps and print steps, one thread each: a 4 mV a cycle ramp gave 4.10 mV with `tran 50p` but 6.04 mV
with `tran 200p`, and an 8 mV ramp 4.10 mV with 50p but 7.89 mV with 100p.

**Cause:** with the default trtol=7 and a 100-200 ps step, ngspice integrates the StrongARM's
regeneration near balance too loosely, so the numerical error decides a near-balanced decision the
way a few millivolts of input would. The ramp is not at fault: at 10 ps the 4 mV ramp gave 4.10 mV.

**Fix:** the bench keeps `tran 50p`. With trtol=1 the 4 mV ramp gave 4.08-4.09 mV at 50, 100 and
200 ps, but cost 6 s a sample against 3-4 s for 50p alone. The saving comes from fewer clock
cycles, not a coarser step.
