* sense_amp: StrongARM latch sense amplifier followed by an SR latch that holds the decision.
* One per bit and port, on the switched periphery supply VVDD (off in retention).
*   INP, INN  bitline pair (precharged to VVDD; a read pulls one line down 150-250 mV at ss/sf)
*   SAE       sense enable from the port's timer through a buffer; low = precharge, high = decide
*   OUT, OUTB SR-latch outputs, held while SAE is low; OUT = 1 when INP > INN
* Operation: with SAE low, pfets hold both latch nodes (XA, XB) and both input-pair drains (DP, DN)
* at VVDD and short XA to XB, so the SR latch sees "no change" and holds. SAE high turns on the
* tail; the side whose input is higher discharges its drain and latch node first, the
* cross-coupled pairs regenerate, and the low latch node sets the SR latch (XA low -> OUT = 1).
* The SR latch is a NOR latch behind two inverters, not a NAND latch on XA/XB: a NAND's input
* capacitance depends on its other input (the stored state), which loaded XA and XB unequally and
* gave a data-dependent offset in the first cut (doc/notes/column-01-sa-memory.md).
* Sizes (offset figures from gate-shift runs of benches/senseamp.sp, scratch, nominal models):
*   input pair  12/0.3 nfet_01v8: kit Vth mismatch 3.36 mV*um/sqrt(WL) a device (times the kit's
*               short-channel factor, 1.19 here): 2.97 mV sigma for the pair.
*   latch nfets 6/0.25 (doc/notes/column-03-latch-offset.md): at a common mode 0.1 V below
*               VVDD the input pair leaves saturation about when these turn on, so their
*               mismatch reaches the input divided by only 1.8 (tt, ff) to 2.8 (ss): 4.9 mV
*               sigma for the pair, about 2.7 mV at the input (4.0-4.6 mV in all). A wider,
*               shorter pair refers less of its mismatch (gm3 against gm1); a longer one more.
*   tail        1/0.15: weaker than the input pair so that the pair's overdrive stays low; 2/0.15
*               raised the latch share by 20%, 0.5/0.15 did not decide within 0.5 ns at ss.
*   latch pfets 1.5/0.15, reset pfets 1.0 (XA, XB) and 0.84 (DP, DN, XA-XB equaliser) at minimum
*               length: restore all four nodes while SAE is low (0.9 ns in the bench) at ss.
*   inverters pfet 1.26 / nfet 0.64, NOR latch pfets 1.26 (stacked), nfets 0.64: flip the SR
*               latch soon after the decision (column-02); drive the dout_latch.
*   Delay, SAE 50% to OUT 50%, 20 mV input (scratch): 0.43 ns tt, 0.62 ns ss_1v62_m20, 0.33 ns
*   ff_1v98_70, 0.50 ns sf_1v62_m20, 0.58 ns fs_1v62_70. SAE must stay high >= 1 ns at ss.
* Matched devices (input pair, latch pairs, reset pairs, inverters) are separate instances, since
* m= copies share one mismatch draw. Every pfet body is on VVDD: the port list has no always-on
* supply (see doc/notes/column-00-design.md). 24 transistors.
* Wire loads: 0.5 fF on each latch node and input-pair drain (in-cell li/m1, estimated; equal on
* both sides so that they add no offset).
.subckt sense_amp INP INN SAE OUT OUTB VVDD VSS
* tail (clocked); 1/0.15 keeps the input pair near saturation at the high read common mode
XMT S SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58
* input pair: sets the offset; drawn later as a common-centroid (ABBA) quad with dummies
XM1 DP INP S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=1.8 as=1.8 pd=24.3 ps=24.3
XM2 DN INN S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=1.8 as=1.8 pd=24.3 ps=24.3
* cross-coupled nfets, stacked on the input pair: the second offset source (see header)
XM3 XA XB DP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=0.9 pd=12.58 ps=12.3
XM4 XB XA DN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=0.9 pd=12.58 ps=12.3
* cross-coupled pfets: turn on only after the decision, offset share < 0.1 mV/10 mV
XM5 XA XB VVDD VVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 XB XA VVDD VVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* precharge of the latch nodes and the input-pair drains while SAE is low
XM7 XA SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 XB SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 DP SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 DN SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* equaliser across the latch nodes while SAE is low: removes the previous decision's residue
XM11 XA SAE XB VVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* isolation inverters: the SR latch's input load depends on its state; behind these inverters
* both latch nodes see the same load whatever the last decision was (no data-dependent offset)
XI1P YA XA VVDD VVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XI1N YA XA VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XI2P YB XB VVDD VVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XI2N YB XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* NOR SR latch: YA high sets OUT, YB high resets it; both low (SAE low) holds
*   OUTB = NOR(YA, OUT), OUT = NOR(YB, OUTB)
XS1  NA   YA   VVDD VVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=2.82
XS2  OUTB OUT  NA   VVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=2.82 ps=3.1
XS3 OUTB YA VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XS4 OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XS5  NB   YB   VVDD VVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=2.82
XS6  OUT  OUTB NB   VVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=2.82 ps=3.1
XS7 OUT YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XS8 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* estimated local wire loads (equal on both sides)
CXA XA VSS 0.5f
CXB XB VSS 0.5f
CDP DP VSS 0.5f
CDN DN VSS 0.5f
.ends sense_amp
