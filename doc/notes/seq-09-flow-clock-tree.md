# seq-09: the flow's tree builder and the clock gates

**Symptom.** `make -C rtl seqflow` failed in the clock tree step twice on the gated sequencer
(2026-12-25).
1. With each port clock gated by a nor2_2 and a clkinv_4, OpenROAD crashed (signal 11 in
   `TritonCTS::separateMacroRegSinks`) while it walked CLKA's tree.
2. With the gates marked dont_touch, as the output drivers are, the tree builder stopped with
   ODB-0370, "Attempt to disconnect term A of dont_touch instance u_gstate".

**Cause.** 1. The tree builder takes an inverter on a clock net as part of the tree and follows its
output net to that net's first input pin. CLKA_PORT leaves the block through an output port and
has no input pin, so the builder dereferenced a null pointer. `set_sense -stop_propagation` on the
gate's pins did not stop the walk. 2. The builder puts its buffers between the clock pin and the
gates, so it must reconnect each gate's clock input.

**Fix.** Each port clock is gated by one or2_4, which the builder takes as a sink and whose output
net it skips with a warning (CTS-0041, no sinks). The or2_4 adds about 50 ps to the port latches'
hold time against the NOR and inverter (scratch deck, ss_1v62_m20), which the 0.3 ns launch of the
benches still covers (seq-06). The gates are named cg_* rather than u_*, so `flow/seq/keep.tcl`
leaves them free; the routed netlist keeps their sizes (or2_1 and or2_4 in `6_final.v`), because
the flow resizes no clock gate.

## Buffers ahead of the gates
**Symptom.** With the or2 gates in place the flow still built a tree on CLKA and CLKB themselves:
`clkbuf_0_CLKA`, two `clkbuf_1_*_f_CLKA` and the same on CLKB, plus a chain of five clkbuf_8 on
CLKB that the builder added to balance port B's tree (routed netlist `6_final.v`, 2026-12-25).
They sit between the pins and the gates, so in a routed build they would switch in retention,
although the simulated netlist (Yosys, before any tree) has none of them.

**Cause.** The tree builder takes every net of a defined clock, the pin nets included, and the
gates are sinks of the pin nets.

**Fix.** `flow/seq/config.mk` passes `-clk_nets "rst_clk state_clk sync_clk"` to the tree builder
(CTS_ARGS, with the flow's two default options), so that trees are built only after the gates. In
`6_final.v` CLKA now reaches cg_rst, cg_state and cg_porta, and CLKB reaches cg_sync and cg_portb,
directly, and every clkbuf is on a gated net. `make -C rtl seqflow` then gave setup slack 1.111 ns,
hold slack 0.090 ns and 0 route violations.
