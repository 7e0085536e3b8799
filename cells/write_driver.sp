* write_driver: NMOS pull-down write driver, one per column and port, on VVDD.
*   BL, BLB  the port's bitline pair (precharged to VVDD; precharge is off while WEN is high)
*   D        write data (from the port's din latch); D = 1 stores Q = 1
*   WEN      write enable; high = drive, low = both sides off
* D = 1 pulls BLB low (writes Q = 1); D = 0 pulls BL low. Each side is a stack of an enable device
* (gate WEN, on the bitline) and a data device (to VSS), so WEN alone times the write.
* Sizes: the hard case is sf_1v62_m20 (weak nfets, strong cell pull-ups) with the other port
* reading the same row (its access pair on, its bitlines floating near VVDD, pulling the low node
* up). The driver must hold the bitline near 0 against the cell's access current and discharge
* 35 fF in well under the write window:
*   MEN*, MD*  2.0/0.15 nfet_01v8 stacks. Scratch run, one cells/bitcell.sp cell, 35 fF and a
*              precharge and a sense amplifier on each bitline, port B's wordline on with its
*              bitlines floating from VVDD: WEN 50% to Q = QB in 0.31 ns at sf_1v62_m20 (0.30-0.32
*              ns over six mismatch seeds), 0.40 ns at ss_1v62_m20; the same 0.31 ns with port B's
*              precharge held on (stress). Not run: a write at the macro's timing.
*   inverter D -> DB 0.84/0.42: drives the two data gates (about 4 fF)
* WEN loads 2 x 2.0/0.15 gates a column (about 6 fF): about 100 fF for 16 columns.
.subckt write_driver BL BLB D WEN VVDD VSS
XIDP DB D VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIDN DB D VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* BL side: pulled low for D = 0
XMENL BL WEN NL  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=4.3
XMDL  NL DB  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58
* BLB side: pulled low for D = 1
XMENR BLB WEN NR  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=4.3
XMDR  NR  D   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58
* estimated local wire on DB (in-cell li to two gates)
CDB DB VSS 0.3f
.ends write_driver
