* wearable-dpram access bench: read access time, clock edge to valid output, both ports on different rows
* The macro wakes from retention, then port A reads rows 0 and 1 (0x0000, 0xFFFF) in turn while port B
* reads rows 3 and 2 (0x0000, 0xFFFF), so every DOUT bit toggles on every read (benches/gen_stimulus.py).
* benches/measure_access.py times each read from the port's clock pin to the last DOUT bit crossing
* VDD/2 and prints t_access_ns, the worst of both ports.
.include cells/dpram_macro.sp
.include build/seq/dpram_seq.sp
.include benches/dut.sp
.include benches/access_stim.sp
.save v(clka) v(clkb) v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15) v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
.option klu
.control
tran 0.1n 120n uic
set wr_singlescale
set wr_vecnames
wrdata access_wave.txt v(clka) v(clkb) v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15) v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
.endc
.end
