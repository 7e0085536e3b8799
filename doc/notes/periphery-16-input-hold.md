# periphery-16: both sides of each input latch close with the clock

The datasheet lets CS, WE, ADDR and DIN change 0.3 ns after the port clock's rise at the pins. Until
this change a falling input 0.30 ns after the clock was still taken at ss_1v62_m20 and fs_1v62_70,
and a write followed by a read on the same port became a read. Each input latch now closes its
pfet side with the same edge as its nfet side, and no change 0.2 ns or more after the clock is taken
at any corner or crossing.

## Cause
The input latches are clocked inverters. Their nfet side is enabled by LE = NOR(CLK, ACTD) and
closes as soon as CLK rises. Their pfet side was enabled by LEB, made from LE by an inverter (2.0 /
1.0 um) that drives the 23 latches' pfet and feedback gates, about 50 fF. LEB therefore rose one
loaded stage after LE fell, slowest where the pfets are slow. A falling input in that window turns
its latch's input pfet on and writes the new level through the still-open pfet side. A rising input
has to pass the nfet side, which is already shut, so a falling input needed more hold than a rising
one.

The datasheet's 0.3 ns came from an address alone at ss_1v62_m20 and sf_1v62_m20 (seq-06). No run
put a falling WE or address at 0.3 ns at the pins, and the macro benches timed their inputs from the
source edge. Through the clock's buf_4 and the inputs' buf_2, a source launch of 0.3 ns reached the
pins 0.355 ns after the clock at ss_1v62_m20 and 0.309 ns at fs_1v62_70, so the fault never showed.

## Bench
`benches/inhold.sp` is port A's control behind its or2_4 clock gate, with the CLKA pin also
loading the sequencer's two other gates, as in the macro. Every pin is driven by a
sky130_fd_sc_hd__buf_2 from a 100 ps source edge, CLKA included, whose slower edge gives the longer
hold. The decoder and timer are instanced, and the wordlines, SAE, WEN, PCH_N and D0 carry the
sixteen columns' gates and wires. A write of DIN0 = 1 to row 1 is latched while WE, A0 and DIN0 fall
and A1 rises, in 20 ps steps from 0.2 to 0.5 ns after CLKA at the pins. A latch takes the change if
its output crosses VDD/2 after the edge. A first pass measures the buffers' skew with the inputs
changing 1 ns after the edge (none may be taken), and a second changes them 0.5 ns before it (all
must be taken). The bench prints each input's latest change taken and `hold_ns`, the first step from
which no change was taken. Row `input_hold` holds it to 0.3 ns at every corner. It takes about
1 CPU-min a corner (20 ps time steps; 5 ps steps gave the same takes and pin times within 1 ps).

## Fix
LEB is made from the clock in one gate, as LE is: a small inverter gives CLKN, and LEB =
NAND(CLKN, ACTN), with a 4.0 um pull-up on CLKN. ACTN's 0.84 um pull-up keeps LEB high through a
cycle that outlasts the clock's high phase, as ACTD does for LE. At the end of such a cycle the
pfet side opens two inverter delays before the nfet side, which leaves the latch half open for that
time, and that is harmless. The clock pin's load grows by the inverter's 2.1 um of gate, and LE
loses the old inverter's 3 um.

## Runs
`signoff sim signoff/dpram.toml inhold`, 2026-12-26, before and after the fix. The crossings are
`signoff/crossings/dpram_crossings.toml` and, by `--at temp=70 --at vdd=1.62`, ss, sf, tt and ff at
1.62 V and 70 C. Latest change taken after CLKA at the pins (falling WE, A0 or DIN0; rising A1),
and hold_ns:

| Corner | Before: latest taken | Before: hold_ns | After: hold_ns |
|---|---|---|---|
| tt_1v80_27 | 0.199 (WE, A0) | 0.219 | 0.200 |
| ss_1v62_m20 | 0.301 (WE, A0) | 0.321 | 0.201 |
| ff_1v98_70 | none | 0.200 | 0.200 |
| sf_1v62_m20 | 0.221 (WE, A0) | 0.241 | 0.202 |
| fs_1v62_70 | 0.281 (WE) | 0.301 | 0.201 |
| ss_1v62_70 | 0.300 (WE, A0) | 0.320 | 0.201 |
| tt_1v62_70 | 0.261 (WE) | 0.281 | 0.201 |
| sf_1v62_70, ff_1v62_70 and x1-x6 | | | 0.199-0.201 |

After the fix nothing was taken at 0.2 ns or later anywhere, and 0.200 is the bench's first step.
A scratch copy of the bench stepped from 0 to 0.24 ns. Its latest change taken was 0.06-0.12 ns
falling and 0.12-0.18 ns rising (ss_1v62_m20, sf_1v62_m20, fs_1v62_70, tt_1v80_27, ss_1v62_70,
ff_1v62_70), so the rising input, on the unchanged nfet side, now sets the hold.

## Macro bench at the pins
The macro bench now drives CLKA and CLKB through buf_2, as the hold bench does, and times WE's fall
at the pins (`Program.we_at_pins`). WE's falling source edge leads LAUNCH by 48 ps, about WE's
buffer skew to the clock's at -20 C, and the stimulus's own .control delays both WE sources (PWL
td) by 28 ps above 0 C and by 39 ps above 50 C, where that skew is smaller. The skews come from the
hold bench's first pass (input buffer less clock buffer at the pins, fall / rise, ns):

| tt_1v80_27 | ss_1v62_m20 | ff_1v98_70 | sf_1v62_m20 | fs_1v62_70 |
|---|---|---|---|---|
| 0.0215 / -0.0087 | 0.0492 / -0.0126 | 0.0111 / -0.0077 | 0.0546 / -0.0138 | 0.0072 / -0.0096 |

The whole macro put its pins a few ps away from the hold bench's figures, and port B's a few ps
from port A's (CLKB's pin carries two gates, CLKA's three), so the delays aim at 0.300-0.305 ns.
The bench prints WE's fall after each port's last write, at the pins (`wea_fall_ns`,
`web_fall_ns`). The table is by temperature alone, which fits the five corners that CI runs. The
other inputs keep their launch 0.3 ns after the source edge.

Three versions were tried (`signoff sim`, 2026-12-26):
1. Every port input timed at the pins, rises and falls. Each cycle's rising and falling source
   edges then lie 69 ps apart. On the bench's buffers alone that took 16% more time points than
   the stimulus before (4,461 against 3,845), and a whole-macro run at ss_1v62_m20 had used 47
   CPU-min without finishing (24-30 min a corner in the last CI). Its measures also failed on a
   glitch at t = 0, so it gave no figure.
2. WE's fall alone at the pins, clocks on buf_4 as before (3,877 time points). On the circuit
   before the fix WE fell 0.300 / 0.302 ns (A / B) after its clock at ss_1v62_m20 and 0.307 /
   0.303 ns at fs_1v62_70, and every bit read right (bit_errors 0 of 1536 at both). The faster
   clock edge at the pins shortens the hold, so this bench could not show the fault.
3. WE's fall at the pins with the clocks on buf_2, as committed. On the circuit before the fix WE
   fell 0.306 / 0.304 ns (A / B) after its clock at ss_1v62_m20 and 0.303 / 0.303 ns at
   fs_1v62_70, and again every bit read right (bit_errors 0 of 1536 at both). In CI on the fixed
   circuit it fell 0.299-0.313 ns after its clock, and every bit read right at every corner.

So the macro bench does not show the fault. A falling WE was taken up to 0.301 ns at ss_1v62_m20 in
the hold bench and not at 0.321, and the whole macro, whose pin times move by about 7 ps between
runs of one stimulus (0.299 and 0.306 ns at ss_1v62_m20, on its 1 ns time step), puts WE just
outside that window. The hold bench, stepped at the pins with its own calibration, is the check that
catches it: row input_hold failed at 0.321 ns (ss_1v62_m20) and 0.301 ns (fs_1v62_70) before the
fix.
