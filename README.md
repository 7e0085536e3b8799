# wearable-dpram

A 16-word by 16-bit dual-port SRAM register file for a wearable ECG patch SoC, on SKY130 at 1.8 V
(1.62 to 1.98 V, -20 to 70 C). Port A writes the front end's samples while port B reads them to the
DSP, both at 100 MHz on unrelated clocks. Between bursts the macro keeps its data in an MTCMOS
retention mode: the periphery's supply is switched off by a pfet header, the array's virtual ground
is raised by a diode-connected clamp behind an nfet footer, and always-on clamps hold every
wordline low. Every analog block is a hand-written ngspice subcircuit on the kit's devices; the
power-mode sequencer is SystemVerilog synthesised to sky130_fd_sc_hd.

This is the first cut: the whole circuit works on transistors at the typical corner, every bench
runs at every corner, and what is not met or not built yet is listed in `signoff/pending`.

## Block diagram
```
 VDD (always on) ─┬──────────────────────────────┬───────────────────────────────┐ array VDD
 SLEEP RST_N CLKA │  [header: pfet_01v8 L=0.25, stage 0 60 um, stage 1 480 um] │
 CLKB ─► [dpram_seq, 32 sky130_fd_sc_hd cells, always on]─HDR_N[1:0]─┘ │ VVDD (periphery, ~8.5 pF decap)
   │ FOOT_EN, ISO_A/B, WLCLAMP_A/B, READY_A/B, ASLEEP                 ▼
 CLKA CSA WEA ADDRA DINA ─► [port_ctrl A: latches, ACT cycle latch]─► [decoder A]═WLA[15:0]═╗
                              │  replica row RWLA ─► [timer A]─TDONE   [precharge, write_driver] x16
 CLKB CSB WEB ADDRB DINB ─► [port_ctrl B]───────────────────────────► [decoder B]═WLB[15:0]═╣
                              │  replica row RWLB ─► [timer B]─TDONE   [precharge, write_driver] x16
                              16 x dpram_slice: 16 bitcells (8T), sense_amp A, sense_amp B, footer_seg
                                              │ VGND ─ footer nfet_01v8 30/0.25 ∥ clamp 2/0.15 ─ VSS
 WLCLAMP_A/B: always-on nfet_01v8 on every wordline; ISO_A/B: holds port_ctrl idle at any VVDD
 DOUTA/B[15:0] ◄─ [sky130_fd_sc_hd__lpflow_inputiso0p_1, always on] ◄─ [dout_latch] ◄─ sense_amp
```

## Results
Each figure names the run that made it and what it was simulated on. "schematic" is the
hand-written transistor netlist with estimated wire loads (nothing is drawn or extracted yet); no
figure here is from the model (the error model is not built). `signoff sim` runs are single runs of
one bench at one corner; the whole `signoff run` is CI's.

Runs named below:
- **[CI]** `signoff run signoff/dpram.toml` in `.ci/run`, whole, in a fresh clone with an empty HOME,
  2026-12-24, on these sources (every row at the corners it names; mismatch rows with the kit's
  per-instance mismatch, fixed seeds).
- **[S]** `signoff sim signoff/dpram.toml BENCH --corner CORNER`, 2026-12-24, for the corners at which
  no row judges the bench (the figures are printed, not judged). These runs were made before the two
  changes named under [S2].
- **[S2]** figures after two changes to the post scripts and benches: the wake post script's start of
  timing (doc/notes/benches-04) and the senseamp bench's wider ramp (doc/notes/benches-05). The
  wake figures at the corners that no row judges are re-measured with the changed script from the
  [S] waveforms.

Every figure is from the **schematic** (hand-written transistors with estimated wire loads; nothing
is drawn or extracted yet). Judged corners are in bold; the others are printed for information.

| Row (specification) | Limit | tt_1v80_27 | ss_1v62_m20 | ff_1v98_70 | sf_1v62_m20 | fs_1v62_70 | Run |
|---|---|---|---|---|---|---|---|
| function_typical, function: macro.bit_errors | 0 bits | **0** | **0** | **0** | **0** | **0** | [CI] |
| function_coverage: macro.bits_checked | >= 768 | **2800** | **2800** | **2800** | **2800** | **2800** | [CI] |
| read_access: access.t_access_ns | <= 5 ns | **1.78** | **2.67** | **1.36** | **2.28** | **2.22** | [CI] |
| sense_offset_sigma: senseamp.offset_mv, sigma of 30 | <= 8 mV | **6.33** | **5.48** | **6.48** | **5.76** | **5.73** | [CI] |
| read_noise_margin: readnm.rnm_mv, worst of 20 | >= 80 mV | **352** | **370** | **308** | **280** | **366** | [CI] |
| hold_noise_margin: holdnm.hnm_mv, worst of 20 | >= 100 mV | **605** | **536** | **618** | **465** | **554** | [CI] |
| retention_current: retention.i_ret_na | <= 500 nA (stretch 200) | 4.59 | 3.47 | **17.2** | 3.54 | 15.6 | [CI] ff, [S] others |
| wakeup: wake.t_wake_ns | <= 50 ns | 41.4 | **42.3** | 41.1 | 41.9 | 41.9 | [CI] ss, [S2] others |
| active_power: power.p_active_mw | <= 1.5 mW | **1.21** | 0.97 | 1.55 | 0.92 | 1.01 | [CI] tt, [S] others |
| model_agreement: model.split_error_pct | <= 10 % | not built (pending) | | | | | |
| model_ber (stretch) | <= 1e-9 | not built (pending) | | | | | |
| sequencer_bench: seqbench.failures | 0 | **0** (Icarus, RTL and gates) | | | | | [CI] |
| sequencer_reset: seqbench.unknown_outputs | 0 | **0** | | | | | [CI] |
| sequencer_setup_slack / hold_slack | >= 0 ns | **1.545 / 0.144** (slow and fast Liberty, 5% derate) | | | | | [CI] |
| sequencer_route: seqflow.route_violations | 0 | **0** | | | | | [CI] |

Figures that no row names, from the same benches:

| Figure | Budget (design review) | tt_1v80_27 | ss_1v62_m20 | ff_1v98_70 | sf_1v62_m20 | fs_1v62_70 | Run |
|---|---|---|---|---|---|---|---|
| retention: VGND at the clamp's equilibrium, mV | VDD - VGND >= 1.25 V | 202 | 261 | 201 | 213 | 298 | [CI] ff, [S] |
| retention: one column, footer off (clamp) / on, nA | clamp lowers it | 0.128 / 0.176 | 0.101 / 0.119 | **0.826 / 1.406** | 0.103 / 0.117 | 0.739 / 0.882 | [CI] ff, [S] |
| wake: VVDD at each port's release, % of VDD | >= 95 at ss (DR13) | 99.50 | 99.46 | 99.43 | 99.48 | 99.41 | [CI] ss, [S] |
| wake: rush, supply peak before the first READY, mA | <= 10 at ff (DR13) | 7.41 | 4.25 | 10.34 | 3.97 | 6.31 | [CI] ss, [S2] others |
| wake: supply peak with the first reads, mA | none | 11.56 | 7.18 | 15.58 | 6.65 | 10.09 | [CI] ss, [S2] others |
| power: VVDD mean droop / lowest dip, mV | <= 50 at ss (DR12) | 6.4 / 99.3 | 7.3 / 82.0 | 6.3 / 114.8 | 7.1 / 81.2 | 6.5 / 89.1 | [CI] tt, [S] |

Not met or not built is listed, with its reason, in `signoff/pending`: the error model and its row,
the drawn slice, two planted faults still to come, the header's dip (82 mV at ss against 50 mV),
the wake rush at ff (10.34 mA against 10 mA), and the design review's split window and coupled
differential, which no bench measures yet.

## Set-up and use
Two commands set up a fresh machine (Debian, with ngspice 45, Yosys, Icarus Verilog, the OpenROAD
flow scripts, the sky130A kit under `$PDK_ROOT` and `signoff` on it, as this project's machines have):

    bash .ci/install && make signoff      # the main job: signoff run on every configuration
    bash .ci/install && make test         # the tests: pytest, generated files, the sequencer's bench

`.ci/run` does both in turn and prints `signoff/pending`. Other targets:

    make                          # the sequencer's netlist (Yosys) and the generated cells and stimuli
    make sim CORNER=ss_1v62_m20   # the whole macro on transistors at one corner (signoff sim macro)
    make mc BENCH=senseamp        # the fixed-seed mismatch run (30 samples) of sense-amplifier offset
    make bench BENCH=access CORNER=ff_1v98_70
    make layout lvs / make shmoo  # not built yet: they say so and fail

## Sign-off
The project needs `signoff`, the sign-off tool installed on its machines (`signoff help`). It runs
the benches at the five corners of the locked limits (`signoff/dpram.limits.toml`, an equal copy of
the specification's locked file), with fixed-seed mismatch where a row asks for it, and judges each
figure; `signoff/dpram.toml` holds the cells, benches and the planted fault. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, `signoff/pending`, which gives every unmet row with its best figure and reason, and
every part not built yet. The project writes no check of its own for what `signoff` checks.

## Where things are
- `cells/`: one subcircuit a file. bitcell, sense_amp, precharge, write_driver, footer_seg,
  dpram_slice, timer, dout_latch and header are written by hand; decoder, port_ctrl and the top level
  dpram_macro are written by the generators in `cells/gen/` (the files say so).
- `rtl/`: the sequencer, its synthesis script and the Yosys-to-SPICE converter; `flow/`: its OpenROAD
  flow; `tests/seq/`: its self-checking bench.
- `benches/`: the ngspice decks, their stimulus generator `gen_stimulus.py` (it writes the
  `*_stim.sp`, `*_strobes.txt` and `dut.sp` files) and the post scripts that measure from the
  waveforms (`check_reads.py`, `measure_access.py`, `measure_wake.py`), with their tests in `tests/`.
- `signoff/`: configuration, locked-limits copy, pending list. `tests/faults/`: the planted fault.
- `doc/review.md`: the design review's findings and where each fix is shown; `doc/notes/`: one
  note a design failure met on the way, and one a block on its design.
