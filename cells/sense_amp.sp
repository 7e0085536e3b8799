* StrongARM sense amplifier
.subckt sense_amp INP INN SAE OUT OUTB VVDD VSS

* tail
XMT S SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15 keeps the input pair near saturation at the high read common mode

* input quad, A B B A on one diffusion
XM1L DP INP S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=0.84 as=0.84 pd=6.28 ps=6.28 sa=1.515 sb=4.415 $ sa, sb: gate to the diffusion's ends as drawn (layout-sense-amp)
XM2L DN INN S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=0.84 as=0.84 pd=6.28 ps=6.28 sa=2.095 sb=3.835
XM2R DN INN S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=0.84 as=0.84 pd=6.28 ps=6.28 sa=3.835 sb=2.095
XM1R DP INP S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=0.84 as=0.84 pd=6.28 ps=6.28 sa=4.415 sb=1.515

* quad dummies, gates and far sides on VSS
XD1 DP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=0.84 as=0.84 pd=6.28 ps=6.28 sa=0.935 sb=4.995 $ one gate edge on DP each, as XD3 and XD4 put on DN
XD2 DP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=0.84 as=0.84 pd=6.28 ps=6.28 sa=4.995 sb=0.935
XD3 DN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=0.84 as=0.84 pd=6.28 ps=6.28 sa=2.675 sb=3.255
XD4 DN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=0.84 as=0.84 pd=6.28 ps=6.28 sa=3.255 sb=2.675

* cross-coupled nfets
XM3 XA XB DP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked on the input pair: the second offset source (column-03)
XM4 XB XA DN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupled pfets
XM5 XA XB VVDD VVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.21 pd=3.58 ps=1.78 $ on only after the decision
XM6 XB XA VVDD VVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.21 pd=3.58 ps=1.78

* reset while SAE is low
XM7 XA SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.28 $ 1 um: at 0.42 the offset sigma rose by up to 17 % (column-08)
XM8 XB SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.28
XM9 DP SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest: SAE is low 8 ns between reads, and these gates load SAE at every read (column-08)
XM10 DN SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 XA SAE XB VVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equaliser: clears the last decision's residue; 0.42 as XM9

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
