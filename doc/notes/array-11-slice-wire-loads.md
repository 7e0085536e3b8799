# array-11: the slice's estimated wire loads

Until the slice is drawn and extracted, `cells/dpram_slice.sp` carries kit-free capacitors for its
bitline wiring. They are removed once the slice's extracted netlist takes their place.

The geometry assumed is a cell pitch of 2.7 um along the column (the 8T dual-port cell under logic
rules), so 16 cells take 43 um, plus about 17 um down to the sense amplifiers' inputs: 60 um of
bitline. The four bitlines run on met2 at minimum width and space in the track order of DR3
(BLA BLBA | VGND shield | BLBB BLB), with met1 wordline and ground straps below and met3 above.

| Load | Estimate | Value a line |
|---|---|---|
| Bitline to ground (area and fringe to the layers above and below) | 0.08 fF/um x 60 um | 4.8 fF |
| Neighbouring met2 track at minimum space | 0.04 fF/um x 60 um | 2.4 fF |

The in-slice couplings are BLA to BLBA and BLBB to BLB (within one port's pair) and BLBA and BLBB to
the VGND shield, so that a full-swing write on one port's pair does not couple into the other port's
split. The outer tracks (BLA, BLB) face the mirrored neighbouring column's BLA or BLB, and the macro,
not the slice, adds those capacitors (2.2 fF each, `cells/gen/macro.py`). Device capacitance (the 16
access drains, the sense amplifiers' gates) is in the transistors themselves.

Cell r's storage nodes are XRr.Q and XRr.QB; QA is high when BLA > BLBA, that is when the read cell
stores 1.
