# benches-01: the whole-macro operating point took minutes, and .ic held VGND at 0 V

**Seen:** the first whole-macro run (tt_1v80_27, 120 ns) spent over 12 minutes before the transient
had gone far: the operating point needed dynamic and then true gmin stepping. The first retention
run at ff_1v98_70 refused its figure, as it should: VGND was still rising (C*dV/dt about 30 nA
against 20 nA of supply current).

**Cause:** the 256 cells' storage nodes were set by .ic, which ngspice holds during the operating
point: every cell's low node was held at 0 V, and through its on pull-down so was VGND, far from the
clamp's equilibrium; the operating point of a circuit with that many latches and the sequencer's
flops also converged slowly.

**Fix:** the benches that start a run from a wake (macro, access, power, wake) begin with `uic`:
every node at 0 V (VVDD and the bitlines included, the bounding state of the wake) but the cells set
by .ic, and RST_N low holding the sequencer in retention until the wake. The retention bench keeps
its operating point but guides the cells with .nodeset, so that VGND finds its equilibrium.
