# periphery-13: port B's replica wordline carried port A's wiring

**Seen:** while port B's timer was being matched to its lines (periphery-12), giving port B's
replica wordline and the slice read bench's stand-ins port B's own wordline wiring, with no other
change, lowered port B's smallest split in the slice read bench at ss_1v62_m20 from 143.0 to
133.2 mV (scratch copy of the bench's run deck, 32 reads, extracted slice, 2026-12-25). Port A's
stayed at 170-172 mV.

**Cause:** the extracted slice gives each of port B's wordlines 1.58 fF of wiring against port A's
1.45 fF. The macro carried this on its real wordlines, inside the sixteen extracted slices, but the
generator wrote port A's figure for both ports on the replica wordline and on the slice bench's
stand-ins for the other fifteen columns. So port B's replica led its real wordline by slightly more
than port A's did in the macro, and the slice bench ran port B's wordlines lighter than the macro
does, about 10 mV optimistic for port B at ss.

**Fix:** `WL_IN_SLICE` in cells/gen/macro.py holds one figure a port. Port B's replica wordline
carries 10 + 16 x 1.58 fF and the stand-ins 15 x 1.58 fF. The wordline's excess is also part of the
copy on port B's timer (periphery-12), which brings the split back.
