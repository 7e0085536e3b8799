# model-01: the comparison transient's time step

**Seen:** the first model bench at tt_1v80_27 (three offset samples, 2026-12-26) put the model's
splits 4 to 8% below the extracted column's transient (A 233.6/217.9, B 244.3/214.4 mV against
254.9/236.1 and 259.9/223.7), and the transient's wordline-to-SAE time was 146 ps against the timer
run's 137 ps. The transient ran as the slice read bench does, `tran 1n` on the default truncation
tolerance: 11 time points in the 500 ps around each read.

**Cause:** the coarse step, not the model. The same deck with a 10 ps step limit gave WL-to-SAE
times within 1 ps of the timer run (137.8 and 152.1 ps on ports A and B) and splits 8 to 13% lower
(A 225.2/213.6, B 236.7/206.4 mV). A 25 ps limit read them within 1.1% of that run, and
`.option trtol=1` (the access bench's setting, periphery-07) within 0.3%, in 63 s against 226 s.

**Fix:** the model's timer and transient runs use `trtol=1`. The model then lies 2 to 4% above the
transient at tt and ss. The slice read bench still runs on the default tolerance, so its printed
splits read about 10% high at tt; it judges only bits, which that does not change.
