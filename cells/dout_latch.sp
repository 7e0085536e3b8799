* dout_latch: output stage from the sense amplifier's SR latch to the macro's output path.
* On VVDD (off in retention; the always-on isolation cell after it then holds the pin at 0).
*   Q, QB  the sense amplifier's OUT and OUTB (a NOR SR latch that holds between reads)
*   DOUT   = Q; drives sky130_fd_sc_hd__lpflow_inputiso0p_1 (input A) and about 20 fF of wire
* The data are held by the SR latch while SAE is low, so this stage stores nothing itself. It is a
* split-gate driver: the pull-up is on when Q = 1 (through the inverter QI) and the pull-down when
* QB = 1, so DOUT = Q in both steady states. The NOR latch passes through Q = QB = 0 when both
* StrongARM nodes dip together before a near-balanced decision; then both drivers are off and DOUT
* keeps its old level on its load (no crowbar current, no glitch toward the pin).
* Sizes (the slow case is ss_1v62_m20, about 22 fF of load):
*   MP  2.0/0.15  pull-up, MN 1.0/0.15 pull-down: about 0.1 ns to mid-rail each into 22 fF at ss
*   inverter Q -> QI 0.84/0.42: minimum nfet, one gate load on Q; QB sees one gate (MN)
* The loads on OUT and OUTB differ; that does not move the offset, since the sense amplifier's
* inverters isolate its latch nodes from the SR latch.
.subckt dout_latch Q QB DOUT VVDD VSS
XI1P QI   Q  VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N QI   Q  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP  DOUT QI VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN  DOUT QB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated local wire on the inner node (in-cell li)
CQI QI VSS 0.3f
.ends dout_latch
