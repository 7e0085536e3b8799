* Column footer segment and retention clamp
.subckt footer_seg VGND FOOT_EN VSS

* footer, on while active
XMF VGND FOOT_EN VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ VGND rise 15.8 mV on a two-port read at ff; L=0.25 cuts its leakage 20x (array-02)

* retention clamp, diode-connected
XMC VGND VGND VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sized at fs: VGND 298 mV, VDD - VGND 1.32 V (array-02)
.ends footer_seg
