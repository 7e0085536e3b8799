# column-04: sense-amplifier offset at the firing common mode, kickback and the bench's cost

## Common mode at which the macro fires
The access bench prints the lowest and highest common mode (BL + BLB)/2 over every column and read
at SAE's 50 % crossing (`signoff sim signoff/dpram.toml access --corner C`, 2026-12-24, final cells):

| Corner | VDD (mV) | lowest (mV) | highest (mV) | highest, below VDD (mV) |
|---|---|---|---|---|
| tt_1v80_27 | 1800 | 1702 | 1719 | 81 |
| ss_1v62_m20 | 1620 | 1550 | 1562 | 58 |
| ff_1v98_70 | 1980 | 1850 | 1870 | 110 |
| sf_1v62_m20 | 1620 | 1497 | 1514 | 106 |
| fs_1v62_70 | 1620 | 1562 | 1575 | 45 |

The bitlines start a read slightly above VDD (the high line reads 1625-1655 mV at SAE at 1.62 V,
lifted by the rising wordline), so the common mode is about VDD + 30 mV less half the split.

A higher common mode gives a larger offset, since the input pair leaves saturation sooner and the
latch pair's mismatch is divided less (column-03). The read that depends most on the offset, the
one with the smallest split, fires at the highest common mode. The bench therefore runs at
vcm = VDD - 45 mV, the highest of the five corners (fs), at every corner. That is pessimistic for
the corners that fire lower.

## Offset
30 fixed-seed samples a corner, schematic mismatch, 2026-12-24 (`signoff sim signoff/dpram.toml
senseamp --samples 30 -j 2`, final cells and bench):

| Corner | sigma (mV) at VDD - 45 mV | range (mV) |
|---|---|---|
| tt_1v80_27 | 7.30 | -15.0 .. 12.5 |
| ss_1v62_m20 | 6.71 | -12.5 .. 11.3 |
| ff_1v98_70 | 7.34 | -15.0 .. 12.5 |
| sf_1v62_m20 | 7.29 | -15.0 .. 12.5 |
| fs_1v62_70 | 6.89 | -13.8 .. 11.3 |

The row (8 mV) is met at every corner; the architecture's 6 mV budget is missed at every corner at
this common mode. The same samples at other common modes, from scratch copies of the bench with an
earlier ramp (2 mV steps inside +-20 mV, 9.5 mV outside, otherwise the same method), and the first
cut's figures at VDD - 100 mV; sigma in mV:

| Corner | VDD - 45 | VDD - 60 | VDD - 70 | VDD - 100 | VDD - 120 | VDD - 130 |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 7.41 | | | 6.32 (6.33 first cut) | | 5.82 |
| ss_1v62_m20 | 6.54 | | 6.01 | 5.48 (first cut) | | 5.00 |
| ff_1v98_70 | 7.44 | | | 6.48 (first cut) | | 6.17 |
| sf_1v62_m20 | 7.32 | | | 5.76 (first cut) | 5.54 | 5.25 |
| fs_1v62_70 | 6.93 | 6.47 | | 5.73 (first cut) | | 5.35 |

At its own highest firing common mode each corner is 0.3-1.5 mV better than at VDD - 45 mV.

## Kickback with the wordline still on
The read's wordline stays on 0.4-0.7 ns after SAE (periphery-05). When the tail turns on, the
high side's input device inverts its 12/0.3 channel from the bitline, so the high bitline drops by
about 700 mV, from 1625-1655 mV to 920-970 mV at 1.62 V (whole-macro access runs, every column,
four reads a port: 921 mV at sf, 968 mV at ss, 1006 mV at tt, 1034 mV at ff, 955 mV at fs). The low
bitline, already near 0 V through the cell, is pulled to -13 mV at the most (sf, ff), against -80
to -110 mV in the first cut, when SAE fired with the low bitline at 0 V.

In the one-port scratch deck (periphery-05, two real columns, cell nodes saved), over four reads at
sf and ss: the cell's high node fell to 1600 mV (sf) and 1602 mV (ss) at the lowest, and its low
node rose to 66 mV (sf) and 53 mV (ss) at the highest, while its bitline went from 1655 to 960 mV
(sf) and 1667 to 1004 mV (ss). No cell lost its data in these runs, and every read of the access
and macro runs returned the expected word. The drop costs precharge energy; it is not a disturb,
since the cell's pull-up holds the high node while the access device passes the lower bitline.

## The bench's method and cost
The bench drives the bitline pair from two PWL sources through 1 kohm into 30 fF (the bench's source
impedance: 30 ps, which settles each decision's kickback while SAE is low) and clocks SAE every 2 ns
(1.1 ns high, since the decision takes up to about 1 ns near balance at ss, column-02) through a
sky130_fd_sc_hd__buf_8 loaded with 130 fF for the other 15 sense amplifiers and the SAE wire. The
differential input holds at -96 mV, rises to +96 mV and falls back. The span covers five sigma of an
amplifier three times worse than this one, so that such a slip reads as a large offset and not as a
run without a figure (benches-05). Inside +-20 mV the input moves 2.5 mV a cycle; outside it moves
12.7 mV a cycle, where only a faulty amplifier decides. The period is now 2.5 ns with the same high
phase, so that the narrower precharge pfets finish while SAE is low (column-08).

For the first and last DOUT crossing of each direction, the bench finds the last SAE rising edge
before it and reads the input at the sources at that edge: the input at which that decision was
made. The first cut read the input at DOUT's crossing instead and relied on the SAE-to-DOUT delay
cancelling between the directions, which holds only for equal slopes. The offset is the mean of
the two directions; a decision that chatters over more than 6 mV fails, as does a missing edge, a
failed measure, or DOUT at the wrong level before the rise, at the peak or at the end.

Cost, CPU a sample at one thread (ngspice with `set num_threads=1` on a copy of signoff's deck,
tt sample 1, this machine with four to six other jobs running, 2026-12-24):

| Bench | Cycles | Time points | CPU a sample |
|---|---|---|---|
| first cut: 2 mV a cycle over +-96 mV, read at DOUT | 196 | 11570 | 8.3-15.0 s |
| this bench: 2.5 mV a cycle inside +-20 mV, 12.7 mV outside, read at the SAE edge | 59 | 3487 | 4.1-5.1 s |

Each figure is the range over the runs made alternating the two decks; about 1.2 s of either is the
kit's model set-up. The bench stays at `tran 50p`, since a coarser step moved the offset
(column-05). Under this load the bench is at the architecture's 5 s budget at worst; it has a third
of the first cut's time points.

The first cut and this bench, both at VDD - 100 mV on the same 30 samples at tt_1v80_27 (scratch
copy of this bench with vcm changed): sigma 6.33 and 6.37 mV, sample by sample a mean difference of
0.00 mV, 0.45 mV rms and 1.0 mV at the most, which is the 2.5 mV step's quantization (the method's
resolution: within half a step a direction). The earlier 2 mV ramp of this method gave 6.32 mV, at
most 0.18 mV from the first cut on any sample.

## Planted fault
tests/faults/sa_input_pair_narrow.patch applies to cells/sense_amp.sp with an offset and no fuzz.
In a scratch copy of the tree with the patch applied (`patch -p1`), `signoff sim signoff/dpram.toml
senseamp --samples 30 -j 2` at all five corners:

| Corner | sigma (mV) | range (mV) | runs with a figure |
|---|---|---|---|
| tt_1v80_27 | 18.3 | -32.7 .. 32.7 | 30 of 30 |
| ss_1v62_m20 | 17.7 | -32.7 .. 32.7 | 30 of 30 |
| ff_1v98_70 | 19.2 | -32.7 .. 32.7 | 30 of 30 |
| sf_1v62_m20 | 17.5 | -32.7 .. 32.7 | 30 of 30 |
| fs_1v62_70 | 17.9 | -32.7 .. 32.7 | 30 of 30 |

So sense_offset_sigma fails at every corner under the slip, with a figure from every run. Beyond
+-20 mV the 12.7 mV steps quantize the slip's offsets coarsely (every run between 28.6 and 36.7 mV
reads 32.7 mV), which moves a 18 mV sigma by about 1 %.

The patch was later rebased onto the input quad drawn as four instances, and the bench gained a
nominal pass (column-06).
