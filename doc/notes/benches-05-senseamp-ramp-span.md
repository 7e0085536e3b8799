# benches-05: the planted sense-amplifier fault gave runs without a figure, not a failed row

**Seen:** in the first whole `signoff run` in CI (2026-12-24, before this change) the fault check reported
that the planted slip sa_input_pair_narrow (input pair 1.2 um in place of 12 um) moved no item of
the row sense_offset_sigma from pass to fail: 3 of its 150 senseamp runs (ff_1v98_70 samples 10 and
30, ss_1v62_m20 sample 30) ended with "no decision flip found" or "DOUT levels wrong", so the row
errored instead of failing.

**Cause:** the senseamp bench's differential ramp spanned only +-32 mV, chosen as over 5 sigma of
the design's own 5.5-6.5 mV offset. The slip triples the offset (sigma about 17 mV), and samples
beyond 32 mV never flipped inside the ramp. The bench rightly printed no figure for them, but a
bench that cannot measure a bad design cannot show that the row catches it.

**Fix:** the ramp spans +-96 mV at the same 2 mV a clock cycle (96 cycles each way, 392 ns, about
7 s a sample), so every check of the bench stands unchanged. Rerun with `signoff sim ... senseamp
--samples 30` at all five corners: the design's sigmas are unchanged (6.33 tt, 5.48 ss, 6.48 ff,
5.76 sf, 5.73 fs mV), and with the slip in a copy all 150 runs give a figure, sigma 16.7 to
18.5 mV, so the row fails.
