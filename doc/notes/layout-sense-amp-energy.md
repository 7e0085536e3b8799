# Sense amplifier energy per decision on the drawn slice

**What was seen.** On the extracted slice the power bench gave 1.698 mW at tt_1v80_27 against the
specification's 1.5 mW (1.276 mW on the schematic without wire loads). Splitting the supply current
by block in scratch copies of the power bench (0 V meters) put the sixteen port B amplifiers' VVDD
current at 0.291 mA extracted against 0.196 mA on the schematic, about 182 fC a decision against 122.

**Cause.** The input row drew every finger on its own island, and the dummies were tied to S and
shared the outer islands with the sources. S therefore carried six 6 um source regions and both
dummies' gates. S charges to about VDD - Vt through the input pair at every reset and is discharged
by the tail at every decision, so all of that capacitance is switched once a cycle. DP, DN, XA and
XB also carried long met2 tracks that cross every supply bar between the precharge row and the pair.

**Fix.** The pair was redrawn as S [A] DP | DN [B] S [B] DN | DP [A] S, with the dummies on islands
of their own that sit wholly on VSS. The two B fingers share one source region, and the A fingers'
sources are their islands' outer ends. DP and DN keep two island ends each, so that every drain still
faces a drain of the other side and both get the same junction. The drain and source bars moved to
the pair's foot, which shortens the DP, DN and S tracks, and XA and XB now leave the cross nfets at
the row's foot. The width, height and every pin are unchanged, so the slice assembles as before.
`cells/sense_amp.sp` carries the drawn junctions of every device.

Extracted slice (`build/signoff/slice/netlists/dpram_slice.spice`), port A's amplifier / port B's.
Junctions are the sums of ad and pd over the devices on the node, wiring the sum of Magic's
couplings:

| Node | Junction before (um2, um) | Junction after (um2, um) | Wiring before (fF) | Wiring after (fF) |
|---|---|---|---|---|
| S | 18.64, 137.2, and 3.6 um2 of dummy gate | 5.45, 40.3, no gate | 4.38 / 4.36 | 4.03 / 4.00 |
| DP | 5.46, 40.0 | 5.46, 40.0 | 6.12 / 6.07 | 5.58 / 5.55 |
| DN | 5.46, 40.0 | 5.46, 40.0 | 6.86 / 5.96 | 5.97 / 5.47 |
| XA | 2.71, 21.0 | 2.71, 21.0 | 5.88 / 5.85 | 5.23 / 5.19 |
| XB | 2.71, 21.0 | 2.71, 21.0 | 6.15 / 5.84 | 5.37 / 5.18 |

The 18.64 um2 on S counts the shorted dummies, which Magic keeps in the simulated netlist although
the LVS drops them.

| Figure | Before | After | Run |
|---|---|---|---|
| power: p_active_mw, tt_1v80_27 | 1.699 | 1.603 | `signoff sim signoff/dpram.toml power --corner tt_1v80_27 --out build/signoff/sa2_power` |
| senseamp: offset sigma of 30, tt_1v80_27 (mV) | 7.30 | 6.83 | `signoff sim signoff/dpram.toml senseamp --corner tt_1v80_27 --samples 30 -j 2` |
| senseamp: offset sigma of 30, ss_1v62_m20 (mV) | 6.71 | 6.07 | the same at `--corner ss_1v62_m20` |
| sliceread: split_a_mv / split_b_mv, tt_1v80_27 | 219.1 / 184.9 | 217.1 / 184.6 | `signoff run -j 5 signoff/slice.toml` |
| sliceread, ss_1v62_m20 | 175.3 / 148.5 | 176.0 / 149.5 | the same |
| sliceread, ff_1v98_70 | 257.8 / 217.4 | 252.7 / 215.0 | the same |
| sliceread, sf_1v62_m20 | 204.1 / 171.8 | 205.2 / 174.1 | the same |
| sliceread, fs_1v62_70 | 185.9 / 157.7 | 186.7 / 159.5 | the same |

The before figures are those of the sign-off on commit 7925d93 and of the slice's run after it, as
listed under Results in the project's overview. The after figures are from the commands above on
this layout. The slice's run ended SIGNOFF PASS (DRC zero in both decks, LVS matched, no bit read wrong at the
five corners, the layout fault caught). The offset runs are on the schematic, whose DP and DN now
carry the drawn 5.46 um2 instead of 2.9 um2. The power fell by 0.095 mW. If all of it is the port B
amplifiers' (port A's do not fire on writes), that is about 33 fC a decision, but the split by block
was not rerun, so the amplifier's own figure after the change is not measured.

The active power is still missed by 0.10 mW. The next step in this block is DP and DN. The cross
nfets XM3 and XM4 could share their source regions with the pair, which would take DP and DN from
three island ends (5.46 um2) to one shared region and one end (3.42 um2) each, but a single-finger
XM3 and XM4 can share with a contiguous A B B A quad only on one side each, which breaks the row's
mirror symmetry. That arrangement was not drawn.

The input quad was later drawn on one diffusion to remove the stress offset between its halves
(column-06). That cut takes S to 3.65 um2 and DP and DN to 5.34 um2 each, but adds a dummy gate
edge beside every drain region. Its active power on the extracted slice is 1.4927 mW at
tt_1v80_27, against 1.4751 mW for the island layout in the same run on a scratch copy
(2026-12-25).
