# array-02: footer segment and retention clamp

`cells/footer_seg.sp`: footer nfet_01v8 30/0.25 (gate FOOT_EN) in parallel with a diode-connected
nfet_01v8 clamp 2/0.15 (gate and drain on VGND). One a column; 16 on the macro's VGND.

## Footer: VGND rise in a two-port read
One cell reading on both ports (bitlines at VDD) through one segment. Read currents a port:
204 uA at ff, 145 at tt, 144 at sf, 94 at ss, 87 at fs (the specification's "about 2 x 100 uA at
ff" was an estimate; the cell gives twice that).

| Footer | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 10/0.15 | 21.9 | 14.9 | 32.8 | 19.2 | 16.8 mV |
| 20/0.15 | 11.0 | 7.5 | 16.5 | 9.6 | 8.5 mV |
| 30/0.25 (chosen) | 10.9 | 6.7 | 15.8 | 9.5 | 8.8 mV |

L = 0.25 against 0.15: the off-current drops about 20x (1.1 against 23 pA/um at ff, 70 C), so in
retention the clamp, not the footer's leakage, sets VGND; the extra width is cheap at the column's
foot. readnm prints the rise it sees (VGND in the read): 10.9 mV tt, 15.8 ff, 9.5 sf, 8.8 fs.

## Clamp: VGND equilibrium in retention
Column of 16 cells (checkerboard) with both ports' precharge (on VVDD = 0) and write drivers off,
footer 30/0.25 off; nominal VGND in mV:

| Clamp | tt | ss | ff | sf | fs | VDD - VGND at fs |
|---|---|---|---|---|---|---|
| 0.42/0.15 | 273 | 277 | 267 | 232 | 455 | 1.165 V: fails the 1.25 V budget |
| 1/0.15 | 236 | 273 | 235 | 229 | 361 | 1.259 V: 9 mV left |
| 2/0.15 (chosen) | 202 | 261 | 197 | 213 | 298 | 1.322 V |
| 4/0.15 | 175 | 243 | 170 | 197 | 253 | 1.367 V |

fs (fast nfets, 70 C, 1.62 V) gives the highest VGND, not sf: at sf (-20 C) the cells leak so little
that the clamp's size barely moves VGND (229 to 213 mV from 1 to 2 um), and at the cold corners
ngspice's gmin (1 pS a junction) carries more current than the devices (with gmin = 1e-15, ss
257 and sf 184 mV instead of 261 and 213). So the clamp is sized where the rule binds, at fs, and
the hold margin is checked there too. Mismatch moves VGND by about +-15 mV at fs (10 samples,
281 to 311 mV); 16 columns share one VGND in the macro and average that down.

What the clamp buys at ff, 70 C, 1.98 V (one column, retention, bitlines held low by the
precharge on VVDD = 0): 1.38 nA with the footer on (VGND = 0) against 0.81 nA with the clamp
(VGND = 197 mV); 16 columns: about 13 nA, inside the array's 30 nA share of the retention budget.
Most of what remains is the high node's access devices leaking into the bitlines, which the clamp
cannot cut (their source is the bitline, near 0); see array-03.

The first attempt (clamp 0.42/0.15) failed the 1.25 V rule at fs (VGND 455 mV): the design failure
and its fix are the table's first and third rows.
