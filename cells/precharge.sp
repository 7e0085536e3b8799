* precharge: bitline precharge and equaliser, one per column and port, on VVDD.
*   BL, BLB  the port's bitline pair (about 35 fF each with the cells, wire and sense amplifier)
*   PCH_N    precharge enable, active low (from port_ctrl; on between accesses)
* Two pfets pull BL and BLB to VVDD; a third shorts the pair so that both lines end equal even
* where the pull-ups differ (mismatch) or one line starts at 0 after a write.
* Sizes: restore a fully written pair (one line at 0 V, 35 fF) to within 20 mV of VVDD and of each
* other within 1.5 ns at ss_1v62_m20. Scratch run (35 fF, a write driver and a sense amplifier on
* each line, PCH_N from a buf_8 loaded with 15 other columns): PCH_N 50% to BL within 20 mV of
* VVDD in 0.62 ns, pair within 5 mV of each other in 0.59 ns.
*   MP1, MP2  2.0/0.15  pull-ups
*   MEQ       1.0/0.15  equaliser
* Minimum length: these devices sit behind the header and do not leak in retention.
* Bodies on VVDD (the port list has no always-on supply; see the column notes).
.subckt precharge BL BLB PCH_N VVDD
XMP1 BL  PCH_N VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 BLB PCH_N VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEQ BL  PCH_N BLB  VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends precharge
