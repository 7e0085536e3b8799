* Sense timer
.subckt timer START TAP DONE VVDD VDD VSS

* first stage, pulled down through four copies of the cell's read path
XP1 TAP START VVDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak: the copies set the fall
XNA0 TAP START TN0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ as the access device: tracks the read current; four copies give the extracted bitline its split (periphery-10)
XND0 TN0 VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.255 as=0.493 pd=3.7 ps=3.98 $ as the pull-down, held on
XNA1 TAP START TN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
XND1 TN1 VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.255 as=0.493 pd=3.7 ps=3.98
XNA2 TAP START TN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
XND2 TN2 VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.255 as=0.493 pd=3.7 ps=3.98
XNA3 TAP START TN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
XND3 TN3 VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.255 as=0.493 pd=3.7 ps=3.98

* rest of the chain, for the write's wordline
XP2 T2   TAP VVDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 T2   TAP VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 T3   T2  VVDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 T3   T2  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 DONE T3  VVDD VDD sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.06 ps=4.06 $ ~20 um back to port_ctrl
XN4 DONE T3  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire
C1 TAP  VSS 4f $ ~20 um of metal1 to port_ctrl
C2 DONE VSS 4f $ ~20 um of metal1 to port_ctrl
.ends timer
