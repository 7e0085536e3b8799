# wearable-dpram

A 16-word by 16-bit dual-port SRAM register file for a wearable ECG patch SoC, on SKY130 at 1.8 V
(1.62 to 1.98 V, -20 to 70 C). Port A writes the front end's samples while port B reads them to the
DSP, both at 100 MHz on unrelated clocks. Between bursts the macro keeps its data in an MTCMOS
retention mode under 500 nA: a pfet header switches off the periphery's supply, an nfet footer with
a diode clamp raises the array's virtual ground, and always-on clamps hold every wordline low. Every
analog block is a hand-written ngspice subcircuit on the kit's devices, and the power-mode sequencer
is SystemVerilog synthesised to sky130_fd_sc_hd.

The slice is drawn and passes DRC and LVS, and on sixteen extracted slices the whole macro reads
every bit at every corner and meets every row of the specification that is built. The sign-off's
verdict is SIGNOFF OPEN, not SIGNOFF PASS, because the error model is not built yet; only SIGNOFF
PASS is signed off. The design review's findings and their fixes are in `doc/design_review.rst`.
What else is not met or not built yet is listed in `signoff/pending`: the error model and the
sign-off's cost, among others.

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

## Drawn slice
<img src="doc/plots/slice_layout.png" alt="The drawn slice: bitcell column at the top, port A's and port B's sense amplifiers, footer at the foot" width="150" align="right">

The slice is one column of the array, drawn by `layout/slice.py` under the kit's logic rules:
sixteen bitcells in mirrored rows, both ports' sense amplifiers with their input pairs as
common-centroid quads (dummy, A, B, B, A, dummy), and the footer segment with its clamp at the
column's foot. It is 7.72 um wide and 134.96 um tall, 1,041.9 um2 as signoff measures it. The
picture (written by the same script) shows, from the top, the column, port A's amplifier, port B's
amplifier (mirrored) and the footer.

| Block | Width x height (um) | Drawn as |
|---|---|---|
| bitcell | 4.20 x 3.67 (pitch) | met2 tracks VDD, BLA, BLBA, VGND, BLBB, BLB, VSS on a 0.6 um pitch; met1 wordlines; a substrate and a well tap every two rows |
| sense amplifier | 6.50 x 29.71 | rows mirrored about the centre line; input pair A B B A with the B fingers sharing their source, every drain region facing one of the other side (equal DP and DN junctions), the dummies on VSS islands |
| footer segment and clamp | 4.25 x 10.0 | four 7.5 um fingers, the clamp beside them, a p+ tap strap under both |

Port A's bitlines drop straight into its amplifier on met2; port B's and VGND pass over port A's
amplifier on met3. Every port is labelled on metal in the top cell. `signoff/slice.toml` signs the
slice off alone (DRC in the kit's KLayout deck and in Magic's full rules, LVS by Magic and netgen,
extraction of capacitance, and the read bench on the extracted netlist), and `signoff/dpram.toml`
simulates sixteen copies of the extracted netlist in every whole-macro bench. The layout's design
is in `doc/notes/layout-slice.md`, `layout-bitcell.md` and `layout-sense-amp.md`.

## Results
The whole-macro benches (macro, access, holdnm, retention, wake, power) simulate sixteen copies of
the **extracted** slice inside the schematic periphery. The block benches (senseamp, readnm) and the
sequencer's runs are on the **schematic**, which no layout changes. signoff's table marks the
macro rows "schematic", because the periphery around the slice is not drawn. No figure comes from
the model, which is not built. Judged corners are in bold.

Runs named below:
- **[CI]** `.ci/run` in a fresh clone with an empty HOME, 2026-12-25, on commit e2c001a: `time make
  signoff` ran `signoff/dpram.toml` and `signoff/slice.toml` whole, at five jobs. CI passed.
  `signoff/dpram.toml` ended **SIGNOFF OPEN**: every row met but the error model's, which is
  pending. `signoff/slice.toml` ended **SIGNOFF PASS**: DRC with zero errors in both decks, LVS
  matched, 234.7 fF of extracted wiring, both slice rows met at every corner and the layout fault
  caught.
- **[CI-7]** the CI before it (commit 7925d93), on the first drawn slice, which missed active_power
  (1.699 mW) and had no figure from one hold-margin sample at fs; kept for comparison.
- **[CI-6]** the CI before the slice was drawn (commit 58dc06f), every bench on the schematic with
  estimated wire loads, kept for comparison.
- **[S]** `signoff sim signoff/dpram.toml BENCH --corner CORNER`, one bench at one corner, 2026-12-25,
  on commit e2c001a.

| Row (specification) | Limit | tt_1v80_27 | ss_1v62_m20 | ff_1v98_70 | sf_1v62_m20 | fs_1v62_70 | Run |
|---|---|---|---|---|---|---|---|
| function_typical, function: macro.bit_errors, extracted slice | 0 bits | **0** | **0** | **0** | **0** | **0** | [CI] |
| function_coverage: macro.bits_checked | >= 768 | **1536** | **1536** | **1536** | **1536** | **1536** | [CI] |
| read_access: access.t_access_ns, extracted slice | <= 5 ns | **1.521** | **2.309** | **1.158** | **1.932** | **1.933** | [CI] |
| read_access, schematic | <= 5 ns | 1.289 | 1.943 | 0.989 | 1.636 | 1.630 | [CI-6] |
| sense_offset_sigma: senseamp.offset_mv, sigma of 30, schematic with the drawn junctions | <= 8 mV | **6.83** | **6.07** | **7.20** | **6.68** | **6.62** | [CI] |
| read_noise_margin: readnm.rnm_mv, worst of 20, schematic | >= 80 mV | **352** | **370** | **308** | **280** | **366** | [CI] |
| hold_noise_margin: holdnm.hnm_mv, worst of 20, extracted slice | >= 100 mV | **606** | **540** | **615** | **468** | **551** | [CI] |
| hold_noise_margin, schematic | >= 100 mV | 605 | 536 | 618 | 465 | 554 | [CI-6] |
| retention_current: retention.i_ret_na, extracted slice | <= 500 nA (stretch 200) | | | **17.39** | | | [CI] |
| wakeup: wake.t_wake_ns, extracted slice | <= 50 ns | | **41.89** | | | | [CI] |
| active_power: power.p_active_mw, extracted slice | <= 1.5 mW | **1.475** | | | | | [CI] |
| active_power, the first drawn slice | <= 1.5 mW | 1.699 (missed) | | | | | [CI-7] |
| active_power, schematic | <= 1.5 mW | 1.340 | | | | | [CI-6] |
| slice_function: sliceread.bit_errors, extracted | 0 bits | **0** | **0** | **0** | **0** | **0** | [CI] |
| slice_coverage: sliceread.bits_checked, extracted | >= 64 | **64** | **64** | **64** | **64** | **64** | [CI] |
| model_agreement: model.split_error_pct | <= 10 % | not built (pending) | | | | | |
| model_ber (stretch) | <= 1e-9 | not built (pending) | | | | | |
| sequencer_bench: seqbench.failures | 0 | **0** (Icarus, RTL and gates) | | | | | [CI] |
| sequencer_reset: seqbench.unknown_outputs | 0 | **0** | | | | | [CI] |
| sequencer_setup_slack / hold_slack | >= 0 ns | **1.498 / 0.124** (slow and fast Liberty, 5% derate) | | | | | [CI] |
| sequencer_route: seqflow.route_violations | 0 | **0** | | | | | [CI] |

Both planted circuit faults and the planted layout fault (slice_vgnd_via_missing) were caught in
[CI].

The first drawn slice missed two rows that the schematic had met. Active power was 1.699 mW: the
supply current taken apart by block showed the sense amplifiers' tail node carrying three times the
schematic's junction and the precharge's enable charging far more gate than its restore needed.
The amplifier's input row was redrawn and the precharge cut to 0.64 um, which gives 1.475 mW, 1.7%
under the limit (`doc/notes/periphery-11-active-power-extracted.md`, with the attempts that were
taken out). The hold margin had no figure from one sample at fs, because the bench left the traced
row at its metastable point during its search for VGND; the bench now holds every row by its
initial condition (`doc/notes/array-14-holdnm-metastable-row.md`).

Figures that no row names, from the same benches:

| Figure | Budget (design review) | tt_1v80_27 | ss_1v62_m20 | ff_1v98_70 | sf_1v62_m20 | fs_1v62_70 | Run |
|---|---|---|---|---|---|---|---|
| access: split_at_sae_mv, smallest of port A / B, extracted slice | 150-250 at ss, sf; >= 100 | 251.4 / 199.8 | 196.0 / 152.0 | 288.3 / 231.7 | 223.4 / 174.0 | 212.1 / 170.4 | [CI] |
| access: split at SAE, port A / B, schematic | | 217.9 / 218.0 | 170.6 / 171.2 | 257.0 / 258.3 | 228.6 / 230.7 | 167.0 / 167.4 | [CI-6] |
| access: largest split at SAE, mV, extracted slice | <= 0.4 VDD | 272.2 | 210.3 | 316.3 | 241.4 | 229.2 | [CI] |
| power: bit_errors of 128 | 0 | 0 | | | | | [CI] |
| power: VVDD droop, lowest / mean, mV | 50 at ss (DR12) | 50.4 / 5.4 | | | | | [CI] |
| wake: VVDD at the later release, % of VDD | >= 95 at ss (DR13) | | 99.57 | | | | [CI] |
| retention: VGND in retention, mV | VDD - VGND >= 1.25 V | | | 200.8 | | | [CI] |
| coupling: coupled_diff_mv, extracted slice | <= 20 (DR3) | 5.88 | 5.49 | 6.10 | 3.12 | 5.49 | [S] |
| coupling, schematic | | 0.66 | 0.42 | 1.61 | 0.56 | 0.89 | [S], 2026-12-24 |
| sliceread: split_a_mv / split_b_mv, extracted | | 232.0 / 195.7 | 168.6 / 141.7 | 259.5 / 219.0 | 201.6 / 169.7 | 188.7 / 159.7 | [CI] |

The figures at the crossings of the specification's ranges in `doc/crossings.md` are from the
schematic; `make crossings` was not run on the extracted slice.

## Sign-off cost
| Run | Wall time | CPU, user plus sys | Limit |
|---|---|---|---|
| `time make signoff` in [CI], five jobs, eight cores, both configurations | 77.3 min (4,640 s) | 344.0 core-minutes (20,473 s user, 168 s sys) | 200 core-minutes |
| the same in [CI-7], the macro configuration alone (it failed before the slice's ran) | 81.0 min (4,861 s) | 362.7 core-minutes | 200 core-minutes |
| the same in [CI-6], schematic, four jobs | 67.6 min (4,053 s) | 253.0 core-minutes | 200 core-minutes |

The sign-off is 72% over its 200 core-minutes. The five macro runs dominate it, at 38 to 50
minutes each in [CI] (46 to 58 in [CI-7], 26 to 42 on the schematic), and the access bench's five
at 9 to 10 minutes each; the slice's configuration took about 6 minutes of wall time. Five jobs run the macro bench's five corners together in 21 of
the machine's 23 GiB. The attempts and what is left are in `doc/notes/benches-07-macro-cost.md`,
and the row stays open as `r4_signoff_cost` in `signoff/pending`. On a 2-core machine the same CPU
would take about three hours, over CI's 120 minutes.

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
    make signoff                  # what CI runs; about 1.4 hours at five jobs on eight cores
    make -k crossings JOBS=4 MACRO_JOBS=4   # every block's bench at the crossings (doc/crossings.md)
    make layout                   # draw the slice: build/layout/dpram_slice.gds and its picture
    make lvs                      # the slice's sign-off: DRC, LVS, extraction, the read bench on it
    make shmoo                    # not built yet: it says so and fails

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
- `doc/design_review.rst`: each finding of the design reviews, its fix and what covers it.
  `doc/crossings.md`: the figures at the crossings. `doc/notes/`: one note a block on its design,
  and one a design failure met on the way.
