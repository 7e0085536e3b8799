# seq-04: races found in the sequencer's own bench

Bench faults, not design faults; kept because each made a correct design look wrong.

- **Strobe in the stimulus's time step.** Strobes every 0.25 ns fell in the same time step as an
  RST_N change and read a stale "time since last event"; the property "RST_N low means retention"
  failed on a design that was right. Fix: strobes offset 13 ps from the stimulus grid.
- **RST_N released on a CLKA edge.** A reset pulse of 8.0 ns from edge + 2.0 ended exactly on an
  edge: the RTL's flop clocked, the kit's UDP flop did not, and the gate run failed against the
  model. It is a recovery violation whose outcome no model can predict. Fix: no pulse ends on an
  edge (8.3 ns; random lengths end on a 50 ps offset); seq-00 states the rule.
- **Edge counting in the same step as the release.** "Port A released too early" counted CLKA
  edges in the same time step as ISO_A's fall; the order was undefined. Fix: edge times are
  recorded and counted 50 ps after the fall.
- **Truncated unknown count.** The vector of outputs was one bit wider than its variable, so the
  top output was never checked for X. Fix: 11 bits, and a pytest case that a synchroniser without
  reset gives unknown_outputs > 0.
- **Retention watch polled on the stimulus grid.** The watch of seq-06 was switched on and off by
  a loop every 0.05 ns on the grid of the stimulus, so in the time step of a SLEEP or RST_N change
  it could still be on, and the gate netlist's first response to the change counted as a failure
  (1,139 of them). Fix: the loop runs 13 ps off the grid, and a change of a watched net is checked
  again once its time step is over, against the time of the last SLEEP, RST_N or model change.
