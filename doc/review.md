# Review table

Each finding of the plan's design review (DR1 to DR15, in the design review's numbering) with the
part of the project that carries its fix, and the bench, row, run or test that shows the fix
working, or the pending row where none does yet. "Shown" means the named run was made and its result
is the one stated; nothing here was checked beyond the runs named. The second part takes the cases of
the second review of the plan.

| Finding | Fix in the project | Shown by | State |
|---|---|---|---|
| DR1 write data not latched | port_ctrl latches CS, WE, ADDR, DIN, closed at the rising edge (cells/gen/port_ctrl.py) | macro bench: every input launched at edge + 0.3 ns; writes read back (row function_typical) | see the results table in the README |
| DR2 previous row fires | predecode gated by PDEN (returns to zero with ACT); WLEN through the predecode replica PDR | macro bench: the address changes every cycle, reads of every row checked | as DR1 |
| DR3 A's writes couple into B's split | slice track order BLA BLBA, VGND, BLBB BLB with its coupling capacitors; mirrored columns with 2.2 fF neighbour coupling in dpram_macro | macro bench cycles 22-61: one port writes while the other reads, CLKB stepped 0, +-0.3, +-0.6, +-1 ns | as DR1; the 20 mV coupled-differential budget is not measured on its own (pending: dr3_coupled_differential) |
| DR4 split timing, timer from the clock | timer started from the replica wordline's far end (decoder RWL, replica row load in dpram_macro) | access bench (t_access_ns); split at SAE not yet measured | the 150-250 mV split window is pending (dr4_split_window): the first cut fires later than that window |
| DR5 end of cycle races | TD latch, SAE gated by the latched WE, END after the replica wordline is low, precharge four stages after ACT (periphery-00, -03, -04) | macro bench: DOUT checked after writes on the same port; scratch runs in periphery-03 | as DR1 |
| DR6 random periphery at wake | ISO holds ACT reset at any VVDD; WLCLAMP nfets on every wordline and the replica | wake bench: starts with both ports' cycle latch set and a write latched (.ic), VVDD and bitlines at 0 | see the wake row in the README |
| DR7 sleep entry on the access edge | sequencer entry over three CLKA edges (rtl/dpram_seq.sv) | seqbench (sequencer_bench row); macro bench writes row 7 on the edge that samples SLEEP and reads it back after the wake | as DR1 |
| DR8 port B first read late or metastable | two-flop CLKB synchroniser, cleared while the CLKA flag is low | seqbench (CLKB stepped, CLKB stopped through sleep); wake bench steps CLKB over four phases and prints the later port | wake row |
| DR9 benches never reach retention | wake bench starts from the bounding state by .ic (uic), VGND and the cells' low nodes at 0.3 V, at or above holdnm's clamp equilibrium at every corner (202 tt, 260 ss, 199 ff, 213 sf, 298 fs mV, `signoff sim ... holdnm --samples 0`); retention bench prints i_ret only when C*dV/dt on VVDD and VGND is under 2% | retention and wake benches | see the wakeup and retention rows in the README; one VGND start for all corners, above the equilibrium where it is lower |
| DR10 reset straight to awake | reset forces the retention state, left only by the ordinary wake | seqbench resets in every state; every macro run starts with RST_N low over a preset pattern, and pulses RST_N low for 3 ns in retention after sleep entry (cycle 118); every row is read back on both ports after the wake that follows | as DR1 (row function at every corner) |
| DR11 short pull-ups leak | bitcell pull-ups 0.42/0.25 | DC run of one cell at ff_1v98_70 (doc/notes/array-03: 87 pA a cell, scratch); retention bench | retention row |
| DR12 header droop against leakage | header pfet_01v8 L = 0.25: stage 0 60 um, stage 1 480 um | power bench prints vvdd_droop_mv (VDD less the lowest VVDD) and vvdd_mean_droop_mv over 8 cycles of both ports' traffic; scratch decks in doc/notes/seq-03 (37.5 mV at 3 mA DC, ss_1v62_m20; 0.105 nA off at ff_1v98_70) | the mean droop is 7.3 mV at ss_1v62_m20, but the lowest VVDD dips 82 mV below VDD, over the 50 mV budget (doc/notes/benches-03-vvdd-dip.md): pending (dr12_header_droop) |
| DR13 wake, decap and rush | about 8.5 pF of decap on VVDD in dpram_macro, with the periphery under the 25 pF bound | wake bench prints vvdd_release_pct, i_wake_peak_ma (supply current from SLEEP's fall to the first READY, before any read) and i_supply_peak_ma (reads included), at every corner | t_wake_ns 42.3 ns and VVDD at release 99.5% at ss_1v62_m20; the rush peaks at 10.34 mA at ff_1v98_70, over the 10 mA budget: pending (dr13_wake_rush) |
| DR14 model's C_BL and t_SAE | not built (the error model) | none yet | pending: error_model |
| DR15 CI over its time | benches as planned | CI's run time, printed by .ci/run | the macro bench takes about 30 minutes a corner on this machine, six times its 5-minute budget (doc/notes/benches-02-macro-cost.md) |

## Second review of the plan (cases found by reading)

| Case | What was done | State |
|---|---|---|
| 1. Port B's synchroniser keeps a stale 1 through sleep | Both synchroniser flops are cleared asynchronously while the CLKA-domain wake flag is low or RST_N is low (rtl/dpram_seq.sv). The sequencer's bench sleeps with CLKB stopped before entry and restarted after wake; the stale-flop version of the RTL fails it (tests/test_seq_bench.py). The macro bench also stops CLKB from cycle 66 to 73, through the sleep. | fixed |
| 2. The function row never wakes from real retention | Every macro run now starts in retention (RST_N low, VVDD at 0 V from the start, the preset pattern) and reads all 16 words on both ports after the wake, at every corner; bit errors there count in bit_errors. The macro bench's own VGND starts at 0 V; the wake bench starts it at 0.3 V, above the clamp equilibrium of every corner (DR9). | fixed |
| 3. A checkerboard cannot show address errors | The preset pattern is word r = 1<<r in row r, read through both ports after the wake. Macro cycles 66-81 write 1<<r into row r through port A; 82-97 read all 16 words on both ports; 98-113 write the complements through port B; after the sleep and wake (cycles 124-139) both ports read all 16 rows again. | fixed (row function at every corner, 2,800 bits checked a corner) |
| 4. A write into a row the other port reads is never simulated | Macro cycles 62-65: A writes a row that B reads in the same cycle, at two CLKB phases, then the ports exchanged; the words are read back later. Not at every CLKB step. | fixed at two phases a direction |
