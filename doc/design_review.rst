Design review
=============

The findings of the design reviews, each with its failing case, its severity, the fix or the reason
for none, and the bench, row or run that covers it. Severity is **high** where the case loses or
corrupts data or misses a limit of the specification, **medium** where it misses a design budget or
leaves a figure that cannot be measured, and **low** where it costs run time only. A row of the
specification named as cover is judged at its corners by the whole ``signoff run``; a note named
as cover holds the runs and their figures. Whatever is still open stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Write data not latched: a SoC flop changes DIN 0.3-0.6 ns after the edge, inside the write
       window, so write n stores word n+1.
     - high
     - port_ctrl latches CS, WE, ADDR and DIN, closed by the rising edge.
     - macro bench: every input launched at edge + 0.3 ns and every written word read back (rows
       function_typical and function).
   * - DR2
     - The previous row fires: WLEN rose while the predecode still held the last address.
     - high
     - Predecode returns to zero with the cycle latch; WLEN comes through a replica of the latch and
       predecode path (PDR).
     - macro bench: the address changes every cycle and every row is read on both ports.
   * - DR3
     - Port A's writes couple into port B's split (100-200 mV by the plan's estimate).
     - high
     - Track order BLA BLBA, VGND shield, BLBB BLB with the estimated coupling capacitors;
       neighbouring columns mirrored.
     - coupling bench on the extracted slice (signoff sim, 2026-12-25, commit 29da7dd):
       coupled_diff_mv 3.45-6.86 mV against the 20 mV budget at the five corners; macro bench: A
       writes while B reads other rows with CLKB stepped 0, +-0.3, +-0.6, +-1 ns (row function).
   * - DR4
     - Split timing ten times too long; a timer started from the clock mistracks the decoder.
     - medium
     - The timer starts from the replica wordline's far end; the sense tap was shortened (R3).
     - access bench at every corner on the extracted slice (CI on commit 29da7dd, 2026-12-25):
       each port's smallest split at SAE 203.3 / 203.9 mV (A / B) at ss_1v62_m20 and 239.4 /
       229.0 mV at sf_1v62_m20, 203.3-286.8 mV over the five corners, largest 321.0 mV at ff
       against 0.4 VDD.
   * - DR5
     - The end of the cycle races the sense amplifier and the write; sense amplifiers fired on
       writes.
     - high
     - Ordered end of cycle: timer, WLEN off, far-end wordline low and sense done, WEN off,
       precharge on; SAE gated by the latched WE.
     - macro bench: DOUT checked after writes on the same port; precharge after WEN (R2 below).
   * - DR6
     - Wake releases the wordlines with the periphery in a random state.
     - high
     - ISO holds each port's cycle latch reset at any VVDD; always-on clamps on every wordline;
       ports released at least a cycle after the header is fully on.
     - wake bench starts with both ports' cycle latches set and a write latched, VVDD and bitlines
       at 0, and reads back clean (row wakeup).
   * - DR7
     - Sleep entry on the edge that accepts the last access.
     - high
     - Entry over three CLKA edges (READY low; ISO and WLCLAMP; header and footer off, ASLEEP).
     - seqbench (row sequencer_bench); macro bench writes on e0 and reads the row back after the
       wake.
   * - DR8
     - Port B's first read after wake late or metastable.
     - high
     - Two-flop CLKB synchroniser started at w0, cleared while the CLKA wake flag is low.
     - seqbench steps CLKB and stops it through sleep; wake bench steps CLKB over four phases and
       prints the later port.
   * - DR9
     - Benches never reach retention at the cold corners.
     - medium
     - The wake bench starts from the bounding retention state by .ic; the retention bench prints
       only once C dV/dt is under 2% of the current.
     - wake and retention benches (rows wakeup and retention_current).
   * - DR10
     - Reset went straight to the awake state.
     - high
     - Reset forces the retention state, released through two CLKA flops, left only by the ordinary
       wake.
     - seqbench resets in every state; every macro run starts in reset over a preset pattern and
       pulses RST_N in retention.
   * - DR11
     - Minimum-length pull-ups leak past the whole retention limit.
     - high
     - No pfet_01v8 shorter than 0.25 um on a path that leaks in retention (bitcell pull-ups,
       header).
     - retention bench, row retention_current; one-cell DC run in array-03.
   * - DR12
     - A minimum-length header cannot meet droop and leakage together.
     - medium
     - Header pfet_01v8 at L = 0.25 um, stage 0 48 um and stage 1 720 um; the precharge waits for
       WEN (R2).
     - power bench at ss_1v62_m20 on the extracted slice (signoff sim, 2026-12-25, commit
       29da7dd): lowest VVDD 35.7 mV below VDD against the 50 mV budget (four recorded attempts on
       the schematic in the header's note); retention row for the header's leakage.
   * - DR13
     - Wake, decap and rush did not fit.
     - medium
     - VVDD capacitance about 11.5 pF (8.5 pF decap), under 25 pF; stage 0 48 um alone until w0;
       release checked at 0.95 VDD.
     - wake bench (row wakeup at ss_1v62_m20) prints VVDD at each port's release, 99.69% of VDD in
       CI on commit 29da7dd, and the rush; at ff_1v98_70 (signoff sim, 2026-12-25, commit 29da7dd)
       the rush is 9.19 mA against 10 mA.
   * - DR14
     - The model's C_BL and t_SAE would miss by 40-75%.
     - medium
     - Each pair's capacitance matrix from ac currents into the extracted slice with its column's
       precharge, write drivers and balancing runs; I_read(V_WL) from a DC sweep of the bitcell
       with both wordlines on; the charge integrated over the timer run's wordline to SAE's 50%
       point (M2, doc/error-model.md).
     - model bench, row model_agreement at every corner (4.15-6.05% in CI on commit 1d91b20,
       2026-12-26, and in ``signoff sim`` on 87044ac); ``make shmoo`` (4.2-6.1% at 25 points of
       supply and corner, doc/shmoo.md).
   * - DR15
     - CI over its time.
     - low
     - Benches cut to their cases (R4 below).
     - the README records the whole signoff run's cost: 252.9 core-minutes in CI on commit
       1d91b20, with the error model (R4 below; open as r4_signoff_cost).

Second review of the plan
-------------------------

Cases found by reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Case 1
     - Port B's synchroniser keeps a stale 1 through a sleep with CLKB stopped, and releases port B
       early.
     - high
     - Both CLKB synchroniser flops are cleared while the CLKA wake flag or RST_N is low (the
       sequencer's RTL).
     - seqbench sleeps with CLKB stopped and restarts it after the wake (row sequencer_bench);
       planted fault seq_sync_not_cleared fails it; macro bench stops CLKB from cycle 53 to 60,
       through the sleep, and reads every row back (row function).
   * - Case 2
     - The function row never wakes from real retention.
     - high
     - Every macro run starts in retention (RST_N low, VVDD at 0 V, a preset word in every row) and
       reads all 16 rows on both ports after that wake.
     - macro bench cycles 4-20 (row function, every corner).
   * - Case 3
     - A checkerboard cannot show address errors or swapped data bits.
     - high
     - A distinct word in every row: preset 1<<r, then each port writes 16 distinct irregular words
       (checkerboard with its diagonal bit inverted, and its complement), each read back after all
       of that port's writes.
     - macro bench cycles 20-78 (row function); the argument per fault in the macro program's note.
   * - Case 4
     - A write into a row that the other port reads in the same cycle is never simulated.
     - medium
     - Four collisions, two a direction, at CLKB offsets -1.0, 0, -0.3 and +0.3 ns; the colliding
       reads are undefined by the datasheet and not checked, the written words are read back later.
     - macro bench cycles 27, 35, 44, 52 and their read-backs (row function).

Review of the first cut
-----------------------

Findings from the netlists and waveforms of the first cut that met every row.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An access on the sleep-entry edge e1 still starts: at tt a write to row 9 on e1 drove BLBA0
       to 0 V and a 0.89 V runt on WL9.
     - high
     - READY is latched in each port_ctrl with CS and gates the cycle start (GO = CS & READY &
       !ISO); the latch takes READY low in the clock-low phase after e0.
     - macro bench writes the complement into row 9 on e1 and reads the old word in cycles 54, 62
       and 72 (row function, every corner); scratch runs at tt and ff in the READY note.
   * - R2
     - The precharge returns 50-120 ps before WEN falls (ss): precharge and write driver conduct
       together for 42-127 ps at the deepest VVDD dip.
     - medium
     - The precharge's first stage is NOR(ACTD, WEN): PCH_N falls only after WEN.
     - scratch runs in the precharge note: PCH_N falls 311 ps after WEN at ss, 172 ps at ff, with no
       overlap; power bench's dip (DR12).
   * - R3
     - SAE fires eight gate delays after the replica wordline: the split has clipped at 0 V
       (1.41-1.44 V at sf), the input pair kicks the bitlines, and the offset was measured at the
       wrong common mode.
     - high
     - The timer's first stage pulls down through copies of the cell's read path (twelve on the
       schematic, four since the slice was drawn, L1); one complex gate drives and holds SAE; SAE
       ends the read wordline; replica row driver and NAND3 scaled 3x and 5x.
     - access bench prints each port's split at SAE and the common mode at SAE at every corner
       (DR4's figures, CI on commit 29da7dd); senseamp bench at the firing common mode (row
       sense_offset_sigma, 5.10-5.92 mV in the same CI); kickback in the sense amplifier's note.
   * - R4
     - Sign-off cost: CI took 119 of its 120 minutes, the macro bench's 141 cycles dominating.
     - medium
     - Macro program cut from 141 to 79 cycles with every case (its note argues each), its edges
       aligned where no case needs them apart, its largest step 1 ns; power and wake benches
       shortened; retention bench at one operating point.
     - ``time make signoff`` in CI on commit 29da7dd: 222.4 core-minutes and 51.8 minutes of wall
       time at five jobs on the extracted slice (README); the 200 core-minutes are not met
       (pending r4_signoff_cost, three attempts in the macro bench's cost note).

Findings on the drawn slice
---------------------------

Findings from the slice's layout, its checks and its extracted netlist, met while it was drawn.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - On sixteen extracted slices the split at SAE fell to 24.3 mV at ss_1v62_m20 (170.6 mV on the
       schematic): the bitlines carry twice the estimated wiring and the replica wordline lacked
       the real wordline's 23 fF.
     - high
     - Replica wordline loaded as a real one; the timer's first stage on four copies of the read
       path instead of twelve (the sense timing's note on the extracted slice).
     - access bench on the extracted slice at every corner (split_at_sae_mv, row read_access); slice
       read bench (split_a_mv, split_b_mv, row slice_function).
   * - L2
     - The amplifiers' VSS met the footer's only through the substrate, which the slice's LVS
       refuses.
     - medium
     - A met2 spine outside the left edge joins every VSS piece; VVDD of both amplifiers is joined
       the same way on the right.
     - slice LVS (``signoff run signoff/slice.toml``, check lvs).
   * - L3
     - The extracted bitlines are unequal within each pair (BLA 18.97, BLBA 20.99, BLB 22.53, BLBB
       26.77 fF of wiring) and port B's pair is the heavier.
     - medium
     - Between the ports: port B's timer carries the difference (R7). Within a pair: a dummy run
       at each column's precharge brings the lighter line up to its partner, 2.02 fF on BLA and
       4.25 fF on BLB (periphery-15). The coupled differential is 3.45-6.86 mV against 20 mV (DR3).
     - coupling bench on the extracted slice (DR3); access bench per port.
   * - L4
     - The input pair's dummies with their gates on VSS stayed in the extracted netlist as devices
       that the schematic lacks.
     - low
     - The dummies were first made islands of their own, wholly on VSS, which LVS drops (a first
       cut had put them on the tail node S, whose junction they then loaded: L6). Since the quad is
       on one diffusion (R6), the four dummies beside DP and DN are devices of the schematic too
       (gate and source on VSS), and only the two end dummies, wholly on VSS, are dropped.
     - slice LVS; the sense amplifier's layout note.
   * - L5
     - A via left out of a supply path cuts a block off without any simulation noticing it at once.
     - medium
     - Planted layout fault slice_vgnd_via_missing (the via onto the footer's VGND strap left out).
     - slice configuration's fault check: LVS fails on the patched copy and passes on the clean one.
   * - L6
     - On the extracted slice the active power at tt was 1.699 mW against 1.5 mW (1.340 mW on the
       schematic with its estimated wire loads).
     - high
     - The supply current taken apart by block: the sense amplifiers' S node carried about three
       times the schematic's junction, and the precharge and its enable were sized for a restore
       in 0.6 ns that the cycle does not need. The amplifier's input row is redrawn (the B fingers
       share S, the dummies sit on VSS), and the precharge pfets are 0.64 um with the smallest
       equaliser and a smaller PCH_N driver: 1.475 mW (signoff sim, periphery-11). Two earlier ends
       of the read's wordline and an input isolation were tried and taken out. The one-diffusion
       quad (R6) and port B's timer load (R7) then took it to 1.497 mW, and the amplifier's
       precharge and equaliser pfets on SAE at 0.42 um with a smaller RDENB pfet in the SAE driver
       took it back (periphery-14).
     - power bench, row active_power: 1.470 mW in CI on commit 29da7dd; access bench and slice read
       bench for the restore and the split.
   * - L7
     - Hold margin at fs_1v62_70, mismatch sample 12 of the extracted slice: no figure, because
       the bench found VGND at 525 mV (about 300 mV elsewhere) with two cell checks failed.
     - high
     - The bench's fault: the row whose curves are traced had no .ic, and in that sample the
       search's initial point left it at its metastable point, whose crowbar current (8.3 uA)
       raised VGND. Every row is now held by the .ic (array-14): 563 mV in that sample.
     - holdnm bench, row hold_noise_margin at every corner.

Review of the drawn slice
-------------------------

Findings from the repaired cells, the layout script and the benches of the drawn slice.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - The retention figure held only with both clocks stopped: the sequencer alone drew 9.88 uA
       at ff_1v98_70 with both clocks at 100 MHz and 2.15 uA with CLKB alone.
     - high
     - Five always-on OR gates in the sequencer hold each clock high while its flops or port have
       nothing to do (reset synchroniser, state flops, CLKB synchroniser, each port's control),
       with enables that change while their clock is high; the runts that the wake flag and RST_N
       can cut are argued harmless in the gating's note (seq-06). The flow builds its clock trees
       only after the gates, since a tree on the pins would switch in retention (seq-09). The
       rules that this puts on the SoC are in ``doc/soc-timing.md``.
     - retention bench with RST_N and SLEEP high and both clocks at 100 MHz (row
       retention_current, 18.06 nA with the clocks running and 17.97 nA stopped at ff_1v98_70, CI on
       commit 29da7dd); seqbench's retention watch (no watched net changes in retention, RTL and
       gates) and its gating cases (row sequencer_bench); wake bench at ss_1v62_m20 (row wakeup,
       42.10 ns in the same CI); seqflow slacks with the gates (setup 1.111 ns, hold 0.090 ns, no
       route violation, same CI).
   * - R6
     - The input quad was common-centroid in its gates only: each A finger was its own island while
       the B fingers shared one, which the kit's stress model turns into a systematic offset
       (12.5 mV nominal on the schematic with the old geometry's sa and sb).
     - high
     - The quad is drawn on one continuous diffusion of ten gates (end dummy, dummy, A, B, dummy,
       dummy, B, A, dummy, end dummy); the schematic carries each finger as its own instance with
       its drawn sa, sb and junctions (column-06, layout-sense-amp).
     - senseamp bench with its nominal pass (offset_nominal_mv 1.00-1.25 mV on a 0.5 mV step,
       under a third of the sigma at every corner, CI on commit e9e7007) beside the row's 30
       samples (row sense_offset_sigma, sigma 5.10-5.92 mV, mean 1.71-1.92 mV); slice DRC and LVS.
   * - R7
     - Port B's split was below its window at ss: both timers were equal while port B's bitlines
       run over port A's amplifier on met3 (sliceread 141.7 mV against 168.6 mV for port A).
     - high
     - Port B's timer node carries a copy of the wiring by which its heavier bitline and its
       wordline exceed port A's (7.9 fF from the slice's extraction), and each port's replica
       wordline carries its own port's wordline wiring (periphery-12, periphery-13).
     - access bench (split_at_sae_a_mv and _b_mv, A / B 203.3 / 203.9 mV at ss_1v62_m20 and 239.4 /
       229.0 mV at sf_1v62_m20, within 6% of each other at every corner, CI on commit 29da7dd) and
       slice read bench (split_a_mv and split_b_mv, 185.8 / 180.6 mV at ss_1v62_m20 and 214.0 /
       202.5 mV at sf_1v62_m20, within 7% at every corner, same CI), both on the extracted slice at
       every corner. There the window held for each port's smallest split, but the largest at
       sf_1v62_m20, 259.6 mV (A) and 266.3 mV (B) in the access bench, lay above 250 mV on each
       port's lighter line. With each pair balanced at the precharge (L3), CI on commit 1d91b20 put every read in the window at ss and sf: largest
       246.4 / 241.4 mV at sf, smallest 203.8 / 206.4 mV at ss in the access bench (periphery-15).
   * - R8
     - Records no longer matched the runs: faults miscounted, DR3, DR4, DR12 and R3 figures from
       earlier runs, twelve timer copies where there are four, the rc crossings pending although
       they cannot change a figure.
     - low
     - Every figure in the overview and this table rewritten from the run that it names; the rc
       crossings stated for what they are (``doc/crossings.md``) and taken off the pending list.
     - the runs named in each row.

Review of the error model
-------------------------

Findings made while the error model was built and compared with the extracted slice.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The extracted column's transient, on ngspice's default truncation tolerance, read its splits
       at SAE 8-13% high at tt_1v80_27 (11 time points in the 500 ps around a read): the reference
       that the model is judged against was wrong by more than the row's 10%.
     - medium
     - The model's timer and comparison runs use ``trtol=1``, as the access bench does; they then
       agree with a 10 ps step limit within 0.3% (model-01). The slice read bench keeps its step,
       since it judges bits only; its printed splits read about 10% high.
     - model-01; model bench (row model_agreement).
   * - M2
     - The lines of a pair share 6.5-8.6 fF of coupling on about 35-43 fF each. A model on one
       capacitance a line (Q/C) would read the split about 19% high at tt_1v80_27, since the other
       line follows the falling one.
     - medium
     - The model takes each pair's matrix (ground capacitance of each line and their coupling) and
       gives split = Q C2 / (C1 C2 + Cc (C1 + C2)).
     - model bench, row model_agreement at every corner; tests/test_model.py (known answers).
   * - M3
     - The sense timing budget's floor of 100 mV at every corner had no row: a timer that fires
       early passes every row, the access row included, while the split and the margin shrink.
     - medium
     - Row sense_split_floor on the model's smallest split at every corner, and the planted fault
       timer_copies_wide (the timer's read-path copies typed at the pull-down's width), which puts
       the model's smallest split at about 45 mV at ss_1v62_m20.
     - row sense_split_floor (174.4-246.4 mV in CI on commit 1d91b20); the fault caught in the
       same CI.

Review of the port inputs
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Inputs falling 0.31 ns after the clock were latched at ss_1v62_m20 and fs_1v62_70.
     - high
     - LEB made from the clock in one gate (periphery-16).
     - row input_hold, failed before the fix; the macro bench, WE at 0.30 ns, did not.
