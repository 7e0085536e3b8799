* dpram_slice: one column of the array, the drawn leaf: 16 bitcells, the port-A and port-B sense
* amplifiers and the column's footer segment. Precharge and write drivers sit outside the slice.
*   WLA0..WLA15, WLB0..WLB15  wordlines of ports A and B, row r on bitcell XRr
*   BLA BLBA, BLB BLBB        the column's two bitline pairs
*   SAEA, SAEB                sense enables; QA QAB, QB QBB the sense amplifiers' outputs
*                             (QA high when BLA > BLBA, that is when the read cell stores '1')
*   FOOT_EN                   footer enable (0 in retention); VGND the array's virtual ground
*   VDD array supply (always on), VVDD periphery supply (sense amplifiers), VSS ground
* Inner nodes: cell r's storage nodes are XRr.Q and XRr.QB.
*
* Estimated wire loads (kit-free capacitors, to be removed once the slice is extracted):
*   Geometry assumed: cell pitch 2.7 um along the column (8T dual-port cell under logic rules),
*   16 cells = 43 um, plus about 17 um down to the sense amplifiers' inputs: 60 um of bitline.
*   Four bitlines on met2 at minimum width and spacing in the DR3 order
*       BLA BLBA | VGND shield | BLBB BLB
*   with met1 wordline and ground straps below and met3 above.
*   Ground:   0.08 fF/um (area and fringe to the layers above and below) x 60 um = 4.8 fF a line.
*   Coupling: 0.04 fF/um to a neighbouring met2 track at minimum spacing x 60 um = 2.4 fF.
*   The outer tracks (BLA, BLB) couple to the mirrored neighbouring column's BLA, BLB: the macro
*   adds those capacitors, not the slice. Device capacitance (16 access drains, the sense
*   amplifier gates) is in the transistors themselves.
.subckt dpram_slice WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15 WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 BLA BLBA BLB BLBB SAEA SAEB QA QAB QB QBB FOOT_EN VDD VVDD VGND VSS
* 16 cells, row r on WLAr and WLBr
XR0 BLA BLBA BLB BLBB WLA0 WLB0 VDD VGND VSS bitcell
XR1 BLA BLBA BLB BLBB WLA1 WLB1 VDD VGND VSS bitcell
XR2 BLA BLBA BLB BLBB WLA2 WLB2 VDD VGND VSS bitcell
XR3 BLA BLBA BLB BLBB WLA3 WLB3 VDD VGND VSS bitcell
XR4 BLA BLBA BLB BLBB WLA4 WLB4 VDD VGND VSS bitcell
XR5 BLA BLBA BLB BLBB WLA5 WLB5 VDD VGND VSS bitcell
XR6 BLA BLBA BLB BLBB WLA6 WLB6 VDD VGND VSS bitcell
XR7 BLA BLBA BLB BLBB WLA7 WLB7 VDD VGND VSS bitcell
XR8 BLA BLBA BLB BLBB WLA8 WLB8 VDD VGND VSS bitcell
XR9 BLA BLBA BLB BLBB WLA9 WLB9 VDD VGND VSS bitcell
XR10 BLA BLBA BLB BLBB WLA10 WLB10 VDD VGND VSS bitcell
XR11 BLA BLBA BLB BLBB WLA11 WLB11 VDD VGND VSS bitcell
XR12 BLA BLBA BLB BLBB WLA12 WLB12 VDD VGND VSS bitcell
XR13 BLA BLBA BLB BLBB WLA13 WLB13 VDD VGND VSS bitcell
XR14 BLA BLBA BLB BLBB WLA14 WLB14 VDD VGND VSS bitcell
XR15 BLA BLBA BLB BLBB WLA15 WLB15 VDD VGND VSS bitcell
* sense amplifiers at the foot of the column, on the switched supply
XSAA BLA BLBA SAEA QA QAB VVDD VSS sense_amp
XSAB BLB BLBB SAEB QB QBB VVDD VSS sense_amp
* the column's share of the array footer and retention clamp
XFOOT VGND FOOT_EN VSS footer_seg
* bitline ground capacitance: 60 um of met2 at 0.08 fF/um
CGBLA  BLA  VSS 4.8f
CGBLBA BLBA VSS 4.8f
CGBLB  BLB  VSS 4.8f
CGBLBB BLBB VSS 4.8f
* in-slice coupling, DR3 track order BLA BLBA | VGND | BLBB BLB: 60 um at 0.04 fF/um a gap
* BLA-BLBA: the two lines of port A's pair side by side (couples only within port A)
CCA   BLA  BLBA 2.4f
* BLBA-VGND and VGND-BLBB: the VGND shield track between the ports' pairs, so that a full-swing
* write on one port's pair does not couple into the other port's split (DR3)
CCAS  BLBA VGND 2.4f
CCBS  BLBB VGND 2.4f
* BLBB-BLB: the two lines of port B's pair side by side (couples only within port B)
CCB   BLBB BLB  2.4f
.ends dpram_slice
