# column-00: column periphery, first cut (sense_amp, precharge, write_driver, dout_latch)

All four cells sit on VVDD (off in retention). Every pfet body in them is tied to VVDD, since
their port lists carry no always-on supply. The architecture ties periphery n-wells to VDD. Before
layout, either these cells get a body port (VPB on VDD) or the n-well under them is drawn on VVDD;
the schematic and the layout must agree for LVS. This is open.

| Cell | Ports | Function |
|---|---|---|
| sense_amp | INP INN SAE OUT OUTB VVDD VSS | StrongARM latch, SR latch after it; OUT = 1 when INP > INN, held while SAE is low |
| precharge | BL BLB PCH_N VVDD | two pull-up pfets and an equaliser, on while PCH_N is low |
| write_driver | BL BLB D WEN VVDD VSS | nfet stacks; WEN high: D = 1 pulls BLB low (Q = 1), D = 0 pulls BL low |
| dout_latch | Q QB DOUT VVDD VSS | split-gate driver, DOUT = Q, into the isolation cell and 20 fF |

## Sense-amplifier offset (benches/senseamp.sp), schematic mismatch, 30 fixed-seed samples
Command: `signoff sim signoff/dpram.toml senseamp --corner NAME --samples 30`, run once at each
corner on the final cells and bench:

| Corner | sigma (mV) | range (mV) |
|---|---|---|
| tt_1v80_27 | 6.33 | -12.2 .. 10.0 |
| ss_1v62_m20 | 5.48 | -10.0 .. 9.0 |
| ff_1v98_70 | 6.48 | -13.0 .. 12.0 |
| sf_1v62_m20 | 5.76 | -11.9 .. 10.0 |
| fs_1v62_70 | 5.73 | -11.0 .. 9.9 |

The row (8 mV) is met at every corner. The architecture's 6 mV budget is missed at tt (6.33) and
ff (6.48). The 30-sample estimate is noisy: a run on the same cells with the bench's SAE buffer
as buf_4 and 45 fF gave 4.0-4.6 mV at all five corners. In scratch runs with other seeds, 30
samples gave 4.6 mV (buf_4) and 5.0 mV (buf_8) at tt. The true sigma is about 5 mV, and the
latch pair makes up most of it (column-03). A wider latch pair (8/0.25) and input pair (16/0.3)
cut the estimate by only 10% and slowed the decision by 15%, so they were not kept.

## Other figures (scratch runs on the kit's models, not commands of signoff; no deck committed)
- Decision, SAE 50% to OUT 50%, 20 mV input: 0.43 ns tt, 0.62 ns ss_1v62_m20, 0.33 ns ff, 0.50 ns
  sf, 0.58 ns fs. SAE 50% to DOUT 50%: 0.60 ns tt, 0.89 ns ss, 0.46 ns ff, 0.74 ns sf, 0.80 ns fs.
  That is over the architecture's 0.3 ns (SA) + 0.5 ns (dout) budget at ss, but inside the 5 ns row.
- SAE must stay high for at least 1 ns at ss (column-02).
- Sense-amplifier input capacitance at the pre-fire bias (SAE low, inputs at vdd-0.1 V, AC at
  10 MHz): 10.1 fF per input at tt, ss and ff. The column's C_BL must include it.
- Write at sf_1v62_m20: one cells/bitcell.sp cell (the copy of the time, pull-downs 1.70/0.15),
  35 fF on every bitline, a precharge and a sense amplifier on each pair, D = 1 into Q = 0, port B's
  wordline on at the same time with its bitlines floating from VVDD. WEN 50% to Q = QB: 0.31 ns
  (0.30-0.32 ns over six mismatch seeds). With port B's precharge held on: 0.31 ns. Other
  corners: ss 0.40 ns, fs 0.39 ns, tt 0.27 ns, ff 0.22 ns.
- Precharge restore at ss_1v62_m20, BL from 0 V and BLB at VVDD, 35 fF each plus the write
  driver and sense amplifier: PCH_N 50% to BL within 20 mV of VVDD in 0.62 ns; pair within 5 mV
  in 0.59 ns (target 1.5 ns).

## Not done
- Nothing here has run in the macro. The precharge, write driver and dout_latch have been
  simulated only in the scratch runs above and in the senseamp bench's load.
- No noise run for the sense amplifier (.noise estimate for the model).
- The offset was measured only at a common mode of vdd - 0.1 V. At ff the split can reach
  0.4*VDD, which lowers the common mode to about VDD - 0.4 V; that case was not run.
- No crossing runs (slow and cold with fast and hot) beyond the five corners.
