# Crossings of the specification's ranges

The five corners of the sign-off pair each process corner with one supply and temperature. The
specification's ranges also allow the other pairings, and each block's shortest bench was run once
at six of them, outside CI, with `make -k crossings JOBS=4 MACRO_JOBS=4`. The crossings are
corners of `signoff/crossings/dpram_crossings.toml`, which includes the sign-off's configuration:

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| x1_ss_1v98_m20 | ss | 1.98 V | -20 C | high |
| x2_ff_1v62_70 | ff | 1.62 V | 70 C | low |
| x3_sf_1v98_70 | sf | 1.98 V | 70 C | typical |
| x4_fs_1v98_m20 | fs | 1.98 V | -20 C | typical |
| x5_ss_1v62_m20_rc_low | ss | 1.62 V | -20 C | low |
| x6_ff_1v98_70_rc_high | ff | 1.98 V | 70 C | high |

x1 is slow and cold at the high supply and x2 fast and hot at the low one. x3 and x4 take the skewed
corners to the other end of supply and temperature. x5 and x6 set the passives against the
transistors.

## Bitcell
`readnm` and `holdnm` without mismatch, both ports' wordlines on one row for the read margin and the
retention clamp engaged for the hold margin (`signoff sim signoff/crossings/dpram_crossings.toml
readnm holdnm --samples 0`, 2026-12-25, schematic). The rows take the worst of 20 mismatch samples
against 80 mV (read) and 100 mV (hold). The nominal margins here are about four to seven times those
limits, and no mismatch run was made at the crossings.

| Crossing | rnm_mv | hnm_mv | VGND in retention (mV) |
|---|---|---|---|
| x1_ss_1v98_m20 | 467.6 | 672.4 | 331.5 |
| x2_ff_1v62_70 | 311.1 | 560.8 | 185.5 |
| x3_sf_1v98_70 | 317.9 | 615.3 | 164.8 |
| x4_fs_1v98_m20 | 483.5 | 713.5 | 330.0 |
| x5_ss_1v62_m20_rc_low | 405.3 | 560.4 | 260.0 |
| x6_ff_1v98_70_rc_high | 339.3 | 641.5 | 199.2 |

## Sense amplifier
Offset sigma of the row's 30 fixed-seed samples, at the firing common mode VDD - 45 mV
(`signoff sim ... senseamp --samples 30 -j 2`, 2026-12-25, schematic mismatch). The row's limit is
8 mV.

| Crossing | sigma (mV) | range (mV) |
|---|---|---|
| x1_ss_1v98_m20 | 7.07 | -15.0 .. 11.3 |
| x2_ff_1v62_70 | 7.97 | -17.5 .. 13.8 |
| x3_sf_1v98_70 | 7.94 | -17.5 .. 13.8 |
| x4_fs_1v98_m20 | 6.82 | -12.5 .. 11.3 |
| x5_ss_1v62_m20_rc_low | 6.71 | -12.5 .. 11.3 |
| x6_ff_1v98_70_rc_high | 7.34 | -15.0 .. 12.5 |

Every crossing meets the row, but the hot ones (x2, x3) by only 0.03-0.06 mV, well inside the
spread of a 30-sample estimate of sigma. A first run with 10 samples gave 8.07 mV at x2 and x3,
so `make crossings` now takes the row's 30. The architecture's 6 mV budget is missed here as at the
five corners (the sense amplifier's note).

## Whole macro
The access, wake and retention benches carry every other block: the decoders, port control,
timers, precharge, write drivers and output latches (access), the sequencer and header (wake), and
the footer and clamp (retention). Each ran once at each crossing on the final cells (`signoff sim
signoff/crossings/dpram_crossings.toml BENCH --corner CROSSING`, one run each, five at once,
2026-12-25, schematic).

### Access
Read access from the clock edge to a valid DOUT, and the bitline split at SAE (the smallest and the
largest over every column and read of both ports). The specification's limit is 5 ns. The design
review asks for a split of 150-250 mV at ss and sf at 1.62 V, at least 100 mV everywhere and at most
0.4 VDD.

| Crossing | t_access_ns | split_at_sae_mv, smallest | largest | common mode at SAE (mV) |
|---|---|---|---|---|
| x1_ss_1v98_m20 | 1.272 | 220.2 | 246.3 | 1890-1904 |
| x2_ff_1v62_70 | 1.326 | 208.9 | 236.7 | 1528-1543 |
| x3_sf_1v98_70 | 1.125 | 269.5 | 310.1 | 1841-1860 |
| x4_fs_1v98_m20 | 1.086 | 215.3 | 240.0 | 1900-1913 |
| x5_ss_1v62_m20_rc_low | 1.943 | 170.6 | 189.2 | 1554-1565 |
| x6_ff_1v98_70_rc_high | 0.989 | 257.0 | 294.4 | 1856-1875 |

Every read is correct and within its limits. At x3 the split exceeds 250 mV, which the window
allows away from ss and sf at 1.62 V. The common mode sits 75-90 mV below VDD at 1.98 V, lower than
the VDD - 45 mV at which the offset is measured.

### Wake
Sleep release to the first correct read of the later port, VVDD at each port's release, and the
supply's peak before the first READY (the rush) and with the first reads. The limit is 50 ns; the
design review budgets VVDD at 95 % of VDD at release and a 10 mA rush.

| Crossing | t_wake_ns (A / B) | vvdd_release_pct | i_wake_peak_ma | i_supply_peak_ma |
|---|---|---|---|---|
| x1_ss_1v98_m20 | 30.96 / 40.94 | 99.51 | 7.38 | 12.10 |
| x2_ff_1v62_70 | 31.05 / 41.02 | 99.48 | 4.99 | 8.72 |
| x3_sf_1v98_70 | 30.84 / 40.82 | 99.47 | 7.39 | 12.53 |
| x4_fs_1v98_m20 | 30.78 / 40.77 | 99.48 | 9.05 | 14.79 |
| x5_ss_1v62_m20_rc_low | 31.63 / 41.59 | 99.48 | 3.63 | 6.40 |
| x6_ff_1v98_70_rc_high | 30.70 / 40.68 | 99.43 | 8.79 | 14.24 |

The rush is highest at fs and 1.98 V (9.05 mA), 10 % under the budget. The wake time is set by the
clock edges, so it moves by less than 1 ns over the crossings.

### Retention
The macro's retention current with the sequencer, after its operating point and 2 us of transient,
and the virtual rails it settles at. The limit is 500 nA (stretch 200 nA).

| Crossing | i_ret_na | VGND (mV) | VVDD (mV) | one column, footer off / on (nA) |
|---|---|---|---|---|
| x1_ss_1v98_m20 | no figure (stopped) | | | |
| x2_ff_1v62_70 | 12.79 | 186.9 | 50.0 | 0.631 / 1.022 |
| x3_sf_1v98_70 | 11.51 | 166.1 | 81.3 | 0.500 / 0.943 |
| x4_fs_1v98_m20 | no figure (stopped) | | | |
| x5_ss_1v62_m20_rc_low | no figure (stopped) | | | |
| x6_ff_1v98_70_rc_high | 17.39 | 200.5 | 62.6 | 0.826 / 1.406 |

At the three cold crossings the bench did not get past its operating point: ngspice was still in
dynamic gmin stepping after 17 (x1), 11 (x4) and 10 (x5) minutes, and the runs were stopped. The
hot ones took 3-4 minutes. The macro holds its data at these crossings in the macro and wake
benches' own retention phases, but their current is not measured. The case stays in
signoff/pending as `crossing_retention_cold`. The bench was retried at the three cold crossings
once its window ran both clocks (2026-12-25, on the extracted slice), with the operating point
bounded by count (ten gmin and ten source steps of at most 50 iterations): gmin stepping, source
stepping and the transient's own operating point failed at all three, after 4.2 to 6.3 minutes of CPU
each (the retention bench's note, seq-05). A start that converges when the leakage is small (a
.nodeset of VVDD and VGND near their settled values, for example) was not tried.

## The passives crossings
x5 and x6 pair the slow and fast transistors with the other end of the kit's resistor and
capacitor corners. In this design they change nothing, and their figures are those of ss_1v62_m20
and ff_1v98_70. The cells use no resistor or capacitor of the kit, the periphery's wire loads are
plain capacitors, and the slice's wiring is extracted once, as capacitance only, whatever the
corner. Where a bench ran at x5 or x6 and at the matching sign-off corner (wake, retention, the
sense amplifier's sigma), the two repeat each other to the last digit printed. They would become
a test only if the extraction followed the kit's rc corners, which it does not, so no figure is
owed there. They stay in `make crossings` because x5 is also a cold corner of the retention bench.
