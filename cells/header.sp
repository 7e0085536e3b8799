* Periphery header
.subckt header HDR_N0 HDR_N1 VVDD VDD

* stage 0, on at SLEEP's fall
XM0 VVDD HDR_N0 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 48 um: wake rush under 10 mA at ff_1v98_70 (seq-03)

* stage 1, on at w0
XM1 VVDD HDR_N1 VDD VDD sky130_fd_pr__pfet_01v8 w=720 l=0.25 nf=120 ad=208.8 as=208.8 pd=1440.58 ps=1440.58 $ 768 um in all: VVDD dips 44 mV under traffic at ss_1v62_m20 (seq-03)
.ends header
