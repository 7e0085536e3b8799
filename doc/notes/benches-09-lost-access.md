# benches-09: an access lost in the stimulus looked like a failed read after a collision

**Seen:** the first runs of the 79-cycle macro program at tt_1v80_27 (`signoff sim
signoff/dpram.toml macro --corner tt_1v80_27`, 2026-12-24) read 2 bits wrong, at port A's read in
cycle 45, the cycle after A's collision read of row 7. DOUTA kept the collision read's word
(0x55d5). In a scratch copy of the run that saved port A's control nodes (/tmp, 475 ns, tt), ACT
never rose at the edge of cycle 45: port A started no cycle at all.

**Cause:** a bench fault. benches/stimulus.py drives each access's CS from the port's previous edge
+ 0.3 ns to its own edge + 0.3 ns, and when two changes of one pin fall at the same instant the one
entered last stands. The generator entered the collision read of cycle 44 after the read of cycle
45, so its release of CSA at edge 44 + 0.3 ns came after cycle 45's launch and CSA fell: the macro
was never asked for the read. The first program entered its accesses in time order and never met it.

**Fix:** the accesses are turned into sources in edge order, whatever order the program enters them
in. tests/test_stimulus.py holds a case with two reads entered in reverse order, which keeps CSA
high across both cycles only with the fix. The access, wake, retention and power stimuli are
unchanged by it.
