# periphery-01: WLEN came out inverted

**Seen:** first scratch run of port_ctrl, decoder and timer with two 16-cell columns (tt_1v80_27,
plain ngspice, deck kept outside the project): with the port idle (ACT = 0) WLEN sat at VDD and the
replica wordline and TDONE were high from the operating point on.

**Cause:** WLEN = PDR & !TDONE was taken from a NOR whose output is already the true sense, then
passed through three inverters: an odd number.

**Fix:** two inverters after the NOR (cells/gen/port_ctrl.py). The rerun showed WLEN low while idle
and one wordline pulse a read.
