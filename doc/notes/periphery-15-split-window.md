# periphery-15: each pair's lines balanced, so the largest split stays in the window

The architecture (Read and write cycle) asks for a split at SAE of 150-250 mV at ss and sf. In CI on
commit e9e7007 each port's smallest split in the access bench met it, but the largest at sf_1v62_m20
was 259.6 mV on port A and 266.3 mV on port B. Each column's precharge now carries a dummy run on
the pair's lighter line, equal to the wiring by which the other line exceeds it in the drawn slice.
Both values then read with about the same split, and the largest at sf is 246.4 mV (A) and 241.4 mV
(B).

## Cause
The access bench's per-read splits (from `access_wave.txt` of the CI run, every column at SAE's
50% crossing) are the same in all sixteen columns to 0.1 mV. They depend on the stored value and,
a little, on the read's place in the program:

| Read (cycle, port, row, word) | Falling line | SAE after the clock, sf (ns) | Split sf (mV) | Split ss (mV) |
|---|---|---|---|---|
| 6 A r0 0000 | BLA (lighter) | 1.191 | 259.6 | 218.7 |
| 7 A r1 ffff | BLBA | 1.188 | 239.5 | 203.4 |
| 8 A r0 0000 | BLA | 1.188 | 254.3 | 214.0 |
| 9 A r1 ffff | BLBA | 1.187 | 239.4 | 203.3 |
| 6 B r3 0000 | BLB (lighter) | 1.209 | 266.3 | 236.3 |
| 7 B r2 ffff | BLBB | 1.204 | 229.0 | 204.0 |
| 8 B r3 0000 | BLB | 1.204 | 262.3 | 232.2 |
| 9 B r2 ffff | BLBB | 1.204 | 229.1 | 203.9 |

A word of zeros discharges the true line, which is the lighter line of both pairs, and reads 15-20
mV (A) and 33-37 mV (B) above a word of ones. The first read after the idle cycles starts its
bitline about 2 ps later and fires SAE about 3 ps later than the others, and reads 4-5 mV more. It
is a read of zeros, so it adds to the lighter line's lead. The bench's rows are tied to their values
(rows 0 and 3 hold zeros), so the rows could not be told apart here. The slice read bench reads all
sixteen rows with both values: at sf in CI, port B read every row's zero 24-45 mV above the same
row's one, and port A did so on fourteen of its sixteen rows.

The pair's wiring difference is larger against its own line than it looks against the whole bitline,
because the two lines share 6.5 fF (A) and 7.7 fF (B) of wiring coupling, which a falling line sees
only in part. A scratch AC run of the extracted slice with its precharge and write drivers (ngspice,
sf_1v62_m20 models, 1.62 V, -20 C, 10 MHz, each line driven in turn with the others floating at VDD)
gave this capacitance matrix:

| Line | Total (fF) | To its pair (fF) | To ground and rails (fF) | Seen by the line falling alone (fF) |
|---|---|---|---|---|
| BLA | 34.9 | 7.3 | 27.4 | 33.5 |
| BLBA | 36.9 | 7.3 | 29.6 | 35.4 |
| BLB | 38.5 | 8.6 | 29.9 | 36.8 |
| BLBB | 42.7 | 8.6 | 33.9 | 40.8 |

The heavier line's extra 2.2 fF (A) and 4.1 fF (B) to ground is 8% and 14% of the lighter line's
own. The other line follows the falling one down by about a fifth through their coupling (60-65 mV
at SAE at sf), and the split is the difference, so the spread between the values grows to 8% (A) and
16% (B) of the split. A timer fires once for both lines of a pair, so it cannot remove this.

Port B's heavier line also couples 1.4 fF more than BLB to port A's wordlines, which rise during
port B's read in the access bench. By the extracted coupling that lifts BLBB by about 3 mV. The
balance below does not remove it, and port B's zeros still read about 5 mV above its ones.

## Fix
`cells/gen/macro.py` writes a capacitor `CBAL` on each column's lighter line, from the extracted
wiring it already keeps (`BL_IN_SLICE`): 2.02 fF on BLA (BLBA 20.99 against BLA 18.97 fF) and
4.25 fF on BLB (BLBB 26.78 against BLB 22.53 fF). It stands for a dummy run of the same wiring at
the column's precharge, and the slice read bench's column carries it too. The heavier lines are
unchanged, so port B's timer copy (periphery-12) stays as it was. Each port's smallest split, on
its heavier line, rises a little, because the lighter line beside it now follows it down less.
After a redraw of the slice, you read the four bitline figures from the new extraction into
`BL_IN_SLICE` and rerun `make cells`, as for the timer's copy.

## Attempts
Every run is on the extracted slice, 2026-12-26. Splits are A / B in mV, the smallest and largest
over every read of the bench.

| # | Change | Run | Corner | Smallest | Largest |
|---|---|---|---|---|---|
| 0 | as committed (e9e7007) | CI, access | sf | 239.4 / 229.0 | 259.6 / 266.3 |
| 0 | as committed | CI, access | ss | 203.3 / 203.9 | 218.7 / 236.3 |
| 0 | as committed | CI, sliceread | sf | 214.0 / 202.5 | 248.8 / 259.8 |
| S | 2.02 fF on BLA and 4.25 fF on BLB at the bench's top level | scratch copy of CI's sliceread deck | sf | 205.1 / 207.4 | 236.0 / 234.5 |
| S | the same | the same | ss | 182.5 / 182.8 | 202.3 / 206.3 |
| 1 | `CBAL` on every column's lighter line (kept) | `signoff sim`, access | sf | 241.1 / 232.7 | 246.4 / 241.4 |
| 1 | the same | `signoff sim`, access | ss | 203.8 / 206.4 | 208.5 / 215.7 |

The scratch run confirmed the cause before the generator was changed: the spread between the values
closed on both ports. Attempt 1's run folders are `build/signoff/a1_access_CORNER`,
`a1_sliceread_CORNER`, `a1_power_tt_1v80_27` and `a1_macro_CORNER`.

A scratch copy of attempt 1's slice read deck at sf with `trtol=1` (as the access bench has) read
the splits between 12.8 mV lower and 1.8 mV higher than the bench's default step, with the same
pattern between reads. The slice read bench was left as it is.

## Figures of the kept design
`signoff sim signoff/dpram.toml access --corner C` and `signoff sim signoff/slice.toml sliceread
--corner C`, 2026-12-26. Splits are A / B in mV.

| Corner | access smallest | access largest | t_access (ns) | sliceread smallest | sliceread largest | sliceread bits wrong |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 254.6 / 250.2 | 261.9 / 262.0 | 1.657 | 223.7 / 224.2 | 255.1 / 255.6 | 0 of 64 |
| ss_1v62_m20 | 203.8 / 206.4 | 208.5 / 215.7 | 2.523 | 184.2 / 182.6 | 200.8 / 206.6 | 0 of 64 |
| ff_1v98_70 | 289.3 / 277.5 | 298.3 / 291.0 | 1.264 | 250.7 / 241.9 | 279.8 / 275.0 | 0 of 64 |
| sf_1v62_m20 | 241.1 / 232.7 | 246.4 / 241.4 | 2.108 | 201.3 / 207.0 | 236.3 / 234.7 | 0 of 64 |
| fs_1v62_70 | 210.8 / 209.5 | 216.8 / 220.5 | 2.097 | 186.3 / 187.6 | 215.9 / 219.3 | 0 of 64 |

Every read in both benches lies in 150-250 mV at ss and sf, the ports agree within 5% at every
corner, and the largest split at ff is 298.3 mV against 0.4 VDD (792 mV). Against CI, the access
bench's smallest split rose by 0.5-4.8 mV at every corner, and the access times fell by 1-6 ps. The
largest split at sf, 246.4 mV, is port A's first read after the idle cycles, 3.6 mV under the
window's top.

In the slice read bench the smaller of the two ports' smallest splits moved by at most 2 mV at ss
and sf (180.6 to 182.6 mV at ss, 202.5 to 201.3 mV at sf). Port A's own smallest at sf fell from
214.0 to 201.3 mV, because its reads of zeros are no longer lifted by the lighter line. The lowest
of them, where both ports read the same row after three or four address bits change, now lies under
its reads of ones.

## Other benches
The dummy runs slow a write of the value that pulls their lines low. `signoff sim signoff/dpram.toml
macro` at ss_1v62_m20 and fs_1v62_70, the corners of the slowest writes, read 0 of 1536 bits wrong
on the kept design (2026-12-26). The macro bench was not run at the other three corners. The
retention and wake benches were not run, because the change adds capacitors only, which draw no
leakage and add about 100 fF to the 8.5 pF on VVDD at wake. The senseamp, readnm and holdnm benches
do not include the column's periphery. The coupling bench draws its own column with a precharge and
write driver on each pair but without the dummy runs, and it was neither changed nor run.

## Cost in power
`signoff sim signoff/dpram.toml power --corner tt_1v80_27`, 2026-12-26: p_active_mw 1.4861 against
1.4702 in CI, with 0 of 128 bits wrong. The 15.9 uW is what the two dummy runs cost when their
lines swing to 0 V: 16 x 2.02 fF on port A's writes of zeros and 16 x 4.25 fF on port B's reads of
zeros, at 1.8 V and 100 MHz, about 16 uW. The active power row still holds, with 13.9 uW to its
1.5 mW instead of 29.8 uW. No other change was made to win it back.
