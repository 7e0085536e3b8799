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
