* wearable-dpram retention bench: retention current of the whole macro, sequencer included
* RST_N low holds the sequencer in the retention state (header and footer off, ISO and WLCLAMP on,
* ASLEEP high), the state in which sleep entry ends; the clocks are stopped; the array holds a
* checkerboard. Each cell's high node is set by .ic and its low node left free, so the operating
* point gives VVDD and VGND their equilibria. A 2 us transient follows and the macro's own supply
* VDD is averaged over its last 0.5 us. i_ret_na is printed only when the charge still moving on
* VVDD and VGND is small (design review DR9): C*dV/dt under 2% of the current, with C at its upper
* bound, 25 pF on VVDD (DR13) and 5 pF on VGND (16 footer drains, 256 cells, the grid).
* The clamp's worth: one more column alone (benches/retention_stim.sp) is measured with
* its footer off (clamp engaged) and then, in a second transient, with its footer on.
.include cells/dpram_macro.sp
.include build/seq/dpram_seq.sp
.include benches/dut.sp
.include benches/retention_stim.sp
.save i(vvdd) i(vvddr) v(vdd) v(xdut.vvdd) v(xdut.vgnd) v(vgndr)
.option klu
.control
tran 10n 2u
meas tran iret avg i(vvdd) from=1.5u to=2u
meas tran iarr avg i(vvddr) from=1.5u to=2u
meas tran vv1 find v(xdut.vvdd) at=1.5u
meas tran vv2 find v(xdut.vvdd) at=2u
meas tran vg1 find v(xdut.vgnd) at=1.5u
meas tran vg2 find v(xdut.vgnd) at=2u
meas tran vgr find v(vgndr) at=2u
meas tran vsup find v(vdd) at=2u
let ir = -iret
let qvv = abs(vv2 - vv1) / 0.5u * 25p
let qvg = abs(vg2 - vg1) / 0.5u * 5p
let ir_na = ir * 1e9
let iarr_na = -iarr * 1e9
let vgnd_mv = vg2 * 1000
let vvdd_mv = vv2 * 1000
let vgr_mv = vgr * 1000
echo "vgnd_ret_mv = $&vgnd_mv"
echo "vvdd_ret_mv = $&vvdd_mv"
echo "i_column_footer_off_na = $&iarr_na"
echo "vgnd_column_footer_off_mv = $&vgr_mv"
if qvv < 0.02 * ir
  if qvg < 0.02 * ir
    echo "i_ret_na = $&ir_na"
  else
    echo "retention: VGND still moving (C*dV/dt $&qvg A against $&ir A): no figure"
  end
else
  echo "retention: VVDD still moving (C*dV/dt $&qvv A against $&ir A): no figure"
end
alter vfon = $&vsup
tran 10n 2u
meas tran iarr2 avg i(vvddr) from=1.5u to=2u
let iarr2_na = -iarr2 * 1e9
echo "i_column_footer_on_na = $&iarr2_na"
.endc
.end
