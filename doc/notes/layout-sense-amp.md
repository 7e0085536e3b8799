# Sense amplifier layout

The sense amplifier (`layout/sense_amp.py`, cell `sense_amp`) is 6.50 um wide and 29.71 um tall
(193 um2). It is drawn as horizontal diffusion rows, each centred on the block's centre line
xc = 3.25 um, so that every left/right pair of the latch (DP/DN, XA/XB, YA/YB) sits mirrored about
xc. Nets that run between rows use vertical met2 tracks, and each row takes its nets from them on
short met1 bars over its own diffusion. met3 is not used.

## Floorplan

Rows from the foot to the head (y is the bottom edge of the row's diffusion):

| Row | y (um) | Devices | Diffusion, left to right |
|---|---|---|---|
| substrate tap, VSS rail | 0.15 | | |
| logic nfets, w 0.64 | 1.01 | XI1N XS3 XS4, XS8 XS7 XI2N | VSS [OUT] OUTB [YA] VSS [XA] YA, YB [XB] VSS [YB] OUT [OUTB] VSS |
| logic pfets, w 1.26 | 2.85 | XS2 XS1 XI1P, XI2P XS5 XS6 | OUTB [OUT] NA [YA] VVDD [XA] YA, YB [XB] VVDD [YB] NB [OUTB] OUT |
| precharge, w 0.42 | 6.28 | XM9, XM11, XM10 | DP [SAE] VVDD, XA [SAE] XB, VVDD [SAE] DN |
| reset, w 1 | 7.70 | XM7 XM8 | XA [SAE] VVDD [SAE] XB |
| cross pfets, w 1.5 | 9.60 | XM5 XM6 | XA [XB] VVDD [XA] XB |
| well tap, VVDD rail | 11.85 | | |
| cross nfets, w 6 | 12.91 | XM3, XM4 | DP [XB] XA, XB [XA] DN |
| tail, w 1 | 20.16 | XMT | S [SAE] VSS |
| input quad, w 6 | 21.81 | XDV1 XD1 XM1L XM2L XD3 XD4 XM2R XM1R XD2 XDV2 | VSS [d] VSS [d] DP [INP] S [INN] DN [d] VSS [d] DN [INN] S [INP] DP [d] VSS [d] VSS |
| substrate tap, VSS rail | 29.16 | | |

The logic rows share their six gates in vertical poly from the nfets to the pfets. One well covers
every pfet row and the well tap (y 2.25 to 12.44, the full width). The SAE gates of the reset and
precharge rows hang on one poly bar between the two rows, contacted at x = 1.5 under the SAE rail.
The precharge row's diffusion lies at the top of its old 0.84 um band, so that its gates still reach
that bar, and its VVDD sources drop to their bar at the band's foot in li (column-08).

## Pins

| Pin | Layer | x, y (um) | Edge |
|---|---|---|---|
| INP | met2 | 2.05, 29.61 | top, xc - 1.2 |
| INN | met2 | 2.65, 29.61 | top, xc - 0.6 |
| SAE | met1 | 0.10, 7.20 | rail across the full width, both sides |
| VVDD | met1 | 6.40, 12.055 | rail across the full width, both sides |
| VSS | met1 | 0.10, 0.355 | rail across the full width, both sides; a second rail at y 29.365 |
| OUTB | met2 | 1.20, 0.10 | bottom |
| OUT | met2 | 5.30, 0.10 | bottom |

The top edge carries only INP and INN on met2 and the head VSS rail on met1. The bottom edge carries
OUTB and OUT on met2 and the foot VSS rail. The left and right edges are crossed by the full-width
met1 rails (VSS twice, SAE, VVDD) and by the VVDD bars of the pfet rows and the tail's VSS bar, so
that abutted columns join them. The well and the tap implants also run to both side edges and merge
with a neighbour's. Inside the block, VSS joins its two rails on a met2 track at x = 0.3 and VVDD
joins its bars on a met2 track at x = 6.2.

Port B's copy is the same cell mirrored about xc. Its INP and INN then land at xc + 1.2 and
xc + 0.6, and OUT and OUTB swap sides (x = 1.2 and 5.3).

## Matching

The input pair is four fingers of 6/0.3 in the order A B B A (A is XM1L and XM1R on INP, B is XM2L
and XM2R on INN) on one diffusion 6.23 um long, 0.135 um short of each cell edge, so that a copy
abutted beside it stays 0.27 um away. Ten gates sit on it at a 0.58 um pitch, a contact column
between every two. Outside each A finger is a dummy with DP on its inner side and VSS on its outer
side (XD1, XD2), and between the B fingers are two dummies with a VSS region between them (XD3,
XD4), so that DP and DN each hold two 0.28 um regions, one dummy gate edge per region and a VSS
region beyond each dummy. A last dummy at each end (XDV1, XDV2) carries the diffusion on to the
ends. Every dummy gate is on VSS.

The PDK's length-of-diffusion stress makes a finger's current depend on its distance to each end
of the diffusion, SA and SB (gate edge to diffusion end). The schematic carries them for every
finger and every dummy that loads a net. The script prints them as it draws.

| Gate | Role | SA (um) | SB (um) |
|---|---|---|---|
| XDV1 | dummy, wholly on VSS | 0.355 | 5.575 |
| XD1 | dummy, drain on DP | 0.935 | 4.995 |
| XM1L | A, gate on INP | 1.515 | 4.415 |
| XM2L | B, gate on INN | 2.095 | 3.835 |
| XD3 | dummy, drain on DN | 2.675 | 3.255 |
| XD4 | dummy, drain on DN | 3.255 | 2.675 |
| XM2R | B, gate on INN | 3.835 | 2.095 |
| XM1R | A, gate on INP | 4.415 | 1.515 |
| XD2 | dummy, drain on DP | 4.995 | 0.935 |
| XDV2 | dummy, wholly on VSS | 5.575 | 0.355 |

The A fingers sit nearer the ends than the B fingers, which no order of a single row can avoid. One
nfet_01v8 6/0.3 at Vgs = Vds = 0.9 V, tt, on the PDK's models (scratch DC run) carries 176.7 uA
with an A finger's SA and SB and 178.1 uA with a B finger's, 1.14 mV of gate voltage at its gm. In
the previous cut, with each A finger on its own island (SA = SB = 0.29) and the B fingers sharing
one (0.29 and 0.87), the same device carried 136.6 and 150.0 uA, 12.3 mV. The 6.23 um of diffusion
is as long as the cell's width allows. The remaining systematic offset and its figures are in
column-06.

DP and DN get the same junction: 3.36 um2 from the row (half of each region to either device on
it), 5.22 um2 and 39.12 um in all with XM3 or XM4 and XM9 or XM10. S holds the two shared A-B
regions and the tail's source, 3.65 um2 and 27.7 um. The LVS keeps XD1 to XD4, because their drain
is not on VSS, and merges each pair. It drops XDV1 and XDV2, which lie wholly on VSS and load no
net, so the schematic leaves them out.

Every VSS region beside a drain's dummy holds a full li column, so that each DP and DN column
faces a VSS column across a dummy gate. The end regions take one contact at their top. Earlier
cuts of this row left DP with 0.28 to 0.48 fF more wiring than DN (column-07).

The pair's bars lie at its foot, in the order DP (y = PAIR + 0.35), S (+ 0.85), DN (+ 1.35), so
that each drain bar lies 0.5 um from the S bar. The DP and DN bars have one length (3.77 um) and
width. The DP and DN tracks (x = xc -+ 0.865) run the same length (16.8 um) from the precharge
row to the top of the DN bar, so that each track crosses the other side's bar and the S bar once.
The S track runs on under the DN bar for the same reason. The supply bars of the pfet rows and the
tail span the full width, so that both tracks cross the same bars.

Above the row, the gate pads sit in one line under one npc bar. The B pads rise on 0.29 um met1
stubs to the INN bar (y = top + 0.7), which passes over the centre dummies' pad, and the A pads
rise to the INP bar (top + 1.09). The end dummies' li joins their gates and VSS regions and rises
in met1 to the head rail, and the centre dummies' li rises on a met2 stub at xc to the same rail.

XM3/XM4 are one 6 um finger each, mirrored about xc (DP [XB] XA | XB [XA] DN). Each gate is strapped
in li to the other side's drain, XM3's above the row and XM4's below it. The DP and DN tracks pass
over their own source regions, which join them on short mirrored bars, and XA and XB leave the row
at its foot (y = N_CROSS + 0.45) to shorten their tracks. A common-centroid quad of 3 um fingers
would take four islands and 4.4 um of width, and was not drawn.

Extracted wiring, block alone (Magic with the commands of signoff's extraction, capacitance only,
sum of every coupling on the node, scratch runs on the previous cut and on this one):

| Node | Previous cut (fF) | This cut (fF) | Node | Previous cut (fF) | This cut (fF) |
|---|---|---|---|---|---|
| DP | 5.35 | 5.62 | DN | 5.29 | 5.62 |
| XA | 4.95 | 4.95 | XB | 4.94 | 4.94 |
| INP | 1.58 | 1.98 | INN | 1.18 | 1.70 |
| OUT | 2.64 | 2.64 | OUTB | 2.45 | 2.45 |
| S | 3.82 | 3.12 | SAE | 4.83 | 4.83 |

INP and INN grew by the stubs up to their bars, which now sit above the pads. The bitline (about 30
fF) swamps the difference between them. In the drawn slice (`signoff run signoff/slice.toml --only
drc,lvs,pex`, final layout) port B's amplifier gives DP 5.83 and DN 5.81 fF. Port A's gives DP 5.86
and DN 6.31 fF, because port B's bitlines and VGND pass over the DN half of port A's amplifier on
met3. The previous cut gave 5.58 and 5.97 fF there, so that imbalance is the slice's and is
unchanged. With the precharge row at 0.42 um (column-08) the same extraction gives port B's
amplifier DP 5.77 and DN 5.75 fF, port A's DP 5.80 and DN 6.25 fF.

## Estimated loads in the bench

The wire loads CXA, CXB, CDP and CDN (0.5 fF each) are not in `cells/sense_amp.sp`, because LVS
refuses ideal capacitors. The offset testbench puts them on the same nodes (XSA.XA, XSA.XB,
XSA.DP, XSA.DN). The extraction above shows about 5 to 6 fF of wiring on each of those nodes, ten
times the estimate, so the estimate should be revisited. The offset figures on this cut are in
column-06.

## What DRC and LVS taught

- A poly contact must keep 0.235 um from p+ diffusion (licon.9 with psdm.5a), more than the
  0.19 um from n+ diffusion. Gate pads next to a pfet row sit 0.35 um from the diffusion.
- Two npc squares 0.18 um apart diagonally (the tail's SAE pad and XM3's gate pad) fail npc.2
  (0.27 um). The tail sits 1.25 um above XM3 for that reason. The quad's ten pads share one npc bar.
- A met1 bar narrower than the mcon and via pads on it leaves a 0.01 um notch between two pads
  placed side by side (met1.2). Bars that carry both are drawn 0.32 um wide.
- A 0.23 um met1 stub rising from a 0.29 um mcon pad to a bar 0.14 um above the pad leaves a notch
  that fails met1.2 in both decks. The quad's gate stubs are drawn 0.29 um wide.
- A met2 via pad beside a 0.23 um track fails met2 spacing at 0.7 um pitch. The XA, XB, SAE and S
  tracks are 0.14 um wide.
- Two n implant boxes 0.02 um apart fail nsdm spacing, so each row draws one implant box over all
  its islands.
- The LVS drops a dummy whose gate, source and drain are all on VSS, and keeps one whose gate is on
  VSS and whose diffusion is on another net (12 nfets against 11 in an earlier cut with the dummies
  on S). XD1 to XD4 have a drain on DP or DN, so the schematic carries them with their junctions.

## Checks run

On this cut, in the slice (`make layout`, then `signoff run signoff/slice.toml --only drc,lvs,pex`):
zero DRC errors in the KLayout deck and in Magic, LVS matched (190 devices and 47 ports), and the
extraction ran. The slice holds port B's copy mirrored about xc, 2.2 um below port A's.
`signoff run -j 3 signoff/slice.toml` on the slice ended SIGNOFF PASS (figures in column-06). The earlier cuts were also checked alone in a scratch project (a
top cell that places the block and labels every pin, and a second one with a mirrored copy 1 um
below it), which was not rerun on this cut. Abutment with a neighbouring column was not checked.
