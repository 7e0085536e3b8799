# column-02: decisions lost with a 0.5 ns SAE pulse at the slow corners

**What failed.** `signoff sim signoff/dpram.toml senseamp --corner ss_1v62_m20 --samples 30` with
SAE clocked at 1 ns (0.5 ns high): 9 of 30 samples printed no figure (the bench's own check: DOUT
never rose), and at fs_1v62_70 7 of 30; a sample that did flip showed flips at +19.8 mV rising and
-17.1 mV falling, far beyond the delay of one cycle.

**Cause.** Near balance the StrongARM takes up to about 1 ns to resolve at ss_1v62_m20 (its tail is
deliberately weak, see column-03). When SAE fell before the latch node had fallen far enough, the
inverter behind it reached only 1.3 V of 1.62 V and the NOR SR latch did not flip; the old value
stayed until the input was large.

**Fix.** The bench clocks SAE every 2 ns with 1.1 ns high (the brief allows 1 to 2 ns) and 2 mV a
cycle; the isolation inverters (nfet 0.64, pfet 1.26) and the NOR latch's nfets (0.64) were widened
so that the SR latch flips sooner. **Requirement on the port timer:** SAE must stay high at least
1 ns at ss_1v62_m20; the decision (SAE 50% to OUT 50%, 20 mV input) takes 0.62 ns there, to DOUT
0.89 ns (scratch runs).
