# layout-bitcell: the bitcell and its column of sixteen

The bitcell is drawn once by `bitcell(layout)` in layout/bitcell.py and stacked sixteen times by
`column(layout)`, odd rows mirrored about x. It is drawn under the kit's logic rules. Every size
is that of the bitcell schematic: pull-ups 0.42/0.25, pull-downs 1.7/0.15 in one finger each, and
the four access devices 0.42/0.15.

## Floorplan
The cell is 4.20 um wide and 3.67 um tall (pitch). Its bottom edge is the n edge, which holds the
VGND rail and a p+ substrate tap. Its top edge is the p edge, which holds the VDD rail, an n+ well
tap and the n-well that the mirrored neighbour shares. Shapes on an edge are symmetric about it, so
the mirrored neighbour draws them over the same place. The bitcell's origin is therefore its pitch
corner, and its bounding box reaches 0.33 um below and 0.385 um above the pitch.

The two inverters sit on the centre line as one strip each. The pull-down strip has Q on the left,
the shared VGND source on the centre line and QB on the right. The pull-up strip above repeats it
with VDD in the middle. The storage nodes run in li from one strip to the other, and the cross-
coupling is made in the gap between the strips by two poly contacts under one NPC, Q onto the right
gate lower down and QB onto the left gate higher up.

Port A's access pair is on the left and port B's on the right, as two short strips stacked on one
vertical gate per port. In each port the upper device reaches its own storage node in li. The lower
device (AA2 on QB, AB1 on Q) reaches the far node over a met1 row that crosses the cell. The met1 rows
are, from the bottom:

| y in the cell (um) | met1 |
|---|---|
| 0 | VGND rail (x from xc - 1.3 to xc + 1.3), VSS pad at xc + 1.8 |
| 0.48 | QB across to AA2, BLB stub |
| 0.91 | Q across to AB1 |
| 1.34 | BLBA stub |
| 1.79 | BLA stub, BLBB stub |
| 2.60 | WLA, edge to edge |
| 3.05 | WLB, edge to edge |
| 3.67 | VDD rail, edge to edge |

The met2 tracks are 0.2 um wide on a 0.6 um pitch: VDD (xc - 1.8), BLA, BLBA, VGND (xc), BLBB, BLB,
VSS (xc + 1.8). At a width of 4.2 um the pitch carries on across abutted slices, so every bitline
has a quiet line on its outer side (VDD for BLA, VSS for BLB) as well as its partner on the inner
side. The VGND rail meets its track through a via on every n edge, the VDD rail meets its track on
every p edge, and the p tap meets the VSS track on every n edge. Both kinds of tap therefore occur
once every two rows.

## Column
The column is 4.20 um by 59.38 um, with its origin at the bottom-left corner of its bounding box and
xc at x = 2.1. Row r starts at y = 0.33 + 3.67 r, so both ends of the column are n edges
with a VGND rail and a p tap. The seven met2 tracks run from y = 0 to the top. Only met1 (the 32
wordlines and the eight VDD rails), the n-well strips and NSDM cross the left and right edges.
Only the seven met2 tracks cross the top and bottom edges.

| Pin | Layer | x (um) | y (um) |
|---|---|---|---|
| VDD | met2 | 0.3 | 29.69 |
| BLA | met2 | 0.9 | 29.69 |
| BLBA | met2 | 1.5 | 29.69 |
| VGND | met2 | 2.1 | 29.69 |
| BLBB | met2 | 2.7 | 29.69 |
| BLB | met2 | 3.3 | 29.69 |
| VSS | met2 | 3.9 | 29.69 |
| WLAr, r even | met1 | 2.1 | 0.33 + 3.67 r + 2.60 |
| WLBr, r even | met1 | 2.1 | 0.33 + 3.67 r + 3.05 |
| WLAr, r odd | met1 | 2.1 | 0.33 + 3.67 (r + 1) - 2.60 |
| WLBr, r odd | met1 | 2.1 | 0.33 + 3.67 (r + 1) - 3.05 |

Each wordline reaches both side edges, so every pin can also be taken at x = 0 or x = 4.2. The pins
dict of `column()` gives every point.

## Checks
The bitcell was checked against the bitcell schematic, and the column against a schematic of
sixteen bitcells wired as in the column slice. Both were placed in a scratch project under a
top cell that carries the labels, and checked with
`signoff run CONFIG --only drc,lvs,pex`. Both decks report zero errors for both cells, and LVS
matches (8 devices, and 128 devices with 39 ports). Two columns abutted side by side also pass both
decks. The layout's drain areas differ from the schematic's estimates. The Q and QB pull-down drains
are 0.74 um² (the contact sits 0.2 um from the gate to leave room for the cross-coupling), the
shared pull-down source is 0.38 um², and each access drain is 0.42 um by 0.29 um.

## Bitline capacitance
These figures come from the column alone, extracted with `signoff extract` (Magic, capacitance
only). They are the sum over the column of each coupling to the net named, in fF.

| Bitline | Outer side | Inner side | Substrate | Own WLs | Other WLs | Q, QB | Rest | Total |
|---|---|---|---|---|---|---|---|---|
| BLA | VDD 5.31 | BLBA 5.78 | 0.85 | 1.69 | 0.57 | 1.04, 0.97 | 0.40 | 16.60 |
| BLBA | BLA 5.78 | VGND 4.78 | 1.16 | 1.18 | 0.57 | 2.93, 1.87 | 0.57 | 18.85 |
| BLBB | VGND 4.77 | BLB 4.93 | 1.43 | 0.73 | 1.99 | 2.11, 2.00 | 0.56 | 18.52 |
| BLB | BLBB 4.93 | VSS 5.13 (track and substrate) | in VSS | 0.73 | 0.59 | 2.03, 1.06 | 1.10 | 15.58 |

The slice schematic estimated 4.8 fF to ground and 2.4 fF to each neighbour for 60 um. The column
is 59.4 um tall, close to that length, but each neighbour coupling is 4.8 to 5.8 fF, twice the
estimate, because the tracks are at 0.4 um spacing over the whole height and the met1 stubs pass
under the neighbouring tracks. Everything except the partner (ground, supplies, wordlines and
storage nodes) adds up to 10.7 to 13.6 fF per line, where the estimate had 4.8 fF (BLA, BLB) and
7.2 fF (BLBA, BLBB, with the shield). The substrate alone is only 0.9 to 1.4 fF, because the met1
rows and the devices shield it. Each bitline also carries 16 access drains in the devices.

The two lines of a pair are not equal. Port A's differ by 2.3 fF (BLA 16.6, BLBA 18.9) and port B's
by 2.9 fF (BLB 15.6, BLBB 18.5), because the stubs differ in length and row. WLA couples 1.99 fF
into BLBB and 0.59 fF into BLB, about 0.09 fF of difference a row, so a WLA edge moves port B's pair
apart. Q couples more into BLBA than into BLA, so a port B write to one row moves port A's pair
apart too. By hand, for a pair near 25 fF, they come to about 6 mV and 4 mV, but they were not
simulated. They must be taken on the extracted slice against the coupled-differential budget.
Equal stubs for the two lines of a pair, on rows away from both wordlines, would remove most of both.

## What the checks taught
- Magic's licon.9 with psdm.5a needs 0.235 um from a poly contact to p diffusion (0.11 to PSDM plus
  0.125 of PSDM around the diffusion), where n diffusion needs only 0.19. The QB contact sat at
  0.19, so the pull-up strip moved up 0.045 um and the pitch grew from 3.63 um to 3.67 um.
- poly.2 (both decks): the QB pad ended 0.025 um below the 0.25 um pull-up gate on the same line,
  which left a notch on each side. The wider gate now starts at the pad.
- The pull-up gates end 0.13 um past their strip and 0.105 um from the p edge, so that mirrored
  rows keep 0.21 um between gate ends. This sets the pitch together with the cross-coupling gap.
- NSDM and PSDM must be 0.38 um wide and spaced, so they are drawn as regions that merge across the
  edges, and NSDM is notched around the p tap rather than drawn around each strip.
- In the first cut WLA ran 0.22 um above the BLA and BLBB stubs and coupled 2.9 fF into BLBB against
  0.55 fF into BLB. At 0.52 um above the stubs this falls to 1.99 fF. The pitch is unchanged
  because the rows above were free.
