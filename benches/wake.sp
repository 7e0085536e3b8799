* Wake bench
.param phb=0
.include cells/dpram_macro.sp
.include build/seq/dpram_seq.sp
.include benches/dut.sp
.include benches/wake_stim.sp

.save v(sleep) v(ready_a) v(ready_b) v(xdut.vvdd) i(vvdd) v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6)
+ v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15) v(doutb0) v(doutb1) v(doutb2)
+ v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14)
+ v(doutb15)
.option klu

.control
set wr_singlescale
set wr_vecnames
set supply = ( v(sleep) v(ready_a) v(ready_b) v(xdut.vvdd) i(vvdd) )
set douta = ( v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15) )
set doutb = ( v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15) )

* four runs, port B's clock at phb = 0, 2.5, 5 and 7.5 ns
let phase = 0
foreach shift 0 2.5e-9 5e-9 7.5e-9
  if phase > 0
    alterparam phb=$shift
    reset
  end

  * Stop at 82 ns, which leaves room for a first read up to 1.6 ns past the limit (80.4 ns).
  tran 0.2n 82n uic
  wrdata wake_ph{$&phase}.txt $supply $douta $doutb
  let phase = phase + 1
end
.endc
.end
