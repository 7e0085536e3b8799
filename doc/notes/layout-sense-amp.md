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
| precharge, w 0.84 | 5.86 | XM9, XM11, XM10 | DP [SAE] VVDD, XA [SAE] XB, VVDD [SAE] DN |
| reset, w 1 | 7.70 | XM7 XM8 | XA [SAE] VVDD [SAE] XB |
| cross pfets, w 1.5 | 9.60 | XM5 XM6 | XA [XB] VVDD [XA] XB |
| well tap, VVDD rail | 11.85 | | |
| cross nfets, w 6 | 12.91 | XM3, XM4 | DP [XB] XA, XB [XA] DN |
| tail, w 1 | 20.16 | XMT | S [SAE] VSS |
| input pair, w 6 | 21.81 | dummy, XM1, XM2 XM2, XM1, dummy | VSS [d] VSS, S [INP] DP, DN [INN] S [INN] DN, DP [INP] S, VSS [d] VSS |
| substrate tap, VSS rail | 29.16 | | |

The logic rows share their six gates in vertical poly from the nfets to the pfets. One well covers
every pfet row and the well tap (y 2.25 to 12.44, the full width). The SAE gates of the reset and
precharge rows hang on one poly bar between the two rows, contacted at x = 1.5 under the SAE rail.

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

The input pair is four 6 um fingers of l 0.3 in the order A B B A (A is XM1 on INP, B is XM2 on
INN) on three islands: S [A] DP | DN [B] S [B] DN | DP [A] S. The two B fingers share their source
region, and every drain region is the end of an island that faces a drain of the other side across
a 0.27 um gap. DP and DN therefore get the same junction (two 0.29 um ends each, 3.48 um2 from the
pair and 1.74 um2 from XM3 or XM4, 5.46 um2 and 40 um in all). The row is mirrored about xc.

The dummies are islands of their own, VSS [d] VSS, with gate and both sides joined in li over the
gate and taken to the head VSS rail in met1. A column would otherwise stand 0.12 um from its own
gate pad's li. The LVS drops the dummies, and they load no node of the amplifier. The earlier cut had the dummies on S, sharing the outer islands with the sources, which
put 18.6 um2 of junction and 3.6 um2 of dummy gate on S. S now holds 5.45 um2 (two 1.74 um2 ends,
the shared 1.68 um2 middle and the tail's 0.29 um2) and no gate. The reasons and the energy figures
are in the note on the amplifier's energy per decision.

The pair's bars lie at its foot, in the order DP (y = PAIR + 0.35), S (+ 0.85), DN (+ 1.35), so that
each drain bar lies 0.5 um from the S bar. The DP and DN bars have one length (2.59 um) and width.
The DP and DN tracks (x = xc -+ 0.865) sit in the pair's DP | DN and DN | DP gaps and run the same
length (16.8 um) from the precharge row to the top of the DN bar, so that each track crosses the
other side's bar and the S bar once. The S track runs on under the DN bar for the same reason. The
supply bars of the pfet rows and the tail span the full width, so that both tracks cross the same
bars.

XM3/XM4 are one 6 um finger each, mirrored about xc (DP [XB] XA | XB [XA] DN). Each gate is strapped
in li to the other side's drain, XM3's above the row and XM4's below it. The DP and DN tracks pass
over their own source regions, which join them on short mirrored bars, and XA and XB leave the row
at its foot (y = N_CROSS + 0.45) to shorten their tracks. A common-centroid quad of 3 um fingers
would take four islands and 4.4 um of width, and was not drawn.

Extracted wiring (Magic, capacitance only, sum of every coupling on the node, block alone):

| Node | Wiring (fF) | Node | Wiring (fF) |
|---|---|---|---|
| DP | 5.35 | DN | 5.29 |
| XA | 4.95 | XB | 4.94 |
| YA | 0.88 | YB | 0.88 |
| INP | 1.58 | INN | 1.18 |
| OUT | 2.64 | OUTB | 2.45 |
| S | 3.82 | SAE | 4.83 |

INP is heavier than INN because the INP bar joins the outer fingers over the INN bar and both pins sit
left of xc. The bitline (about 30 fF) swamps the difference. DP couples more to VSS (the track at
x = 0.3) and DN more to VVDD (the track at x = 6.2), and the two nearly cancel. In the drawn slice,
port A's DN carries 0.39 fF more than its DP (5.97 against 5.58 fF), because port B's bitlines and
VGND pass over the DN half of port A's amplifier on met3. Port B's amplifier, which has no met3 over
it, gives 5.55 and 5.47 fF.

A cut before this one placed the dummies on islands of their own, tied to VSS, with the pair as two
islands DP S DN | DN S DP. The extraction then gave DP 5.48 fF and DN 5.03 fF, because the outer DP
drains faced the VSS dummies while the inner DN drains faced each other. To size that error, the
offset deck of sample 1 was rerun with the PDK's spinit (offset -12.5 mV as in the sign-off run).
Adding 0.53 fF to DP moved the offset to -8.75 mV, and adding 0.12 fF to XB moved it to -15.0 mV.
The bench resolves 2.5 mV, so a few tenths of a femtofarad between the sides are worth millivolts,
and every drain region now faces a drain of the other side.

## Estimated loads in the bench

The wire loads CXA, CXB, CDP and CDN (0.5 fF each) are no longer in `cells/sense_amp.sp`, because
LVS refuses ideal capacitors. The offset testbench puts them on the same nodes (XSA.XA, XSA.XB,
XSA.DP, XSA.DN). The mismatch run
`signoff sim signoff/dpram.toml senseamp --corner tt_1v80_27 --samples 30 -j 2` gave a sigma of
7.30 mV, the same as before the move. With the drawn junctions in the schematic (DP and DN 5.46 um2)
the same run gives 6.83 mV, and 6.07 mV at ss_1v62_m20. The extraction above shows about 5.3 fF of
wiring on each of those nodes, ten times the estimate, so the estimate should be revisited.

## What DRC and LVS taught

- A poly contact must keep 0.235 um from p+ diffusion (licon.9 with psdm.5a), more than the
  0.19 um from n+ diffusion. Gate pads next to a pfet row sit 0.35 um from the diffusion.
- Two npc squares 0.18 um apart diagonally (the tail's SAE pad and XM3's gate pad) fail npc.2
  (0.27 um). The tail sits 1.25 um above XM3 for that reason. The pair's six pads share one npc bar.
- A met1 bar narrower than the mcon and via pads on it leaves a 0.01 um notch between two pads
  placed side by side (met1.2). Bars that carry both are drawn 0.32 um wide.
- A met2 via pad beside a 0.23 um track fails met2 spacing at 0.7 um pitch. The XA, XB, SAE and S
  tracks are 0.14 um wide.
- Two n implant boxes 0.02 um apart fail nsdm spacing, so each row draws one implant box over all
  its islands.
- The LVS dropped the dummies when gate, source and drain were all VSS, and kept them (12 nfets
  against 11) when the gate was on VSS and the diffusion on S. A dummy is therefore either wholly
  on S or wholly on VSS, and this cut puts it on VSS.

## Checks run

In a scratch project (a top cell that places the block and labels every pin from `pins`, and the
schematic `cells/sense_amp.sp` under the top cell's name):

    signoff run signoff/t.toml --only drc,lvs,pex

DRC gave zero errors in the KLayout deck and in Magic, LVS matched, and the extraction ran. A second
top cell with the block at y = 30.71 um and its copy mirrored about xc at y = 0 (1 um between them)
gave zero DRC errors in both decks. Both were rerun on the present cut with the same results, and
`signoff run -j 5 signoff/slice.toml` on the slice that holds it ended SIGNOFF PASS. Abutment with a
neighbouring column was not checked.
