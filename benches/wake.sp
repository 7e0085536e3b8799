* wearable-dpram wake bench: sleep release to first correct read, from the bounding retention state
* The deck starts (uic) with the pattern preset, VVDD and the bitlines at 0 and both ports' cycle
* latches set with a write latched (benches/gen_stimulus.py). RST_N releases with SLEEP high; SLEEP
* falls at clock-to-Q after a CLKA edge; both ports read one row every cycle from the next edge on.
* Four runs step port B's clock and inputs by phb = 0, 2.5, 5 and 7.5 ns against CLKA (DR8).
* benches/measure_wake.py prints t_wake_ns, the later port in the worst run, with VVDD at each
* port's release (DR13), the rush current before the first READY and the peak supply current.
.param phb=0
.include cells/dpram_macro.sp
.include build/seq/dpram_seq.sp
.include benches/dut.sp
.include benches/wake_stim.sp
.save v(sleep) v(ready_a) v(ready_b) v(xdut.vvdd) i(vvdd) v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15) v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
.option klu
.control
set wr_singlescale
set wr_vecnames
tran 0.2n 100n uic
wrdata wake_ph0.txt v(sleep) v(ready_a) v(ready_b) v(xdut.vvdd) i(vvdd) v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15) v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
alterparam phb=2.5e-9
reset
tran 0.2n 100n uic
wrdata wake_ph1.txt v(sleep) v(ready_a) v(ready_b) v(xdut.vvdd) i(vvdd) v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15) v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
alterparam phb=5e-9
reset
tran 0.2n 100n uic
wrdata wake_ph2.txt v(sleep) v(ready_a) v(ready_b) v(xdut.vvdd) i(vvdd) v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15) v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
alterparam phb=7.5e-9
reset
tran 0.2n 100n uic
wrdata wake_ph3.txt v(sleep) v(ready_a) v(ready_b) v(xdut.vvdd) i(vvdd) v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15) v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
.endc
.end
