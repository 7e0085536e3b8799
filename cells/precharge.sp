* Bitline precharge and equaliser
.subckt precharge BL BLB PCH_N VVDD

XMP1 BL  PCH_N VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ a read's pair restored in 1.9 ns at ss, 6 ns before the next edge; PCH_N's load is read power (periphery-11)
XMP2 BLB PCH_N VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMEQ BL  PCH_N BLB  VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pair within 5 mV of each other well inside the cycle at ss
.ends precharge
