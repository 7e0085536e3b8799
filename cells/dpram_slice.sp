* Column slice
.subckt dpram_slice WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15 WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 BLA BLBA BLB BLBB SAEA SAEB QA QAB QB QBB FOOT_EN VDD VVDD VGND VSS

* cells, row r on WLAr and WLBr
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

* sense amplifiers at the column's foot
XSAA BLA BLBA SAEA QA QAB VVDD VSS sense_amp
XSAB BLB BLBB SAEB QB QBB VVDD VSS sense_amp

* footer and retention clamp
XFOOT VGND FOOT_EN VSS footer_seg

.ends dpram_slice
