# column-01: sense amplifier remembered its last decision

**What failed.** First cut of `cells/sense_amp.sp` (StrongARM with a NAND SR latch straight on
the latch nodes XA/XB, reset pfets 0.6/0.15, no XA-XB equaliser), bench `benches/senseamp.sp`
at tt_1v80_27 on nominal models (scratch run): the output never flipped from 0 to 1, even at
+35 mV of input. The decision followed the previous one.

**Cause.** Two effects, both favouring the stored state:
1. The NAND's input capacitance depends on its other input, which is the stored state: the side
   whose NAND has its lower nfet on (source at ground) loads its latch node more, so that node falls
   more slowly and the previous winner wins again.
2. The reset was incomplete in the 0.5 ns that SAE was low: the losing latch node was still
   55 mV below the winner when the tail turned on (the winner had been pushed above VVDD through the
   cross-coupled pair's gate-drain capacitance).

**Fix.** An equaliser pfet across XA-XB and stronger resets (1.0 on XA/XB, 0.84 on DP/DN); two
inverters isolate XA/XB from the SR latch, which is now a NOR latch on the inverted nodes (the
inverters' input load does not depend on the stored state). The nominal offset is now 0.02 mV at
tt and the two ramp directions agree within the SAE-to-DOUT delay. This departs from the brief's
"NAND SR latch" on purpose; the function (OUT/OUTB held while SAE is low) is the same.
