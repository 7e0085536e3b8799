# benches-04: the wake figure at sf_1v62_m20 was timed from the deck's first picosecond

**Seen:** the wake bench at sf_1v62_m20 (`signoff sim signoff/dpram.toml wake --corner sf_1v62_m20`,
2026-12-24) printed t_wake_ns = 72.4 and i_wake_peak_ma = 29.2, against 42.3 and 7.2 at ss_1v62_m20.
The waveforms showed both ports reading their words from the same absolute times as at ss (port A
from 62.4 ns, port B from 72.3 ns): the macro woke as fast, and the figures were wrong.

**Cause:** benches/measure_wake.py took t0, SLEEP's fall, as the first falling crossing of VDD/2.
The deck starts from uic with every node at 0, and at sf the output of SLEEP's input buffer starts
at 0.909 V and dips to 0.800 V for 20 ps before it rises to VDD: a falling crossing at t = 0. The
supply current's peak after that "t0" was the uic start's own surge (22.8 mA at 0 ns).

**Fix:** t0 is now SLEEP's last falling crossing, and SLEEP must be low at the end of the run, or the
script fails. The rush figure i_wake_peak_ma now spans t0 to the first READY only (the header
charging VVDD, as design review DR13 means it); i_supply_peak_ma keeps the peak to the end, with
the first reads. Test case tests/cases/wake_wave_start_dip.txt holds a dip at the start with a
20 mA spike and a read peak after READY; the old script fails its test. Re-measured from the same
waveforms: sf_1v62_m20 t_wake_ns 41.86, rush 3.97 mA; ss_1v62_m20 unchanged at 42.32 ns.
