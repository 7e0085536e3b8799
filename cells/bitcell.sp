* Dual-port 8T bitcell
.subckt bitcell BLA BLBA BLB BLBB WLA WLB VDD VGND VSS

* storage inverters
XPU1 Q  QB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.25: 2.7 pA/um off at ff/70 C against 32 nA at 0.15 (DR11)
XPD1 Q  QB VGND VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 2 x both ports' access widths on one node
XPU2 QB Q  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width: weak against the access pair, so the cell writes
XPD2 QB Q  VGND VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98

* port A access pair
XAA1 BLA  WLA Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum L: read margin is already 280 mV worst at sf (array-01)
XAA2 BLBA WLA QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* port B access pair
XAB1 BLB  WLB Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAB2 BLBB WLB QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitcell
