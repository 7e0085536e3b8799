# SoC timing rules

The macro's clock pins drive nothing but five always-on OR gates in its power-mode sequencer. Each
gate holds its clock high while the macro has no use for it: in retention every gate is held, so
you may leave CLKA and CLKB running while the macro keeps its data, and the retention current is
the same as with both clocks stopped. A gate opens or closes only while its clock is high, which is
what the rules below on SLEEP, the clocks and RST_N guarantee. The rules hold at every corner of
the specification's range (1.62 to 1.98 V, -20 to 70 C) with both clocks at 100 MHz and a 50% duty
cycle.

## Signals
| Pin | Comes from | Rule |
|---|---|---|
| CLKA, CLKB | the SoC's clocks, unrelated | 100 MHz at most, high and low phases at least 5 ns; every pulse whole, also where you start or stop a clock |
| SLEEP | a flop clocked by CLKA's rising edge, with no logic after it | changes only while CLKA is high: no earlier than 0.3 ns after CLKA rises and settled within 3.0 ns of it |
| RST_N | any source | asynchronous; pulses at least 2 ns wide |
| CSx, WEx, ADDRx, DINx | flops clocked by the port's clock | held at least 0.3 ns after the port's clock rises |
| READY_A, ASLEEP | the macro, CLKA domain | valid 2 ns before the next CLKA edge |
| READY_B | the macro, CLKB domain | rises in the CLKB domain; falls at e0 in the CLKA domain, so synchronise it before you use its fall |

All times are at the macro's pins.

## SLEEP
SLEEP enables and disables the sequencer's state clock directly, so it must not change while CLKA
is low. A change in the low phase can cut a pulse off CLKA and clock the state flops while SLEEP is
still moving. The macro samples SLEEP at the next CLKA rising edge (e0 for a sleep, w0 for a wake).

Entry then runs as in the table below whatever SLEEP does, and a wake starts at the first CLKA edge
after e2 that finds SLEEP low. The same rule holds while the macro wakes: you may raise SLEEP again
at any edge, and the macro goes back to retention without releasing port A.

| CLKA edge | Macro |
|---|---|
| e0 samples SLEEP high | READY_A and READY_B fall; port A's access on e0 completes |
| e1 | ISO_A, ISO_B, WLCLAMP_A, WLCLAMP_B rise; both ports' clocks are held |
| e2 | header and footer off, ASLEEP rises; the state clock is held |
| SLEEP falls | footer and header stage 0 on, without a clock edge |
| w0 | whole header on, ASLEEP falls; the wake flag starts the CLKB synchroniser |
| w0 + 1 | port A released, READY_A rises |
| second CLKB edge after the flag reaches the synchroniser | port B released, READY_B rises |

End port B's last access at least one CLKB cycle before SLEEP rises. Port A may access up to e0.

## Stopping and starting the clocks
| Clock | You may stop it | It must run |
|---|---|---|
| CLKA | once ASLEEP is high; in the awake state with no access in flight | from SLEEP's rise until ASLEEP rises, from SLEEP's fall until READY_A rises, and for two edges after RST_N rises |
| CLKB | at any time with no port B access in flight | for port B's accesses, and for two edges after w0 before READY_B can rise |

Stop and restart at either level, with whole pulses. CLKA must be running before you lower SLEEP,
because SLEEP comes from a CLKA flop and the wake needs the edge w0 after it. CLKB may be stopped
through a whole sleep and wake: port B then stays isolated with READY_B low until CLKB has given
two edges after the wake flag.

A CLKB edge that comes within the wake flag's path delay after w0 may or may not be counted,
because the flag opens the synchroniser's gate through a few gates (0.5 ns in the gate netlist on
the kit's functional models; not measured on transistors). Port B is released at the second or third CLKB edge
after w0, so plan on READY_B within three CLKB periods of w0.

## RST_N
Hold RST_N low while VDD comes up. RST_N low forces the retention state at once (header and footer
off, ISO and WLCLAMP high, READY low, ASLEEP high) whatever SLEEP is, and holds every clock gate,
so the clocks may run or stop while it is low, and SLEEP may change at any time.

Assert RST_N only in retention or while neither port has an access in flight (CSA and CSB low at
their last edges). Reset isolates both ports at once, and a port's clock may rise as its gate
closes: an access in flight is cut short, and the word that it writes is undefined.

RST_N may rise at any time. The sequencer leaves reset at the second CLKA rising edge after RST_N
rises, or the third if RST_N rises within a flop's recovery time of a CLKA edge. It stays in retention while SLEEP is
high, and wakes by the ordinary wake if SLEEP is low. From the second CLKA edge on, SLEEP follows
its rule.

## Port inputs
Each port's clock reaches its input latches through an or2_4, which adds to the time that the
inputs must be held. Both sides of each latch close one gate after the port clock. On transistors,
with the port's control behind its gate and the clock pin loaded as in the macro, no input that
changed 0.2 ns or more after the clock's rise at the pin was taken, rising or falling, at the five
corners and at the crossings, with the clock and the inputs driven through buf_2. Hold every input
at least 0.3 ns. In the macro bench WE falls 0.30 ns after its clock at the pins.

## Figures
From the whole-macro benches on sixteen extracted slices, each at its row's corner, in the
sign-off of commit bd7d8ee (`.ci/run`, 2026-12-26):

| Figure | Condition | Value |
|---|---|---|
| i_ret_na | retention, SLEEP and RST_N high, both clocks at 100 MHz, ff_1v98_70 | 18.09 nA |
| i_ret_stopped_na | retention, both clocks stopped low, ff_1v98_70 | 18.00 nA |
| i_idle_na | awake after a wake, both clocks stopped, no access, ff_1v98_70 | 10.51 uA |
| t_wake_ns | SLEEP's fall to the later port's first correct read, worst of four CLKB phases, ss_1v62_m20 | 42.14 ns (port A 32.15 ns) |
| t_access_ns | clock edge to valid DOUT, ss_1v62_m20 | 2.55 ns |
| p_active_mw | both ports at 100 MHz, A writes and B reads random data, tt_1v80_27 | 1.491 mW |
