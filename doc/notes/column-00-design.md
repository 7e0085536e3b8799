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

## Sense amplifier
The sense amplifier is a StrongARM latch followed by an SR latch that holds the decision. While SAE
is low, pfets hold both latch nodes (XA, XB) and both input-pair drains (DP, DN) at VVDD and short XA
to XB, so the SR latch sees no change and holds. When SAE rises the tail turns on, the side whose
input is higher discharges its drain and latch node first, the cross-coupled pairs regenerate, and the
low latch node sets the SR latch (XA low gives OUT = 1). The SR latch is a NOR latch behind two
inverters, not a NAND latch on XA and XB, because a NAND's input capacitance depends on the stored
state and gave a data-dependent offset (column-01).

| Devices | Size (um) | Reason |
|---|---|---|
| input pair XM1, XM2 | 12/0.3 nfet_01v8 | 2.97 mV sigma for the pair (kit Vth mismatch 3.36 mV um, short-channel factor 1.19); drawn as a common-centroid quad |
| latch nfets XM3, XM4 | 6/0.25 | a strong, short pair refers least of its mismatch to the input: divided by 1.8 (tt, ff) to 2.8 (ss), about 2.7 mV at the input (column-03) |
| tail XMT | 1/0.15 | weaker than the pair so that its overdrive stays low; 2/0.15 raised the latch share by 20 %, 0.5/0.15 did not decide within 0.5 ns at ss |
| latch pfets XM5, XM6 | 1.5/0.15 | on only after the decision; offset share below 0.1 mV for a 10 mV shift |
| reset XM7 to XM11 | 1.0 (XA, XB), 0.84 (DP, DN, equaliser) | restore all four nodes within the bench's 0.9 ns low phase at ss |
| inverters, NOR latch | pfet 1.26, nfet 0.64 | flip the SR latch soon after the decision (column-02) and drive the dout_latch |

The matched devices are separate instances, since m= copies share one mismatch draw. Every pfet body
is on VVDD. Each latch node and input-pair drain carries 0.5 fF of estimated in-cell wire, equal on
both sides. The decision (SAE 50 % to OUT 50 %, 20 mV input) takes 0.43 ns at tt, 0.62 ns at
ss_1v62_m20, 0.33 ns at ff_1v98_70, 0.50 ns at sf_1v62_m20 and 0.58 ns at fs_1v62_70 (scratch runs),
and SAE must stay high at least 1 ns at ss.

The offset at the common mode at which the macro fires, the kickback on the bitlines and the bench's
method are in column-04. The first figures, at a common mode of VDD - 0.1 V with the old bench, were
6.33 (tt), 5.48 (ss), 6.48 (ff), 5.76 (sf) and 5.73 (fs) mV sigma of 30 samples.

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
- The precharge was later cut to 0.64 um pfets and a 0.42 um equaliser, because its enable's
  load was read power and the cycle leaves about 6 ns for the restore (periphery-11).
- The amplifier's DP and DN precharge and its equaliser were later cut to 0.42 um, because SAE is
  low for about 8 ns between reads in the macro and their gates are SAE's load. The latch resets
  stay at 1 um for the offset (column-08).

## Not done
- The precharge, write driver and dout_latch have no bench of their own; they run in the
  whole-macro benches and in the senseamp bench's load.
- No noise run for the sense amplifier (.noise estimate for the model).
- No crossing runs (slow and cold with fast and hot) beyond the five corners.
