# benches-03: VVDD dipped 82 mV under both ports' traffic at ss_1v62_m20

**Seen:** the power bench (port A writes a random row while port B reads another, every cycle at
100 MHz) now prints the header's droop over its last 8 cycles. At ss_1v62_m20 (`signoff sim
signoff/dpram.toml power --corner ss_1v62_m20`, 2026-12-24): mean VVDD 7.3 mV below VDD, lowest
VVDD 82.0 mV below VDD. The design review (DR12) budgets 50 mV of droop at this corner.

**Cause:** the mean droop is the header's resistance times the periphery's mean current (0.6 mA),
well inside the budget; the DC droop at 3 mA was 37.5 mV in the scratch decks of seq-03. The 82 mV
is the dip at the moments when both ports' decoders, precharge and sense amplifiers draw their peak
current at once: the header's 540 um cannot follow a nanosecond spike, and the 8.5 pF of decap on
VVDD carries it.

**Fix:** the precharge now waits for WEN's fall (periphery-08), and the header's stage 1 is 720 um
instead of 480 um. The power bench at ss_1v62_m20 now prints a lowest VVDD 44.0 mV and a mean 5.5 mV
below VDD, with no bit wrong of 128. The attempts and their figures are in seq-03.
