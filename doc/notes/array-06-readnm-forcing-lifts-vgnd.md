# array-06: readnm's forcing source lifted the footer's VGND

**What failed.** In the first readnm the cell's VGND was the footer segment alone. While a storage
node was forced, VGND rose to 25 mV at tt, more than any two-port read lifts it (10.9 mV).

**Cause.** Forcing a node overdrives one inverter: with Q forced high while QB is still low, the
source drives its current through PD1 into VGND. That current is the instrument's, not a read's.
(A second slip in the same draft: the Q forcing resistor started at 1 ohm, so the "read"
operating point had Q forced to 0; the check that the operating point holds the stored '1' now
catches that.)

**Fix.** The operating point (both wordlines on, forcing resistors open, stored '1') sets VGND;
both curves are then traced with VGND held at that value through a switched 1 ohm resistor. The
footer's rise is in the figure, the instrument's current is not.
