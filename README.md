# wearable-dpram

A 16-word by 16-bit dual-port SRAM register file for a wearable ECG patch SoC, on SKY130 at 1.8 V
(1.62 to 1.98 V, -20 to 70 C). Port A writes the front end's samples while port B reads them to the
DSP, both at 100 MHz on unrelated clocks. Between bursts the macro keeps its data in an MTCMOS
retention mode under 500 nA: a pfet header switches off the periphery's supply, an nfet footer with
a diode clamp raises the array's virtual ground, and always-on clamps hold every wordline low. The
clocks may keep running in retention, because always-on gates in the sequencer hold every clock
inside the macro still. Every analog block is a hand-written ngspice subcircuit on the kit's
devices, and the power-mode sequencer is SystemVerilog synthesised to sky130_fd_sc_hd.

The [wearable-dpram datasheet](doc/datasheet.md) gives the SoC integrator the pins, timing, power modes and electrical figures.

The slice is drawn and passes DRC and LVS, and on sixteen extracted slices the whole macro reads
every bit at every corner and meets every row of the specification. The error model's bitline split
agrees with the extracted slice within 6.1% at every corner, and its bit-error rate at 1.62 V is
far below 1e-9. Both sign-off configurations end **SIGNOFF PASS** in the last CI; only SIGNOFF PASS
is signed off. Two items of the project stay open in `signoff/pending`: the sign-off's cost, which
is over its 200 core-minutes, and the retention bench's operating point at the three cold
crossings of the ranges, which CI does not run. The design review's findings and their fixes are
in `doc/design_review.rst`, and the rules that the macro puts on the SoC's clocks, SLEEP and RST_N
are in `doc/soc-timing.md`.

## Block diagram
```
 VDD (always on) ─┬──────────────────────────────┬───────────────────────────────┐ array VDD
 SLEEP RST_N CLKA │  [header: pfet_01v8 L=0.25, stage 0 48 um, stage 1 720 um] │
 CLKB ─► [dpram_seq: clock gates and sequencer, sky130_fd_sc_hd, always on]─HDR_N[1:0]─┘
   │ FOOT_EN, ISO_A/B, WLCLAMP_A/B, READY_A/B, ASLEEP      │ VVDD (periphery, ~8.5 pF decap)
   │ CLKA_PORT = CLKA | ISO_A,  CLKB_PORT = CLKB | ISO_B   ▼
 CSA WEA ADDRA DINA ─► [port_ctrl A: latches, READY gate, ACT]─► [decoder A]═WLA[15:0]═╗
                              │  replica row RWLA ─► [timer A]─TSENSE/TDONE  [precharge, write_driver] x16
 CSB WEB ADDRB DINB ─► [port_ctrl B]──────────────────────────► [decoder B]═WLB[15:0]═╣
                              │  replica row RWLB ─► [timer B, + port B's extra bitline wiring]
                              16 x dpram_slice: 16 bitcells (8T), sense_amp A, sense_amp B, footer_seg
                                              │ VGND ─ footer nfet_01v8 30/0.25 ∥ clamp 2/0.15 ─ VSS
 WLCLAMP_A/B: always-on nfet_01v8 on every wordline; ISO_A/B: holds port_ctrl idle at any VVDD
 DOUTA/B[15:0] ◄─ [sky130_fd_sc_hd__lpflow_inputiso0p_1, always on] ◄─ [dout_latch] ◄─ sense_amp
```

## Drawn slice
<img src="doc/plots/slice_layout.png" alt="The drawn slice: bitcell column at the top, port A's and port B's sense amplifiers, footer at the foot" width="150" align="right">

The slice is one column of the array, drawn by `layout/slice.py` under the kit's logic rules:
sixteen bitcells in mirrored rows, both ports' sense amplifiers with their input pairs as
common-centroid quads on one continuous diffusion, and the footer segment with its clamp at the
column's foot. It is 7.72 um wide and 134.96 um tall, 1,041.9 um2 as signoff measures it. The
picture (written by the same script) shows, from the top, the column, port A's amplifier, port B's
amplifier (mirrored) and the footer.

| Block | Width x height (um) | Drawn as |
|---|---|---|
| bitcell | 4.20 x 3.67 (pitch) | met2 tracks VDD, BLA, BLBA, VGND, BLBB, BLB, VSS on a 0.6 um pitch; met1 wordlines; a substrate and a well tap every two rows |
| sense amplifier | 6.50 x 29.71 | rows mirrored about the centre line; input pair as ten gates on one diffusion (end dummy, dummy, A, B, dummy, dummy, B, A, dummy, end dummy), so that both halves see the same stress and DP and DN the same junction |
| footer segment and clamp | 4.25 x 10.0 | four 7.5 um fingers, the clamp beside them, a p+ tap strap under both |

Port A's bitlines drop straight into its amplifier on met2; port B's and VGND pass over port A's
amplifier on met3, which makes port B's pair the heavier (BLA 18.97, BLBA 20.99, BLB 22.53, BLBB
26.77 fF of extracted wiring). Port B's timer carries the difference between the ports, and a dummy
run at each column's precharge brings the lighter line of each pair up to its partner. Every port is
labelled on metal in the top cell. `signoff/slice.toml` signs the slice off alone (DRC in the kit's
KLayout deck and in Magic's full rules, LVS by Magic and netgen, extraction of capacitance, and the
read bench on the extracted netlist), and `signoff/dpram.toml` simulates sixteen copies of the
extracted netlist in every whole-macro bench. The layout's design is in
`doc/notes/layout-slice.md`, `layout-bitcell.md` and `layout-sense-amp.md`.

## Results
The whole-macro benches (macro, access, holdnm, retention, wake, power) simulate sixteen copies of
the **extracted** slice inside the schematic periphery. The block benches (senseamp, readnm) and the
sequencer's runs are on the **schematic**, which no layout changes; the sense amplifier's schematic
carries the drawn junctions and each finger's sa and sb. signoff's table marks the macro rows
"schematic", because the periphery around the slice is not drawn. The **model** rows come from the
error model (`model/`, `doc/error-model.md`), whose bench takes the bitline capacitance from the
extracted slice and compares its split with the extracted column's transient; signoff marks them
"configured". Judged corners are in bold.

Runs named below:
- **[CI]** `.ci/run` in a fresh clone with an empty HOME, 2026-12-26, on commit bd7d8ee: `time make
  signoff` ran `signoff/dpram.toml` and `signoff/slice.toml` whole, at five jobs. CI passed, and
  both configurations ended **SIGNOFF PASS**: `signoff/dpram.toml` with every row met at every
  corner and its three faults caught, `signoff/slice.toml` with DRC at zero errors in both decks,
  LVS matched, the extracted wiring, both slice rows met at every corner and the layout fault
  caught.
- **[CI 1d91b20]** the CI before it (2026-12-26, commit 1d91b20), before the input latches' fix
  (periphery-16).
- **[CI e9e7007]** the CI before that (2026-12-26, commit e9e7007), before each pair was balanced at
  the precharge and before the error model.
- **[S]** `signoff sim signoff/dpram.toml BENCH --corner CORNER`, one bench at one corner, 2026-12-25,
  on commit 29da7dd, whose circuits and layout are those of e9e7007.

| Row (specification) | Limit | tt_1v80_27 | ss_1v62_m20 | ff_1v98_70 | sf_1v62_m20 | fs_1v62_70 | Run |
|---|---|---|---|---|---|---|---|
| function_typical, function: macro.bit_errors, extracted slice | 0 bits | **0** | **0** | **0** | **0** | **0** | [CI] |
| function_coverage: macro.bits_checked | >= 768 | **1536** | **1536** | **1536** | **1536** | **1536** | [CI] |
| read_access: access.t_access_ns, extracted slice | <= 5 ns | **1.678** | **2.546** | **1.279** | **2.131** | **2.118** | [CI] |
| sense_offset_sigma: senseamp.offset_mv, sigma of 30, schematic | <= 8 mV | **5.45** | **5.11** | **5.92** | **5.59** | **5.10** | [CI] |
| read_noise_margin: readnm.rnm_mv, worst of 20, schematic | >= 80 mV | **352** | **370** | **308** | **280** | **366** | [CI] |
| hold_noise_margin: holdnm.hnm_mv, worst of 20, extracted slice | >= 100 mV | **613** | **546** | **622** | **471** | **546** | [CI] |
| retention_current: retention.i_ret_na, both clocks at 100 MHz, extracted slice | <= 500 nA (stretch 200) | | | **18.09** | | | [CI] |
| wakeup: wake.t_wake_ns, extracted slice | <= 50 ns | | **42.14** | | | | [CI] |
| active_power: power.p_active_mw, extracted slice | <= 1.5 mW | **1.491** | | | | | [CI] |
| slice_function: sliceread.bit_errors, extracted | 0 bits | **0** | **0** | **0** | **0** | **0** | [CI] |
| slice_coverage: sliceread.bits_checked, extracted | >= 64 | **64** | **64** | **64** | **64** | **64** | [CI] |
| model_agreement: model.split_error_pct, worse port and bit | <= 10 % | **5.02** | **4.34** | **6.12** | **4.12** | **4.87** | [CI], model |
| model_ber (stretch): model.ber | <= 1e-9 | | **4.6e-234** | | | | [CI], model |
| sense_split_floor: model.split_min_mv (the sense budget's floor) | >= 100 mV | **220.1** | **174.6** | **246.4** | **204.1** | **181.3** | [CI], model |
| input_hold: inhold.hold_ns, port control behind its clock gate, schematic | <= 0.3 ns | **0.200** | **0.201** | **0.200** | **0.202** | **0.201** | [CI] |
| sequencer_bench: seqbench.failures | 0 | **0** (Icarus, RTL and gates) | | | | | [CI] |
| sequencer_reset: seqbench.unknown_outputs | 0 | **0** | | | | | [CI] |
| sequencer_setup_slack / hold_slack | >= 0 ns | **1.111 / 0.090** (slow and fast Liberty, 5% derate) | | | | | [CI] |
| sequencer_route: seqflow.route_violations | 0 | **0** | | | | | [CI] |

The four planted faults were each caught in [CI]: sa_input_pair_narrow (the sense amplifier's input
fingers typed 0.6 um wide, caught by sense_offset_sigma) and timer_copies_wide (the timer's
read-path copies typed at the pull-down's 1.7 um, which moves the model's split to about 45 mV at
ss_1v62_m20, caught by sense_split_floor) in the circuits, seq_sync_not_cleared in the sequencer's
logic (caught by sequencer_bench), and slice_vgnd_via_missing in the layout (caught by LVS).

Figures that no row names, from the same benches:

| Figure | Budget (design review) | tt_1v80_27 | ss_1v62_m20 | ff_1v98_70 | sf_1v62_m20 | fs_1v62_70 | Run |
|---|---|---|---|---|---|---|---|
| access: split_at_sae_a_mv / _b_mv, each port's smallest, extracted slice | 150-250 at ss, sf; >= 100; ports within 20% | 254.9 / 250.4 | 204.2 / 206.5 | 289.3 / 277.3 | 241.3 / 233.1 | 210.9 / 209.5 | [CI] |
| access: largest split at SAE, mV, extracted slice | 250 at ss, sf; <= 0.4 VDD | 261.7 | 215.1 | 299.0 | 246.7 | 220.8 | [CI] |
| sliceread: split_a_mv / split_b_mv, extracted, default time step (reads about 10% high, model-01) | as above | 227.4 / 225.5 | 174.1 / 173.4 | 259.2 / 245.4 | 206.9 / 206.5 | 178.7 / 175.8 | [CI] |
| model: split at SAE, A / B, the smaller bit, model | | 221.7 / 220.1 | 174.6 / 179.4 | 254.9 / 246.4 | 210.6 / 204.1 | 181.3 / 182.4 | [CI] |
| model: offset sigma / mean of 30 single firings, mV, schematic | | 5.68 / 1.96 | 5.29 / 1.40 | 6.14 / 2.08 | 5.90 / 2.04 | 5.47 / 1.90 | [CI] |
| model: input-referred noise, uV rms, estimate from .noise | | 388 | 370 | 401 | 344 | 491 | [CI] |
| model: split needed for 1e-9 / margin, mV | margin > 0 | 36.1 / 184.0 | 33.2 / 141.4 | 39.0 / 207.4 | 37.5 / 166.6 | 34.8 / 146.5 | [CI] |
| senseamp: mean offset of the 30 samples, mV | | 1.83 | 1.71 | 1.88 | 1.92 | 1.88 | [CI] |
| senseamp: offset_nominal_mv, no mismatch, 0.5 mV step | at most a third of the sigma | 1.25 | 1.00 | 1.25 | 1.25 | 1.25 | [CI] |
| retention: i_ret_stopped_na, both clocks stopped low | | | | 18.00 | | | [CI] |
| retention: i_idle_na, awake, clocks stopped, no access | | | | 10,509 | | | [CI] |
| retention: VGND / VVDD in retention, mV | VDD - VGND >= 1.25 V | | | 200.7 / 50.6 | | | [CI] |
| retention: one column, footer off / on (the clamp's worth), nA | | | | 0.820 / 1.402 | | | [CI] |
| wake: t_wake_a_ns (port A) | | | 32.15 | | | | [CI] |
| wake: VVDD at the later release, % of VDD | >= 95 at ss (DR13) | | 99.74 | | | | [CI] |
| wake: i_wake_peak_ma (the header's rush) | 10 mA at ff (DR13) | | 3.80 | 9.19 | | | [CI], [S] at ff |
| power: bit_errors of 128 | 0 | 0 | 0 | | | | [CI], [S] at ss |
| power: p_active_mw at other corners | | | 1.164 | | | | [S] |
| power: VVDD droop, lowest / mean, mV | 50 at ss (DR12) | 47.2 / 5.4 | 35.7 / 6.0 | | | | [CI], [S] at ss |
| macro: WE's fall after each port's last write, A / B, at the pins, ns | the datasheet's 0.3 ns hold | 0.303 / 0.304 | 0.299 / 0.305 | 0.304 / 0.305 | 0.313 / 0.312 | 0.305 / 0.305 | [CI] |
| coupling: coupled_diff_mv, extracted slice | <= 20 (DR3) | 6.49 | 5.98 | 6.86 | 3.45 | 5.98 | [S] |

The [S] figures are from before each pair was balanced at the precharge, which adds 2.02 fF to BLA
and 4.25 fF to BLB of every column.

The error model's split lies 4.2 to 6.1% above the extracted column's transient at every corner,
and at every point of `make shmoo` (25 points of supply and corner, `doc/shmoo.md`), where its
smallest split is 174.4 mV and its largest BER 9.5e-210. Its worst case is port B reading a 1
(BLBB falling). Port A's wordline, which rises in the same cycle, couples into BLBB by about 3 mV on
the extracted coupling (an estimate, periphery-15), and the model leaves that out. Its offset is
bisected on single firings from reset, so its sigma lies 0.2 to 0.4 mV above the senseamp bench's
ramp. Its noise is an estimate from .noise at the amplifier's integration
operating point, a tenth of the offset sigma. The BER at every corner is far below 1e-9; below
1e-300 it is printed at that floor and its log10 beside it.

The offset bench's nominal pass reads its flip points on a 0.5 mV step, so its figure lies within
0.25 mV of the systematic offset, which is under a third of the offset sigma at every corner. The
same schematic with the old layout's one-gate islands (its sa and sb added) gave 12.5 mV nominal,
which the one-diffusion quad removed (`doc/notes/column-06`).

In [CI e9e7007] the 150-250 mV window at ss and sf held for each port's smallest split, but the
largest splits at sf_1v62_m20 in the access bench, 259.6 mV (port A) and 266.3 mV (port B), lay
above 250 mV on each port's lighter line. One timer instant serves both lines of a pair, and the
drawn pair's lines differ by 2.0 fF (A) and 4.3 fF (B) of wiring. Each column's precharge now
carries that difference on the lighter line as a dummy run (periphery-15), and in [CI] every read's
split at ss and sf lies in the window: largest 246.7 mV at sf, smallest 204.2 mV at ss. The active
power rose by 15.9 uW to 1.486 mW at tt_1v80_27 with the balancing, and by 5.2 uW more to 1.491 mW
with the input latches' fix below, 8.7 uW under its limit.

Each port's input latches close both their nfet and pfet sides one gate after the port clock
(periphery-16). Before that, their pfet side closed one loaded stage later, and a falling WE,
address or data bit up to 0.30 ns after the clock at the pins was still taken at ss_1v62_m20 and
fs_1v62_70. The hold bench (`benches/inhold.sp`, row input_hold) steps each input's change from 0.2
to 0.5 ns after the clock at the pins, and in [CI] no change was taken from the first step on. The
macro bench drives its clocks through buf_2 and lets WE fall 0.30 ns after its clock at the pins,
but on the circuit before the fix it still read every bit right at ss_1v62_m20 and fs_1v62_70
(WE at 0.303-0.306 ns, `signoff sim`), so the hold bench is the check that shows the fault.
Retention with both clocks running draws 0.1 nA more than with them stopped; before the clock
gates the sequencer alone drew 9.88 uA with both clocks running at ff_1v98_70.

The figures at the crossings of the specification's ranges in `doc/crossings.md` are from the
schematic of an earlier design; `make crossings` was not run on the extracted slice. The
retention bench at the three cold crossings still gets no operating point (`signoff/pending`);
at ff_1v98_70 and -20 C it does, after about 20 minutes of gmin stepping (the datasheet's
retention sweep).

## Sign-off cost
| Run | Wall time | CPU, user plus sys | Limit |
|---|---|---|---|
| `time make signoff` in [CI], five jobs, eight cores, both configurations | 101.3 min (6,078.6 s) | 421.4 core-minutes (24,990.3 s user, 291.2 s sys) | 200 core-minutes |
| the same in [CI 1d91b20], on the machine of the sessions before | 62.0 min (3,720 s) | 252.9 core-minutes (14,892.0 s user, 281.8 s sys) | 200 core-minutes |
| the same in [CI e9e7007], before the error model | 52.0 min (3,123 s) | 222.7 core-minutes (13,200.2 s user, 159.7 s sys) | 200 core-minutes |
| the same in the CI before the clock gates (commit e2c001a) | 77.3 min (4,640 s) | 344.0 core-minutes | 200 core-minutes |

The sign-off is more than twice its 200 core-minutes. The five macro runs dominate it, at 43 to
53 minutes each in [CI] (24 to 30 in [CI 1d91b20]). This machine runs the whole-macro decks more
slowly than the one before: the access bench at tt_1v80_27 took 9.85 and 9.93 CPU-minutes, with
the input latches before and after their fix, run side by side (`signoff sim`, 2026-12-26), and
the model bench, which the fix barely touches, 3.2 to 4.0 minutes a corner against 2.4 to 3.0.
The hold bench adds about 1 minute a corner, and the macro bench's stimulus moved only WE's falls,
which added 1% of time points on its buffers alone. During the last 16 minutes of [CI] two macro
runs of another worktree shared the machine. Five jobs run the macro bench's five corners together
in 22 of the machine's 23 GiB. The attempts and what is left are in
`doc/notes/benches-07-macro-cost.md`, and the row stays open as `r4_signoff_cost` in
`signoff/pending`. On a 2-core machine the same CPU would take about 211 minutes for the sign-off
alone, over CI's 120.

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
    make signoff                  # what CI runs; about 62 minutes at five jobs on eight cores
    make -k crossings JOBS=4 MACRO_JOBS=4   # every block's bench at the crossings (doc/crossings.md)
    make layout                   # draw the slice: build/layout/dpram_slice.gds and its picture
    make lvs                      # the slice's sign-off: DRC, LVS, extraction, the read bench on it
    make shmoo                    # the error model's BER and margin over supply and corner (doc/shmoo.md)
    make plots                    # the datasheet's plots and table from the run folders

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
- `layout/`: the slice's layout script `slice.py` (klayout.db, run by `$PYTHON_EXE`), which places
  the blocks drawn by `bitcell.py`, `sense_amp.py` and `footer_seg.py` with the drawing steps of
  `draw.py`. The GDS goes to `build/layout/` and is never committed; the picture
  `doc/plots/slice_layout.png` is written by the same script.
- `signoff/`: the configurations (`dpram.toml` for the macro, `slice.toml` for the drawn slice), the
  locked-limits copies and the pending list.
  `signoff/crossings/` holds the crossings' corners. `tests/faults/` holds the planted faults.
- `model/`: the read error model. `equations.py` holds its equations, `runs.py` writes and reads
  its block runs, `bench.py` is the model bench that signoff runs, and `shmoo.py` tabulates `make
  shmoo`. Its method is in `doc/error-model.md` and its tests in `tests/test_model.py`.
- `doc/datasheet.md`: the datasheet for the SoC integrator, with its plots in `doc/plots/`, made by
  `doc/plots/make_plots.py`.
- `doc/design_review.rst`: each finding of the design reviews, its fix and what covers it.
  `doc/soc-timing.md`: the rules for the SoC's clocks, SLEEP, RST_N and the port inputs.
  `doc/crossings.md`: the figures at the crossings. `doc/notes/`: one note a block on its design,
  and one a design failure met on the way.
