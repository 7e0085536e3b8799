# seq-08: the running window's average came out negative

**Symptom.** The first retention bench with both clocks running printed no i_ret_na at
ff_1v98_70: the supply current averaged over ten clock periods was -3.6 nA, that is, current into
VDD, while the same macro drew 17.74 nA with the clocks stopped. A scratch deck of the sequencer
alone gave -15.1 nA running against 3.0 nA stopped with the bench's 10 ns step bound, and 15.8,
8.4 and 3.25 nA at 50, 20 and 5 ps bounds (2026-12-25). A tighter trtol (1) changed nothing and
method=gear gave 93.6 nA.

**Cause.** Each clock edge moves some femtocoulombs in and out of VDD through the gates' input
capacitance, over a hundred times the leakage per period. ngspice takes a backward Euler step after
every source corner, and `meas ... avg` integrates the stored current with the trapezoidal rule,
which does not match that step. The mismatch leaves a part of every edge's charge in the average,
and it shrinks only with the step bound, which the whole macro cannot afford over many periods.

**Fix.** The bench integrates the supply current in the simulator: a current-controlled source
copies i(vvdd) into a 1 pF capacitor, whose voltage is then the charge drawn, computed with the
same steps as the devices' own charges. The current of a window is its charge over its length.
The sequencer's deck gave 3.09 nA running and 3.01 nA stopped with the 10 ns bound, against the
5 ps bound's 3.25 and 3.03 nA from the average. In the macro the running window then gave
i_ret_na = 17.84 nA against 17.74 nA stopped. The capacitor is measurement only and is outside the
macro.
