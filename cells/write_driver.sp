* Bitline write driver
.subckt write_driver BL BLB D WEN VVDD VSS

* data inverter
XIDP DB D VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIDN DB D VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CDB DB VSS 0.3f $ in-cell li to two gates

* BL pulled low for D = 0
XMENL BL WEN NL  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=4.3 $ writes in 0.31 ns at sf with the other port reading the row (column-00)
XMDL  NL DB  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58

* BLB pulled low for D = 1
XMENR BLB WEN NR  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=4.3
XMDR  NR  D   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58
.ends write_driver
