# array-01: bitcell sizing

The 8T dual-port cell (`cells/bitcell.sp`): pull-ups pfet_01v8 0.42/0.25, pull-downs nfet_01v8
1.70/0.15, access nfet_01v8 0.42/0.15 (two pairs). All figures below are scratch runs on the kit's
models (nominal, no mismatch, plain ngspice) unless marked as signoff runs.

## Pull-ups: L = 0.25
DR11: the pull-ups leak with gate and source on VDD, out of the clamp's reach. Single device,
ff, 70 C, |Vds| = 1.98 V: pfet_01v8 32 nA/um at L = 0.15, 2.8 pA/um at L = 0.25 (confirms DR11).
Minimum width keeps them weak against the access devices for writing.

## Pull-downs: W = 1.70
At least 2 x (0.42 + 0.42) = 1.68: with both wordlines on, two access devices pull on the low node.
nfet_01v8 off-current at ff, 70 C, Vds = 1.98 V: 23 pA/um at L = 0.15, 1.5 at 0.18, 1.1 at 0.25,
so minimum length costs little leakage (about 40 pA a cell at VGND = 0, see array-03).

## Access: L = 0.15
Read noise margin with both ports on, bitlines at VDD, footer on (readnm, nominal):

| Access L | PD W | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 0.15 | 1.8 (ideal VGND, first cut) | 391 | 412 | 347 | 323 | 406 |
| 0.15 | 1.7 (final, through footer_seg) | 385 | | 340 | 315 | 401 |

Already far above the budget (nominal >= 150 mV, worst of 20 >= 110 mV), so L stays at the
minimum and keeps the read current: 145 uA a port at tt, 204 at ff, 144 at sf, 94 at ss, 87 at fs
(both ports reading one cell, bitlines at VDD, through the footer segment).

## Write (not a bench of this block; checked once)
Static write trip with WLA on and the cell holding '1': BLA ramped down slowly, BLA voltage at
which Q and QB cross: tt 0.65 V, ss 0.48, ff 0.79, sf 0.68, fs 0.42 with WLB off; 0.45 to 0.85 V
with WLB also on (port B's access on QB helps). The cell writes at every corner with margin.

## Mismatch (signoff runs, 20 samples a corner, schematic)
`signoff sim signoff/dpram.toml readnm --corner C --samples 20 -j 2`, and the same for holdnm:

| Corner | rnm_mv worst .. best | hnm_mv worst .. best | vgnd_mv (holdnm) |
|---|---|---|---|
| tt_1v80_27 | 352.3 .. 401.0 | 604.8 .. 643.1 | 188.9 .. 215.9 |
| ss_1v62_m20 | 369.9 .. 420.3 | 535.6 .. 576.6 | 253.1 .. 265.4 |
| ff_1v98_70 | 308.0 .. 355.4 | 617.8 .. 652.6 | 185.0 .. 213.2 |
| sf_1v62_m20 | 279.8 .. 328.0 | 465.0 .. 506.1 | 201.1 .. 224.6 |
| fs_1v62_70 | 365.9 .. 417.4 | 554.2 .. 575.7 | 280.5 .. 317.9 |

Limits: rnm >= 80 mV (budget 110 worst, 150 nominal), hnm >= 100 mV (budget 150). Every row is
met at every corner with a wide margin; the worst read margin is at sf (fast pull-ups move the
trip point, slow access and pull-downs), the worst hold margin at sf too (1.62 V, -20 C).
Cost: readnm about 1.8 s a sample, holdnm about 3.5 s (wall time at -j 2, 20 samples).
