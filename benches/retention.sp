* Retention bench
.include cells/dpram_macro.sp
.include build/seq/dpram_seq.sp
.include benches/dut.sp
.include benches/retention_stim.sp

* a second lone column, its footer on (the stimulus' column has it off)
VVDDN VDDN 0 {vdd}
VFONN FONN_SRC 0 {vdd}
XBFONN FONN_SRC VSS VSS VDDT VDDT FOONN sky130_fd_sc_hd__buf_2
XARRN RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ RZ BLARN BLBARN BLBRN BLBBRN RZ RZ QARN QABRN QBRN QBBRN FOONN VDDN RZ VGNDRN VSS dpram_slice
XPRARN BLARN BLBARN RZ RZ precharge
XPRBRN BLBRN BLBBRN RZ RZ precharge
.ic v(xarrn.xr0.q)={vdd}
.ic v(xarrn.xr1.qb)={vdd}
.ic v(xarrn.xr2.q)={vdd}
.ic v(xarrn.xr3.qb)={vdd}
.ic v(xarrn.xr4.q)={vdd}
.ic v(xarrn.xr5.qb)={vdd}
.ic v(xarrn.xr6.q)={vdd}
.ic v(xarrn.xr7.qb)={vdd}
.ic v(xarrn.xr8.q)={vdd}
.ic v(xarrn.xr9.qb)={vdd}
.ic v(xarrn.xr10.q)={vdd}
.ic v(xarrn.xr11.qb)={vdd}
.ic v(xarrn.xr12.q)={vdd}
.ic v(xarrn.xr13.qb)={vdd}
.ic v(xarrn.xr14.q)={vdd}
.ic v(xarrn.xr15.qb)={vdd}

.save i(vvdd) i(vvddr) i(vvddn) v(vdd) v(xdut.vvdd) v(xdut.vgnd) v(vgndr)
* Go straight to gmin stepping: the plain Newton attempt on the floating VVDD fails, and took
* 150 s of the 260 s operating point at ff_1v98_70.
.option klu noopiter

.control
* settle, then average over the last 0.5 us
tran 10n 2u
meas tran iret avg i(vvdd) from=1.5u to=2u
meas tran iarr avg i(vvddr) from=1.5u to=2u
meas tran iarron avg i(vvddn) from=1.5u to=2u
meas tran vv1 find v(xdut.vvdd) at=1.5u
meas tran vv2 find v(xdut.vvdd) at=2u
meas tran vg1 find v(xdut.vgnd) at=1.5u
meas tran vg2 find v(xdut.vgnd) at=2u
meas tran vgr find v(vgndr) at=2u
meas tran vsup find v(vdd) at=2u
let ir = -iret
let ir_na = ir * 1e9
let iarr_na = -iarr * 1e9
let vgnd_mv = vg2 * 1000
let vvdd_mv = vv2 * 1000
let vgr_mv = vgr * 1000
echo "vgnd_ret_mv = $&vgnd_mv"
echo "vvdd_ret_mv = $&vvdd_mv"
echo "i_column_footer_off_na = $&iarr_na"
echo "vgnd_column_footer_off_mv = $&vgr_mv"
let iarron_na = -iarron * 1e9
echo "i_column_footer_on_na = $&iarron_na"

* print the current only once VVDD and VGND have settled (C*dV/dt under 2% of it, C at 25 pF and 5 pF)
let qvv = abs(vv2 - vv1) / 0.5u * 25p
let qvg = abs(vg2 - vg1) / 0.5u * 5p
if qvv < 0.02 * ir
  if qvg < 0.02 * ir
    echo "i_ret_na = $&ir_na"
  else
    echo "retention: VGND still moving (C*dV/dt $&qvg A against $&ir A): no figure"
  end
else
  echo "retention: VVDD still moving (C*dV/dt $&qvv A against $&ir A): no figure"
end
.endc
.end
