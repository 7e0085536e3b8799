# periphery-11: active power on the extracted slice

**Seen:** in CI on the drawn slice (2026-12-25) the power bench gave p_active_mw 1.699 at
tt_1v80_27, against the specification's 1.5 mW. The schematic had given 1.340 with its estimated
wire loads, and gives 1.276 without them.

## Where the current goes
Scratch copies of the power bench put a 0-V source in series with the supply pins of each kind of
block in the macro (and, in one run, of each group of devices inside port_ctrl), and averaged each
current over the same eight cycles as p_active_mw. Both ports run at 100 MHz: A writes and B reads
every cycle. Currents in uA at tt_1v80_27 (`signoff sim` of the scratch configurations, 2026-12-25):

| Supply of | Schematic, no wire loads | Extracted slice |
|---|---|---|
| sense amplifiers (the slices' VVDD) | 196 | 291 |
| port controls | 246 | 266 |
| precharge | 127 | 236 |
| decoders | 85 | 93 |
| timers | 21 | 21 |
| the rest (sequencer, isolation cells, DOUT latches, write drivers, the cells' VDD) | 35 | 37 |
| p_active_mw | 1.276 | 1.698 |

Inside the port controls the largest parts were port B's SAE (62 uA, about 340 fF charged at every
read), the precharge enable PCH_N (27 and 28 uA, its driver and the 48 precharge gates), port A's
WEN (22 uA) and the latch enables (12 uA a port).

Three scratch netlists of the extracted slice located the rise. With every capacitor scaled by
0.55 the figure fell to 1.559; with the bitlines' capacitors alone scaled by 0.4 to 1.596, and by
0.7 to 1.651; with the sense amplifier's S junction scaled by 0.35, DP and DN's by 0.55 and its
internal wire by 0.5 to 1.584. The extracted bitlines carry 18.7 to 26.7 fF of wire against the
9.6 fF once estimated, and the drawn amplifier carried about three times the schematic's junction
on S.

A read discharges far more of the bitline than the split needs. In the access bench at tt the
selected wordline rises at 90.84 ns, SAE fires at 90.98 ns and the wordline falls at 91.46 ns: the
cell pulls the low bitline for three times as long after SAE as before it. When SAE fires, the
input pair (12/0.3 a side) goes into strong inversion and pulls both bitlines down by about 0.7 V.

## Attempts
| # | Change | p_active_mw, tt | Other figures | Run |
|---|---|---|---|---|
| 1 | timer latch TD set by NOR(TSENSE, RDENB) and an inverter instead of SAE, to end the read's wordline sooner | 1.709 | split_at_sae 209.6 mV at tt, 160.8 at ss (TSENSE's extra load delayed SAE) | scratch, extracted slice of CI |
| 2 | TD set by a skewed inverter on TSENSE and a NAND with the read enable | 1.705 | the wordline fell only 47 ps sooner (91.415 against 91.462 ns at tt): the end of the wordline is set by TD to WLEN (165 ps) and WLEN to the wordline (220 ps), not by SAE | scratch |
| 3 | sense amplifier's input row redrawn (layout-sense-amp-energy) | 1.603 | offset sigma 6.83 mV at tt, 6.07 at ss; slice SIGNOFF PASS | `signoff sim` |
| 4 | precharge pfets 2 to 1 um, equaliser 1 to 0.5 um, PCH_N's last two stages halved | 1.607 on the slice of CI (from 1.698) | a read's pair restored within 20 mV 0.92 ns after PCH_N at ss (0.70 before); access at ss 2.388 ns, split_at_sae 197.0 / 151.8 mV; sliceread at ss 0 of 64 wrong, split 166.5 / 139.0 mV | `signoff sim`, scratch |
| 3 and 4 | both | 1.508 | 0 of 128 bits wrong | `signoff sim signoff/dpram.toml power --corner tt_1v80_27` |
| 5 | on 3: pfets 1/0.15 on SAE between INP/INN and the input pair's gates, so that the pair's channel charge comes from its floating gates and not from the bitlines | 1.585 (from 1.603) | access at ss 2.624 ns (from 2.378); at SAE's 50% the pair's gates held 34-56 mV of the 195-266 mV at the pins (the pfet and the gate, 72 ps at ss); offset sigma 3.5 mV; the SAE net carries two more gates a column | `signoff sim`, a copy of the project |
| 6 | on 3 and 4: precharge pfets 0.64 um, equaliser 0.42 um (the smallest), PCH_N's driver 3/1.5 um | **1.475** | 0 of 128 bits wrong; access at ss 2.309 ns, split_at_sae 196.0 / 152.0 mV; sliceread at ss 0 of 64 wrong, split 168.6 / 141.7 mV | `signoff sim signoff/dpram.toml power --corner tt_1v80_27`, and access and sliceread at ss |

Attempts 1, 2 and 5 were taken out: 5 saved a fifth of what a schematic trial had promised
(1.187 against 1.276 mW without wire loads), because the tail turns on at SAE = 0.45 V and the pfets
open only at about 1.2 V, and it cost 0.25 ns of access and most of the split at the pair's gates. The precharge had been sized to restore a written pair in 0.62 ns
at ss (column-00), against about 7 ns that the cycle leaves once the port's self-timed access has
ended, so its size bought nothing that the macro used, and PCH_N's load is charged every cycle on
both ports.

With the precharge at 0.64 um, a read's pair at ss is within 20 mV of VDD and within 5 mV of
each other 1.85-1.89 ns after PCH_N falls (access bench at ss, 2026-12-25), and at VDD to 0.1 mV at
the next edge: the cycle leaves about 6 ns after the precharge returns. A written pair, which
starts from 0 V on one side, was not timed. The margin to the limit is 1.7% (1.475 against
1.5 mW).
