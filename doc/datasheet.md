# wearable-dpram datasheet

wearable-dpram is a 16-word by 16-bit dual-port SRAM register file on SKY130 for a wearable ECG
patch SoC. Both ports read and write at up to 100 MHz on unrelated clocks. In the patch, port A
writes the front end's samples and port B reads them to the DSP. Between bursts you put the macro
into retention, where it keeps every word and draws 18.09 nA at 1.98 V and 70 C, against the
specification's limit of 500 nA. In retention a pfet header switches off the periphery's supply
(VVDD), an nfet footer with a diode clamp raises the array's virtual ground (VGND), and always-on
clamps hold every wordline low. An always-on sequencer on sky130_fd_sc_hd runs sleep entry, wake
and reset from CLKA, SLEEP and RST_N. The block diagram is in the project overview (wearable-dpram,
section Block diagram).

Every figure in this datasheet comes from simulation in ngspice on the kit's models, and each names
its run. The array's column (the slice) is drawn and passes DRC and LVS, and the whole-macro benches
simulate sixteen copies of its extracted netlist inside the schematic periphery, which is not drawn.
The error model's figures say so, and its method is in the project's error model description (wearable-dpram, Read error model).

<img src="plots/slice_layout.png" alt="The drawn slice: bitcell column at the top, port A's and port B's sense amplifiers, footer at the foot" width="150" align="right">

The slice (right) holds the sixteen bitcells of one bit, both ports' sense amplifiers and the
footer segment with its clamp. It is 7.72 um wide and 134.96 um tall, and the macro places sixteen
of them.

## Operating conditions
| Parameter | Min | Max | Unit |
|---|---|---|---|
| VDD | 1.62 | 1.98 | V |
| Temperature | -20 | 70 | C |
| CLKA, CLKB frequency | | 100 | MHz |
| CLKA, CLKB high and low phases | 5 | | ns |

The figures are given at five corners of process, supply and temperature: tt_1v80_27 (typical),
ss_1v62_m20, ff_1v98_70, sf_1v62_m20 (slow n, fast p) and fs_1v62_70 (fast n, slow p). A row of the
specification that is set at one condition (retention at ff_1v98_70, wake at ss_1v62_m20, active
power at tt_1v80_27) is judged there only.

## Pins
| Pin | Direction | Domain | Function |
|---|---|---|---|
| CLKA | in | CLKA | Port A's clock and the sequencer's, on its rising edge. It reaches the macro only through always-on clock gates. |
| CLKB | in | CLKB | Port B's clock and the clock of port B's wake synchroniser, on its rising edge, unrelated to CLKA |
| CSA, CSB | in | port clock | Chip select. High starts an access at the port's rising edge. |
| WEA, WEB | in | port clock | High writes DIN into the word, low reads it |
| ADDRA[3:0], ADDRB[3:0] | in | port clock | Word address |
| DINA[15:0], DINB[15:0] | in | port clock | Write data |
| DOUTA[15:0], DOUTB[15:0] | out | port clock | Read data. Each bit holds the last word read through writes and idle cycles, and is 0 while its port is isolated (an always-on isolation cell). |
| SLEEP | in | CLKA | High requests retention, low requests the wake. It must come from a flop on CLKA's rising edge. |
| RST_N | in | asynchronous | Low forces retention at once |
| READY_A | out | CLKA | High while port A accepts accesses |
| READY_B | out | CLKB | High while port B accepts accesses. It rises in the CLKB domain and falls in the CLKA domain. |
| ASLEEP | out | CLKA | High in retention, from e2 of the sleep entry (or from reset) until w0 of the wake |
| VDD | supply | | The one supply, always on. VVDD and VGND are internal. |
| VSS | ground | | |

### Timing at the pins
| Parameter | Value | How it is set |
|---|---|---|
| Clock period, each port | at least 10 ns | the specification's 100 MHz |
| CS, WE, ADDR, DIN hold after the port clock's rise | at least 0.3 ns | the input latches took no change, rising or falling, that came 0.2 ns or more after the rise at the pins, at every corner and crossing (inhold bench, row input_hold, clock and inputs through sky130_fd_sc_hd__buf_2); in the macro bench WE falls 0.30 ns after its clock at the pins |
| CS, WE, ADDR, DIN setup to the port clock's rise | not characterised | the benches launch each input 0.3 ns after its port's previous edge, with 100 ps edges through a sky130_fd_sc_hd__buf_2, so every input has most of a cycle of setup |
| Clock-to-output access, t_access | 1.279-2.546 ns | access bench, from the clock's rise through VDD/2 to the last DOUT bit through VDD/2, with each DOUT loaded by a sky130_fd_sc_hd__buf_2 and 10 fF (electrical characteristics) |
| SLEEP change after CLKA's rise | 0.3 ns to 3.0 ns | SLEEP must change only while CLKA is high |
| RST_N pulse | at least 2 ns | asynchronous |
| READY_A, ASLEEP valid before the next CLKA edge | 2 ns | the sequencer's place-and-route timing at the slow and fast Liberty corners with a 5% derate (setup slack 1.111 ns, CI, commit bd7d8ee) |
| READY_B | rises in the CLKB domain, falls at e0 in the CLKA domain | synchronise READY_B before you use its fall |

## Reads and writes
A port starts an access at the rising edge of its clock when CS is high and its READY was high
during the clock-low phase before that edge. The port latches CS, WE, ADDR and DIN at that edge,
so they may change 0.3 ns after it. With WE high the word at ADDR takes DIN. With WE low the word
appears on DOUT t_access after the edge, and DOUT holds it through later writes and idle cycles
until the port's next read. An access while READY is low is ignored and disturbs no word.

The two ports are independent, except where they meet on one word in one cycle.

| Case | Result | What was simulated |
|---|---|---|
| Both ports read one word | Both read it correctly | the macro bench reads every word on both ports on one edge, and the read noise margin is taken with both ports' wordlines open |
| One port writes a word that the other reads | The write completes, and the read data are undefined | four such collisions in the macro bench, with CLKB at -1.0, -0.3, 0 and +0.3 ns from CLKA, after which every written word reads back correctly |
| Both ports write one word | The word is undefined | not simulated |
| One port writes while the other reads another word | Both correct | the macro bench, with CLKB stepped 0, ±0.3, ±0.6 and ±1.0 ns from CLKA |

## Power modes
The macro is in one of two modes. Awake, both ports accept accesses and the periphery runs from
VVDD. In retention the header and footer are off, both ports are isolated with READY low and DOUT
at 0, and every clock inside the macro is held, so the words are kept at the retention current.
SLEEP moves the macro between the modes, and RST_N forces retention at any time. Every step of the
sequences below happens at a CLKA edge, except where the table says otherwise.

### Sleep entry
| CLKA edge | Macro |
|---|---|
| e0, the first edge that samples SLEEP high | READY_A and READY_B fall. Port A's access on e0 completes. |
| e1 | Both ports are isolated and their wordline clamps close. Both ports' clocks are held. |
| e2 | Header and footer off, ASLEEP rises. The sequencer's own clock is held. |

End port B's last access at least one CLKB cycle before SLEEP rises. Port A may access up to and
including e0. An access on e1 starts nothing. The macro bench writes the complement of a word on
e1 at every corner, and the word reads back unchanged after the wake. Keep CLKA running from
SLEEP's rise until ASLEEP rises. Once e0 has sampled SLEEP high, the entry runs to e2 whatever
SLEEP does. The entry's times in nanoseconds are CLKA periods plus the sequencer's clock-to-output
delays, which no sign-off bench measures.

### Retention
Retention holds while ASLEEP is high. You may stop CLKA and CLKB or leave them running, because
always-on gates hold every clock inside the macro. At ff_1v98_70 the macro draws 18.09 nA with
both clocks at 100 MHz and 18.00 nA with both stopped (CI, commit bd7d8ee). The array's virtual
ground then sits at 200.7 mV and VVDD at 50.6 mV. The retention bench holds every port input low,
and no run measured the current with the port inputs switching.

![Retention current against temperature at ff, 1.98 V, with both clocks running and stopped](plots/retention_vs_temp.png)

At ff, 1.98 V, the retention current falls from 18.06 nA at 70 C to 5.74 nA at -20 C, and running
both clocks at 100 MHz adds 0.07 to 0.10 nA at every temperature. The table below and the plot
are from the retention bench at ff_1v98_70 with its temperature set to each value (signoff sim,
commit 58431d9, before the input latches' fix). Its run at 70 C gave the figures of the CI of
commit 1d91b20 to the last digit, which lie 0.03 nA below those of the CI of commit bd7d8ee.

| Temperature (C) | Clocks at 100 MHz (nA) | Clocks stopped (nA) | VGND (mV) | VVDD (mV) |
|---|---|---|---|---|
| -20 | 5.74 | 5.66 | 257.4 | 400.2 |
| 0 | 5.98 | 5.91 | 228.0 | 295.7 |
| 27 | 6.75 | 6.66 | 199.0 | 176.2 |
| 50 | 9.36 | 9.29 | 193.6 | 97.7 |
| 70 | 18.06 | 17.97 | 200.7 | 50.3 |

### Wake
| Event | Macro | Time after SLEEP's fall at ss_1v62_m20 |
|---|---|---|
| SLEEP falls, 0.3 ns after a CLKA rise | Footer and header stage 0 on, without a clock edge | 0 |
| w0, the next CLKA edge | Whole header on, ASLEEP falls, the wake flag enters port B's synchroniser | one CLKA period after the edge that launched SLEEP |
| | VVDD reaches 95% of VDD | 11.1 ns |
| w0 + 1 | Port A released, READY_A rises | 20.4 ns |
| second CLKB edge after the wake flag reaches the synchroniser | Port B released, READY_B rises | 22.9-30.3 ns over four CLKB phases |
| first access on each port | Port A's first word correct on DOUTA | 32.15 ns |
| | Port B's first word correct on DOUTB | 42.14 ns, the latest of the four phases (limit 50 ns) |

The times are from the wake bench at ss_1v62_m20 (CI, commit bd7d8ee). It starts from the
retention state with VVDD and the bitlines at 0, lowers SLEEP 0.3 ns after a CLKA edge, and repeats
the wake with CLKB moved 0, 2.5, 5 and 7.5 ns against CLKA. Both ports ask for a read at every
edge from w0 on, and the first one accepted is at the edge after each port's READY rises. The
header's rush current peaks at 3.80 mA there. At the other four corners the later port's first
read comes 40.94 to 41.77 ns after SLEEP's fall, and the rush peaks at 9.19 mA at ff_1v98_70
(signoff sim, commit 58431d9).

![Wake at ss_1v62_m20: SLEEP, READY_A, READY_B, VVDD, supply current, DOUTA and DOUTB against time from SLEEP's fall, for the CLKB phase with the latest READY_B](plots/wake.png)

CLKA must be running when you lower SLEEP, because SLEEP comes from a CLKA flop and the wake needs
the edge w0 after it. Keep it running until READY_A rises. CLKB must give two edges after w0 before
READY_B can rise. If you stop CLKB through a whole sleep and wake, port B stays isolated with
READY_B low until CLKB has given them. A CLKB edge that comes shortly after w0 may or may not be
counted, because the flag's path delay was not measured on transistors, so plan on READY_B within
three CLKB periods of w0. You may raise SLEEP again at any edge of the wake, and the macro then
returns to retention without releasing port A.

Between READY's rise and a port's first read, DOUT holds no read data, and the wake bench shows
every bit high there.

### Reset
Hold RST_N low while VDD comes up. RST_N low forces the retention state at once, whatever SLEEP
is, with the header and footer off, both ports isolated, READY_A and READY_B low and ASLEEP high.
While RST_N is low the clocks may run or stop and SLEEP may change at any time.

Assert RST_N only in retention or while neither port has an access in flight (CSA and CSB low at
their last edges). Reset isolates both ports at once, so an access in flight is cut short and the
word that it writes is undefined.

RST_N may rise at any time. The sequencer leaves reset at the second CLKA rising edge after RST_N
rises, or at the third if RST_N rises within a flop's recovery time of a CLKA edge, and CLKA must
give those edges. It then stays in retention while SLEEP is high. With SLEEP low it wakes by the
ordinary wake, with the next edge as w0. Every run of the macro bench starts in reset with a word
preset in every row, and pulses RST_N low for 3 ns in retention before its second wake. Every word
read back correctly after both wakes at all five corners (CI, commit bd7d8ee).

## Electrical characteristics
Min and max are taken over the five corners, with the corner in parentheses, and typ is at
tt_1v80_27. A row that was run at one corner gives its figure in the column of its worse side and
names the corner. Where a figure has samples (offset, noise margins), each corner's figure is the
sigma or the worst of its samples. The netlist column is signoff's record of each run (its
values.csv). signoff marks the whole-macro benches "schematic", because the periphery around the
slice is not drawn, but those benches (macro, access, retention, wake and power) and the hold noise
margin bench simulate the extracted slice. The sense amplifier's offset and the read noise margin
are on the schematic, whose sense amplifier carries the drawn junctions of its input quad. The
slice's area is signoff's measure of the drawn layout.

| Figure | Condition | Min | Typ | Max | Unit | Limit | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| Bits read wrong, whole macro | macro bench: write, read, sleep, wake, read back | 0 (all corners) | 0 | 0 (all corners) | bits | ≤ 0 | schematic | CI, commit bd7d8ee |
| Bits checked, whole macro | the same run | 1536 (all corners) | 1536 | 1536 (all corners) | bits | ≥ 768 | schematic | CI, commit bd7d8ee |
| Read access time | CLK rise to the last DOUT bit through VDD/2, both ports | 1.279 (ff) | 1.678 | 2.546 (ss) | ns | ≤ 5 | schematic | CI, commit bd7d8ee |
| Split at SAE, port A, smallest | access bench, over reads and columns | 204.2 (ss) | 254.9 | 289.3 (ff) | mV | – | schematic | CI, commit bd7d8ee |
| Split at SAE, port B, smallest | access bench, over reads and columns | 206.5 (ss) | 250.4 | 277.3 (ff) | mV | – | schematic | CI, commit bd7d8ee |
| Split at SAE, largest | access bench, both ports | 215.1 (ss) | 261.7 | 299.0 (ff) | mV | – | schematic | CI, commit bd7d8ee |
| Sense amplifier offset, sigma | 30 mismatch samples, fixed seed | 5.10 (fs) | 5.45 | 5.92 (ff) | mV | ≤ 8 | schematic | CI, commit bd7d8ee |
| Read noise margin | both wordlines of a row open, worst of 20 samples | 280 (sf) | 352 | 370 (ss) | mV | ≥ 80 | schematic | CI, commit bd7d8ee |
| Hold noise margin in retention | clamp engaged, worst of 20 samples | 471 (sf) | 613 | 622 (ff) | mV | ≥ 100 | schematic | CI, commit bd7d8ee |
| Retention current | SLEEP and RST_N high, both clocks at 100 MHz, at ff_1v98_70 | – | – | 18.09 | nA | ≤ 500 (stretch 200) at ff | schematic | CI, commit bd7d8ee |
| Retention current, clocks stopped | both clocks stopped low, at ff_1v98_70 | – | – | 18.00 | nA | – | schematic | CI, commit bd7d8ee |
| Array virtual ground in retention | VGND against VSS, at ff_1v98_70 | – | – | 200.7 | mV | – | schematic | CI, commit bd7d8ee |
| Idle current, awake | clocks stopped, no access, at ff_1v98_70 | – | – | 10.51 | uA | – | schematic | CI, commit bd7d8ee |
| Wake time, SLEEP fall to the later port's first correct read | worst of four CLKB phases | 40.94 (ff) | 41.31 | 42.14 (ss) | ns | ≤ 50 at ss | schematic | CI, commit bd7d8ee (ss); signoff sim, commit 58431d9 (tt, ff, sf, fs) |
| Wake time, port A | SLEEP fall to port A's first correct read | 30.92 (ff) | 31.33 | 32.15 (ss) | ns | – | schematic | CI, commit bd7d8ee (ss); signoff sim, commit 58431d9 (tt, ff, sf, fs) |
| VVDD at READY's rise | lowest of both ports and four phases, % of VDD | 99.65 (fs) | 99.73 | 99.74 (ss) | % | – | schematic | CI, commit bd7d8ee (ss); signoff sim, commit 58431d9 (tt, ff, sf, fs) |
| Header rush current | peak supply current from SLEEP's fall to the first READY | 3.80 (ss) | 6.78 | 9.19 (ff) | mA | – | schematic | CI, commit bd7d8ee (ss); signoff sim, commit 58431d9 (tt, ff, sf, fs) |
| Active power | A writes and B reads random data, both at 100 MHz | 1.130 (sf) | 1.491 | 1.868 (ff) | mW | ≤ 1.5 at tt | schematic | CI, commit bd7d8ee (tt); signoff sim, commit 58431d9 (ss, ff, sf, fs) |
| VVDD droop, lowest point | same traffic, VDD less the lowest VVDD | 35.4 (sf) | 47.2 | 57.4 (ff) | mV | – | schematic | CI, commit bd7d8ee (tt); signoff sim, commit 58431d9 (ss, ff, sf, fs) |
| VVDD droop, mean | same traffic, VDD less the mean VVDD | 5.3 (ff) | 5.4 | 6.0 (ss) | mV | – | schematic | CI, commit bd7d8ee (tt); signoff sim, commit 58431d9 (ss, ff, sf, fs) |
| Slice area | one drawn column, of which the macro holds 16 (periphery not drawn) | – | 1041.9 | – | um2 | – | drawn | CI, commit bd7d8ee |
| Model: split at SAE against the extracted slice | worst port | 4.12 (sf) | 5.02 | 6.12 (ff) | % | ≤ 10 | configured | CI, commit bd7d8ee |
| Model: bit-error rate | 1.62 V, slow corner, at ss_1v62_m20 | – | – | 4.60e-234 | – | ≤ 1e-09 at ss | configured | CI, commit bd7d8ee |

The limit of a row that the specification sets at one corner holds there only. Active power, for
example, is 1.491 mW at tt_1v80_27 against its limit of 1.5 mW, and 1.868 mW at ff_1v98_70.

Runs named in the table:
- **CI, commit bd7d8ee**: the sign-off's last full run (`signoff run` on both configurations) in CI
  on 2026-12-26, on commit bd7d8ee, whose circuits, layout and benches are those of this datasheet.
  Both configurations ended SIGNOFF PASS.
- **signoff sim, commit 58431d9**: `signoff sim signoff/dpram.toml BENCH --corner CORNER` on
  2026-12-26, on commit 58431d9, before each column's lighter bitline carried its pair's extra
  wiring (2.02 and 4.25 fF), which raised the active power at tt_1v80_27 by 1.1%. It ran
  the wake bench at tt_1v80_27, ff_1v98_70, sf_1v62_m20 and fs_1v62_70, the power bench at
  ss_1v62_m20, ff_1v98_70, sf_1v62_m20 and fs_1v62_70, and the retention bench at ff_1v98_70 at
  -20, 0, 27, 50 and 70 C.

The table was printed by the plot script's `table` command from the values.csv of both runs.
`make plots` prints it from a whole sign-off's run folders alone.

## Bit-error rate and read margin
The read margin is the bitline split at the moment the sense amplifier fires (SAE) against what
the amplifier needs to decide correctly. On the transistors, each port's smallest split at SAE
over all reads and columns is at least 40.0 times the amplifier's offset sigma at the same corner
(204.2 mV against 5.11 mV at ss_1v62_m20, CI, commit bd7d8ee). That ratio leaves out noise.

The error model gives each port's split at SAE from the cell's read current integrated over the
wordline's rise up to SAE, over the bitline pair's capacitance with the coupling between its two
lines. The current comes from a DC sweep of the bitcell with both of its wordlines on, the
wordline and SAE waveforms from the timer's run, and the capacitance from the extracted slice. The
split needed is the offset's mean plus 6.0 times the combined sigma of offset and noise, for one
error in 1e9 reads, and BER = Q((split - |mean|) / sqrt(sigma_offset² + sigma_noise²)). The offset
comes from 30 fixed-seed mismatch samples of the amplifier. ngspice has no periodic noise analysis
and its devices are silent in a transient, so the model's input-referred noise is an estimate from
.noise of a clocked circuit, taken where the amplifier starts to integrate, and not a measurement
of the latch as it fires. It is 0.3 to 0.5 mV rms, against an offset sigma of 5.3 to 6.2 mV.

![Split at SAE and bit-error rate against supply, each corner and port, from the error model](plots/split_ber_vs_supply.png)

The plot shows, for each corner and port, the model's split at SAE with the split that it needs,
and the log10 of the bit-error rate, at 1.62, 1.71, 1.80, 1.89 and 1.98 V (`make shmoo` on commit
87044ac, 2026-12-26; model). The smallest split is 174.4 mV, at ss_1v62_m20 and 1.62 V, where the
amplifier needs 33.2 mV, so the margin is 141.1 mV. The largest BER over the whole range is 9.5e-210
(ff_1v98_70, 1.62 V, port B), far below 1e-9. At every point the model's split lies 4.2 to 6.1%
above the split at SAE in a transient of the extracted column. The whole table is in the
project's shmoo record (wearable-dpram, Shmoo of the error model).

## What is not characterised
- No bench measures the input setup time, the sleep entry's times in nanoseconds or the retention
  current with the port inputs switching.
- The macro's area is not given, because the periphery is not drawn. Only the slice's area is.
- The crossings of the specification's ranges (for example slow and cold at 1.98 V) were run on
  the schematic of an earlier design only, not on the extracted slice. The retention bench gets no
  operating point at the three crossings at -20 C.
