# periphery-04: SAE too short for the sense amplifier at ss

**Seen:** the sense amplifier's own bench work (doc/notes/column-02-sae-pulse.md) found that it
loses decisions near balance with a 0.5 ns SAE pulse, and needs SAE high for at least 1 ns at
ss_1v62_m20. The first port_ctrl held SAE for about 0.5 ns at tt (END delayed by three minimum
inverters).

**Fix:** END is delayed by five inverters at L = 0.5 um before it resets ACT; SAE lasts from TD
until ACT falls. The delay in the write path grows with it (WEN falls with ACT, after the wordline),
which costs nothing at a 10 ns cycle. Not yet measured at ss in the macro: the access and macro
benches at ss_1v62_m20 are the runs that show it.
