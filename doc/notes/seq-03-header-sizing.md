# seq-03: header sizing (cells/header.sp)

Two pfet_01v8 stages at L = 0.25 um (DR11, DR12), fingers of 6 um (the kit's 5-7 um bin at
L = 0.25; a check at tt gave 47.0 mA for w=480 nf=80, 46.4 mA for 80 separate 6 um devices and
46.2 mA for one 480 um device, so fingering does not move the figures).

## Scratch decks (plain ngspice, `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>`,
`.option scale=1e-6`, one thread)
- Rush: VVDD from 0 V (`.ic`, `uic`) on 20 pF; HDR_N0 and HDR_N1 from sky130_fd_sc_hd buf_4 and
  buf_8 (as in dpram_seq) fed by 100 ps PWL edges; stage 0 at 1 ns, stage 1 9.7 ns later (w0 one
  CLKA period after SLEEP's fall, less clock-to-Q); current measured in a 0 V source in series
  with the header's VDD.
- Droop: both gates at 0 V, 3 mA drawn from VVDD, `.op` and a DC sweep 1-5 mA.
- Off-current: both gates at VDD, VVDD held at 0 V, `.op`.

## Sweep of stage 0 (stage 1 = 480 um), peak currents
| stage 0 | ff_1v98_70: stage 0 peak, VVDD at w0, peak after w0 | ss_1v62_m20: stage 0 peak, VVDD at w0, peak after w0 (buf_8 / buf_4 / buf_2 on HDR_N1) |
|---|---|---|
| 48 um | 6.8 mA, 1.925 V, 4.3 mA | 2.6 mA, 1.13 V, 13.7 / 10.1 / 6.6 mA |
| 60 um | 8.5 mA, 1.964 V, 2.8 mA | 3.2 mA, 1.34 V, 8.3 / 5.7 / 3.4 mA |
| 66 um | 9.3 mA, 1.971 V, 2.5 mA | 3.6 mA, 1.42 V, 6.2 / 4.1 / 2.4 mA |
At ff and -20 C (48 um) stage 0 peaked at 6.5 mA, below the 70 C figure: hot is the worse end at ff.

## Chosen: stage 0 = 60 um, stage 1 = 480 um (540 um in all)
| Figure | Value | Condition | Limit or budget |
|---|---|---|---|
| stage 0 peak current into VVDD = 0 | 8.5 mA | ff_1v98_70 | 10 mA |
| peak current after stage 1 turns on | 2.8 mA (ff), 8.3 mA (ss) | buf_8 on HDR_N1 | 10 mA (DR13) |
| VVDD at w0 | 1.964 V (ff), 1.339 V (ss) | 20 pF | - |
| VVDD reaches 0.95 VDD | 6.9 ns (ff) and 10.8 ns (ss) after stage 0 | 20 pF | before port release (w0 + 1 cycle) |
| droop at 3 mA, both stages on | 37.5 mV | ss_1v62_m20 | 50 mV |
| off-current, VVDD at 0 V | 0.105 nA | ff_1v98_70 | 10 nA (retention budget) |

Not run: VVDD at 25 pF (DR13's ceiling), the header inside the macro's wake bench, and the
crossings at fs/sf. The ss peak after w0 depends on the edge of HDR_N1: a buf_4 there would lower
it to 5.7 mA at some cost in the time to full drive.
