* Bitline precharge and equaliser
.subckt precharge BL BLB PCH_N VVDD

XMP1 BL  PCH_N VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores a written pair within 20 mV in 0.62 ns at ss (column-00)
XMP2 BLB PCH_N VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEQ BL  PCH_N BLB  VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair within 5 mV of each other in 0.59 ns at ss
.ends precharge
