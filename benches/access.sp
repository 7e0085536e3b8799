* wearable-dpram access bench

.include cells/dpram_macro.sp
.include build/seq/dpram_seq.sp
.include benches/dut.sp
.include benches/access_stim.sp

* outputs, sense enables and bitlines
.save v(clka) v(clkb) v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6)
+ v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15)
+ v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8)
+ v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15) v(xdut.saea)
+ v(xdut.saeb) v(xdut.bla0) v(xdut.blba0) v(xdut.bla1) v(xdut.blba1) v(xdut.bla2) v(xdut.blba2)
+ v(xdut.bla3) v(xdut.blba3) v(xdut.bla4) v(xdut.blba4) v(xdut.bla5) v(xdut.blba5) v(xdut.bla6)
+ v(xdut.blba6) v(xdut.bla7) v(xdut.blba7) v(xdut.bla8) v(xdut.blba8) v(xdut.bla9) v(xdut.blba9)
+ v(xdut.bla10) v(xdut.blba10) v(xdut.bla11) v(xdut.blba11) v(xdut.bla12) v(xdut.blba12)
+ v(xdut.bla13) v(xdut.blba13) v(xdut.bla14) v(xdut.blba14) v(xdut.bla15) v(xdut.blba15)
+ v(xdut.blb0) v(xdut.blbb0) v(xdut.blb1) v(xdut.blbb1) v(xdut.blb2) v(xdut.blbb2) v(xdut.blb3)
+ v(xdut.blbb3) v(xdut.blb4) v(xdut.blbb4) v(xdut.blb5) v(xdut.blbb5) v(xdut.blb6) v(xdut.blbb6)
+ v(xdut.blb7) v(xdut.blbb7) v(xdut.blb8) v(xdut.blbb8) v(xdut.blb9) v(xdut.blbb9) v(xdut.blb10)
+ v(xdut.blbb10) v(xdut.blb11) v(xdut.blbb11) v(xdut.blb12) v(xdut.blbb12) v(xdut.blb13)
+ v(xdut.blbb13) v(xdut.blb14) v(xdut.blbb14) v(xdut.blb15) v(xdut.blbb15)

* trtol=1: the default lets the step reach 100 ps across the bitline split (doc/notes/column-04)
.option klu trtol=1

.control
tran 0.1n 120n uic
set wr_singlescale
set wr_vecnames
wrdata access_wave.txt v(clka) v(clkb) v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5)
+ v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14)
+ v(douta15) v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7)
+ v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15) v(xdut.saea)
+ v(xdut.saeb) v(xdut.bla0) v(xdut.blba0) v(xdut.bla1) v(xdut.blba1) v(xdut.bla2) v(xdut.blba2)
+ v(xdut.bla3) v(xdut.blba3) v(xdut.bla4) v(xdut.blba4) v(xdut.bla5) v(xdut.blba5) v(xdut.bla6)
+ v(xdut.blba6) v(xdut.bla7) v(xdut.blba7) v(xdut.bla8) v(xdut.blba8) v(xdut.bla9) v(xdut.blba9)
+ v(xdut.bla10) v(xdut.blba10) v(xdut.bla11) v(xdut.blba11) v(xdut.bla12) v(xdut.blba12)
+ v(xdut.bla13) v(xdut.blba13) v(xdut.bla14) v(xdut.blba14) v(xdut.bla15) v(xdut.blba15)
+ v(xdut.blb0) v(xdut.blbb0) v(xdut.blb1) v(xdut.blbb1) v(xdut.blb2) v(xdut.blbb2) v(xdut.blb3)
+ v(xdut.blbb3) v(xdut.blb4) v(xdut.blbb4) v(xdut.blb5) v(xdut.blbb5) v(xdut.blb6) v(xdut.blbb6)
+ v(xdut.blb7) v(xdut.blbb7) v(xdut.blb8) v(xdut.blbb8) v(xdut.blb9) v(xdut.blbb9) v(xdut.blb10)
+ v(xdut.blbb10) v(xdut.blb11) v(xdut.blbb11) v(xdut.blb12) v(xdut.blbb12) v(xdut.blb13)
+ v(xdut.blbb13) v(xdut.blb14) v(xdut.blbb14) v(xdut.blb15) v(xdut.blbb15)
.endc
.end
