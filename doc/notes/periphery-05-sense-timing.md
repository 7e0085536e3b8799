# periphery-05: sense timing from the replica wordline

SAE must fire when the bitline split is 150-250 mV at ss_1v62_m20 and sf_1v62_m20, at least 100 mV
at every corner, and at most 0.4 VDD at ff_1v98_70 (DR4). The path from the replica wordline's far
end to SAE now has two gates:

1. The timer's first stage. Its pfet is weak (1.0 um), and it pulls TAP (TSENSE at the macro) down
   through twelve copies of the cell's read path: an nfet_01v8 0.42/0.15 on RWL, as the access
   device, in series with an nfet_01v8 1.7/0.15 held on, as the pull-down.
2. A complex gate that drives SAE directly: SAE = !((TSENSE & SAEB) | RDENB), with 40 um pull-ups.
   RDENB (low on a read while ACT is set) is settled before the wordline rises. SAEB, the inverted
   SAE, holds SAE high after TSENSE returns and sets the timer latch TD, which ends WLEN.

The remaining three stages of the timer (TDONE) time only the write's wordline. In the scratch deck
below it stays on for 0.70 ns at sf and 0.84 ns at ss with the final timer (0.45 ns at ff with 8
copies), against the write driver's 0.22-0.40 ns from WEN to a flipped cell (column-00).

The replica row's NAND3 and driver are three and five times a real row's, so RWL reaches 50 % about
40 ps before the selected wordline at sf. That lead pays for the fixed part of the path (the complex
gate and SAE's rise into about 115 fF), which no copy of the cell can follow.

## Why copies of the cell
In the kit's models the sf corner's nfets are faster than ss's while the pfets are equal. A DC
operating point at 1.62 V and -20 C (all terminals at their rails) gave:

| Device | ss | sf | tt (1.62 V, 27 C) |
|---|---|---|---|
| nfet_01v8 1/0.15, uA | 344 | 440 | 376 |
| nfet_01v8_lvt 1/0.15, uA | 403 | 517 | 445 |
| nfet_01v8 0.42/0.15 (the access width), uA | 120 | 185 | 147 |
| pfet_01v8 1/0.15, uA | 107 | 107 | 139 |

So the split grows 1.5-1.6 times faster at sf than at ss (4.4 against 2.8 mV/ps once the wordline
is up), while a chain of ordinary gates is almost as fast at ss as at sf. The 150-250 mV window is
25-30 ps wide at sf and 35-40 ps at ss. A stage whose delay is set by the cell's own narrow devices
moves with the read current and keeps both corners inside the window.

## What was tried
Scratch deck (/tmp, not kept): port A's port_ctrl, decoder and timer, the replica row load, two
real dpram_slice columns with their precharge, write driver and dout_latch, and the other 14
columns as gate loads on WL0, WL1, SAE, PCH_N and WEN; ideal VVDD; trtol=1. Split is the smallest
over both columns at SAE's 50 % crossing of the second read; "from RWL" is SAE's 50 % crossing
after RWL's.

| Attempt | From RWL, sf / ss | Split sf / ss (mV) |
|---|---|---|
| first cut (whole macro, default step): four inverters, TD latch, NAND3, driver | 620 / 730 ps | 1410-1442 / 1400-1447 |
| tap after two inverters, OAI21((TAP \| SAE), RDEN), inverter 12/4 | 256 / 300 ps | 953 / 706 |
| the same with OAI21 n 8 um, driver 24/6, stage 2 pfet 4 um | 164 / 196 ps | 566 / 408 |
| the same with the replica driver three times a row's | 161 / 183 ps | 345 / 236 |
| the same with nfet_01v8 in the first stage and OAI21 | 182 / 204 ps | 434 / 295 |
| the same with the replica driver five times a row's | 178 / 198 ps | 377 / 250 |
| complex gate straight from the first stage (lvt 6 um) | 104 / 114 ps | 117 / 58 |
| first stage through 8 cell copies | 139 / 173 ps | 226 / 184 |
| first stage through 12 cell copies (kept) | 124 / 151 ps | 173 / 131 |

The tap after two inverters could not reach the window: four stages from RWL to a 115 fF load take
160 ps or more at sf, where the window opens 70 ps after RWL's 50 % (periphery-06). The ss/sf ratio
of the ordinary gates also stayed near 1.1 against the split's 1.5.

On the whole macro the split is 50-60 mV larger than in the scratch deck (SAE 10 ps later under
the real sense amplifiers, the split 10 ps earlier with the neighbour coupling). With 8 copies the
access bench gave 288 mV at sf and 230 mV at ss (scratch copy of the access deck with more nodes
saved, 2026-12-24), so the 12 copies were kept.

## Figures on the final cells
`signoff sim signoff/dpram.toml access --corner C`, 2026-12-24, on the final cells and bench:

| Corner | t_access (ns) | split A / B (mV) | largest split (mV) | lowest common mode at SAE (mV) |
|---|---|---|---|---|
| tt_1v80_27 | 1.30 | 217.8 / 219.2 | 245.6 | 1702 |
| ss_1v62_m20 | 1.96 | 170.9 / 171.5 | 190.2 | 1550 |
| ff_1v98_70 | 0.99 | 258.1 / 259.0 | 295.5 (0.4 VDD = 792) | 1850 |
| sf_1v62_m20 | 1.65 | 230.1 / 231.5 | 260.7 | 1497 |
| fs_1v62_70 | 1.64 | 167.2 / 167.6 | 186.7 | 1562 |

The window at ss and sf is met with about 20 mV to spare at each end (sf 230 mV against 250, ss
171 mV against 150), that is 5-8 ps of SAE timing. The first cut's access times, with the default step, were 1.78 (tt),
2.67 (ss), 1.36 (ff), 2.28 (sf) and 2.22 ns (fs).

In the same runs SAE stays high 1.55 ns (ff) to 2.91 ns (ss), above the sense amplifier's 1 ns at ss (column-02).
The read's wordline falls 0.4-0.7 ns after SAE, so the low bitline still reaches about 0 V, as in the
first cut. A faster WLEN-off path would save bitline swing (power) but is not needed for function.
The kickback of the sense amplifier with the wordline still on is in column-04.

`signoff sim signoff/dpram.toml macro --corner tt_1v80_27` on the same cells (the 141-cycle
program), 2026-12-24: bit_errors 0 of 2800 bits checked. The macro bench was not run at the other
corners.

## Cost in power
`signoff sim signoff/dpram.toml power --corner tt_1v80_27` on the final cells, 2026-12-24:
p_active_mw 1.31 against 1.21 for the first cut (the row is 1.5 mW). Most of the rise is the
complex gate's two 40 um pull-ups: their gates (TSENSE, RDENB) swing about 60 fF each a read, about
60 uW for both ports at 100 MHz. Smaller pull-ups would need the timing retuned; not tried.
