# benches-08: the power bench checks its reads

The power bench gives the specification's active-power figure, both ports at 100 MHz on random data,
at the typical corner. Its traffic now also checks function: every read is compared with the word
that the memory model expects, so a power figure can no longer come from a macro that reads wrong.

## Traffic
The macro starts in retention with a random word in every row (seeded, benches/gen_stimulus.py) and
wakes as in the macro bench. From cycle 5, the first edge after READY_B, A writes a random word into
a random row every cycle while B reads the row that A wrote the cycle before, or another random row
when A writes the same row again. B never reads the row that A writes in that cycle, so every read
is defined and checked: 8 reads, 128 bits. Every word read is random data, and 6 of the 8 are A's
own writes, read back through the other port a cycle later.

The first program started its traffic a cycle later, ran two cycles of it before the eight it
averaged, read rows that were mostly still at their checkerboard preset, and checked nothing.

## Figures
| Figure | Meaning |
|---|---|
| p_active_mw | the macro's own supply VDD (the bench's buffers and loads are on VDDT) averaged over the last 8 cycles, 60 to 140 ns, times VDD |
| vvdd_droop_mv | VDD less the lowest VVDD over the same cycles: the header's resistance and the decap's dip together |
| vvdd_mean_droop_mv | VDD less the mean VVDD over the same cycles |
| bit_errors, bits_checked | benches/check_reads.py on DOUTB at the 8 strobes |

DR12 budgets 50 mV of droop at ss_1v62_m20; no row of the specification names either droop. Each
figure is printed only when its measures succeeded, so a failed `meas` gives no figure. The 8
averaged cycles start at the first access: every one of them holds a write on A and a read on B, and
the header has been fully on for 30 ns by then (VVDD is within 0.5% of VDD at each port's release in
the wake bench).

The post script that prints bit_errors needs a line in the bench's entry of the sign-off
configuration (`post = "python3 benches/check_reads.py benches/power_strobes.txt
$SIGNOFF_DIR/power_dout.txt"`). Until it is there, the runs below applied it by hand to the run's
power_dout.txt.

## Runs
`signoff sim signoff/dpram.toml power --corner CORNER`, 2026-12-24, then benches/check_reads.py on
the run's power_dout.txt (schematic):

| Corner | p_active_mw | vvdd_droop_mv | vvdd_mean_droop_mv | bit_errors / bits_checked | CPU |
|---|---|---|---|---|---|
| tt_1v80_27 | 1.2463 | 100.68 | 6.50 | 0 / 128 | 315.5 s |
| ss_1v62_m20 | 0.9857 | 82.31 | 7.36 | 0 / 128 | 317.4 s |

The first program gave 1.2141 mW, 99.28 and 6.37 mV at tt. The new figure is 2.7% higher; the
traffic differs in the words read (random rather than mostly the checkerboard) and in the window
(the first eight cycles of traffic), and the two were not separated. The other corners were not run.
