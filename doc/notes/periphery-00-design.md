# periphery-00: port control, decoder, timer and the macro level

These are the blocks cells/port_ctrl.sp, cells/decoder.sp (both written by the generators in
cells/gen/), cells/timer.sp and cells/dpram_macro.sp (written by cells/gen/macro.py).

## The cycle of one port
1. While CLK is low and the port is idle, the 23 input latches (CS, READY, WE, A[3:0], DIN[15:0])
   are transparent. The rising edge closes both sides of each latch one gate later (DR1,
   periphery-16).
2. A set pulse at the edge sets the cycle latch ACT if CS and READY were latched high and ISO is
   low. READY is latched with the other inputs, so an access on the edge at which the sequencer
   drops READY still runs, and the next one starts nothing (periphery-09).
3. ACT turns the precharge off and enables the predecode. A replica of the predecode gate (PDR)
   gates WLEN, so no wordline opens before the latched address has reached the predecode lines
   (DR2). WEN rises with PDR on a write.
4. The selected wordline and the replica wordline RWL rise together. The timer starts from RWL's far
   end (DR4). Its first stage pulls down through copies of the cell's read path, and its output
   TSENSE fires SAE through one complex gate on reads (periphery-05). SAE sets the timer latch TD,
   which ends WLEN, so the read's wordline falls 0.4-0.7 ns after SAE.
5. On a write, SAE stays low and TD is set by the end of the whole timer (TDONE, three more
   inverters), which leaves the wordline on for 0.45-0.85 ns.
6. Once the replica wordline is low again and five slow stages have passed, ACT is reset. SAE and
   WEN fall, and the precharge returns only once both ACT and WEN are low (periphery-08).

The end of the cycle keeps the order of DR5: timer, WLEN off, far-end wordline low and sense done,
WEN off, precharge on. ISO (always on, from the sequencer) holds ACT reset at any VVDD (DR6). The
self-timed cycle needs no clock-low phase; it takes about 2 ns at tt.

| Signal | Logic |
|---|---|
| LE | NOR(CLK, ACTD): latches transparent |
| LEB | NAND(!CLK, !ACT): the latches' pfet sides, closed by the same edge as LE |
| SETPN | NAND3(CLK, CLK delayed and inverted, CS & READY latched & !ISO) |
| RDENB | NAND(ACTD, !WE latched): low on a read while ACT is set |
| SAE | !((TSENSE & SAEB) \| RDENB): fires as TSENSE falls, held by SAEB until ACT falls |
| TD | set by TDONE or SAE, cleared once PDR is low |
| WLEN | PDR & !TD |
| WEN | WE latched & ACTD & PDR |
| PCH_N | ACTD \| WEN (high: precharge off) |

## Departures from the architecture's pin lists (Blocks table)
- decoder: `A0..A3 PDEN WLEN WLCLAMP WL0..WL15 RWL VVDD VDD VSS`. PDEN is the predecode enable
  that returns the predecode to zero while the port precharges (DR2). RWL is the replica row, driven
  by a NAND3 and a driver of the real rows' kind, three and five times their size (periphery-05).
- timer: `START TAP DONE VVDD VDD VSS`. TAP (TSENSE at the macro) is the first stage, for the read;
  DONE is the end of the four-stage chain, for the write. VDD is the n-well of its pfets.
- port_ctrl: `CLK CS WE A0..A3 DIN0..DIN15 READY ISO TDONE TSENSE RWL AL0..AL3 PDEN WLEN WEN PCH_N
  SAE D0..D15 VVDD VDD VSS`.
- The column cells (sense_amp, precharge, write_driver, dout_latch) keep the table's pin lists, so
  their pfets' n-wells sit on VVDD, not VDD (column-00). This is open for layout.

## Sizes
The generators call every MOSFET as a kit subcircuit (X), with sizes in um (the decks run with scale
1e-6) and junction areas from the drawn diffusion. A single-contacted end is 0.29 um long, and a
diffusion shared between two series devices 0.15 um. Periphery n-wells tie to VDD (architecture,
Domains and modes).

Gates are at minimum size on nfet_01v8_lvt and pfet_01v8 unless the netlist gives a load. The
wordline drivers are 3.0/1.5 um (about 30 fF of access gates and wire), WLEN 4/2, WEN 6/3 and
PCH_N 3/1.5 um (16 columns and their wire; 10/5 until the precharge was cut to 0.64 um, periphery-11). SAE comes from a complex gate with 40 um pull-ups, which
charges the 16 sense amplifiers (about 100 fF measured at the pre-fire bias, sf) and 15 fF of wire
directly. The wordline clamps are nfet_01v8 1.0 um on the always-on WLCLAMP.

## Macro level
The macro has 16 dpram_slice columns, mirrored in pairs so that a port's outer bitline faces the same
port's line of the next column (DR3, 2.2 fF each, estimated). Each port has a port_ctrl, a decoder,
a replica row load (the gates of 32 access devices, 10 fF and its own port's wordline wiring from
the extracted slice), a timer, and per bit a precharge,
a write_driver, a dout_latch and an always-on sky130_fd_sc_hd__lpflow_inputiso0p_1 on DOUT (0 while
isolated). Port B's timer node TSENSEB carries a copy of the wiring by which its heavier bitline and
its wordline exceed port A's (periphery-12). READY_A and READY_B go from the sequencer to the port controls as well as to the pins.
The header and about 8.5 pF of nfet_01v8 gate decap feed VVDD, on which the whole periphery runs,
and the sixteen columns share VGND. The sequencer is the synthesised netlist. The macro is not a
listed cell: decks include cells/dpram_macro.sp together with build/seq/dpram_seq.sp, which the
Makefile synthesises.
