# Slice assembly

`layout/slice.py` places the blocks of one column and joins them, and writes
build/layout/dpram_slice.gds and doc/plots/slice_layout.png. From the foot up, the column holds
the footer segment, port B's sense amplifier (mirrored about the centre line), port A's sense
amplifier and the sixteen bitcells. Every block shares the centre line xc, on which the VGND track
runs, so the bitline tracks of the column (BLA xc - 1.2, BLBA xc - 0.6, BLBB xc + 0.6, BLB xc + 1.2)
meet the amplifiers' input pins without a jog on port A's side.

| Block | Width x height (um) | Note |
|---|---|---|
| bitcell column | 4.20 x 59.38 | layout-bitcell |
| sense amplifier, each | 6.50 x 29.71 | layout-sense-amp |
| footer segment and clamp | 4.25 x 10.0 | below |
| slice | 7.72 x 134.96 (1,041.9 um2 by signoff) | |

## Joins

- BLA and BLBA drop straight on met2 into port A's INP and INN.
- BLB, BLBB and VGND step from met2 up to met3 in the 2.2 um under the column, pass over port A's
  amplifier (which has no met3), and BLB and BLBB step back to met2 in the 2.2 um above port B's
  amplifier. The met3 lanes are at xc (VGND), xc + 0.8 (BLBB) and xc + 1.8 (BLB), because met3's
  0.3 um spacing does not fit the 0.6 um met2 pitch.
- VGND continues on met3 over port B's amplifier and lands by via2 and via on the footer's met1
  strap.
- VSS joins in metal on a met2 spine outside the left edge: the column's VSS track over the
  column's top, both amplifiers' foot rails and the footer's tap strap. The decks' LVS refuses nets
  that meet only through the substrate.
- VVDD joins both amplifiers' rails on a met2 strap outside the right edge.

Every port of the slice is labelled on metal in the top cell.

## Footer segment

The footer (30/0.25) is four 7.5 um fingers with VSS on the outer and centre regions and VGND on
the two others. Its gates join in one poly bar above the diffusion, contacted once for FOOT_EN.
The clamp (2/0.15, diode on VGND) sits beside it, and a p+ tap strap under both carries VSS.
Drawn this way the extracted slice has 189 devices against the schematic's 178: the footer's
three more fingers, the input pairs' two more fingers each, and their four tied-off dummies.

## Checks

`signoff run signoff/slice.toml --only drc,lvs,pex` gave zero DRC errors in both decks and an LVS
match on the first assembly after the VSS spine was added. Without the spine, LVS reported that
both amplifiers' nfets reached the rest of VSS only through the substrate.

In CI's clone (2026-12-25), `make lvs JOBS=5` gave SIGNOFF PASS for the slice: zero DRC errors,
LVS matched, 239.1 fF of extracted wiring, 0 bit errors of 64 at all five corners, and the planted
fault slice_vgnd_via_missing caught by LVS (98 nets in the layout against 97).
With the amplifier's redrawn input row (layout-sense-amp-energy), CI (2026-12-25, commit e2c001a)
gave SIGNOFF PASS again with 234.7 fF of extracted wiring.
