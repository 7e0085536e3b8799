* wearable-dpram power bench
.include cells/dpram_macro.sp
.include build/seq/dpram_seq.sp
.include benches/dut.sp
.include benches/power_stim.sp

.save v(vdd) i(vvdd) v(xdut.vvdd) v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
.option klu

.control
tran 1n 140n uic

* the last 8 cycles
meas tran iavg avg i(vvdd) from=60n to=140n
meas tran vavg avg v(vdd) from=60n to=140n
meas tran vvdd_min min v(xdut.vvdd) from=60n to=140n
meas tran vvdd_avg avg v(xdut.vvdd) from=60n to=140n

* print only what was measured
let p_mw = -iavg * vavg * 1000
let droop_mv = (vavg - vvdd_min) * 1000
let mean_droop_mv = (vavg - vvdd_avg) * 1000
if (p_mw > 0) & (p_mw < 100)
  echo "p_active_mw = $&p_mw"
end
if (droop_mv > -100) & (droop_mv < 1000)
  echo "vvdd_droop_mv = $&droop_mv"
end
if (mean_droop_mv > -100) & (mean_droop_mv < 1000)
  echo "vvdd_mean_droop_mv = $&mean_droop_mv"
end

set wr_singlescale
set wr_vecnames
wrdata power_dout.txt v(doutb0) v(doutb1) v(doutb2) v(doutb3) v(doutb4) v(doutb5) v(doutb6) v(doutb7) v(doutb8) v(doutb9) v(doutb10) v(doutb11) v(doutb12) v(doutb13) v(doutb14) v(doutb15)
.endc
.end
