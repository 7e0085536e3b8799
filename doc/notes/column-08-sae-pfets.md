# column-08: the sense amplifier's pfets on SAE

The five pfets that hold the amplifier's nodes at VVDD while SAE is low (XM7 and XM8 on XA and XB,
XM9 and XM10 on DP and DN, the equaliser XM11 between XA and XB) were sized to finish within the
offset bench's 0.8 ns low phase at ss (column-01). In the macro SAE stays low for about 8 ns
between reads, so that size bought nothing there. Their gates load SAE, which port B charges at
every read, and their crowbar with the tail flows from VVDD at every decision.

XM9, XM10 and XM11 are now 0.42 um, the narrowest pfet. XM7 and XM8 stay at 1 um, because at
0.42 um they raised the offset sigma by 6 to 17 % (17 % at sf, to 6.56 mV). The measurements follow, and the power
figures are in periphery-14.

## Reset within the bench's low phase
Scratch copies of the senseamp bench's deck (from `signoff sim signoff/dpram.toml senseamp
--samples 2`, mismatch switched off, 2026-12-25) saved XA, XB, DP and DN and read them at every
SAE edge, 0.4 ns into each period, where the bench's SAE source starts to rise. The residues are
the largest over the run, in mV. The charges are per decision, from each supply's mean current
over the run: VVDD feeds the amplifier, VDD the SAE buffer and its load.

| Sizes (XM7, XM8 / XM9 to XM11, um) | Clock | Corner | XA, XB below VVDD | DP, DN below VVDD | XA - XB | VVDD charge (fC) | VDD charge (fC) |
|---|---|---|---|---|---|---|---|
| 1 / 0.84 | 2 ns | tt_1v80_27 | 0 | 0.04 | 0.0005 | 190.7 | 298.4 |
| 1 / 0.84 | 2 ns | ss_1v62_m20 | 0 | 0.52 | 0.007 | 157.7 | 265.2 |
| 1 / 0.84 | 2 ns | sf_1v62_m20 | 0 | 0.35 | 0.005 | 153.4 | 265.1 |
| 0.42 / 0.42 | 2 ns | tt_1v80_27 | 0.07 | 0.74 | 0.045 | 179.1 | 293.1 |
| 0.42 / 0.42 | 2 ns | ss_1v62_m20 | 1.03 | 1.08 | 0.95 | 113.3 | 260.0 |
| 0.42 / 0.42 | 2 ns | sf_1v62_m20 | 1.03 | 1.07 | 0.96 | 103.8 | 259.9 |
| 1 / 0.42 | 2 ns | ss_1v62_m20 | 0.33 | 0.90 | 0.31 | 136.7 | 262.8 |
| 1 / 0.42 | 2 ns | sf_1v62_m20 | 0.32 | 0.85 | 0.31 | 132.7 | 262.6 |
| 1 / 0.84 | 2.5 ns | tt_1v80_27 | 0 | 0.006 | 0.00002 | 192.3 | 299.9 |
| 1 / 0.84 | 2.5 ns | ss_1v62_m20 | 0 | 0.02 | 0.0002 | 160.7 | 266.1 |
| 0.42 / 0.42 | 2.5 ns | tt_1v80_27 | 0 | 0.07 | 0.001 | 189.9 | 294.7 |
| 0.42 / 0.42 | 2.5 ns | ss_1v62_m20 | 0.03 | 0.67 | 0.02 | 150.8 | 261.7 |
| 0.42 / 0.42 | 2.5 ns | sf_1v62_m20 | 0.07 | 0.70 | 0.04 | 143.8 | 261.5 |
| 1 / 0.84 | 2.5 ns | sf_1v62_m20 | 0 | 0.01 | 0.0001 | 155.6 | 266.0 |
| 1 / 0.42 (kept) | 2.5 ns | tt_1v80_27 | 0 | 0.04 | 0.0003 | 190.5 | 297.2 |
| 1 / 0.42 (kept) | 2.5 ns | ss_1v62_m20 | 0 | 0.39 | 0.002 | 155.9 | 263.8 |
| 1 / 0.42 (kept) | 2.5 ns | ff_1v98_70 | 0 | 0.01 | 0.0001 | 221.1 | 331.2 |
| 1 / 0.42 (kept) | 2.5 ns | sf_1v62_m20 | 0 | 0.34 | 0.003 | 151.0 | 263.6 |
| 1 / 0.42 (kept) | 2.5 ns | fs_1v62_70 | 0 | 0.05 | 0.0004 | 171.3 | 269.0 |

With the old 2 ns clock five 0.42 um pfets leave XA and XB up to 1 mV apart at ss and sf when SAE
rises (0.31 mV with the kept sizes), a history that the macro never has. The charge that the
amplifier then draws from VVDD falls by 44 fC at ss, mostly through the incomplete reset, since at
the 2.5 ns clock the same sizes save 10 fC. The bench therefore clocks SAE every 2.5 ns with the
same 1.1 ns high phase, and the ramp keeps its steps per cycle (12.7 mV outside +-20 mV, 2.5 mV
inside). With the kept sizes the 1.4 ns low phase leaves at most 0.39 mV on DP and DN and 0.003 mV
between XA and XB, less than the old sizes left at the old clock. One sample at tt, both passes,
took 3.9 s of CPU against 3.6 s with the old clock (ngspice on signoff's sample deck, machine
shared, 2026-12-25).

In the bench the kept sizes save only 1.8 fC from VVDD and 2.7 fC on SAE a decision at tt. In the
macro port B's sixteen amplifiers draw 11 uA less from VVDD (periphery-14), about 7 fC each a
read. A likely reason is that the macro's SAE, with sixteen amplifiers on one driver, rises more
slowly than the bench's buffered edge, so that the pfets and the tail conduct together for longer.
The two edges were not compared.

## Offset
30 fixed-seed samples a corner on the schematic, `signoff sim signoff/dpram.toml senseamp --corner C
--samples 30 -j 2` (or `-j 1` on scratch copies of the tree), 2026-12-25. Sigma in mV.

| Sizes (XM7, XM8 / XM9, XM10 / XM11, um) | Clock | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 1 / 0.84 / 0.84 (column-06) | 2 ns | 4.84 | 4.58 | 5.47 | 4.89 | 4.62 |
| 1 / 0.84 / 0.84, scratch copy | 2.5 ns | | | 5.61 | 5.09 | |
| 0.42 / 0.42 / 0.42 | 2.5 ns | 5.81 | 5.58 | 6.29 | 6.56 | 5.51 |
| 0.42 / 0.84 / 0.42, scratch copy | 2.5 ns | | | | 6.12 | |
| 0.42 / 0.42 / 0.84, scratch copy | 2.5 ns | | | | 5.99 | |
| 0.6 / 0.42 / 0.42, scratch copy | 2.5 ns | | | | 6.18 | |
| 0.42 at l 0.25 / 0.42 / 0.42, scratch copy | 2.5 ns | | | 5.83 | no figure in 4 of 30 | |
| 1 / 0.42 / 0.42 (kept) | 2.5 ns | 5.45 | 5.11 | 5.92 | 5.59 | 5.10 |

The clock alone moved the sigma by 3 to 4 % at ff and sf. Narrowing every pfet raised it by 12 %
(ff) and 29 % (sf) over the same clock with the old sizes, to 6.56 mV at sf, over the
architecture's 6 mV budget. Every narrowed group added to it, and XM7 and XM8 most. The likely
path is the overlap on SAE's rising edge, when the tail is on and the pfets still conduct, so that
their mismatch steers current into one side. It was not taken apart further. At 0.42/0.25 the four
samples without a figure never flipped DOUT at sf.

The kept sizes give, at the five corners, mean offsets of 1.83 (tt), 1.71 (ss), 1.88 (ff), 1.92
(sf) and 1.88 (fs) mV, and offset_nominal_mv is 1.25 mV at every corner (the bench's resolution,
column-06).

## Layout
XM9, XM10 and XM11 keep their row and their x places. Their diffusion is 0.42 um tall at the top
of the row's old 0.84 um band, so that the gates still meet the SAE poly bar above them, and the
VVDD sources reach their bar at the band's foot in li. XM7 and XM8 are unchanged. In the slice's
extraction SAE carries 5.18 fF (port A) and 5.14 fF (port B) of wiring, against 5.22 and 5.17 fF
before, and every bitline's wiring is unchanged (18.97, 20.99, 22.53 and 26.77 fF).
