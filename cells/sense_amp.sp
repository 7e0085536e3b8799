* StrongARM sense amplifier
.subckt sense_amp INP INN SAE OUT OUTB VVDD VSS

* tail (clocked); 1/0.15 keeps the input pair near saturation at the high read common mode
XMT S SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: sets the offset; drawn as a common-centroid (ABBA) quad with dummies
XM1 DP INP S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM2 DN INN S VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=1.68 pd=25.16 ps=12.56
* cross-coupled nfets, stacked on the input pair: the second offset source (see header)
XM3 XA XB DP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4 XB XA DN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupled pfets
XM5 XA XB VVDD VVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.21 pd=3.58 ps=1.78 $ on only after the decision
XM6 XB XA VVDD VVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.21 pd=3.58 ps=1.78

* reset while SAE is low
XM7 XA SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.28 $ full reset within 0.9 ns at ss (column-01)
XM8 XB SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.28
XM9 DP SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 DN SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM11 XA SAE XB VVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equaliser: clears the last decision's residue

* isolation inverters
XI1P YA XA VVDD VVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1764 pd=3.1 ps=1.54 $ equal latch-node load whatever the stored state (column-01)
XI1N YA XA VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0896 pd=1.86 ps=0.92 $ flips the SR latch early (column-02)
XI2P YB XB VVDD VVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1764 pd=3.1 ps=1.54
XI2N YB XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0896 pd=1.86 ps=0.92

* NOR SR latch, holds while SAE is low
XS1  NA   YA   VVDD VVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.1764 pd=1.54 ps=1.54
XS2  OUTB OUT  NA   VVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1764 pd=3.1 ps=1.54
XS3 OUTB YA VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0896 as=0.0896 pd=0.92 ps=0.92
XS4 OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0896 as=0.1856 pd=0.92 ps=1.86
XS5  NB   YB   VVDD VVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.1764 pd=1.54 ps=1.54
XS6  OUT  OUTB NB   VVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1764 pd=3.1 ps=1.54
XS7 OUT YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0896 as=0.0896 pd=0.92 ps=0.92
XS8 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0896 as=0.1856 pd=0.92 ps=1.86
.ends sense_amp
