# periphery-12: each port's timer carries its own port's wiring

Both ports had equal timers, while port B's lines are the heavier ones in the drawn slice. On the
extracted slice at ss_1v62_m20 this put port B's smallest split at SAE at 141.7 mV in the slice read
bench and 152.0 mV in the access bench, against 168.6 and 196.0 mV on port A (CI, commit e2c001a), so
port B sat at or under the 150-250 mV window that the architecture (Read and write cycle) sets at ss
and sf.

## Cause
The extracted slice (`signoff extract signoff/slice.toml`, 2026-12-25, after the amplifier's input
row was redrawn) carries this wiring a slice:

| Net | Port A (fF) | Port B (fF) |
|---|---|---|
| true bitline | BLA 18.58 | BLB 22.11 |
| complement bitline | BLBA 20.50 | BLBB 26.26 |
| pair to pair | 6.22 | 7.49 |
| one wordline | 1.45 | 1.58 |

Port B's pair runs on met3 over port A's amplifier and beside the VGND lane, so each of its lines
is heavier, and the smallest split of each port comes from its heavier line (BLBA, BLBB). In the
slice read bench at ss, one femtofarad of bitline wiring costs about 4.7 mV of split: port A's two
lines differ by 1.92 fF and 9 mV, and BLBA and BLBB by 5.76 fF and 27 mV.

Port B's wordlines also carry 0.13 fF more a slice, which the replica wordline did not follow
(periphery-13).

## Fix
cells/gen/macro.py now keeps the extracted wiring of each port's bitlines and wordline
(`BL_IN_SLICE`, `WL_IN_SLICE`). From them it writes:

- each port's replica wordline with its own port's wordline wiring (16 x 1.58 fF on port B), and
  the slice bench's stand-ins likewise;
- a capacitor on the timer's first stage (TSENSE) of the port with the heavier lines, equal to the
  wiring by which that port's heavier bitline and its wordline exceed the other port's: 5.76 fF
  plus 16 x 0.13 fF, 7.84 fF on TSENSEB. Port A carries none.

A femtofarad on TSENSE delays SAE by about as much split as a femtofarad on the bitline costs
(4.5 mV/fF at ss, attempts below), so a one-to-one copy of the excess wiring matches the two ports
without a scale factor. The load stands for a dummy run of the same wiring beside the timer.
Because the copy is computed from the extracted figures, a change in either port's lines moves it.
After a redraw of the slice, you read the four bitline figures and the wordline figure from the new
extraction into `BL_IN_SLICE` and `WL_IN_SLICE` and rerun `make cells`. A change common to both
ports moves both splits together and is not corrected by the copy.

## Attempts
Scratch runs are ngspice on a copy of the slice read bench's run deck (from `signoff sim`),
stopped at 250 ns with the first 32 reads checked. The other runs are `signoff sim signoff/slice.toml
sliceread --corner C`. Every run is on the extracted slice, 2026-12-25. Splits are the smallest of
each port, A / B, in mV.

| # | Change | Run | ss | sf |
|---|---|---|---|---|
| 0 | as committed | `signoff sim` | 168.56 / 141.71 | |
| 0 | as committed | scratch | 170.07 / 143.03 | |
| 1 | 20 fF on TSENSEB | scratch | 170.79 / 243.18 | |
| 2 | port B's wordline wiring on its replica and stand-ins, 5.76 fF (the bitline excess) on TSENSEB | `signoff sim` | 170.46 / 158.69 | 197.87 / 178.81 |
| 3 | the wordline wiring of 2 alone, no load on TSENSEB | scratch | 171.72 / 133.19 | |
| 4 | as 2 with 8.76 fF on TSENSEB | scratch | 171.16 / 172.78 | |
| 5 | as 2 with 7.84 fF (bitline and wordline excess, kept) | `signoff sim` | 170.05 / 167.49 | 199.15 / 189.35 |

Attempt 1 took port B past the window's top, and showed that the timer's node is sensitive
(5 mV/fF). Attempt 2 left port B 12 mV under port A at ss, and attempt 3 shows why: the heavier
wordline costs port B about 10 mV in the slice bench, which the bitline excess alone does not
cover. Attempts 3 and 4 give 4.5 mV of split a femtofarad on TSENSEB.

## Figures of the kept design
Extracted slice, 2026-12-25. Access: `signoff sim signoff/dpram.toml access --corner C`. Slice read:
`signoff sim signoff/slice.toml sliceread --corner C`. Splits are the smallest of each port, A / B.

| Corner | access split (mV) | t_access (ns) | access largest split (mV) | sliceread split (mV) | sliceread bits wrong |
|---|---|---|---|---|---|
| tt_1v80_27 | 251.0 / 245.4 | 1.531 | 286.1 | 231.05 / 221.18 | 0 of 64 |
| ss_1v62_m20 | 195.5 / 197.9 | 2.325 | 229.3 | 170.05 / 167.49 | 0 of 64 |
| ff_1v98_70 | 288.3 / 275.1 | 1.166 | 324.0 | 260.10 / 244.12 | 0 of 64 |
| sf_1v62_m20 | 223.3 / 216.3 | 1.935 | 251.5 | 199.15 / 189.35 | 0 of 64 |
| fs_1v62_70 | 212.1 / 209.4 | 1.949 | 243.8 | 189.82 / 183.55 | 0 of 64 |

Before the change CI gave the access bench 196.0 / 152.0 mV at ss and 223.4 / 174.0 at sf, and the
slice bench 168.6 / 141.7 and 201.6 / 169.7.

The largest split of port B at sf (251.5 mV) is on its lighter line (BLB), 35 mV above its
heavier one. A timer can set only one instant for both lines of a pair, so that spread stays.

At every corner the two ports agree within 7% in both benches, and at ff the largest split is
324.0 mV against 0.4 VDD (792 mV). The worst access time rose from 2.309 to 2.325 ns (ss), because
port B's SAE now fires later.

## Cost in power
`signoff sim signoff/dpram.toml power --corner tt_1v80_27` on the kept design, 2026-12-25:
p_active_mw 1.4787 (1.475 before) against the specification's 1.5 mW, with 0 of 128 bits wrong.
The rise of 3.7 uW was not taken apart. The copy on TSENSEB alone,
charged at every access of port B, accounts for about 2.5 uW (7.84 fF at 1.8 V and 100 MHz).

The macro bench was not run on this change, and neither was the model bench, which is not built.
