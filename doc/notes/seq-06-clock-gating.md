# seq-06: clock gating in retention

In retention no clock may switch a node inside the macro, whatever the SoC does with CLKA and CLKB
(design review R5). Before this change CLKA and CLKB reached the sequencer's nine flops and both
port controls directly, and the review measured 9.88 uA from VDD in the sequencer alone with both
clocks running at ff_1v98_70.

## Gates
Five always-on kit cells on VDD, instantiated in `rtl/dpram_seq.sv` so that synthesis keeps them,
stand between the clock pins and everything that they clock. Each is an OR gate that holds its
output high while its disable input is high. The flops are rising-edge, so a clock held high
carries no edge, and a disable that changes while the clock is high cuts no pulse.

| Gate | Cell | Clock | Drives | Held high while | Its disable changes |
|---|---|---|---|---|---|
| cg_rst | or2_1 | CLKA | the reset synchroniser (2 flops) | RST_N is low, or the synchroniser has released (rst_a_n high) | rst_a_n just after its own edge; RST_N at any time |
| cg_state | or2_1 | CLKA | the state flops (5, and the wake counter) | in reset (rst_a_n low), in OFF with SLEEP high, in ACTIVE with SLEEP low | SLEEP while CLKA is high (SoC rule); the flops just after their own edge; rst_a_n in reset |
| cg_sync | or2_1 | CLKB | the CLKB synchroniser (2 flops) | the wake flag and the first flop are both low, or port B is released | rel_b just after its own edge; the wake flag at w0 and e1 (CLKA domain) |
| cg_porta | or2_4 | CLKA | port_ctrl A (CLKA_PORT) | ISO_A is high (hold_a) | hold_a just after a CLKA edge; at once on reset |
| cg_portb | or2_4 | CLKB | port_ctrl B (CLKB_PORT) | ISO_B is high (hold_b) | rel_b just after a CLKB edge; cleared at e1 or on reset |

In retention every gate is held, with RST_N high or low. In ACTIVE only the two port gates pass
their clocks, because the state flops need an edge only once SLEEP asks for entry. This keeps the
sequencer's clock power out of the active power row, which the port gates' own power adds to.

The clock goes to pin B of each gate, not pin A (seq-07). The port gates are or2_4 because the
gate's delay adds to the hold time of the port latches. A NOR with a strong inverter was faster
but crashed the flow's tree builder (seq-09).

## Runts
An OR gate can pass a runt only when its disable changes while its clock is low or within a gate
delay of a clock edge. Each case:

| Case | When | Why it is harmless |
|---|---|---|
| SLEEP into cg_state | every sleep and wake | SLEEP comes from a CLKA flop and must settle while CLKA is high, before it falls (SoC timing rules). STA checks it as a clock gating check. |
| the sequencer's own flops | every edge | They change just after the edge of the gate that they disable, while that clock is high. |
| wake flag rising into cg_sync | w0, every wake | The flag is in the CLKA domain. If CLKB is low the gated clock falls early, which is no edge. If CLKB rises within the enable path's delay, the gate can pass a short low pulse and then a rising edge. It reaches only the synchroniser: its first flop's D (the flag) and clear are changing at that moment anyway, and it has a whole CLKB period to resolve before the second flop samples it. The second flop holds 0 with D at 0, so no pulse can change it. Port B's release moves by at most one CLKB cycle, as for any flag that arrives near a CLKB edge. |
| wake flag falling at e1 | every sleep | The low flag clears both synchroniser flops. If port B was released, rel_b holds the gate shut until the clear. If the clear empties rel_b before the first flop, the gate can open for a moment and pass a pulse onto flops that the low flag holds in clear until the next w0. |
| ISO_B rising at e1 into cg_portb | every sleep | ISO_B rises asynchronously to CLKB. With CLKB low the port clock rises early (or pulses low once if CLKB is falling at that moment). Port B's control is idle: READY_B fell at e0, a CLKA cycle before, the SoC ended port B's accesses a CLKB cycle before SLEEP rose, and ISO_B gates the cycle start. The extra edge closes its input latches with CS low and starts nothing. |
| RST_N falling | reset | cg_rst and cg_state close, so their clocks may rise at once. The flops behind them are cleared by the same event directly (RST_N clears the reset synchroniser, rst_a_n the state flops), through fewer gates than the enable path, and stay cleared. hold_a and hold_b rise asynchronously, so a port's clock may rise early, which is why RST_N may fall only while both ports are idle or in retention. |
| RST_N rising | reset release | cg_rst opens asynchronously. A runt at a CLKA edge reaches only the reset synchroniser, whose first flop's D (RST_N) and clear are changing anyway, and whose second flop holds 0 with D at 0. The release moves by one CLKA cycle either way, as it did before the gates. |

The gates make the wake flag reach the CLKB synchroniser later than its D input: a CLKB edge
within the enable path's delay after w0 is not counted. In the gate netlist on the kit's functional
models (0.1 ns a cell) that delay is about 0.5 ns, so the bench widens its model's window of doubt
for the gates from 0.2 to 0.6 ns. On transistors it moves port B's release by at most one CLKB
cycle, which the wake timeline's worst case already holds.

## Bench
seqbench (`make -C rtl seqbench`) checks every output against the reference model as before, and
also:
- CLKA_PORT = CLKA | ISO_A and CLKB_PORT = CLKB | ISO_B at every strobe.
- A retention watch. Whenever the model is in OFF with RST_N low, or with SLEEP high and the reset
  released, and 0.5 ns have passed since SLEEP, RST_N or the model last changed, any change of a
  watched net is a failure. The runner writes the list from the design: for the RTL the clock of
  every `always_ff` and the two port clocks; for the gate netlist every net but the inputs, which
  it checks includes every flop's clock pin. Each run prints the nets watched and the CLKA and CLKB
  edges seen while watching, and the runner fails a run that watched no net or saw no edge of
  either clock.
- New scenarios: SLEEP rising and falling at 0.3, 0.8, 1.5, 2.5, 3.5 and 4.3 ns after a CLKA edge;
  CLKB stopped low and high during entry and in retention, restarted in retention and during the
  wake; RST_N held low for 80 ns with both clocks running, SLEEP high and low; SLEEP at random
  points of the high phase in the random run.

A bench race was met on the way: the watch flagged nets that changed in the same time step as
SLEEP or RST_N, because it was polled on the stimulus grid before the change was seen. It now polls
13 ps off the grid, and a change is checked again once its time step is over (seq-04).

## What was run
Every figure below is from 2026-12-25.

- `make -C rtl seqbench`: RTL at WAKE_CYCLES 1 and 3 and the gate netlist, 61,595, 65,980 and
  61,595 compared strobes; failures = 0, unknown_outputs = 0. The watch saw 5 nets (RTL) and 40
  nets (gates), with 367 CLKA and 259-261 CLKB edges while watching, and no change.
- Mutants of the RTL (scratch, WAKE_CYCLES 1): the state flops on CLKA, CLKA_PORT not gated, the
  state gate open in OFF, the reset gate open while RST_N is low. Each failed the watch (742,
  17,208, 646 and 96 failures). The third is kept as a pytest case. The planted fault
  `tests/faults/seq_sync_not_cleared.patch`, rebased, gives 169,152 failures over the three runs:
  without the clear nothing takes port B's release back, because the synchroniser's clock stops
  once port B is released.
- `make -C rtl seqflow` (about 56 s): setup_slack_ns = 0.776, hold_slack_ns = 0.141,
  route_violations = 0 (before the gates 1.498 and 0.124). OpenSTA infers a clock gating check on
  each gate: SLEEP, with its 3.0 ns input delay, reaches cg_state 1.63 ns before CLKA falls at the
  slow corner. The worst setup path is now HDR_N[1], whose flop's clock passes the gate and the
  flow's tree. The tree builder puts clock buffers on CLKA and CLKB ahead of the gates (20 clkbuf_8
  and 2 clkbuf_1 in all, with 3 dlygate4sd3_1 for hold); none is in the simulated netlist, where
  the pins drive the gates directly. A physical build of the macro must keep every buffer after the
  gates, or that buffer switches in retention.
- Scratch deck, the sequencer's SPICE netlist alone at ff_1v98_70 (inputs through buf_4 and buf_2,
  outputs loaded as in the SDC, 25 fF on each port clock), supply charge integrated as in the
  retention bench: 3.09 nA from VDD in retention with both clocks at 100 MHz, 3.01 nA with both
  stopped (the review's 9.88 uA and 2.6 nA before the gates).
- Scratch deck, port_ctrl's address latch behind the gate, clock pin loaded by two or2_1 and one
  or2_4 as in the macro, address through a buf_2: the address may change from 0.17-0.19 ns after
  CLKA's rise at the pin at ss_1v62_m20 and sf_1v62_m20 without being caught (0.02-0.04 ns with
  no gate). The benches launch inputs 0.3 ns after the edge.
- Whole macro on sixteen extracted slices, `signoff sim signoff/dpram.toml BENCH --corner CORNER`,
  once each after the design was final, with the figures before the gates from the last CI
  (commit e2c001a):

  | Bench, corner | Figure | Before | With the gates | CPU |
  |---|---|---|---|---|
  | retention, ff_1v98_70 | i_ret_na, clocks running | (not measured) | 17.838 nA | 3.5 min |
  | retention, ff_1v98_70 | i_ret_stopped_na | 17.39 nA (RST_N and clocks low) | 17.743 nA | |
  | retention, ff_1v98_70 | i_idle_na | (not measured) | 10,427 nA | |
  | wake, ss_1v62_m20 | t_wake_ns (port A) | 41.89 ns | 42.039 ns (32.048 ns) | 7.5 min |
  | access, ss_1v62_m20 | t_access_ns | 2.309 ns | 2.473 ns | 5.6 min |
  | power, tt_1v80_27 | p_active_mw | 1.475 mW | 1.477 mW | 3.8 min |

  The port gates and their 10 fF wires add to the active power, while the sequencer's flops, with
  no clock in ACTIVE, no longer draw theirs; the two were not measured apart. The wake bench's VVDD at release was
  99.68 % and its rush 3.80 mA; the access bench's smallest split at SAE 151.6 mV (port B); the
  power bench read 128 bits without error and its lowest VVDD was 50.2 mV below VDD. The SoC's
  rules are in SoC timing rules.
- Not run: the synchroniser's MTBF with the gate; the gate netlist with SDF timing; a transistor
  run of the runt cases.
