# periphery-14: margin on the active power row

The power bench (port A writing and port B reading random data, both at 100 MHz, sixteen extracted
slices) gave 1.4975 mW at tt_1v80_27 against the specification's 1.5 mW. Two changes on the sense
enable's load now take it to 1.4660 mW:

- the sense amplifier's DP and DN precharge (XM9, XM10) and its equaliser (XM11) are 0.42 um
  pfets instead of 0.84 um (column-08);
- the RDENB pfet of port_ctrl's SAE driver (the pfet in series with the timer's tap) is 28 um
  instead of 40 um. The pfet on the timer's tap keeps its 40 um, so that the timer's load and
  the port B copy on TSENSEB (periphery-12) stay as they were.

Both changes are common to the two ports, so they move both splits together. The narrower
amplifier pfets lighten SAE, which then rises sooner and shortens the split, and the narrower
RDENB pfet slows SAE again. Its width was chosen so that the splits stay inside the window at ss and
sf.

## Where the current goes
A scratch copy of the power bench's run deck put a 0 V source in series with the supply of each
kind of block, of each amplifier and of each section of port_ctrl, and averaged every current over
the same eight cycles as p_active_mw (ngspice on the deck of `signoff sim signoff/dpram.toml power
--corner tt_1v80_27`, extracted slice, 2026-12-25). The pfets of port_ctrl were metered with their
bodies, whose junction currents otherwise flow to VDD. Currents in uA:

| Supply of | Before | Attempt 1 | Attempt 2 |
|---|---|---|---|
| port B's sixteen amplifiers | 217.2 | 205.9 | 206.1 |
| port B's SAE driver (the AOI on SAE) | 49.9 | 40.7 | 44.5 |
| port B's RDENB gate | 9.9 | 6.8 | 6.8 |
| port B's control, the rest | 73.2 | 73.1 | 73.1 |
| port A's control | 99.8 | 99.5 | 99.7 |
| precharge, port A / port B | 123.8 / 104.3 | 123.5 / 104.3 | 123.6 / 104.7 |
| decoders | 94.7 | 94.6 | 94.9 |
| timers | 22.1 | 22.1 | 22.0 |
| write drivers and DOUT latches | 7.0 | 7.2 | 7.0 |
| the rest (sequencer, isolation, array VDD, decap) | 29.9 | 30.1 | 30.0 |
| p_active_mw | 1.4974 | 1.4539 | 1.4622 |

Port A's amplifiers draw 0.3 uA in all, since they do not fire on writes. Port B's SAE driver
charges about 500 fC a read (SAE and the driver's inner node SA_p), and RDENB about 100 fC.

## Attempts
Scratch runs are ngspice on the metered copy above, with the devices resized in its netlists (the
slice's extraction then still carries the old diffusion). The other runs are `signoff sim` on the
tree, 2026-12-25. Splits are sliceread's smallest of each port, A / B, in mV.

| # | Change | p_active_mw, tt | Splits, ss | Splits, sf | Offset sigma | Run |
|---|---|---|---|---|---|---|
| 0 | as before | 1.4975 | 162.9 / 162.5 | 189.1 / 180.1 | 4.58-5.47 mV | `signoff sim`; sigma from column-06 |
| 1 | all five pfets on SAE 0.42 um, RDENB pfet 24 um | 1.4539 | | | | scratch |
| 1 | the same, layout redrawn | 1.4520 | 172.0 / 171.4 | 205.5 / 194.1 | 5.51-6.56 mV (6.56 at sf) | `signoff sim`, every corner of senseamp |
| 2 | latch resets XM7, XM8 back to 1 um | 1.4622 | | | | scratch |
| 2 | the same, layout redrawn | 1.4600 | 195.8 / 192.8 | 237.5 / 224.1 | 5.10-5.92 mV | `signoff sim` |
| 3 | as 2 with the RDENB pfet at 28 um (kept) | 1.4660 | 185.8 / 180.6 | 214.0 / 202.5 | 5.10-5.92 mV | `signoff sim` |

Attempt 1 saved 45 uW but raised the offset sigma over the architecture's 6 mV budget at ff and sf
(column-08). Attempt 2 kept the budget and saved 37.5 uW. Its splits rose by 33 mV at ss and 48 mV at sf, because the latch resets' 1 um gates stayed on SAE while the 24 um RDENB pfet slowed
it. The access bench reads about 25 mV more than sliceread at sf (periphery-12), so port A's
smallest split there would have reached about 260 mV, over the window's 250 mV. At 28 um the
splits came back by 10 to 24 mV and the power rose by 6 uW, more than the RDENB gate alone
accounts for (about 1.5 uW). That rise was not taken apart.

Other candidates were not tried. The input pair's 12 um a side sets the offset (column-03), and a
smaller pair would raise a sigma that is already 5.92 mV at ff against the 6 mV budget. The pfet on the timer's tap is
the timer's own load, so any change there retimes both ports' splits.

## Figures of the kept design
Extracted slice unless marked schematic, 2026-12-25.

| Figure | Before | Kept | Run |
|---|---|---|---|
| p_active_mw, tt_1v80_27 | 1.4975 | 1.4660 | `signoff sim signoff/dpram.toml power --corner tt_1v80_27` |
| bits wrong in the power bench | 0 of 128 | 0 of 128 | the same |
| t_access_ns, ss_1v62_m20 | 2.325 | 2.354 | `signoff sim signoff/dpram.toml access --corner ss_1v62_m20` |
| split_at_sae_a_mv / _b_mv, ss_1v62_m20 | 195.5 / 197.9 | 202.5 / 204.0 | the same |
| split_at_sae_max_mv, ss_1v62_m20 | 229.3 | 236.6 | the same |
| t_access_ns, sf_1v62_m20 | 1.935 | 1.964 | `signoff sim signoff/dpram.toml access --corner sf_1v62_m20` |
| split_at_sae_a_mv / _b_mv, sf_1v62_m20 | 223.3 / 216.3 | 238.0 / 229.3 | the same |
| split_at_sae_max_mv, sf_1v62_m20 | 251.5 | 266.9 | the same |

The before figures of the access bench are those of periphery-12. The largest split at sf lies on
port B's lighter line (BLB), as before.

Slice read bench, from the slice's sign-off below (`signoff run -j 3 signoff/slice.toml`):

| Corner | split_a_mv / split_b_mv before | kept | bits wrong |
|---|---|---|---|
| tt_1v80_27 | 223.75 / 214.86 | 231.59 / 222.28 | 0 of 64 |
| ss_1v62_m20 | 162.88 / 162.54 | 185.79 / 180.64 | 0 of 64 |
| ff_1v98_70 | 250.91 / 234.20 | 252.41 / 236.68 | 0 of 64 |
| sf_1v62_m20 | 189.07 / 180.09 | 213.96 / 202.48 | 0 of 64 |
| fs_1v62_70 | 183.32 / 178.64 | 192.91 / 187.58 | 0 of 64 |

The before figures are `signoff sim signoff/slice.toml sliceread --corner C` on a copy of the tree
before these changes, with its own layout drawn. Both ports agree within 7 % at every corner.

Offset on the schematic, 30 fixed-seed samples, `signoff sim signoff/dpram.toml senseamp --corner C
--samples 30 -j 2` (figures and the bench's new clock in column-08):

| Corner | sigma (mV) | mean (mV) | offset_nominal_mv |
|---|---|---|---|
| tt_1v80_27 | 5.45 | 1.83 | 1.25 |
| ss_1v62_m20 | 5.11 | 1.71 | 1.25 |
| ff_1v98_70 | 5.92 | 1.88 | 1.25 |
| sf_1v62_m20 | 5.59 | 1.92 | 1.25 |
| fs_1v62_70 | 5.10 | 1.88 | 1.25 |

`signoff run -j 3 signoff/slice.toml` on this layout ended SIGNOFF PASS: zero DRC errors in the
KLayout deck and in Magic, LVS matched, 236.6 fF of extracted wiring (237.0 fF before), no bit
read wrong of 64 at every corner, and the planted layout fault slice_vgnd_via_missing caught. The
bitlines' extracted wiring is unchanged (BLA 18.97, BLBA 20.99, BLB 22.53, BLBB 26.77 fF), so the
port B timer's copy stays as it was. SAE carries 5.18 fF (port A) and 5.14 fF (port B) of wiring
a slice, against 5.22 and 5.17 fF, and `SAE_IN_SLICE` in cells/gen/macro.py now holds them. The
slice bench's stand-ins for the other fifteen amplifiers carry the new pfet sizes.

The margin to the active power row is now 34 uW (2.3 %). The worst access time of the two corners
run is 2.354 ns at ss.

## Not run
The macro, wake, retention and noise-margin benches were not run on this change, nor was the
access bench at tt, ff or fs. The planted amplifier fault was rerun at tt only (below).

## The planted fault on the new bench clock
`tests/faults/sa_input_pair_narrow.patch` applies unchanged. On a patched copy of the tree,
`signoff sim signoff/dpram.toml senseamp --corner tt_1v80_27 --samples 30 -j 2` gave a sigma of
21.04 mV with a figure from all 30 samples, so the row fails.
