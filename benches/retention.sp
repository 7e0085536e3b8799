* Retention bench
.include cells/dpram_macro.sp
.include build/seq/dpram_seq.sp
.include benches/dut.sp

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

* the macro's supply charge, integrated by the simulator: 1 V on QVDD is 1 pC drawn
FQVDD QVDD 0 VVDD 1
CQVDD QVDD 0 1p
.ic v(qvdd)=0

.save i(vvddr) i(vvddn) v(vdd) v(qvdd) v(xdut.vvdd) v(xdut.vgnd) v(vgndr) v(ready_a) v(ready_b)
* Go straight to gmin stepping: the plain Newton attempt on the floating VVDD fails, and took
* 150 s of the 260 s operating point at ff_1v98_70.
.option klu noopiter

.control
tran 10n 2200n
.endc

* stimulus and the windows
.include benches/retention_stim.sp

.control
* retention with the clocks stopped: voltages and the lone columns
let vsup = 99
let vv2 = 99
let vg2 = 99
let vgr = 99
let iarr = 99
let iarron = 99
let t2 = win_to[0]
let t1 = win_from[0]
meas tran vsup find v(vdd) at=$&t2
meas tran vv2 find v(xdut.vvdd) at=$&t2
meas tran vg2 find v(xdut.vgnd) at=$&t2
meas tran vgr find v(vgndr) at=$&t2
meas tran iarr avg i(vvddr) from=$&t1 to=$&t2
meas tran iarron avg i(vvddn) from=$&t1 to=$&t2
if vsup > 10 or vv2 > 10 or vg2 > 10 or vgr > 10 or iarr > 10 or iarron > 10
  echo "retention: ERROR a measure of the stopped window failed"
  quit 1
end
let vgnd_mv = vg2 * 1000
let vvdd_mv = vv2 * 1000
let vgr_mv = vgr * 1000
let iarr_na = -iarr * 1e9
let iarron_na = -iarron * 1e9
echo "vgnd_ret_mv = $&vgnd_mv"
echo "vvdd_ret_mv = $&vvdd_mv"
echo "i_column_footer_off_na = $&iarr_na"
echo "vgnd_column_footer_off_mv = $&vgr_mv"
echo "i_column_footer_on_na = $&iarron_na"

* both ports must be released before the idle window
let t1 = win_from[2]
let t2 = win_to[2]
let rdy = 99
let rdyb = 99
meas tran rdy min v(ready_a) from=$&t1 to=$&t2
meas tran rdyb min v(ready_b) from=$&t1 to=$&t2
if rdy > 10 or rdyb > 10 or rdy < 0.9 * vsup or rdyb < 0.9 * vsup
  echo "retention: ERROR the wake did not release both ports before the idle window"
  quit 1
end

* Each window's supply current, from the charge drawn over it: averaging i(vvdd) instead gave
* -3.6 nA with the clocks running, because the first step after each clock corner is a backward
* Euler step that a trapezoidal average does not match (seq-08). The current is printed only once
* VVDD and VGND are settled (DR9): C dV/dt under 2% of it, C at 25 pF on VVDD and 5 pF on VGND,
* dV/dt from the means of the window's two halves.
set names = ( i_ret_stopped_na i_ret_na i_idle_na )
let k = 0
foreach name $names
  let t1 = win_from[k]
  let t2 = win_to[k]
  let tm = (t1 + t2) / 2
  let qa = 99
  let qb = 99
  let va = 99
  let vb = 99
  let ga = 99
  let gb = 99
  meas tran qa find v(qvdd) at=$&t1
  meas tran qb find v(qvdd) at=$&t2
  meas tran va avg v(xdut.vvdd) from=$&t1 to=$&tm
  meas tran vb avg v(xdut.vvdd) from=$&tm to=$&t2
  meas tran ga avg v(xdut.vgnd) from=$&t1 to=$&tm
  meas tran gb avg v(xdut.vgnd) from=$&tm to=$&t2
  if qa = 99 or qb = 99 or va > 10 or vb > 10 or ga > 10 or gb > 10
    echo "retention: ERROR a measure of the $name window failed"
    quit 1
  end
  let ir = (qb - qa) * 1p / (t2 - t1)
  let ir_na = ir * 1e9
  let qvv = abs(vb - va) / (tm - t1) * 25p
  let qvg = abs(gb - ga) / (tm - t1) * 5p
  if ir <= 0
    echo "retention: $name window draws no current ($&ir A): no figure"
  else
    if qvv < 0.02 * ir
      if qvg < 0.02 * ir
        echo "$name = $&ir_na"
      else
        echo "retention: VGND still moving in the $name window (C*dV/dt $&qvg A against $&ir A): no figure"
      end
    else
      echo "retention: VVDD still moving in the $name window (C*dV/dt $&qvv A against $&ir A): no figure"
    end
  end
  let k = k + 1
end
.endc
.end
