* timer: sense timer of one port (design review DR4).
* START is the far end of the port's replica wordline, so the chain starts only once a row as loaded
* as the real ones is fully up; the chain then adds the time for the bitline split (150-250 mV at ss
* and sf, read current ~50 uA into ~35 fF is about 1.4 mV/ps, so ~150 ps after the wordline is up).
* Four inverters (even: SAE follows START); nfet_01v8_lvt as in the rest of the speed path, so the
* chain tracks the decoder's lvt gates over the corners. Output drives port_ctrl's TDONE inputs.
* Periphery n-well on VDD (architecture: periphery n-wells tie to VDD).
.subckt timer START SAE VVDD VDD VSS
XP1 T1 START VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small first stage: light load on the replica wordline
XN1 T1 START VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 T2 T1 VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
XN2 T2 T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 T3 T2 VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
XN3 T3 T2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 SAE T3 VVDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.06 ps=4.06 $ drives port_ctrl's three TDONE gates and ~20 um of wire
XN4 SAE T3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
C1 T2 VSS 2f $ stage wire, ~10 um of local metal1
C2 SAE VSS 4f $ ~20 um of metal1 back to port_ctrl
.ends timer
