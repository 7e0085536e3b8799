# Sense timing on the extracted slice

## What was seen
The first access run on sixteen extracted slices (`signoff sim signoff/dpram.toml access --corner
tt_1v80_27`, 2026-12-25) still read every bit, but the smallest split at SAE fell from 218.0 mV on
the schematic (CI of the repaired circuits) to 48.8 mV, and t_access rose from 1.289 to 1.493 ns.
At ss_1v62_m20 the split was 24.3 mV, against 170.6 mV on the schematic.

## Cause
Two loads that the schematic had estimated low came in with the extraction:
- Each bitline carries 19-27 fF of wiring in the slice (BLA 18.7, BLBA 20.6, BLB 22.5, BLBB 26.7 fF
  from the extracted netlist) against the schematic's 7.2-9.6 fF. Port B's pair is the heavier,
  because it runs on over port A's amplifier.
- Each wordline carries 1.45 fF of wiring in every slice, 23 fF over sixteen, on top of the 10 fF
  between the slices. The replica wordline kept only the 10 fF, so the timer started while the
  real wordline was still rising. In a traced run at tt the real wordline crossed half supply
  90 ps after the replica, and SAE fired 60 ps later.

The timer's twelve copies of the read path had been sized on the schematic's bitline, so the window
between the wordline and SAE was about 0.1 ns.

## Fix
The replica wordline now carries the real one's wiring (10 fF between the slices plus 16 x 1.45 fF,
in cells/gen/macro.py), and the timer's first stage pulls down through four copies of the read
path instead of twelve. The slice read bench's stand-ins for the other fifteen columns carry their
wordline and SAE wiring too.

Access bench at ss_1v62_m20 on the extracted slice, one run each (`signoff sim` with a scratch
configuration that points at the changed timer or macro, 2026-12-25):

| Step | Smallest split at SAE, port A / B (mV) | Largest (mV) | t_access (ns) |
|---|---|---|---|
| as drawn, twelve copies | 24.3 (smaller port) | 36.4 | 2.260 |
| replica wordline loaded, twelve copies | 42.1 | 60.5 | 2.285 |
| and eight copies | 63.3 | 89.8 | 2.309 |
| and six copies | 118.7 / 88.9 | 125.0 | 2.331 |
| and four copies (kept) | 193.0 / 149.4 | 204.9 | 2.380 |

Four copies put port B's split at ss at the low end of the design review's 150-250 mV window, for
2.38 ns of access against the 5 ns limit. The figures at every corner come from CI. Port B stays
about 45 mV below port A because of its heavier bitlines; equal bitline loads for the two ports
would need port B's pair routed beside the amplifiers instead of over port A's.

The timer's copies do not set the active power on the extracted slice: the power bench at
tt_1v80_27 gave 1.6985 mW with twelve copies, 1.6976 mW with six and 1.699 mW (CI) with four,
against the 1.5 mW limit, so the power row's miss comes with the extracted slice itself.
