# seq-00: the power-mode sequencer, dpram_seq

What it is, how it is built and checked, and what was run. Sources: `rtl/dpram_seq.sv`,
`rtl/synth.tcl`, `rtl/yosys2spice.py`, `rtl/Makefile`, `flow/`, `tests/seq/`, `tests/test_seq_*.py`.

## Behaviour (architecture "Domains and modes", DR7, DR8, DR10)
| Event | Outputs |
|---|---|
| CLKA edge e0 samples SLEEP=1 | READY_A = READY_B = 0 |
| e1 | ISO_A/B = 1, WLCLAMP_A/B = 1; wake flag low clears the CLKB synchroniser |
| e2 | HDR_N = 11, FOOT_EN = 0, ASLEEP = 1 |
| SLEEP falls (no clock edge) | FOOT_EN = 1, HDR_N[0] = 0, through two gates on flop outputs |
| w0, next CLKA edge | HDR_N = 00, ASLEEP = 0; wake flag into two CLKB flops |
| w0 + WAKE_CYCLES CLKA edges (default 1) | WLCLAMP_A = ISO_A = 0, READY_A = 1 |
| second CLKB edge after the flag (at least one CLKB cycle after w0) | WLCLAMP_B = ISO_B = 0, READY_B = 1 |
| RST_N low (asynchronous) | retention state whatever SLEEP is; released through two CLKA flops; left only by the ordinary wake |
| retention, RST_N high or low | every clock gate held: no flop and neither port control sees a clock (seq-06) |

Choices made where the table is silent:
- Once e0 has sampled SLEEP=1 the entry runs to e2 whatever SLEEP does. A SLEEP that falls during
  entry turns the footer and header stage 0 on at once (so stage 1 is off for one cycle) and wakes
  from the first edge after e2.
- An edge that samples SLEEP=1 after w0 but before port A's release acts as e0 and keeps port A
  isolated (seq-01).
- READY_B falls at e0 in the CLKA domain (the AND of the synchroniser and a CLKA flop); it rises
  only in the CLKB domain. ISO_B and WLCLAMP_B rise at e1 through the synchroniser's asynchronous
  clear. After an e0 taken in WAKE, port B may be released during that one cycle if two CLKB edges
  have passed since w0; e1 isolates it again.
- The reset synchroniser's first flop takes RST_N as D (1 whenever it is not held reset), which
  saves a tie cell.
- RST_N must not rise within a flop's recovery window of a CLKA edge: a reset synchroniser resolves
  it, one cycle either way.

## State encoding
The CLKA domain holds one flop for each output function, so that every output is a flop or a
gate on flops. The five flops encode six states:

| State | rdy_a | hold_a | off | wake_a | bok | Meaning |
|---|---|---|---|---|---|---|
| ACTIVE | 1 | 0 | 0 | 1 | 1 | both ports released (port B once synchronised) |
| E0 | 0 | 0 | 0 | 1 | 0 | after e0, READY low |
| E0H | 0 | 1 | 0 | 1 | 0 | after an e0 taken in WAKE, READY low and port A still held |
| E1 | 0 | 1 | 0 | 0 | 0 | after e1, ISO and WLCLAMP on, synchroniser cleared |
| OFF | 0 | 1 | 1 | 0 | 0 | after e2 and in reset, header and footer off, ASLEEP |
| WAKE | 0 | 1 | 0 | 1 | 1 | after w0, header on, port A waits WAKE_CYCLES edges |

The transitions are ACTIVE to E0 on SLEEP, then E1 and OFF on the next two edges, OFF to WAKE once
SLEEP is low, and WAKE to ACTIVE after WAKE_CYCLES edges. An edge that samples SLEEP = 1 in WAKE
leads to E0H and then E1. Because bok is 1 in ACTIVE and WAKE only, and hold_a with wake_a low
marks E1 and OFF only, the next-state equations in the RTL read directly off this table.

The two CLKB synchroniser flops are cleared asynchronously while the wake flag or RST_N is low. A
sleep with CLKB stopped can otherwise leave a 1 in them that releases port B at w0.

## Build (make -C rtl)
The build needs PDK_ROOT (sky130A), Yosys with read_slang, Icarus Verilog and python3, and the flow
target also needs FLOW_HOME (the OpenROAD flow scripts).

| Target | Output |
|---|---|
| `make -C rtl` (= `netlist`) | `build/seq/dpram_seq.v` (gates), `build/seq/dpram_seq.sp` (`.subckt dpram_seq CLKA CLKB SLEEP RST_N HDR_N0 HDR_N1 FOOT_EN ISO_A ISO_B WLCLAMP_A WLCLAMP_B READY_A READY_B ASLEEP VDD VSS`), `dpram_seq.json`, `synth.stat`, `synth.log` |
| `make -C rtl seqbench` | Icarus runs, prints `failures = N` and `unknown_outputs = N`; logs `build/seq/seqbench_*.log` |
| `make -C rtl seqflow` | stock OpenROAD flow (ORFS, sky130hd) on `build/seq/dpram_seq.v`, into `build/seq/flow/`; prints `setup_slack_ns`, `hold_slack_ns`, `route_violations` |
| `make -C rtl test` | pytest of the converter, the bench runner and the flow's metric reader |

Yosys (read_slang) runs `rtl/synth.tcl` with PDK_ROOT, SEQ_OUT (the output folder) and SEQ_TOP_V
(the RTL file) set by the Makefile. It maps to sky130_fd_sc_hd at tt_025C_1v80, the flops first with
dfflibmap (dfrtp for an asynchronous reset, dfstp for an asynchronous set), then the logic with ABC
(lpflow and probe cells excluded). A constant that remains is tied to a conb_1 cell, not to a rail,
and the cells and nets get short enumerated names. The output drivers are kit cells instantiated in
the RTL under `DPRAM_SEQ_KIT_DRIVERS`, and without the define (RTL simulation) the outputs are
wires. The drivers are buf_8 on HDR_N1 and FOOT_EN, buf_4 on HDR_N0, ISO_A/B and WLCLAMP_A/B, buf_2
on READY_A/B and ASLEEP. The five clock gates (seq-06) are kit cells instantiated in the RTL too,
named cg_* so that the flow leaves them free (seq-09): or2_1 for the reset synchroniser, the state
flops and the CLKB synchroniser, or2_4 for CLKA_PORT and CLKB_PORT. 41 cells: 9 flops (7 dfrtp_1,
2 dfstp_1), 5 clock gates, 17 gates, 10 buffers; no tap,
fill or decap cells. The SPICE writer (`rtl/yosys2spice.py`) calls each cell with the kit's pin
order (VPWR = VPB = VDD, VGND = VNB = VSS) and reads the kit's SPICE only for those orders, never
including it. The subcircuit's ports are given in order with `--ports` and must be exactly the
module's ports plus VDD and VSS, with a bus bit written as its name and index (HDR_N0).

## Bench
`tests/seq/tb_dpram_seq.sv` drives the RTL or the gate netlist together with a reference model,
`tests/seq/dpram_seq_ref.sv`. The model is the architecture's "Domains and modes" table written as
events, independent of the RTL's flop encoding. Its outputs change at the clock edge with zero
delay, so the bench compares only once both have settled, 0.5 ns after any input or clock event.
Port B's release is a window in the model, because a CLKB edge less than GUARD (0.2 ns) after the
wake flag rises may or may not be caught by the synchroniser. The model gives the earliest and the
latest release, and the design must match one of them. `+define+WAKE_CYCLES=N` sets the wake
parameter of the design and the model (RTL only, the gate netlist has 1). Each run ends with the
line `seqbench: checks N failures N unknown_outputs N`.

`tests/seq/run_seqbench.py` makes three runs (RTL with WAKE_CYCLES 1 and 3, the gates) and prints
one line a run and then `failures` and `unknown_outputs` summed over them. It exits 0 when every
run compiled, ran and reported, and 2 when any did not. The runner does not judge the counts: the
sign-off reads them.

## Flow
`flow/seqflow.py` runs the stock OpenROAD flow scripts (`make -f $FLOW_HOME/Makefile ... finish`)
with `flow/seq/config.mk`, setting SEQ_NETLIST, SEQ_FLOW_DIR and WORK_HOME (`build/seq/flow`). The
flow places and routes the gate netlist that the SPICE netlist is written from, so what is timed
and routed is what is simulated. It reads its figures from the flow's own metrics and exits 2 if
the flow fails or a figure is missing:

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup slack after the final stage, over both corners |
| hold_slack_ns | worst hold slack after the final stage, over both corners |
| route_violations | detailed-route DRC errors plus antenna-violating nets |

The corners are the kit's nearest Liberty corners on the safe side of the specification's range,
ss at 1.60 V and -40 C and ff at 1.95 V and -40 C. The core is small and square (25% utilisation)
to leave room for the tap cells and the power grid around 41 cells. `flow/seq/keep.tcl` sets
dont_touch on the output drivers (u_*), which are sized for the macro's loads, so that the routed
design keeps the drivers that the SPICE netlist simulates. The floorplan step sources it before it
removes buffers.

The SDC times CLKA and CLKB as unrelated 100 MHz clocks with a 5% derate early and late. SLEEP
comes from a CLKA flop of the SoC, 0.3 ns to 3 ns after the edge, and SLEEP and RST_N are driven by
a buf_2. RST_N is asynchronous and released through two CLKA flops, so its paths are bounded to
5 ns with no hold check. The one crossing, the wake flag into the CLKB synchroniser (data and
clear), is bounded to half a CLKB period, also with no hold check. Each output is timed in the
domain that launches it and must be valid 2 ns before the next edge. The loads estimate the macro's
gates: header stage 1 (720 um at L = 0.25, 2.2 pF), header stage 0 (48 um), 16 footer gates, 16 wordline
clamp gates a port and the port logic.

## What was run
- `make -C rtl seqbench`: RTL (WAKE_CYCLES 1 and 3) and the gate netlist on the kit's functional
  Verilog models (100 ps flop delay); before the clock gates about 50,000-54,000 compared strobes a
  run (with them 61,595-65,980 and the retention watch, seq-06); failures = 0,
  unknown_outputs = 0. Scenarios: power-up reset with SLEEP unknown and clocks stopped; sleep entry
  and exit with CLKB at periods 10, 7.3, 13.1 and 25 ns stepped 0, ±0.3, ±0.6, ±1 ns against CLKA;
  a one-edge SLEEP pulse and SLEEP during wake; CLKB stopped before entry (the synchroniser holding
  1) with CLKA stopped 137 ns in retention and CLKB restarted 0.1-7.9 ns after w0, at w0 and just
  before it; reset in nine cases (every state, SLEEP low before w0, reset release itself) with SLEEP at 0 and at 1; 400 seeded random steps.
- Planted mutants (scratch, not kept): synchroniser not cleared by the flag, a one-flop
  synchroniser, reset that ignores SLEEP, a one-flop reset synchroniser, READY_B not dropped at e0,
  a synchroniser without reset: each gives failures > 0 (the last also unknown_outputs = 2).
  Two of them are kept as pytest cases.
- Transistors, scratch ngspice deck (not a project bench): the SPICE netlist with the kit's cells,
  inputs through buf_2 from 100 ps PWL edges, output loads 1.5 pF on HDR_N1, 0.5 pF on FOOT_EN:
  reset, wake, sleep, wake, sleep at tt_1v80_27 and ff_1v98_70 give the table's sequence; the
  sequencer's supply current in retention (clocks stopped, 150-350 ns after entry) is 0.93 nA at
  tt_1v80_27 and 3.2 nA at ff_1v98_70.
- `make -C rtl seqflow` (about 75 s on 2 cores): `flow/seq/config.mk` and `flow/seq/dpram_seq.sdc`,
  CORNERS slow (ss_n40C_1v60) and fast (ff_n40C_1v95) with HOLD_SLACK_MARGIN 0.1, 5% derate early and
  late; the flow places the same gate netlist (SYNTH_NETLIST_FILES), keeps the ten output drivers
  (`flow/seq/keep.tcl`, dont_touch) and buffers no port. Result: setup_slack_ns = 1.545,
  hold_slack_ns = 0.144 (worst over both corners, recovery and removal included),
  route_violations = 0. The flow adds a clock tree (6 clkbuf_8, 1 clkbuf_1) and 2 dlygate4sd3_1 for
  hold; these 9 cells are not in the SPICE netlist (CLKA and CLKB drive the flops directly there).
  With the clock gates (2026-12-25): setup_slack_ns = 0.776, hold_slack_ns = 0.141,
  route_violations = 0, and the flow's tree and hold cells are not in the SPICE netlist either
  (seq-06).
  The SDC's loads (1.5 pF on HDR_N1, 0.15 pF on HDR_N0, 0.5 pF on FOOT_EN, 0.05 pF on the clamps and
  ISO, 0.02 pF elsewhere) are estimates of the macro's gates, to be replaced by the real ones.
- Not run: the synchroniser's MTBF; the gate netlist with SDF timing; signoff on any of it.
