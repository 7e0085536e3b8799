# periphery-09: no access starts on the sleep-entry edge

In the first cut a cycle started on GO = CS latched and not ISO. ISO rises from a sequencer flop
that switches at e1 itself, so an access on e1 still started: at tt a write to row 9 on e1 drove
BLBA0 to 0 V and a 0.89 V runt on WL9 (design review R1).

READY now enters each port_ctrl as a pin and is latched with CS, WE and the address: transparent
while CLK is low and the port idle, closed by the rising edge. GO = CS & READY latched & !ISO. The
sequencer drops READY at e0 plus its clock-to-Q, while the latches are closed, so e0's access runs
and the latch takes READY = 0 during the following clock-low phase: the access on e1 sees READY low
and starts nothing. On wake the sequencer raises READY with ISO's fall, and the first access is
accepted on the next edge, as before.

## Scratch runs
A copy of the macro deck with its own program (stimulus module of the benches): wake as in the
benches, reads on both ports at edge 6, SLEEP launched after edge 6 so that edge 7 is e0, a port-A
write of 1234 to row 5 on e0, and on e1 (edge 8) a port-A write of ffff to row 9 and a port-B write
of 5555 to row 10 (both rows preset to 5555 and aaaa). trtol=1, 2026-12-24.

| Corner | e0 to e1: row 5 | e1 to e2: highest wordline | ACT, SAE, WEN | lowest bitline | rows 5, 9, 10 at the end |
|---|---|---|---|---|---|
| tt_1v80_27 | written | 5 mV (WLB2) | below 5 mV | 1796 mV (VVDD 1796-1801 mV) | 1234, 5555, aaaa |
| ff_1v98_70 | written | 6 mV (WLB2) | below 6 mV | 1975 mV (VVDD 1974-1981 mV) | 1234, 5555, aaaa |

READY_A fell at 80.46 ns (tt) and 80.35 ns (ff), ISO_A rose at 90.64 and 90.49 ns.
