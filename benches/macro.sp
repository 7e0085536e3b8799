* wearable-dpram macro bench
.include cells/dpram_macro.sp
.include build/seq/dpram_seq.sp
.include benches/dut.sp
.include benches/macro_stim.sp

.save v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15) v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
.option klu

.control
tran 1n 800n uic
set wr_singlescale
set wr_vecnames
wrdata macro_dout.txt v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15) v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
.endc
.end
