* Read data output driver
.subckt dout_latch Q QB DOUT VVDD VSS

* split-gate driver: both halves off while Q = QB = 0, so DOUT keeps its level
XI1P QI   Q  VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N QI   Q  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP  DOUT QI VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ~0.1 ns to mid-rail into 22 fF at ss
XMN  DOUT QB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CQI QI VSS 0.3f $ in-cell li
.ends dout_latch
