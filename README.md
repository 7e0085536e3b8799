# wearable-dpram

A 16-word by 16-bit dual-port SRAM register file for a wearable ECG patch SoC, on SKY130 at 1.8 V
(1.62 to 1.98 V, -20 to 70 C). Port A writes the front end's samples while port B reads them to the
DSP, both at 100 MHz on unrelated clocks. Between bursts the macro keeps its data in an MTCMOS
retention mode under 500 nA: a pfet header switches off the periphery's supply, an nfet footer with
a diode clamp raises the array's virtual ground, and always-on clamps hold every wordline low. Every
analog block is a hand-written ngspice subcircuit on the kit's devices, and the power-mode sequencer
is SystemVerilog synthesised to sky130_fd_sc_hd.

The whole macro works on transistors at every corner, and the design review's findings are repaired
(`doc/design_review.rst`). What is not met or not built yet is listed in `signoff/pending`: the
error model, the drawn slice and the sign-off's cost, among others.

## Block diagram
```
 VDD (always on) ─┬──────────────────────────────┬───────────────────────────────┐ array VDD
 SLEEP RST_N CLKA │  [header: pfet_01v8 L=0.25, stage 0 48 um, stage 1 720 um] │
 CLKB ─► [dpram_seq, sky130_fd_sc_hd cells, always on]─HDR_N[1:0]─┘   │ VVDD (periphery, ~8.5 pF decap)
   │ FOOT_EN, ISO_A/B, WLCLAMP_A/B, READY_A/B, ASLEEP                  ▼
 CLKA CSA WEA ADDRA DINA ─► [port_ctrl A: latches, READY gate, ACT]─► [decoder A]═WLA[15:0]═╗
                              │  replica row RWLA ─► [timer A]─TSENSE/TDONE  [precharge, write_driver] x16
 CLKB CSB WEB ADDRB DINB ─► [port_ctrl B]──────────────────────────► [decoder B]═WLB[15:0]═╣
                              │  replica row RWLB ─► [timer B]          [precharge, write_driver] x16
                              16 x dpram_slice: 16 bitcells (8T), sense_amp A, sense_amp B, footer_seg
                                              │ VGND ─ footer nfet_01v8 30/0.25 ∥ clamp 2/0.15 ─ VSS
 WLCLAMP_A/B: always-on nfet_01v8 on every wordline; ISO_A/B: holds port_ctrl idle at any VVDD
 DOUTA/B[15:0] ◄─ [sky130_fd_sc_hd__lpflow_inputiso0p_1, always on] ◄─ [dout_latch] ◄─ sense_amp
```

## Results
Every figure is from the **schematic**: the hand-written transistor netlists with estimated wire
loads. Nothing is drawn or extracted yet, and no figure comes from the model, which is not built.
Judged corners are in bold. The other figures are printed by the same benches for information.

Runs named below:
- **[CI]** `signoff run signoff/dpram.toml`, whole, in `.ci/run` in a fresh clone with an empty
  HOME, 2026-12-25, on commit 58dc06f (these sources but for the documents). Every row is judged at
  its corners, and the mismatch rows use the kit's per-instance mismatch with fixed seeds. Its verdict
  is SIGNOFF OPEN: everything that failed is on the pending list (the error model's row).
- **[S]** `signoff sim signoff/dpram.toml BENCH --corner CORNER`, one bench at one corner, on the same
  circuits, 2026-12-25.
- **[S-1]** the same, 2026-12-24, on the cells before the sense timing was repaired.

| Row (specification) | Limit | tt_1v80_27 | ss_1v62_m20 | ff_1v98_70 | sf_1v62_m20 | fs_1v62_70 | Run |
|---|---|---|---|---|---|---|---|
| function_typical, function: macro.bit_errors | 0 bits | **0** | **0** | **0** | **0** | **0** | [CI] |
| function_coverage: macro.bits_checked | >= 768 | **1536** | **1536** | **1536** | **1536** | **1536** | [CI] |
| read_access: access.t_access_ns | <= 5 ns | **1.289** | **1.943** | **0.989** | **1.636** | **1.630** | [CI] |
| sense_offset_sigma: senseamp.offset_mv, sigma of 30 | <= 8 mV | **7.30** | **6.71** | **7.34** | **7.29** | **6.89** | [CI] |
| read_noise_margin: readnm.rnm_mv, worst of 20 | >= 80 mV | **352** | **370** | **308** | **280** | **366** | [CI] |
| hold_noise_margin: holdnm.hnm_mv, worst of 20 | >= 100 mV | **605** | **536** | **618** | **465** | **554** | [CI] |
| retention_current: retention.i_ret_na | <= 500 nA (stretch 200) | | | **17.39** | | | [CI] |
| wakeup: wake.t_wake_ns | <= 50 ns | | **41.59** | 40.68 | | | [CI] ss, [S] ff |
| active_power: power.p_active_mw | <= 1.5 mW | **1.340** | 1.057 | | | | [CI] tt, [S] ss |
| model_agreement: model.split_error_pct | <= 10 % | not built (pending) | | | | | |
| model_ber (stretch) | <= 1e-9 | not built (pending) | | | | | |
| sequencer_bench: seqbench.failures | 0 | **0** (Icarus, RTL and gates) | | | | | [CI] |
| sequencer_reset: seqbench.unknown_outputs | 0 | **0** | | | | | [CI] |
| sequencer_setup_slack / hold_slack | >= 0 ns | **1.498 / 0.124** (slow and fast Liberty, 5% derate) | | | | | [CI] |
| sequencer_route: seqflow.route_violations | 0 | **0** | | | | | [CI] |

Figures that no row names, from the same benches:

| Figure | Budget (design review) | tt_1v80_27 | ss_1v62_m20 | ff_1v98_70 | sf_1v62_m20 | fs_1v62_70 | Run |
|---|---|---|---|---|---|---|---|
| access: split_at_sae_mv, smallest of port A / B | 150-250 at ss, sf; >= 100 | 217.9 / 218.0 | 170.6 / 171.2 | 257.0 / 258.3 | 228.6 / 230.7 | 167.0 / 167.4 | [CI] |
| access: largest split at SAE, mV | <= 0.4 VDD | 244.8 | 189.2 | 294.4 | 258.7 | 185.7 | [CI] |
| power: bit_errors of 128 | 0 | 0 | 0 | | | | [CI] tt, [S] ss |
| power: VVDD lowest dip / mean droop, mV | <= 50 at ss (DR12) | 55.6 / 4.9 | 44.0 / 5.5 | | | | [S] |
| wake: VVDD at the later release, % of VDD | >= 95 at ss (DR13) | | 99.48 | 99.43 | | | [CI] ss, [S] ff |
| wake: rush before the first READY, mA | <= 10 at ff (DR13) | | 3.63 | 8.79 | | | [CI] ss, [S] ff |
| retention: VGND / VVDD in retention, mV | VDD - VGND >= 1.25 V | | | 200.5 / 62.6 | | | [S] |
| coupling: coupled_diff_mv | <= 20 (DR3) | 0.66 | 0.42 | 1.61 | 0.56 | 0.89 | [S-1] |

The figures at the six crossings of the specification's ranges are in `doc/crossings.md`.

## Sign-off cost
| Run | Wall time | CPU, user plus sys | Limit |
|---|---|---|---|
| `time make signoff` in [CI], four jobs (at most four whole-macro runs at once), eight cores | 67.6 min (4,053 s) | 253.0 core-minutes (15,027 s user, 153 s sys) | 200 core-minutes |
| the whole `.ci/run` in [CI] | 68.0 min (4,080 s) | | 120 min |

The sign-off is 27% over its 200 core-minutes. Each ngspice run is one thread, so the time from its
deck's writing to its log's last line, taken from the files in CI's run folders, gives roughly
where the CPU went:

| Bench | Runs | Minutes |
|---|---|---|
| macro | 5 corners | 177.0 (25.8-41.8 a corner) |
| access | 5 corners | 33.1 |
| holdnm, readnm | 100 mismatch runs each | 7.6, 3.7 |
| senseamp | 150 mismatch runs | 6.6 |
| wake, power, retention | 1 corner each | 8.8, 4.3, 3.0 |
| the planted faults, the sequencer's bench and flow, set-up | | the rest, about 9 |

The macro bench alone nearly fills the budget. The attempts and what is left are in
`doc/notes/benches-07-macro-cost.md`, and the row stays open as `r4_signoff_cost` in
`signoff/pending`. On a 2-core machine the same CPU would take about 127 minutes of wall time.
## Set-up and use
Two commands set up a fresh machine (Debian, with ngspice 45, Yosys, Icarus Verilog, the OpenROAD
flow scripts, the sky130A kit under `$PDK_ROOT` and `signoff`, as this project's machines have) and
run the main job or the tests:

    bash .ci/install && make sim          # the main job: the whole macro on transistors at tt_1v80_27
    bash .ci/install && make test         # the tests: pytest, generated files, the sequencer's bench

`.ci/run` installs, builds, runs the tests, then `time make signoff` (the sign-off on every
configuration in `signoff/`), and prints `signoff/pending`. Other targets:

    make                          # the sequencer's netlist (Yosys) and the generated cells and stimuli
    make sim CORNER=ss_1v62_m20   # the macro bench at another corner
    make mc BENCH=senseamp        # the fixed-seed mismatch run (30 samples) of the sense amplifier
    make bench BENCH=access CORNER=ff_1v98_70
    make signoff                  # what CI runs; about 1.5 hours at four jobs on eight cores
    make -k crossings JOBS=4 MACRO_JOBS=4   # every block's bench at the crossings (doc/crossings.md)
    make layout lvs / make shmoo  # not built yet: they say so and fail

## Sign-off
The project needs `signoff`, the sign-off tool installed on its machines (`signoff help`). It runs
the benches at the five corners of the locked limits (`signoff/dpram.limits.toml`, an equal copy of
the specification's locked file), with fixed-seed mismatch where a row asks for it, reruns the
planted faults, and judges each figure. `signoff/dpram.toml` holds the cells, benches and faults.
Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`, which gives every unmet row with
its best figure and reason, and every part not built yet. The project writes no check of its own
for what `signoff` checks.

## Where things are
- `cells/`: one subcircuit a file. bitcell, sense_amp, precharge, write_driver, footer_seg,
  dpram_slice, timer, dout_latch and header are written by hand. decoder, port_ctrl and the top
  level dpram_macro are written by the generators in `cells/gen/` (the files say so).
- `rtl/`: the sequencer, its synthesis script and the Yosys-to-SPICE converter. `flow/` holds its
  OpenROAD flow and `tests/seq/` its self-checking bench.
- `benches/`: the ngspice decks, their stimulus generator `gen_stimulus.py` (it writes the
  `*_stim.sp`, `*_strobes.txt` and `dut.sp` files) and the post scripts that measure from the
  waveforms (`check_reads.py`, `measure_access.py`, `measure_wake.py`), with their tests in `tests/`.
- `signoff/`: the configuration, the locked-limits copies and the pending list.
  `signoff/crossings/` holds the crossings' corners. `tests/faults/` holds the planted faults.
- `doc/design_review.rst`: each finding of the design reviews, its fix and what covers it.
  `doc/crossings.md`: the figures at the crossings. `doc/notes/`: one note a block on its design,
  and one a design failure met on the way.
