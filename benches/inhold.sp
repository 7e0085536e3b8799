Port input hold bench

* clock edge at the source, and each input's change after it at the source
.param tclk = 2n
.param sfall = 1n
.param srise = 1n

* supplies: VDDT feeds the bench's buffers
VDD  VDD  0 {vdd}
VVDD VVDD 0 {vdd}
VDDT VDDT 0 {vdd}
VSS  VSS  0 0

* CLKA pin, driven as the datasheet drives inputs
VCLK CLK_SRC 0 PWL(0 0 {tclk} 0 {tclk+100p} {vdd})
XBCLK CLK_SRC VSS VSS VDDT VDDT CLKA sky130_fd_sc_hd__buf_2

* the sequencer's three gates on CLKA, as in ACTIVE: the state and reset gates held, the port's open
Xcg_porta ISO CLKA VSS VSS VDD VDD CLK_PORT sky130_fd_sc_hd__or2_4
Xcg_rst VDD CLKA VSS VSS VDD VDD RST_CLK sky130_fd_sc_hd__or2_1
Xcg_state VDD CLKA VSS VSS VDD VDD STATE_CLK sky130_fd_sc_hd__or2_1
CCLK CLK_PORT VSS 10f $ from the sequencer's gate to port_ctrl, ~50 um at 0.2 fF/um

* isolation released before the edge, as after a wake
VISO ISO_SRC 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0)
XBISO ISO_SRC VSS VSS VDD VDD ISO sky130_fd_sc_hd__buf_2

* a write of DIN0 = 1 to row 1: WE, A0 and DIN0 fall after the edge and A1 rises
VFALL FALL_SRC 0 PULSE({vdd} 0 {tclk+sfall} 100p 100p 10n 20n)
VRISE RISE_SRC 0 PULSE(0 {vdd} {tclk+srise} 100p 100p 10n 20n)
XBWE   FALL_SRC VSS VSS VDDT VDDT WE   sky130_fd_sc_hd__buf_2
XBA0   FALL_SRC VSS VSS VDDT VDDT A0   sky130_fd_sc_hd__buf_2
XBDIN0 FALL_SRC VSS VSS VDDT VDDT DIN0 sky130_fd_sc_hd__buf_2
XBA1   RISE_SRC VSS VSS VDDT VDDT A1   sky130_fd_sc_hd__buf_2

* steady inputs
XBCS VDDT VSS VSS VDDT VDDT CS sky130_fd_sc_hd__buf_2
XBA2 VSS  VSS VSS VDDT VDDT A2 sky130_fd_sc_hd__buf_2
XBA3 VSS  VSS VSS VDDT VDDT A3 sky130_fd_sc_hd__buf_2

* port A's control, decoder and timer as in the macro; READY high, the other DIN low
XPC CLK_PORT CS WE A0 A1 A2 A3 DIN0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD ISO TDONE TSENSE RWL AL0 AL1 AL2 AL3 PDEN WLEN WEN PCH_N SAE
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VVDD VDD VSS port_ctrl
XDEC AL0 AL1 AL2 AL3 PDEN WLEN VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 RWL VVDD VDD VSS decoder
XTIM RWL TSENSE TDONE VVDD VDD VSS timer

* replica row and wordlines: 32 access gates and 33.2 fF of wire each, as the macro's
XLRWL VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CRWL RWL VSS 33.2f
XLW0 VSS WL0 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CW0 WL0 VSS 33.2f
XLW1 VSS WL1 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CW1 WL1 VSS 33.2f
XLW2 VSS WL2 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CW2 WL2 VSS 33.2f
XLW3 VSS WL3 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CW3 WL3 VSS 33.2f
XLW4 VSS WL4 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CW4 WL4 VSS 33.2f
XLW5 VSS WL5 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CW5 WL5 VSS 33.2f
XLW6 VSS WL6 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CW6 WL6 VSS 33.2f
XLW7 VSS WL7 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CW7 WL7 VSS 33.2f
XLW8 VSS WL8 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CW8 WL8 VSS 33.2f
XLW9 VSS WL9 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CW9 WL9 VSS 33.2f
XLW10 VSS WL10 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CW10 WL10 VSS 33.2f
XLW11 VSS WL11 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CW11 WL11 VSS 33.2f
XLW12 VSS WL12 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CW12 WL12 VSS 33.2f
XLW13 VSS WL13 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CW13 WL13 VSS 33.2f
XLW14 VSS WL14 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CW14 WL14 VSS 33.2f
XLW15 VSS WL15 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
CW15 WL15 VSS 33.2f

* the sixteen columns' gates on SAE, WEN, PCH_N and D, with their wires
XLSAE1 VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28 $ sense amplifier tails, 1/0.15
XLSAE2 VVDD SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56 $ latch resets, 1/0.15
XLSAE3 VVDD SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 nf=48 ad=5.846 as=5.846 pd=68.16 ps=68.16 $ input resets and equalisers, 0.42/0.15
CSAE SAE VSS 97.9f $ 15 fF between the slices and 16 x 5.18 fF in them
XLWEN VSS WEN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6 $ write driver enables, 2/0.15
CWEN WEN VSS 12f
XLPCH1 VVDD PCH_N VVDD VVDD sky130_fd_pr__pfet_01v8 w=20.48 l=0.15 nf=32 ad=5.939 as=5.939 pd=59.52 ps=59.52 $ precharge pairs, 0.64/0.15
XLPCH2 VVDD PCH_N VVDD VVDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=16 ad=1.949 as=1.949 pd=22.72 ps=22.72 $ equalisers, 0.42/0.15
CPCH PCH_N VSS 12f
XLD0N VSS D0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 nf=2 ad=0.7018 as=0.7018 pd=5.42 ps=5.42 $ DIN0's write driver: data nfets 2 and 0.42
XLD0P VVDD D0 VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ and its data inverter's pfet
CD0 D0 VSS 4f $ ~20 um to the write driver

.option klu

.control
* pass -2 calibrates; every other pass is the inputs' change after CLKA at the pins (ns), the
* first of them before the edge
save v(vdd) v(clka) v(we) v(a0) v(din0) v(a1) v(xpc.wel) v(al0) v(al1) v(d0)
foreach pass -2 -0.5 0.20 0.22 0.24 0.26 0.28 0.30 0.32 0.34 0.36 0.38 0.40 0.42 0.44 0.46 0.48 0.50
  set tstop = 3.5n
  if $pass < -1.5
    set tstop = 4n
  end

  * move the inputs' source edges, the clock's staying at tclk (2 ns)
  if $pass > -1.5
    let tf = 2e-9 + $pass * 1e-9 - $skew_fall
    let tr = 2e-9 + $pass * 1e-9 - $skew_rise
    alter @vfall[pulse] = [ $vdd_v 0 $&tf 100p 100p 10n 20n ]
    alter @vrise[pulse] = [ 0 $vdd_v $&tr 100p 100p 10n 20n ]
  end
  tran 20p $tstop

  * sentinels: a failed meas keeps the old value
  let vsup = 99
  let t_ck = -1
  let t_we = -1
  let t_a0 = -1
  let t_din0 = -1
  let t_a1 = -1
  let m_we = 99
  let m_a0 = 99
  let m_din0 = 99
  let m_a1 = -99

  * pin crossings at VDD/2
  meas tran vsup find v(vdd) at=0.1n
  let vh = vsup / 2
  meas tran t_ck when v(clka)=$&vh rise=1
  meas tran t_we when v(we)=$&vh fall=1
  meas tran t_a0 when v(a0)=$&vh fall=1
  meas tran t_din0 when v(din0)=$&vh fall=1
  meas tran t_a1 when v(a1)=$&vh rise=1
  if vsup > 10 or vsup < 1 or t_ck < 0 or t_we < 0 or t_a0 < 0 or t_din0 < 0 or t_a1 < 0
    echo "inhold: ERROR supply or a pin edge not measured"
    quit 1
  end

  * a latch takes the change if its output crosses VDD/2 after the edge
  meas tran m_we min v(xpc.wel) from=$&t_ck to=$tstop
  meas tran m_a0 min v(al0) from=$&t_ck to=$tstop
  meas tran m_din0 min v(d0) from=$&t_ck to=$tstop
  meas tran m_a1 max v(al1) from=$&t_ck to=$tstop
  if m_we > 10 or m_a0 > 10 or m_din0 > 10 or m_a1 < -10
    echo "inhold: ERROR a latch output not measured"
    quit 1
  end
  let k_we = m_we lt vh
  let k_a0 = m_a0 lt vh
  let k_din0 = m_din0 lt vh
  let k_a1 = m_a1 gt vh
  let o_we = (t_we - t_ck) * 1e9
  let o_a0 = (t_a0 - t_ck) * 1e9
  let o_din0 = (t_din0 - t_ck) * 1e9
  let o_a1 = (t_a1 - t_ck) * 1e9
  echo "inhold: pass $pass: after CLKA (ns) WE $&o_we A0 $&o_a0 DIN0 $&o_din0 A1 $&o_a1; taken $&k_we $&k_a0 $&k_din0 $&k_a1"

  * calibration: changes 1 ns after the edge are never taken; the buffers' skew is kept
  if $pass < -1.5
    if k_we or k_a0 or k_din0 or k_a1
      echo "inhold: ERROR a change 1 ns after the edge was taken"
      quit 1
    end
    let skf = t_we - t_ck - 1e-9
    let skr = t_a1 - t_ck - 1e-9
    set skew_fall = $&skf
    set skew_rise = $&skr
    set vdd_v = $&vsup
  end

  * changes before the edge are always taken, or the bench can't see one
  if $pass > -1.5 and $pass < 0
    if k_we = 0 or k_a0 = 0 or k_din0 = 0 or k_a1 = 0
      echo "inhold: ERROR a change 0.5 ns before the edge was not taken"
      quit 1
    end
  end

  * each input's hold: its first change not taken after its last change taken
  if $pass > 0
    if k_we
      set last_we = $&o_we
      unset hold_we
    else
      if $?hold_we = 0
        set hold_we = $&o_we
      end
    end
    if k_a0
      set last_a0 = $&o_a0
      unset hold_a0
    else
      if $?hold_a0 = 0
        set hold_a0 = $&o_a0
      end
    end
    if k_din0
      set last_din0 = $&o_din0
      unset hold_din0
    else
      if $?hold_din0 = 0
        set hold_din0 = $&o_din0
      end
    end
    if k_a1
      set last_a1 = $&o_a1
      unset hold_a1
    else
      if $?hold_a1 = 0
        set hold_a1 = $&o_a1
      end
    end
  end
end

* a change still taken at the last step leaves its hold beyond the bench
if $?hold_we = 0 or $?hold_a0 = 0 or $?hold_din0 = 0 or $?hold_a1 = 0
  echo "inhold: ERROR a change 0.5 ns after the edge was taken"
  quit 1
end

* latest change taken, where one was
if $?last_we
  echo "we_fall_taken_ns = $last_we"
end
if $?last_a0
  echo "a0_fall_taken_ns = $last_a0"
end
if $?last_din0
  echo "din0_fall_taken_ns = $last_din0"
end
if $?last_a1
  echo "a1_rise_taken_ns = $last_a1"
end

* the hold that the latches need, on the bench's 20 ps steps
let hold_fall = $hold_we
if $hold_a0 > hold_fall
  let hold_fall = $hold_a0
end
if $hold_din0 > hold_fall
  let hold_fall = $hold_din0
end
let hold = hold_fall
if $hold_a1 > hold
  let hold = $hold_a1
end
echo "hold_fall_ns = $&hold_fall"
echo "hold_rise_ns = $hold_a1"
echo "hold_ns = $&hold"
.endc
.end
