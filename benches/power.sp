* wearable-dpram power bench: active power, both ports at 100 MHz on random data
* The macro wakes from retention; then every cycle port A writes a random word to a random row while
* port B reads another random row (fixed seed, benches/gen_stimulus.py). The macro's own supply VDD
* (the bench's buffers and loads are on VDDT) is averaged over the last 8 cycles, 90 to 170 ns.
* It also prints the header's droop under this traffic over the same 8 cycles: vvdd_droop_mv, VDD less
* the lowest VVDD (the header's resistance and the decap's dip together), and vvdd_mean_droop_mv, VDD
* less the mean VVDD (DR12 budgets 50 mV at ss_1v62_m20; no row of the specification names either).
.include cells/dpram_macro.sp
.include build/seq/dpram_seq.sp
.include benches/dut.sp
.include benches/power_stim.sp
.save v(vdd) i(vvdd) v(xdut.vvdd)
.option klu
.control
tran 0.2n 170n uic
meas tran iavg avg i(vvdd) from=90n to=170n
meas tran vavg avg v(vdd) from=90n to=170n
let p_mw = -iavg * vavg * 1000
echo "p_active_mw = $&p_mw"
meas tran vvdd_min min v(xdut.vvdd) from=90n to=170n
let droop_mv = (vavg - vvdd_min) * 1000
echo "vvdd_droop_mv = $&droop_mv"
meas tran vvdd_avg avg v(xdut.vvdd) from=90n to=170n
let mean_droop_mv = (vavg - vvdd_avg) * 1000
echo "vvdd_mean_droop_mv = $&mean_droop_mv"
.endc
.end
