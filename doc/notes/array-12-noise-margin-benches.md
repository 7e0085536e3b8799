# array-12: how the read and hold noise margin benches measure

Both benches trace the cell's butterfly in place and take the static noise margin by Seevinck's
rotation. In w = Q - QB and z = Q + QB each curve is single-valued in w, and w rises along both
ramps. With d(w) = zA(w) - zB(w), positive in one lobe and negative in the other, the largest square
in a lobe has side max|d|/2, and the margin is min(max d, max -d)/2. A monostable sample gives a
negative figure, which is reported as it is. Every check in a deck must pass, or it prints nothing.

## The curves
The loop cannot be cut without changing the cell, so each inverter is measured in place. A source
forces one storage node through its hierarchical name (x1.q, x1.qb) while the other node is read.
Each forcing source reaches its node through a resistor of 1 ohm while it forces and 1e15 ohm while
it must be open, switched by `alter` between the runs:

- curve A: Q forced 0 to VDD, QB read (inverter PU2/PD2 with its two access devices)
- curve B: QB forced VDD to 0, Q read (inverter PU1/PD1 with its two access devices)

Each curve is a transient of a 1 ms ramp (500 steps), not a DC sweep. Under the HSPICE compatibility
mode that signoff runs ngspice in (ngbehavior=hsa), DC sweeps took 5 to 10 times the Newton
iterations of a transient on one cell, and about 50 iterations a point on the slice (array-04). The
ramp is static for the cell: within 0.2 mV of the DC sweep's read margin (scratch runs, nominal, tt,
ff, sf). A 10 us ramp lagged in the high-gain part of the hold curves at -20 C (26 mV in z, 15 mV
off the margin at sf), while at 1 ms the hold margin is within 2 mV of the DC sweep's at sf, ss and
tt (array-09).

## Read margin (benches/readnm.sp)
Both wordlines are high and all four bitlines are held at VDD: a read on both ports of one row, the
worst case for the cell's low node. The cell's ground is its column's footer segment, on. The
operating point of the two-port read sets VGND (the footer's rise), and VGND is then held there
while the curves are traced, because the current that a forcing source pushes through an overdriven
inverter would otherwise lift VGND, which no read does (array-06).

The bitlines are held by one sky130_fd_sc_hd__buf_16 each. In the read itself its pull-up sags by a
few tens of mV, and while a forced node is at 0 (both ports' access devices fully on) by up to 57 mV
at ff and 84 mV at sf. With ideal bitlines the margin was 1.2 mV lower at ff and sf (scratch run),
which the figure does not include (array-08).

## Hold margin in retention (benches/holdnm.sp)
Cell XR7 is measured inside a whole dpram_slice in retention: VDD on, VVDD at 0 as the header leaves
it, FOOT_EN low so that the clamp alone holds VGND, every wordline low, and both ports' precharge
enables, write enables and data low, as the isolated port control on a collapsed VVDD leaves them.
The bitlines sit wherever the precharge devices (on VVDD = 0), the write drivers and the cells'
leakage hold them. The column stores a checkerboard (odd rows 1), set by `.nodeset` and held by
`.ic` while each transient's initial point is found, and every cell is checked to keep its data.

1. The clamp's equilibrium is found first. VGND is forced through 1 ohm by a source that ramps from
   0 to VDD/2 over 1 s (100 steps, static for the leakage: C dV/dt is under 0.1 pA). The current
   that source takes is the column's leakage into VGND less the clamp's and the off footer's. Where
   it crosses zero, exactly once, is the equilibrium that a free VGND settles at, printed as
   vgnd_mv. A plain operating point of the free VGND converged to a state with every cell lost in
   one of 20 samples at fs, since a node that carries pA cannot steer Newton's method (array-05).
2. VGND is then held at that value by a source behind a resistor that is 1e15 ohm until then and
   1 ohm after.
3. The butterfly of XR7 is traced as above.

ngspice's gmin (1 pS across each junction) is left at its default. At -20 C it carries more than
the devices' own leakage and lifts VGND by 5 to 30 mV (scratch runs), which is pessimistic for the
hold margin.
