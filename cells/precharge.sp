* Bitline precharge and equaliser
.subckt precharge BL BLB PCH_N VVDD

XMP1 BL  PCH_N VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores a written pair within 20 mV in about 1.5 ns at ss: the cycle leaves 7 ns, and PCH_N's load is read power (periphery-11)
XMP2 BLB PCH_N VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEQ BL  PCH_N BLB  VVDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pair within 5 mV of each other well inside the cycle at ss
.ends precharge
