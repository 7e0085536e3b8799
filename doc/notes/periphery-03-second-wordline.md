# periphery-03: a second wordline pulse after the timer fell

**Seen:** scratch run at tt_1v80_27: after a read's wordline closed, WLEN rose again for about
300 ps and the same row opened a second time while the cycle was ending.

**Cause:** WLEN = PDR & !TDONE. TDONE follows the replica wordline, so it fell one timer delay after
the wordline closed, while PDR (the predecode replica) was still high because ACT had not yet been
reset through the end-of-cycle delay. A race between two paths of about equal length.

**Fix:** TD, an SR latch set by TDONE and cleared only once PDR is back low, stands in for TDONE in
WLEN, END and SAE (cells/gen/port_ctrl.py). A wordline opens once a cycle; SAE lasts from TD until
ACT falls. The rerun showed a single pulse on reads and writes.
