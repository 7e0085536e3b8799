# column-03: latch pair's offset reached the input almost undivided

**What failed.** Sizing the StrongARM for an offset sigma of 6 mV or less: with the input pair at
4/0.5 and the cross-coupled nfets at 1.5/0.3 (tail 2/0.15 lvt), 12 fixed-seed samples at
tt_1v80_27 gave 10.6 mV (scratch run). A 10 mV gate shift on one cross-coupled nfet moved the offset
by 7.4 mV, nearly as much as the same shift on an input device (9.6 mV).

**Cause.** The read common mode is only 0.1 V below VVDD. The input pair's drains are precharged to
VVDD and fall by a threshold before the cross-coupled nfets turn on; at this common mode the input
pair leaves saturation at about the same moment, so its integration gain is near 1 at tt and ff
(about 2-3 at ss, where the threshold is higher against a lower supply). The latch pair's mismatch is
divided only by that gain.

**What was tried (gate-shift sensitivity, tt / ss / ff, scratch):** a longer or narrower latch pair
(1.5/0.5, 1/0.8) referred more (0.95) and was too slow at ss; a wider, longer one (4/0.4, 5/0.5)
referred 0.8-1.1; lvt latch devices referred less but have 1.6 times the mismatch; a weaker tail
(0.5/0.15) raised the gain but did not decide within 0.5 ns at ss.

**Fix.** Input pair 12/0.3 (2.97 mV sigma for the pair), tail 1/0.15, latch nfets 6/0.25 (a
strong, short pair refers least: 0.56 at tt and ff, 0.36 at ss). Result: 4.0-4.6 mV sigma over
the five corners, 30 samples each (figures in column-00-design.md). Cost: each input adds about
10 fF to its bitline (AC run at the pre-fire bias, all three main corners), and the decision is
0.62 ns at ss_1v62_m20, over the architecture's 0.3 ns budget for the sense amplifier.
