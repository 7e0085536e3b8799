* bitcell: 8T dual-port SRAM cell, two cross-coupled standard-threshold inverters and one
* differential nfet access pair per port.
*   BLA, BLBA  port A bitline pair (BLA on Q, BLBA on QB), gates on WLA
*   BLB, BLBB  port B bitline pair (BLB on Q, BLBB on QB), gates on WLB
*   VDD        always-on supply of the pull-ups
*   VGND       virtual ground of the pull-down sources (footer and clamp, footer_seg)
*   VSS        true ground: every nfet body and the wordline low level
* Stored '1' means Q high. Inner nodes Q and QB (benches probe x...q, x...qb).
* Sizes (scratch runs on the kit's models, figures in doc/notes/array-01-bitcell-sizing.md):
*   pull-ups   pfet_01v8 0.42/0.25: they leak in retention with gate and source on VDD, out of
*              the clamp's reach; at L=0.25 about 2.7 pA/um at ff, 70 C, 1.98 V against 32 nA/um
*              at L=0.15 (DR11). Minimum width keeps them weak against the access devices, so the
*              cell writes at every corner (static write trip 0.42 V or more on the low
*              bitline, lowest at fs; 0.68 V at sf; scratch runs, array-01).
*   pull-downs nfet_01v8 1.70/0.15: at least 2 x (0.42 + 0.42), the two access devices that load
*              one node with both wordlines on (beta ratio 2.0 by width with both ports reading).
*   access     nfet_01v8 0.42/0.15: minimum length, since the read noise margin at L=0.15 is
*              already above 300 mV nominal at every corner with both ports on (readnm; worst
*              of 20 mismatch samples 280 mV, at sf); it
*              keeps the read current (about 87 uA at fs to 204 uA at ff a port) for the split.
* Junctions: every drain and source drawn as its own contacted diffusion, ad=as=W*0.29,
* pd=ps=2*(W+0.29).
.subckt bitcell BLA BLBA BLB BLBB WLA WLB VDD VGND VSS
* cross-coupled inverters: Q = not QB, QB = not Q
XPU1 Q  QB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD1 Q  QB VGND VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XPU2 QB Q  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 QB Q  VGND VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
* port A access pair
XAA1 BLA  WLA Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAA2 BLBA WLA QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* port B access pair
XAB1 BLB  WLB Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAB2 BLBB WLB QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitcell
