# seq-03: header sizing (cells/header.sp)

The header is two pfet_01v8 stages from the always-on VDD to the periphery supply VVDD, with their
n-wells on VDD. HDR_N0 low turns stage 0 on at SLEEP's fall, through always-on gates in the
sequencer; HDR_N1 low turns stage 1 on at the next CLKA edge (w0). Both gates are high in retention.

| Device | Size | Reason |
|---|---|---|
| stage 0 | 48 um / 0.25 um, 8 fingers | limits the supply current while VVDD charges from 0 (design review DR13, 10 mA at ff_1v98_70) |
| stage 1 | 720 um / 0.25 um, 120 fingers | VVDD dips 44.0 mV below VDD under both ports' traffic at ss_1v62_m20 (budget 50 mV, DR12; see below) |

Both stages are at L = 0.25 um because the header leaks in retention with its gate and source on
VDD. At ff_1v98_70 a pfet_01v8 leaks about 3 pA/um at L = 0.25 against 32 nA/um at L = 0.15 (DR11).
Fingers of 6 um keep every device in the kit's 5-7 um width bin at L = 0.25. A check at tt gave
47.0 mA for w=480 nf=80, 46.4 mA for 80 separate 6 um devices and 46.2 mA for one 480 um device, so
the fingering does not move the figures. Junctions are ad = as = 0.29 W and pd = ps = 2 W + 0.58.

## Scratch decks
These are plain ngspice decks with `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>`,
`.option scale=1e-6` and one thread.
- Rush: VVDD starts from 0 V (`.ic`, `uic`) on 20 pF. HDR_N0 and HDR_N1 come from sky130_fd_sc_hd
  buf_4 and buf_8 (as in dpram_seq), fed by 100 ps PWL edges. Stage 0 switches at 1 ns and stage 1
  9.7 ns later (w0 one CLKA period after SLEEP's fall, less clock-to-Q). The current is measured in
  a 0 V source in series with the header's VDD.
- Droop: both gates at 0 V, 3 mA drawn from VVDD, `.op`.
- Off-current: both gates at VDD, VVDD held at 0 V, `.op`.

Sweep of stage 0 with stage 1 at 480 um (peak currents, first cut):

| stage 0 | ff_1v98_70: stage 0 peak, VVDD at w0, peak after w0 | ss_1v62_m20: stage 0 peak, VVDD at w0, peak after w0 (buf_8 / buf_4 / buf_2 on HDR_N1) |
|---|---|---|
| 48 um | 6.8 mA, 1.925 V, 4.3 mA | 2.6 mA, 1.13 V, 13.7 / 10.1 / 6.6 mA |
| 60 um | 8.5 mA, 1.964 V, 2.8 mA | 3.2 mA, 1.34 V, 8.3 / 5.7 / 3.4 mA |
| 66 um | 9.3 mA, 1.971 V, 2.5 mA | 3.6 mA, 1.42 V, 6.2 / 4.1 / 2.4 mA |

At ff and -20 C (48 um) stage 0 peaked at 6.5 mA, below the 70 C figure, so hot is the worse end at
ff. The first cut took 60 um, the widest whose stage 0 peak stayed 15% under 10 mA in this deck.

DC figures of the header alone (scratch decks, 2026-12-24):

| Figure | 60 um + 480 um | 48 um + 480 um | Condition |
|---|---|---|---|
| droop at 3 mA, both stages on | 37.5 mV | 38.3 mV | ss_1v62_m20 |
| droop at 3 mA, both stages on | 24.6 mV | 25.2 mV | ff_1v98_70 |
| off-current, VVDD at 0 V | 0.105 nA | 0.103 nA | ff_1v98_70 |

## Wake rush in the macro (DR13)
Inside the macro the header charges more than the 20 pF deck's capacitor. The wake bench at
ff_1v98_70 printed a supply-current peak of 10.34 mA from SLEEP's fall to the first READY with the
60 um stage 0, over the 10 mA budget. A scratch copy of the wake deck (phb = 0 only, to 52 ns, with
HDR_N0, HDR_N1, FOOT_EN and VGND saved; `signoff sim` at ff_1v98_70, 2026-12-24) showed where it
comes from:

| Time | Supply current | VVDD | What switches |
|---|---|---|---|
| 31.1 ns | 10.13 mA (the peak) | 0.68 V | HDR_N0 has just reached 0 V; FOOT_EN is at 0.78 V and rising, VGND falls from 0.36 V |
| 34.2 ns | 1.8 mA | 1.83 V | stage 0 alone |
| 40.75 ns | 2.79 mA | 1.96 V | stage 1 turns on at w0 |

The peak is stage 0's saturation current plus the footer enable charging 16 footer gates (about
1.3 pF) in the same nanosecond. Stage 1 meets a VVDD within 1% of VDD, so a weaker driver on HDR_N1
cannot lower the peak at ff. That change was not run for that reason.

Attempts, each run with the wake bench (`signoff sim signoff/dpram.toml wake --corner CORNER`,
2026-12-24, the 82 ns bench of seq-05):

| Attempt | Change | ff_1v98_70: rush (i_wake_peak_ma), t_wake_ns | ss_1v62_m20: t_wake_ns, VVDD at release, rush |
|---|---|---|---|
| first cut | stage 0 60 um, HDR_N1 on buf_8 | 10.34 mA, 41.1 ns (the first cut's published results) | 42.30 ns, 99.46 %, 4.25 mA |
| 1 (kept) | stage 0 48 um | 8.90 mA (at 31.2 ns; 2.8 mA after w0), 41.02 ns | 42.29 ns, 99.45 %, 3.68 mA (2.47 mA after w0) |

With 48 um the ss corner's stage 1 peak stays small (2.5 mA) because inside the macro VVDD is close
to VDD at w0 even at ss; the 13.7 mA of the 20 pF deck does not appear. The time to the first read
is set by the clock edges (port A's release at w0 + 1 cycle, port B's through its synchroniser),
so t_wake does not move. If more margin is wanted, the next step is a weaker driver on FOOT_EN, so
that the footer gates charge after stage 0's peak rather than during it (not run).

## Dip under traffic (DR12)
The DC droop at 3 mA met the 50 mV budget with 528 um, but the power bench's lowest VVDD under both
ports' traffic dipped 82.3 mV below VDD at ss_1v62_m20 (benches-03). Each attempt below is a
`signoff sim signoff/dpram.toml power --corner ss_1v62_m20` run on a copy of the project with the one
change, 2026-12-24 (schematic):

| Attempt | Change | vvdd_droop_mv (lowest) | vvdd_mean_droop_mv | p_active_mw | bit_errors |
|---|---|---|---|---|---|
| first cut | stage 1 480 um, 8.5 pF decap, precharge on before WEN off | 82.31 | 7.36 | 0.9857 | 0 of 128 |
| 1 | precharge waits for WEN (periphery-08) | 59.31 | 8.03 | 1.0545 | 0 of 128 |
| 2 | as 1, with 20 decap devices (about 17 pF) | 51.83 | 8.05 | 1.0588 | 0 of 128 |
| 3 | as 1, with 24 decap devices (about 20 pF) | 49.26 | 8.04 | 1.0576 | 0 of 128 |
| 4 (kept) | as 1, stage 1 720 um, 8.5 pF decap | 43.96 | 5.49 | 1.0568 | 0 of 128 |

Doubling the decap took off only 7.5 mV, so the dip is mostly the header's resistance times the
periphery's current peak rather than charge drawn from VVDD's capacitance. A wider stage 1 lowers
that resistance and leaves the wake's charge as it was. Attempt 3 met the budget by 0.7 mV with a
VVDD capacitance near DR13's 25 pF bound, and was not kept.

The 720 um stage 1 was checked at the other end of DR13 with the wake bench at ff_1v98_70: the
rush before the first READY is 8.79 mA (8.90 with 480 um), t_wake 40.68 ns and VVDD at release
99.43 %. Its off-current in retention grows with its width, to about 0.15 nA at ff_1v98_70 from
the 0.103 nA of the DC deck above (scaled, not run).
