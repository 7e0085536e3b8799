* footer_seg: one column's share of the array footer, an nfet_01v8 footer in parallel with a
* diode-connected nfet_01v8 retention clamp. Sixteen instances sit on the macro's one VGND net.
*   VGND     the array's virtual ground (pull-down sources of the column's 16 cells)
*   FOOT_EN  footer enable from the always-on sequencer: 1 = active (VGND tied to VSS),
*            0 = retention (the clamp alone sets VGND)
*   VSS      true ground
* Active: the footer must carry one column's read, both ports on one row (about 2 x 204 uA at ff,
* 2 x 87 uA at fs), with VGND rising 20 mV or less at every corner. Scratch runs of one cell
* reading on both ports through this segment: VGND rise 15.8 mV at ff_1v98_70, 10.9 at tt,
* 9.5 at sf, 8.8 at fs, 6.7 at ss.
* Retention: the footer is off and VGND rises until the column's leakage into VGND (mostly the
* off pull-down under each cell's high node) equals the clamp's current. The higher VGND, the
* less the pull-downs leak (body effect, less drain bias), but each cell then holds its data on
* VDD - VGND only, which must stay >= 1.25 V at every corner (budget of the hold margin).
*   footer  30/0.25: the width is the 20 mV budget at ff; L = 0.25 rather than 0.15 cuts its
*           off-current about 20x (1.1 against 23 pA/um at ff, 70 C), so that in retention the
*           clamp, not the footer's leakage, sets VGND.
*   clamp   2/0.15: sized where VGND is highest at 1.62 V. Over the five corners (nominal,
*           scratch column of 16 cells with precharge and write drivers off) VGND is
*           tt 202, ss 261, ff 197, sf 213, fs 298 mV; fs is the highest, so VDD - VGND
*           = 1.32 V there (holdnm, 20 mismatch samples at fs: 281 to 318 mV, VDD - VGND
*           >= 1.30 V; hold margin 554 mV or more). At sf the cells leak so
*           little (-20 C) that the clamp's size barely moves VGND; the check that binds is fs.
*           A 1 um clamp gave 361 mV at fs (1.26 V left): too close. A wider clamp lowers VGND
*           and gives back leakage: at ff the column draws 0.81 nA with the clamp against
*           1.38 nA with the footer on.
.subckt footer_seg VGND FOOT_EN VSS
* footer: on in active mode
XMF VGND FOOT_EN VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58
* retention clamp: diode-connected, gate and drain on VGND
XMC VGND VGND VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends footer_seg
