Bitline coupling bench

VDD  VDD  0 {vdd}
VVDD VVDD 0 {vdd}

* controls through sky130_fd_sc_hd buffers
* Port A precharges until 2 ns, writes 1 (BLBA low) at 3 ns and 0 (BLA low) at 7 ns, with a
* recharge between. Port B precharges until 2 ns and then floats to the end, wordline off.
VPCA PCA_SRC 0 PWL(0 0 2n 0 2.1n {vdd} 5.4n {vdd} 5.5n 0 6n 0 6.1n {vdd})
XBPCA PCA_SRC 0 0 VDD VDD PCHNA sky130_fd_sc_hd__buf_8
VPCB PCB_SRC 0 PWL(0 0 2n 0 2.1n {vdd})
XBPCB PCB_SRC 0 0 VDD VDD PCHNB sky130_fd_sc_hd__buf_8
VWEN WEN_SRC 0 PWL(0 0 3n 0 3.1n {vdd} 4.5n {vdd} 4.6n 0 7n 0 7.1n {vdd} 8.5n {vdd} 8.6n 0)
XBWEN WEN_SRC 0 0 VDD VDD WENA sky130_fd_sc_hd__buf_8
VDA DA_SRC 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)
XBDA DA_SRC 0 0 VDD VDD DA sky130_fd_sc_hd__buf_2
VWLA WLA_SRC 0 PWL(0 0 2.9n 0 3n {vdd} 4.5n {vdd} 4.6n 0 6.9n 0 7n {vdd} 8.5n {vdd} 8.6n 0)
XBWLA WLA_SRC 0 0 VDD VDD WLA0 sky130_fd_sc_hd__buf_4
VLO LO_SRC 0 0
XBLO LO_SRC 0 0 VDD VDD LO sky130_fd_sc_hd__buf_2
VHI HI_SRC 0 {vdd}
XBHI HI_SRC 0 0 VDD VDD FOOT_EN sky130_fd_sc_hd__buf_8

* column under test: row 0 written through port A, port B floating
XS WLA0 LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+ BLA BLBA BLB BLBB LO LO QA QAB QB QBB FOOT_EN VDD VVDD VGND 0 dpram_slice
XPCA BLA BLBA PCHNA VVDD precharge
XPCB BLB BLBB PCHNB VVDD precharge
XWDA BLA BLBA DA WENA VVDD 0 write_driver
XWDB BLB BLBB LO LO VVDD 0 write_driver
CVGND VGND 0 100f $ the array's VGND grid, as in the macro
CWLA WLA0 0 10f $ wordline wire, as in the macro

* sense amplifier outputs into their dout stage
XDLA QA QAB DOA VVDD 0 dout_latch
XDLB QB QBB DOB VVDD 0 dout_latch
CDOA DOA 0 20f
CDOB DOB 0 20f

.control
save v(vdd) v(bla) v(blba) v(blb) v(blbb) v(xs.xr0.q) v(xs.xr0.qb)
tran 10p 10n
let ok = 1
let blba_lo = 99
let bla_lo = 99
let q_one = -1
let q_zero = 99

* port A must swing each line to ground and the cell must take both words
meas tran blba_lo min v(blba) from=3n to=4.5n
meas tran bla_lo min v(bla) from=7n to=8.5n
meas tran q_one find v(xs.xr0.q) at=5n
meas tran q_zero find v(xs.xr0.q) at=9.5n
if blba_lo > 0.1 or bla_lo > 0.1
  echo "coupling: ERROR port A's write did not pull its bitline low"
  let ok = 0
end
let vsup = v(vdd)[0]
if q_one < 0.9*vsup or q_zero > 0.1*vsup
  echo "coupling: ERROR the cell did not take the written words"
  let ok = 0
end
if ok = 0
  quit 1
end

* differential disturbance on port B's floating pair from 2.5 ns on
let dbl = v(blb) - v(blbb)
let d0 = 99
let dmax = 99
let dmin = 99
meas tran d0 find dbl at=2.5n
meas tran dmax max dbl from=2.5n to=10n
meas tran dmin min dbl from=2.5n to=10n
if d0 > 10 or dmax > 10 or dmin > 10
  echo "coupling: ERROR the differential was not measured"
  quit 1
end
let up = dmax - d0
let down = d0 - dmin
let coupled_diff_mv = 1000 * up
if down > up
  let coupled_diff_mv = 1000 * down
end
echo "coupled_diff_mv = $&coupled_diff_mv"
.endc
.end
