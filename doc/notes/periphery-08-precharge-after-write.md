# periphery-08: the precharge returns only after WEN

In the first cut PCH_N came from ACTD through four inverters and WEN from ACTD through a NAND3 and
three inverters, so both ended together: at ss_1v62_m20, over 8 write cycles, PCH_N reached 50 %
50-120 ps before WEN and the precharge pfets and the write-driver stacks conducted together for
42-127 ps (design review R2).

The precharge's first stage is now NOR(ACTD, WEN), followed by three inverters, so PCH_N =
ACTD | WEN. The cycle's start is unchanged (ACTD rising pulls the NOR low through its nfet), and at
the end PCH_N can fall only once WEN is low.

Scratch copy of the power bench (A writes and B reads every cycle, trtol=1, PCH_N and WEN of port A
saved), 2026-12-24, 10 write cycles each:

| Corner | PCH_N 50 % after WEN 50 %, falling | Time with PCH_N < VDD - 0.45 V and WEN > 0.45 V |
|---|---|---|
| ss_1v62_m20 | 311 ps | 0 ps |
| ff_1v98_70 | 172-173 ps | 0 ps |

The same runs printed p_active_mw 1.055 (ss) and 1.683 (ff) and a lowest VVDD 56.5 mV (ss) and
81.9 mV (ff) below VDD. These are not the power bench's own figures (the run used trtol=1).
