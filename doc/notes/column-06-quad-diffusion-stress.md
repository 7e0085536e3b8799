# column-06: systematic offset from the input quad's diffusion stress

**What was seen.** The PDK's length-of-diffusion stress terms act only on a device given sa and
sb, and neither the schematic nor Magic's extraction gave them. With the island layout's geometry
added to the schematic (XM1 sa = sb = 0.29, XM2 sa = 0.29 and sb = 0.87) the senseamp bench's
nominal pass gives an offset of 12.5 mV at all five corners, against 0 mV without them. Both are
scratch copies of the tree with this bench, `signoff sim signoff/dpram.toml senseamp --corner C
--samples 0`, 2026-12-25. That is about twice the offset sigma, and the row's sigma, taken about
the mean, does not show it.

**Cause.** Each A finger was an island of its own with 0.29 um of diffusion either side, while the
two B fingers shared one island. Stress from the isolation at a diffusion end lowers mobility and
raises the threshold of a gate near it, so the A fingers carried less current. One nfet_01v8
6/0.3 at Vgs = Vds = 0.9 V, tt, carries 136.6 uA with an A finger's sa and sb and 150.0 uA with a
B finger's, 12.3 mV at its gm (scratch DC run). The gates' common centroid does not cancel this,
because the stress differs between the halves and not along the row.

**Fix.** The quad is drawn on one diffusion 6.23 um long with dummies on it (layout-sense-amp gives
the row and every gate's SA and SB). `cells/sense_amp.sp` carries each finger as its own 6/0.3
instance with its sa and sb, and the four dummies that load DP and DN with their junctions. The A
fingers still lie nearer the ends, which a single row cannot avoid, and at the same bias carry
176.7 uA against 178.1 uA for the B fingers, 1.14 mV. The cell's width sets the diffusion's length.

## How the bench shows it

`benches/senseamp.sp` runs its ramp twice in each sample. The first pass carries the sample's
mismatch and prints offset_mv. The second sets the PDK's mismatch switch MC_MM_SWITCH to 0 by
alterparam and reset and prints offset_nominal_mv, which is therefore equal in every sample of a
run. A check at tt gave the same DOUT crossing in the second pass after seeds 1 and 7 as in a deck
with MC_MM_SWITCH = 0 from the start. Note that reset drops the save list, so each pass repeats
it. The mean below is the average of the 30 offset_mv values in the run's sample logs
(spec/senseamp/C_sample_N/run.log under the run's folder). The nominal pass first ran the
sample's ramp, 2.5 mV a cycle inside +-20 mV, so that 1.25 mV stood for anything from 0 to 2.5
mV, and a third of the smallest sigma (1.70 mV) could not be told from it. It now narrows the
inner span to +-4 mV, 0.5 mV a cycle (below, "The nominal pass's step").

The second pass doubles the bench's cost. One sample at tt on one thread (ngspice on signoff's
deck with its .spiceinit, machine lightly loaded, 2026-12-25) took 1.75 s of CPU with the one-pass
bench and 3.5 s with this one. Over the row's 150 samples and the planted fault's rerun of them, CI
spends about 9 core-minutes more.

## Results

Schematic, 30 fixed-seed samples a corner, 2026-12-25:
`signoff sim signoff/dpram.toml senseamp --corner C --samples 30 -j 3` at tt_1v80_27 and `-j 2` at
the other corners. The sigma before is that of the island layout's schematic without sa and sb.
The last column is the nominal pass on a scratch copy with the island layout's sa and sb added.

| Corner | sigma before (mV) | sigma (mV) | mean (mV) | offset_nominal_mv | island layout's sa, sb: nominal (mV) |
|---|---|---|---|---|---|
| tt_1v80_27 | 6.83 | 4.84 | 1.83 | 1.25 | 12.5 |
| ss_1v62_m20 | 6.07 | 4.58 | 1.54 | 1.25 | 12.5 |
| ff_1v98_70 | 7.20 | 5.47 | 1.83 | 1.25 | 12.5 |
| sf_1v62_m20 | 6.68 | 4.89 | 1.83 | 1.25 | 12.5 |
| fs_1v62_70 | 6.62 | 4.62 | 1.67 | 1.25 | 12.5 |

The row (8 mV) is met at every corner, and the architecture's 6 mV budget as well. The mean agrees
with the nominal within its own error of about 0.9 mV (sigma over the root of 30).

The sigma fell by 24 to 30 % at every corner, more than the change of devices explains. Splitting
a 12 um finger into two 6 um instances should raise the pair's threshold sigma by about 4 % (the
PDK's width and area factors in delvto), and a DC run of 200 pairs of each kind at tt gave 1.53 %
and 1.56 % relative current sigma. Each added instance also moves every later device to other
draws of the fixed seeds, so the 30 samples are a new set. At tt with 100 samples (same command
with `--samples 100 -j 2`, scratch copies for the first two):

| Schematic | sigma of 100 (mV) | mean (mV) |
|---|---|---|
| island layout's, XM1 and XM2 12 um each | 5.47 | -0.15 |
| the same with each split into two 6 um instances | 5.09 | -0.44 |
| this one | 4.79 | 1.23 |

The first 30 of the island layout's draws read 6.83 mV where 100 read 5.47 mV, so most of the drop
is the draw. The sigma of a 30-sample run is itself uncertain by about 13 %.

## Planted fault

`tests/faults/sa_input_pair_narrow.patch` now types the four input fingers 0.6 um wide instead of
6 um. It applies with `patch -p1` to a copy of the tree. On such a copy,
`signoff sim signoff/dpram.toml senseamp --corner tt_1v80_27 --samples 30 -j 2` gave a sigma of
20.56 mV with a figure from all 30 samples, so the row fails. The other four corners were not run
on the patched copy.

## The slice and the power

The amplifier keeps its size (6.50 x 29.71 um) and every pin, so the slice and port B's met3 run
over port A's amplifier are unchanged in length. The extracted bitline wiring (sum of every
coupling on the net in `signoff extract signoff/slice.toml`, capacitance only) grew by the input
gates' longer stubs:

| Net | before (fF) | after (fF) |
|---|---|---|
| BLA | 18.58 | 18.97 |
| BLBA | 20.50 | 20.99 |
| BLB | 22.11 | 22.53 |
| BLBB | 26.26 | 26.78 |

`signoff run -j 3 signoff/slice.toml` on this layout (2026-12-25) ended SIGNOFF PASS: zero DRC
errors in the KLayout deck and in Magic, LVS matched (190 devices and 47 ports), 237 fF of
extracted wiring, no bit read wrong of 64 at every corner, and the planted layout fault
slice_vgnd_via_missing caught by LVS. The splits that sliceread prints fell at every corner. The
before figures are CI's on the island layout, and at ss_1v62_m20 the same bench on a scratch copy
with the island layout (`signoff sim signoff/slice.toml sliceread --corner ss_1v62_m20`) gave them
again.

| Corner | split_a_mv / split_b_mv before | after |
|---|---|---|
| tt_1v80_27 | 232.0 / 195.7 | 224.6 / 189.9 |
| ss_1v62_m20 | 168.6 / 141.7 | 165.1 / 139.2 |
| ff_1v98_70 | 259.5 / 219.0 | 251.8 / 213.1 |
| sf_1v62_m20 | 201.6 / 169.7 | 196.9 / 166.2 |
| fs_1v62_70 | 188.7 / 159.7 | 183.5 / 155.7 |

The drop is 2 to 3 %. The bitlines' extra wiring (about 0.5 fF) accounts for part of it, and the
rest was not traced. Port B's split at ss_1v62_m20 was already below the architecture's 150 mV
window, and is now 2.5 mV further below it.

Active power on the extracted slice, `signoff sim signoff/dpram.toml power --corner tt_1v80_27`,
2026-12-25: 1.4927 mW against the specification's 1.5 mW. The same command on a scratch copy with
the island layout gave 1.4751 mW. The quad adds a dummy's 6 um gate edge beside each drain region,
which a quad on one diffusion cannot avoid, and takes S from 5.45 to 3.65 um2 of junction. The
split of the 0.018 mW by block was not rerun, so it is not attributed. The margin to the limit is
now 7 uW.

## The nominal pass's step

**What was seen.** On the bench's 2.5 mV step the nominal pass printed 1.25 mV at every corner,
which only says that the systematic offset lies between 0 and 2.5 mV. The quad's design asks for
at most a third of the offset sigma, 1.70 to 1.97 mV at the five corners, so the figure could not
show it.

**Cause.** The nominal pass reused the sample's ramp, whose inner span of +-20 mV is sized for
the samples' spread, not for one offset near zero.

**Fix.** The nominal pass sets `vdi` to 0.004 with the mismatch switch (alterparam, then reset):
the inner span is +-4 mV, 0.5 mV a cycle, over the same 40 ns, and the outer ramps still start
from +-96 mV. The transient is as long as before, so the bench's cost is unchanged. The flip each
way is read at the first SAE edge past it, so the offset lies within a quarter of a millivolt of
the printed mean of the two flips.

`signoff sim signoff/dpram.toml senseamp --corner C --samples 2`, 2026-12-26 (the nominal pass is
the same in both samples):

| Corner | flip rising (mV) | flip falling (mV) | offset_nominal_mv | a third of CI's sigma (mV) |
|---|---|---|---|---|
| tt_1v80_27 | 1.628 | 0.872 | 1.25 | 1.82 |
| ss_1v62_m20 | 1.650 | 0.350 | 1.00 | 1.70 |
| ff_1v98_70 | 1.622 | 0.878 | 1.25 | 1.97 |
| sf_1v62_m20 | 2.148 | 0.352 | 1.25 | 1.86 |
| fs_1v62_70 | 1.630 | 0.870 | 1.25 | 1.70 |

The systematic offset is 1.0 to 1.25 mV, within the 1.14 mV that the A and B fingers' currents
give (above), and under a third of the sigma at every corner. At sf the two flips lie 1.8 mV
apart, against 0.76 mV elsewhere: the amplifier keeps a little of its last decision there (its
memory, column-01), and the mean of the two flips takes it out. The sigmas are those of CI on
commit 29da7dd (5.45, 5.11, 5.92, 5.59 and 5.10 mV); the sample pass did not change.
The CI on commit e9e7007 (2026-12-26) printed the same offset_nominal_mv at every corner, and the
same sigma and mean as on 29da7dd.
