# benches-06: the macro bench's program in 79 cycles

The macro bench is the function row at every corner, and at 20 to 30 s of CPU a cycle its length
sets most of the sign-off's cost. The first program took 141 cycles. The program described here
keeps every case of that one, adds a write on the sleep-entry edge e1 (review of the first cut, R1),
and takes 79 cycles. It is written by `macro_program()` in benches/gen_stimulus.py, and
tests/test_stimulus.py checks the claims of this note on the program itself (rows read, orders,
offsets, collisions, the e1 row).

## Timing rules
CLKA edge k is at 10(k+1) ns. While A writes beside B's reads (cycles 20-35), CLKB's edge is moved
against CLKA's by 0, +0.3, -0.3, +0.6, -0.6, +1.0 and -1.0 ns in turn (k modulo 7), and in B's two
collisions by -0.3 and +0.3 ns. Everywhere else the two edges coincide: the ports' switching then
shares the simulator's time steps, which makes those cycles cheaper (benches-07), and the same-row
reads open both wordlines of a row at once. Every input is launched 0.3 ns after its port's previous
edge and held for one cycle, through a sky130_fd_sc_hd buffer, with 100 ps edges, and a read is
strobed 8 ns after its own clock edge. A bit reads 1 above 0.7 VDD and 0 below 0.3 VDD, and anything
between is wrong whatever was expected (benches/check_reads.py). The expected word of each read
comes from a model of the memory in benches/stimulus.py: writes take effect at their edge in edge
order, a write while READY is low changes nothing, and the generator refuses a program that the
datasheet leaves undefined (a checked read of a row that the other port writes in the same cycle,
two writes of one row in one cycle, two accesses of one port in one cycle, an access on a stopped
CLKB).

The run starts in retention: RST_N low, VVDD and every node but the cells at 0 V, the cells preset
by .ic to word 1<<r in row r. RST_N rises at 5 ns, the reset synchroniser passes at edges 0 and 1,
edge 2 is w0, READY_A rises after edge 3 and READY_B after CLKB's edge 4. The first access of each
port is on the first edge after its READY, as the datasheet allows (the first program waited two
cycles more).

## The program
Words: A writes `WORD_A[r]`, the checkerboard (0x5555 in even rows, 0xAAAA in odd rows) with its
diagonal bit r inverted. B writes `WORD_B[r]`, the complement of `WORD_A[r]`.

| Cycles | Port A | Port B |
|---|---|---|
| 0-3 | wake from retention | wake |
| 4-19 | reads row r in cycle 4+r (the preset) | 5-20: reads row r+8 (mod 16) in cycle 5+r (the preset) |
| 20-35 | writes `WORD_A[r]` into row r in cycle 20+r | 21-36: reads the row A wrote the cycle before; in 27 and 35 reads the row A writes in that cycle (unchecked) |
| 36-52 | reads each row a cycle before B rewrites it, rows 14 to 0 (not 15); in 44 and 52 reads the row B writes in that cycle (unchecked) | 37-52: writes `WORD_B` into rows 14 to 8, 7, 15, 6 to 0 |
| 53-54 | reads rows 6 and 9 | idle; CLKB stopped from 53 to 60 |
| 55 (e0) | SLEEP sampled; writes ~`WORD_B[6]` into row 6 | |
| 56 (e1) | writes ~`WORD_B[9]` into row 9; READY_A is low, so the model keeps row 9 | |
| 57 (e2) | header and footer off, ASLEEP; RST_N low from 583.3 to 586.3 ns | |
| 58-61 | reset released at 58 and 59; SLEEP falls after 59; w0 at 60; READY_A after 61 | CLKB restarts at 61; READY_B after 62 |
| 62 | reads row 9 | |
| 63-78 | reads row r in cycle 63+r | reads row r in cycle 63+r |

96 reads are checked, 1,536 bits; four reads are not (the collisions).

## Why each case is covered

**Start in retention and read on both ports (second review, case 2).** Cycles 4-19 and 5-20 read all
16 rows through each port before any row is written. Every row holds a different one-hot word, so a
read decoder that selects a wrong or a second row, a stuck or swapped DOUT bit, or a cell that lost
its state in the first wake reads wrong.

**A writes while B reads other rows, CLKB stepped (DR3).** In cycles 20-35 every A cycle is a write,
and in 14 of them B reads, and is checked on, a row that A is not writing. Each of the seven offsets
appears twice among those 14 reads (cycles 20 to 34), so port B senses with A's write drivers
switching before, with and after its own edge. B reads the row A wrote one cycle earlier, which also
checks each of A's writes through the other port at once.

**B writes while A reads (DR3, the other way).** In cycles 37-52 every B cycle is a write and A
reads another row in 14 of them, with the edges together. A skips row 15, which B reads in cycle 36,
and that leaves A's cycle 44 free for the first collision.

**Same row on both ports in one cycle.** Cycles 63-78 read every row on both ports on the same edge,
so both wordlines of the row are open together, the case of the read noise margin row. The first
program did this for rows 0-7 only.

**The four collisions (second review, case 4).** A writes the row B reads in cycles 27 (CLKB -1.0
ns) and 35 (0 ns); B writes the row A reads in cycles 44 (-0.3 ns) and 52 (+0.3 ns). The colliding
reads are undefined by the datasheet and unchecked. The words written are read back later (row 7 by
B in cycle 28, row 15 by B in 36, rows 7 and 0 by both ports in 70 and 63). A collision that
disturbed another cell or left the written word short would read wrong there.

**Irregular words through each port (second review, case 3: swapped data bits).** A data-bit fault
in a port's write path (DIN bit i landing in column j) shows only if some written word has bits i
and j different. The checkerboard tells apart every pair of bits of opposite parity, and the
inverted diagonal tells apart every pair of equal parity (row i has bit i inverted against bit j).
So each port's 16 words tell apart all 120 pairs, and so do their complements.

**A distinct word in every row, read back after all of a port's writes (write-address faults).** A's
16 words are all different, and every row is read after A's last write (cycle 35) and before B
rewrites it: rows 14-0 by A in 36-51, row 15 by B in 36. B's 16 words are all different, and every
row is read after B's last write (52): row 6 in 53 (row 6 is rewritten at e0), every other row in
63-78. A write of row r that lands in row s instead leaves row r with its old word, which differs
from the new one in 8 bits on A's pass and in all 16 on B's. A write that also lands in row s shows
if s was written earlier in the same pass. An extra row that the same pass writes later is
overwritten by its own write before any read, so this program cannot show it, nor could the first
one; a read decoder that selects two rows shows in the preset reads. A's pass is ascending and B's
mostly descending, so between the two ports each order is tried.

**Write on e0, the edge that samples SLEEP (DR7).** A writes row 6 on e0 with the complement of its
word. Row 6 is read with its old word in cycle 53 and must read the new one on both ports in 69: a
write cut short by the sleep entry leaves some of the 16 bits old.

**Write on e1 (review of the first cut, R1).** A writes row 9 on e1, with every bit the complement
of the row's word. Row 9 is read in cycle 54 before the sleep and in 62 and 72 after the wake, and
must still hold its old word. A cycle that starts at e1 against the rising ISO_A and WLCLAMP_A (the
first cut's fault) and goes far enough flips some of those bits.

**CLKB stopped through the sleep (second review, case 1).** Port B's last access is in cycle 52, a
CLKB cycle before SLEEP rises (after edge 54). CLKB has no edge from 53 to 60 and restarts at 61, a
cycle after w0. A synchroniser that kept a stale 1 through the sleep would release port B early,
which the sequencer's own bench catches; here it must still wake and read correctly.

**RST_N pulse in retention (DR10).** RST_N is low for 3 ns from 3.3 ns after e2, with the macro in
retention, and is released 3.7 ns before the next edge. The reset must keep the retention state, and
the wake that follows is the ordinary one: every row is read back after it.

**Sleep, wake and read-back of every row on both ports.** Cycles 63-78 read all 16 rows on both
ports after the sleep, the reset pulse and the wake.

## Runs
`signoff sim signoff/dpram.toml macro --corner CORNER`, 2026-12-24, schematic:

| Corner | bit_errors | bits_checked | Row 9 after the e1 write | CPU |
|---|---|---|---|---|
| tt_1v80_27 | 0 | 1,536 | old word, in cycles 54, 62 and 72 | 35.2 min |
| ss_1v62_m20 | 0 | 1,536 | old word, in cycles 54, 62 and 72 | 33.2 min |

Row 9 kept its word at these corners, on cells whose cycle start is not yet gated by READY (R1);
whether a cycle started on e1 at all was not probed. ff_1v98_70, sf_1v62_m20 and fs_1v62_70 were not
run. What each run cost, before and after, is in benches-07.
