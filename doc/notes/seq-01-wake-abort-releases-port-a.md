# seq-01: SLEEP during wake released port A's isolation early

**Symptom.** With WAKE_CYCLES = 3 the bench reported "port A released too early after w0": when an
edge after w0 sampled SLEEP = 1 before port A's release, ISO_A and WLCLAMP_A fell for one cycle.
With the default WAKE_CYCLES = 1 the same edge is the release edge, so the bench at the default did
not show it.

**Cause.** The edge was taken as an ordinary e0 (state E0: READY low, ISO and WLCLAMP off), which
assumes the port was released before. Coming from WAKE it had not been: the header had been fully
on for fewer than WAKE_CYCLES edges, so ISO released a periphery whose VVDD had not been shown
settled (DR6).

**Fix.** A sixth state, E0H (the E0 flops with hold_a = 1): an e0 taken in WAKE keeps port A
isolated and clamped, and goes on to e1 as usual. In the next-state equations this is
`hold_a_d = !bok || (hold_a && (SLEEP || !wake_done))`. The reference model carries the same rule
(`a_held`). The bench now runs the RTL at WAKE_CYCLES 1 and 3; both give failures = 0.
