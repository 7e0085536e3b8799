# bench-sliceread: the slice's read bench

The slice read bench (benches/sliceread.sp) runs one dpram_slice with the whole periphery of both
ports around it. It writes a pattern and its inverse through each port, reads every cell back
through both ports after each, and prints the bit errors, the bits compared and each port's smallest
bitline split at SAE. It is the bench of signoff/slice.toml, which judges bit_errors (at most 0) and
bits_checked (at least 64) at all five corners, on the extracted slice.

## The deck
| Part | File | What it holds |
|---|---|---|
| periphery cells | cells/port_ctrl.sp, decoder.sp, timer.sp, precharge.sp, write_driver.sp, dout_latch.sp, header.sp | included; signoff supplies dpram_slice and its leaf cells |
| column | benches/sliceread_dut.sp (`dpram_column`, from cells/gen/macro.py) | column 0 of the macro with both ports' port_ctrl, decoder, timer and replica row, the header and VVDD decap, one precharge, write_driver, dout_latch and isolation cell a port, and the slice |
| stimulus | benches/sliceread_stim.sp (from benches/gen_stimulus.py) | PWL sources with 100 ps edges through sky130_fd_sc_hd buffers for the clocks, CS, WE, the addresses and each port's DIN0; ISO falling at 5 ns; two buffered levels for the sequencer's awake outputs |
| read list | benches/sliceread_reads.sp (from benches/gen_stimulus.py) | one entry a checked read: port, clock edge, bit expected |
| check | benches/sliceread_check.sp | the measurement, a `.control` block that runs after the transient |

The column's periphery is written by the same code as the macro's (`port()` in cells/gen/macro.py),
so the two cannot drift apart. The other fifteen columns are replaced by the gates that they hang on
the shared lines, each group as one kit device of the same fingers: 30 access gates on every
wordline, the 15 sense amplifiers' tails and resets on SAE, 15 write drivers' enables on WEN and 15
precharge cells on PCH_N. Without them the wordlines and SAE would rise faster than in the macro
while the replica row, which stands for a full row, kept the macro's timing. The replica row's 32
access gates are written the same way, as one device of 32 fingers. The other data bits' latches in
port_ctrl have their DIN tied to VSS, so their D outputs drive nothing. The other columns' wordline and SAE wiring
inside their slices (15 x 1.45 fF and 15 x 5.55 fF, read from the extracted slice) hangs on the same
lines. The VGND grid is this column's share (6.25 fF of 100 fF). The neighbouring columns' bitlines
need no load here, because the slice's own VDD and VSS tracks stand between them and are extracted. The sequencer is not simulated: FOOT_EN and READY come from one
buffer at VDD, HDR_N and WLCLAMP from one buffer at 0. Both DOUTs drive a sky130_fd_sc_hd__buf_2
and 10 fF.

The run starts with `uic` from every node at 0 V, as the macro benches do. No cell is preset, since
the extracted slice will not carry the schematic's inner net names. ISO holds both port controls
idle until 5 ns while VVDD comes up, and the first edge is at 10 ns.

## The program
Clock edge k of both ports is at 10(k+1) ns, CLKA and CLKB together, and every input is launched
0.3 ns after the previous edge. The pattern is the checkerboard along the column (row r holds r mod
2), and the inverse follows it.

| Cycles | Port A | Port B |
|---|---|---|
| 0-7 | writes the pattern into row k | writes the pattern into row k+8 |
| 8-15 | reads row k-8 | reads the same row |
| 16-23 | reads row k-8 | reads the next row of 8-15 (wrapping), so the opposite bit |
| 24-31 | writes the inverse into row k-16 | writes the inverse into row k-24 |
| 32-39 | reads row 47-k | reads the row before it (wrapping within 8-15), so the opposite bit |
| 40-47 | reads row 47-k | reads the same row |

Each port writes both bits in each half, both ports write in every write cycle, and each port reads
the rows that the other one wrote. Sixteen cycles read one row on both ports at once. In the other
sixteen the two ports read opposite bits, so a read that returns the other port's data fails. Each
port's DOUT changes at every read except one a pattern, where the bench moves from same-row reads
to opposite-bit reads. Both ports cannot alternate at every read and also disagree in some cycles,
because two alternating sequences keep their agreement fixed. The 48 cycles are the fewest for the
case: each port makes 16 writes and 32 reads.

## The check
After the transient the check takes each entry of the read list in turn. DOUT is taken 8 ns after
the read's edge. It reads 1 at or above 0.7 VDD and 0 at or below 0.3 VDD, and anything between is
wrong whatever was expected. The split is taken on the slice's ports, BLA and BLBA for port A and
BLB and BLBB for port B, at SAE's first rise through VDD/2 after the edge, and is signed toward the
stored bit (true line less complement for a 1), so a pair that leans the wrong way gives a negative
split. VDD is measured on the supply net at 1 ns.

Every `meas` starts from a value that no real one can take, and the run ends with `quit 1` and no
figure if any of them failed: the supply, DOUT at a strobe, an SAE edge within the read, either
bitline at it, a read list with columns of unequal length, or a port without a read. A line a read
(`sliceread: read N on DOUT...`) goes to the log with DOUT and the split, and each wrong bit with
`sliceread: miss`. The check's tests (tests/test_sliceread.py) run it in ngspice on the PWL waves of
tests/cases/.

The check is in the deck, not in a post script, because the slice's configuration runs the deck
alone. Its `.include` comes after the deck's own `.control` with the transient: ngspice runs
`.control` blocks in the order of the deck, so a check included earlier ran before the transient
(a scratch deck under /tmp showed it).

## Figures
Schematic of the slice (`--schematic`), `signoff sim signoff/slice.toml sliceread --corner CORNER
--schematic --out build/signoff/sr_CORNER`, on commit dbd04aa. CPU is user plus sys of the whole
`signoff sim` (`/usr/bin/time`), on this machine shared with other workers' runs.

| Corner | bit_errors | bits_checked | split_a_mv | split_b_mv | Smallest split, other rows, A / B (mV) | CPU |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 0 | 64 | 166.2 | 163.9 | 182.9 / 179.9 | 422.8 s (7.0 min) |
| ss_1v62_m20 | 0 | 64 | 121.6 | 121.8 | 143.4 / 147.6 | 424.4 s (7.1 min) |
| ff_1v98_70 | 0 | 64 | 200.3 | 200.3 | 220.0 / 220.7 | 401.3 s (6.7 min) |
| sf_1v62_m20 | 0 | 64 | 178.9 | 180.5 | 195.6 / 197.2 | 440.5 s (7.3 min) |
| fs_1v62_70 | 0 | 64 | 127.1 | 126.2 | 154.1 / 155.0 | 383.4 s (6.4 min) |

The smallest split of each port comes from a read in which both ports read the same row, because
the cell's pull-down then carries both ports' read current. The column of other rows is the smallest
split over the reads in which the ports read different rows, taken from the log's line a read. It is
closer to the access bench's split, whose two ports always read different rows. The largest split
is 236.0 mV, at ff_1v98_70. At ss_1v62_m20 and fs_1v62_70 the same-row split (122 to 127 mV) is
under the 150 mV that the architecture budgets at ss and sf, and above the 100 mV floor.

The deck holds 1,659 transistors: the column 1,514 (of which the slice 178), and the bench's
buffers, isolation cells and loads the rest. It runs in about 1.2 GB.

## Cost
The aim is 3 minutes of CPU a corner at tt_1v80_27. Each attempt is one run at tt.

| # | Change | Transistors | CPU | Figures | Run |
|---|---|---|---|---|---|
| 1 | first deck: replica rows as 64 devices, one buffer for each of the sequencer's seven levels, the program with equal bits on both ports | 1,751 | 385.5 s (6.4 min) | 0 of 64 wrong; split 165.7 / 165.0 mV | signoff sim, `--out build/signoff/sr_tt1` |
| 2 | replica rows as one device of 32 fingers a port, two buffers for the levels; the program above | 1,659 | 412.2 s (6.9 min) | 0 of 64 wrong; split 166.2 / 163.9 mV | signoff sim, `--out build/signoff/sr_tt2` |
| 3 | ngspice's own sparse solver in place of KLU | 1,659 | stopped at 490 s (8.2 min) of CPU before the first read's check, already more than attempt 2 | none | ngspice on a copy of attempt 2's run deck under /tmp |

The CPU of attempts 1 and 2 is the user time from the shell's `time` around the same command.
Attempt 2 took more CPU than attempt 1 with 92 fewer transistors. Its program differs, and the same
deck's CPU moves by several percent with the machine's load (benches-07), so a 5% cut in the device
count is lost in that spread. A copy of the first deck with `trtol=1` and `rusage all` took 763.5 s of
analysis: 64,914 Newton iterations over 15,734 time points (4,130 rejected), 11.8 ms an iteration,
77% of it loading the devices. The split moved by 2.7 mV (163.0 / 162.2 mV), so the default
tolerance is kept.

The target is not met. The periphery is most of the deck (port_ctrl 362 and decoder 225 transistors
a port) and the 48 cycles are the fewest for the program, so about 8 s a cycle remains. A port_ctrl
with only the data latch in use would drop 300 transistors (15 latches of 10 a port), about 18%.
Scaled by the cost an iteration, that would still leave the run near 5.5 minutes.
