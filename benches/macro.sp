* wearable-dpram macro bench
.include cells/dpram_macro.sp
.include build/seq/dpram_seq.sp
.include benches/dut.sp
.include benches/macro_stim.sp

.save v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15) v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
.option klu

.save v(clka) v(clkb) v(wea) v(web)
.control
tran 1n 800n uic

set wr_singlescale
set wr_vecnames
wrdata macro_dout.txt v(douta0) v(douta1) v(douta2) v(douta3) v(douta4) v(douta5) v(douta6) v(douta7) v(douta8) v(douta9) v(douta10) v(douta11) v(douta12) v(douta13) v(douta14) v(douta15) v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)

* WE's fall after each port's last write, from its clock's edge at the pins
let t_wea = -1
let t_web = -1
let t_clka = -1
let t_clkb = -1
meas tran vsup find v(clka) at=10.5n
let vh = vsup / 2
meas tran t_wea when v(wea)=$&vh fall=1 from=10n
meas tran t_web when v(web)=$&vh fall=1 from=10n
meas tran t_clka when v(clka)=$&vh rise=LAST from=0 to=$&t_wea
meas tran t_clkb when v(clkb)=$&vh rise=LAST from=0 to=$&t_web
if t_wea < 0 or t_web < 0 or t_clka < 0 or t_clkb < 0 or vsup < 1
  echo "macro: ERROR WE's fall or its clock edge not measured"
  quit 1
end
let wea_fall_ns = (t_wea - t_clka) * 1e9
let web_fall_ns = (t_web - t_clkb) * 1e9
echo "wea_fall_ns = $&wea_fall_ns"
echo "web_fall_ns = $&web_fall_ns"
.endc
.end
