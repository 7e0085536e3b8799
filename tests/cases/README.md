# Test inputs written by the project

Small known-answer files for the post scripts' tests; each was written once by a short script and
is kept as it is. Times in the wave files are in seconds, in ngspice's `wrdata` layout (one time
column, vector names on the first line).

| File | Used by | What it holds |
|---|---|---|
| reads_strobes.txt, reads_wave.txt | tests/test_check_reads.py | DOUTA = 00ff from 1.5 ns, DOUTB = 8001 from 3.5 ns (old words ff00 and 7ffe before), VDD 1.8 V; strobes at 2 and 4 ns |
| access_strobes_case.txt, access_wave_a_slow.txt, access_wave_b_slow.txt | tests/test_measure_access.py | CLKA up through 0.9 V at 1.05 ns, CLKB at 1.25 ns; DOUTA ffff to 0000, DOUTB 0000 to ffff; in a_slow DOUTA bit 0 crosses at 3.05 ns (others 2.05 ns) and DOUTB at 2.25 ns: 2.0 and 1.0 ns; b_slow the other way round. SAEA rises through 0.9 V at 1.60 ns and falls at 2.55 ns, SAEB at 1.80 and 2.65 ns; from 1.4 ns one line of each pair falls linearly (held from 2.0 ns) to reach at its port's SAE crossing a split of 200 mV (a_slow, port A; BLBA falls), 250 mV (port B; BLBB falls), 150 mV on port A column 5 and 180 mV on port B column 9 (the true line falls there); b_slow exchanges the ports' figures (A: 250 and 180 mV on column 9, B: 200 and 150 mV on column 5). Smallest splits 150/180 (a_slow) and 180/150 mV (b_slow), largest 250 mV, common mode lowest 1675 mV (the other port's 250 mV columns) and highest 1725 mV (the 150 mV column) |
| wake_strobes_case.txt, wake_wave_a_late.txt, wake_wave_b_late.txt | tests/test_measure_wake.py | SLEEP falls through 0.9 V at 10.05 ns; in a_late DOUTA shows b874 for 20-22 ns, then holds it from 40.05 ns, DOUTB holds 0e97 from 30.05 ns (30 and 20 ns); b_late exchanged; READY_A rises at 35.05 ns with VVDD 1.70 V, READY_B at 45.05 ns with 1.75 V (94.44 %); supply current peaks at 5 mA |
| wake_wave_start_dip.txt | tests/test_measure_wake.py | wake_wave_a_late.txt with SLEEP starting at 1.0 V, dipping to 0.8 V at 10 ps with a 20 mA spike and back at 1.8 V by 0.2 ns, and a 9 mA supply peak at 50 ns, after READY_A: t0 10.05 ns, rush 5 mA, supply peak 9 mA |
| wake_wave_coarse.txt | tests/test_measure_wake.py | wake_wave_a_late.txt with DOUTA's last transition sampled only at 40 ns (bit 0 at 1.8 V, the other 1 bits at 0.36 V) and 42 ns (the word): bit 0 crosses 0.3 VDD at 41.4 ns, the rest 0.7 VDD at 41.25 ns, so t_wake_a_ns is 31.35 |
| sliceread_waves.sp, sliceread_reads_case.sp, sliceread_reads_garbled.sp, sliceread_reads_late.sp | tests/test_sliceread.py | PWL waves for the slice read check (benches/sliceread_check.sp), run for 30 ns at VDD 1.8 V: port A reads 1 at 10 ns and 0 at 20 ns, port B 0 and 1; SAEA rises through 0.9 V at 11.1 and 21.1 ns, SAEB at 11.3 and 21.3 ns; at each crossing one bitline sits below 1.8 V by its `.param` dip (defaults: A 200 and 150 mV, B 300 and 250 mV toward the stored bit, so the smallest splits are 150 and 250 mV); DOUT levels and SAEB's high level are `.param`s too. The case list holds the four reads; the garbled one lacks one bit; the late one adds a read whose strobe falls after the run |
| model_transient.log, model_transient_short.log | tests/test_model.py | The slice read check's lines for sixteen reads, A and B at each edge, stored bits 0 0 1 1 repeated: splits A0 225, B0 237, A1 213, B1 207 mV at every read; the short one lacks read 4 |
| model_offset.log, model_offset_one_way.log | tests/test_model.py | An offset sample's lines: decisions -1.8 and +1.8 V at the bisection's ends and an offset of 2.5 mV; the one-way file decides +1.8 V at both ends |
| model_table_garbled.txt | tests/test_model.py | A cell-current table whose second row has a field that is not a number |
| model_caps_garbled.sp | tests/test_model.py | A slice netlist with one capacitor given as 2fF, which the model's reader does not take |
| wake_wave_ready_b_later.txt | tests/test_make_plots.py | wake_wave_a_late.txt with READY_B rising at 55.05 ns instead of 45.05 ns |
| wake_run_case.sp, wake_post_case.log | tests/test_make_plots.py | the rest of a wake run folder for the plot script: `.param vdd=1.8`, and t_wake_a_ns 30 and t_wake_b_ns 20 |
| shmoo_case.csv, shmoo_garbled.csv | tests/test_make_plots.py | the error model's table at five corners, 1.62-1.98 V in 0.09 V steps, ports A and B: split 190 mV at ss_1v62_m20, 1.62 V, port A (other corners 200-280 mV), 20 mV more a step, port B 5 mV less, need 40 mV, BER 1e-(margin/10) with its log10 beside it, 1e-300 (the floor, log10 -320) at ff_1v98_70, 1.98 V, and 3% against the transient everywhere; the garbled copy has BER n/a on line 8 |
| signoff_case/ | tests/test_make_plots.py | run folders of a sign-off at tt, ss and ff: dpram/spec/values.csv (read access 2.5, 1.75, 1.25 ns in the order ss, tt, ff; read noise margin samples tt 300, 350, 320, ss 410, 400, 380, ff 260, 250, 270 mV; hold noise margin tt 600, 610, ss 550, 540, ff 630, 620 mV; retention at ff, wake at ss, power at tt) with post.log or run.log of access, retention, wake and power; slice/ with its values.csv and a report.json (slice area 1041.93 um2); extra/, a second run with wakeup at tt (35 ns) and at ss (99 ns), active power at ss, the model's BER at ss (2.5e-12, no unit), and the logs of wake at tt and power at ss only; values_garbled.csv has read access 1.7.5 on line 6 |
| retention_case/, retention_garbled/ | tests/test_make_plots.py | retention run logs of ff, 1.98 V at -20, 27 and 70 C (i_ret_na 9.5, 12.25, 18.0 nA; i_ret_stopped_na 9.4, 12.0, 17.9 nA; vgnd_ret_mv 200.5 and vvdd_ret_mv 50.25 in each); the garbled one at 50 C prints i_ret_na with no number |
| empty_case.csv | tests/test_make_plots.py | an empty file |
