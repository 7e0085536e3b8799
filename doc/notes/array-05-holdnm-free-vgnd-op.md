# array-05: holdnm's operating point lost every cell's data in one sample at fs

**What failed.** holdnm first took the clamp equilibrium from a plain operating point of the
slice in retention, with the data set by `.nodeset` and VGND free. In the 20-sample run at
fs_1v62_70, sample 2 converged (after dynamic gmin stepping) to VGND = 615 mV with all 16 cells
off their data. The bench's own check caught it ("16 cells do not hold their data"), printed no
figure, and the row was "not measured".

**Cause.** VGND carries pA to nA in retention. Newton's method, and gmin stepping above all,
cannot be steered by a node that weak; the `.nodeset` values are only a start, and the solver
found another solution of the (then badly conditioned) network.

**Fix.** The equilibrium is now found with VGND forced: a source behind 1 ohm ramps VGND from 0 to
VDD/2 over 1 s (a 100-step transient, C dV/dt under 0.1 pA), and the equilibrium is where the
current it takes crosses zero (`meas ... when i(vfs)=0`). Each cell is checked at both ends of the
ramp, and the 15 cells not under test again at the start of the butterfly. At tt the search gives
202.38 mV against 202.01 mV from the plain operating point (where that one converged).

**Second occurrence.** With the equilibrium found that way, the operating point at the start of
each curve's transient (VGND now held, Q or QB of the cell under test forced) still lost the
.nodeset data of the other 15 cells in 1 of 20 samples at sf and 3 of 20 at ss (dynamic gmin
stepping again; the check "15 cells lost their data at the clamp equilibrium" caught it). Fix:
an `.ic` on those 15 cells as well as the `.nodeset`: ngspice holds them at their data while it
finds each transient's initial point and lets them go at t = 0; their low nodes rise from 0 to
VGND within ns, and the curves are taken from 2 us on. After the fix, 100 of 100 samples over the
five corners printed their figures.
