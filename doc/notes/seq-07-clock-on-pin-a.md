# seq-07: a held gate pumped charge from VDD

**Symptom.** The first gated sequencer, with the clock on pin A of each OR gate, drew 73.7 nA from
VDD in retention with both clocks running and 3.0 nA with both stopped (scratch deck of the
sequencer alone at ff_1v98_70, 20 ps step bound, 2026-12-25). The flops' clocks did not move.

**Cause.** In the kit's or2 cells pin A's pfet sits next to VDD and pin B's between it and the
NOR output. With the clock on A and the gate held (B high), the node between the two pfets is
charged to VDD through A's pfet while the clock is low and pushed above VDD through its overlap
when the clock rises, and the charge lost each cycle comes back from VDD. The same deck at a 5 ps
step bound gave 79.9 nA, so the current is real and not a step artefact.

**Fix.** The clock takes pin B and the disable pin A. B's pfet then sits behind A's, which the
held disable keeps off, so the node that it couples into is cut off from VDD. The same deck at a
5 ps step bound gave 3.25 nA running against 3.03 nA stopped, and 3.09 against 3.01 nA with the
supply charge integrated as in the retention bench. The pin order is commented in the RTL. Pin
choice does not move the gate's rising delay, which goes through the NOR's parallel nfets.
