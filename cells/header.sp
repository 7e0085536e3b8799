* header: MTCMOS header of the periphery supply VVDD, two pfet_01v8 stages from the always-on VDD.
* HDR_N0 low turns on stage 0 (small, rush-limited) at SLEEP's fall; HDR_N1 low turns on stage 1
* (the rest) at the next CLKA edge (w0). Both gates high in retention. n-well at VDD.
* L = 0.25 um on both stages (DR11, DR12): the header leaks in retention, and at L = 0.25 a pfet_01v8
* leaks about 3 pA/um at ff_1v98_70 against 32 nA/um at L = 0.15.
* Fingers of 6 um (nf) keep every device in the kit's 5-7 um width bin at L = 0.25 and lay out as
* ordinary fingers.
* Figures from a plain ngspice scratch deck (combined sky130.lib.spice; VVDD on 20 pF from 0 V; HDR_N0
* and HDR_N1 from sky130_fd_sc_hd buf_4 and buf_8 as in dpram_seq, stage 1 switched 9.7 ns after
* stage 0), see doc/notes/seq-03-header-sizing.md:
*   stage 0 peak current into VVDD = 0      8.5 mA at ff_1v98_70 (limit 10 mA)
*   droop at 3 mA, both stages on            37 mV at ss_1v62_m20 (budget 50 mV)
*   off-current, VVDD at 0 V                 about 0.1 nA at ff_1v98_70 (budget 10 nA)
.subckt header HDR_N0 HDR_N1 VVDD VDD
* stage 0: 60 um, the widest whose saturation current at ff_1v98_70 stays 15% under the 10 mA rush
* limit; it brings VVDD to 0.99*VDD at ff and 0.83*VDD at ss before stage 1 turns on.
XM0 VVDD HDR_N0 VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
* stage 1: 480 um, so that both stages together (540 um, about 12.5 ohm) droop under 50 mV at 3 mA at
* ss_1v62_m20 with 25% to spare.
XM1 VVDD HDR_N1 VDD VDD sky130_fd_pr__pfet_01v8 w=480 l=0.25 nf=80 ad=139.2 as=139.2 pd=960.58 ps=960.58
.ends header
