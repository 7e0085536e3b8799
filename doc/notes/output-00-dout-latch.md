# output-00: the read data output driver

The sense amplifier's NOR SR latch holds each read's decision while SAE is low, so the output
stage (`cells/dout_latch.sp`) stores nothing itself. It is a split-gate driver: the pull-up is on
when Q = 1 (through the inverter QI) and the pull-down when QB = 1, so DOUT = Q in both steady
states. The NOR latch passes through Q = QB = 0 when both StrongARM nodes dip together before a
near-balanced decision. Both halves are then off and DOUT keeps its old level on its load, with no
crowbar current and no glitch toward the pin.

DOUT drives the always-on isolation cell (sky130_fd_sc_hd__lpflow_inputiso0p_1, input A) and about
20 fF of wire. The slow case is ss_1v62_m20 with about 22 fF in all:

| Device | Size | Reason |
|---|---|---|
| MP pull-up | 2.0/0.15 | about 0.1 ns to mid-rail into 22 fF at ss |
| MN pull-down | 1.0/0.15 | the same |
| inverter Q to QI | 0.84/0.42 | one gate load on Q, as QB sees one gate (MN) |

The loads on OUT and OUTB differ. That does not move the sense amplifier's offset, because its own
inverters isolate the latch nodes from the SR latch (column-01).

The cell sits on VVDD, so it is off in retention and the isolation cell then holds the pin at 0.
