# seq-00: the power-mode sequencer, dpram_seq

What it is, how it is built and checked, and what was run. Sources: `rtl/dpram_seq.sv`,
`rtl/synth.tcl`, `rtl/yosys2spice.py`, `rtl/Makefile`, `tests/seq/`, `tests/test_seq_*.py`.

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

## Build (make -C rtl)
| Target | Output |
|---|---|
| `make -C rtl` (= `netlist`) | `build/seq/dpram_seq.v` (gates), `build/seq/dpram_seq.sp` (`.subckt dpram_seq CLKA CLKB SLEEP RST_N HDR_N0 HDR_N1 FOOT_EN ISO_A ISO_B WLCLAMP_A WLCLAMP_B READY_A READY_B ASLEEP VDD VSS`), `dpram_seq.json`, `synth.stat`, `synth.log` |
| `make -C rtl seqbench` | Icarus runs, prints `failures = N` and `unknown_outputs = N`; logs `build/seq/seqbench_*.log` |
| `make -C rtl seqflow` | stock OpenROAD flow (ORFS, sky130hd) on `build/seq/dpram_seq.v`, into `build/seq/flow/`; prints `setup_slack_ns`, `hold_slack_ns`, `route_violations` |
| `make -C rtl test` | pytest of the converter, the bench runner and the flow's metric reader |

Yosys (read_slang) maps to sky130_fd_sc_hd at tt_025C_1v80 with dfflibmap and ABC (lpflow and
probe cells excluded); the output drivers are kit cells instantiated in the RTL under
`DPRAM_SEQ_KIT_DRIVERS`: buf_8 on HDR_N1 and FOOT_EN, buf_4 on HDR_N0, ISO_A/B and WLCLAMP_A/B,
buf_2 on READY_A/B and ASLEEP. 32 cells: 9 flops (7 dfrtp_1, 2 dfstp_1), 13 gates, 10 buffers;
no tap, fill or decap cells. The SPICE writer calls each cell with the kit's pin order
(VPWR = VPB = VDD, VGND = VNB = VSS) and does not include the kit's SPICE.

## What was run
- `make -C rtl seqbench`: RTL (WAKE_CYCLES 1 and 3) and the gate netlist on the kit's functional
  Verilog models (100 ps flop delay); about 50,000-54,000 compared strobes a run; failures = 0,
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
  The SDC's loads (1.5 pF on HDR_N1, 0.15 pF on HDR_N0, 0.5 pF on FOOT_EN, 0.05 pF on the clamps and
  ISO, 0.02 pF elsewhere) are estimates of the macro's gates, to be replaced by the real ones.
- Not run: the synchroniser's MTBF; the gate netlist with SDF timing; signoff on any of it.
