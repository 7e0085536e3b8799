* wearable-dpram slice read bench

* periphery cells of the column
.include cells/port_ctrl.sp
.include cells/decoder.sp
.include cells/timer.sp
.include cells/precharge.sp
.include cells/write_driver.sp
.include cells/dout_latch.sp
.include cells/header.sp
.include benches/sliceread_dut.sp

* supplies: VDD feeds the column, VDDT the bench's buffers and loads
VVDD VDD 0 {vdd}
VVDDT VDDT 0 {vdd}
VVSS VSS 0 0

* stimulus and the sequencer's levels
.include benches/sliceread_stim.sp

* column under test
XDUT CLKA CLKB CSA CSB WEA WEB ADDRA0 ADDRA1 ADDRA2 ADDRA3 ADDRB0 ADDRB1 ADDRB2 ADDRB3
+ DINA0 DINB0 AWAKE_LO AWAKE_LO AWAKE_HI ISO_A ISO_B AWAKE_LO AWAKE_LO AWAKE_HI AWAKE_HI
+ DOUTA DOUTB BLA BLBA BLB BLBB SAEA SAEB VDD VSS dpram_column

* output loads
XLDA DOUTA VSS VSS VDDT VDDT LDA sky130_fd_sc_hd__buf_2
CLDA DOUTA VSS 10f
XLDB DOUTB VSS VSS VDDT VDDT LDB sky130_fd_sc_hd__buf_2
CLDB DOUTB VSS 10f

.save v(vdd) v(douta) v(doutb) v(saea) v(saeb) v(bla) v(blba) v(blb) v(blbb)
.option klu

.control
tran 1n 490n uic
.endc

* reads and their check, after the transient
.include benches/sliceread_reads.sp
.include benches/sliceread_check.sp
.end
