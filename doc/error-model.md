# Read error model

The error model predicts each port's bitline split at sense enable (SAE), the sense amplifier's
need, the read margin and the bit-error rate from a handful of block runs at one corner. It is
`model/equations.py`, driven by the model bench `model/bench.py`, which `signoff` runs at every
corner as the command bench `model` on the extracted slice. `make shmoo` runs the same bench over
supply and corner without the comparison transient.

## Equations
A read starts at the port's clock edge. The wordline rises, the addressed cell sinks the current
I_cell(V_WL) from one line of the precharged pair, and SAE fires at t_SAE. The charge taken from
the line is

    Q = integral from t_edge to t_SAE of I_cell(V_WL(t)) dt

Both lines float once the precharge is off, and the pair's lines are coupled (6 to 8 fF on a line
of about 40 fF in the drawn slice), so the other line follows the falling one. With C1 and C2 the
capacitance of the falling and the other line to everything but each other, and Cc between them,

    split = Q C2 / (C1 C2 + Cc (C1 + C2))

The sense amplifier decides wrong when its input-referred error exceeds the split. With the offset's
mean mu and sigma over the mismatch samples, and the noise sigma_n,

    sigma = sqrt(sigma_os^2 + sigma_n^2)
    need  = |mu| + 6.0 sigma          (one error in 1e9 reads)
    margin = split - need
    BER   = Q((split - |mu|) / sigma)

The BER is taken on the bit whose polarity the mean offset opposes, and each figure is given for
the worse port and bit. A BER below 1e-300 is printed at that floor, with its exact log10 beside it.

## Parameters and the runs that give them
Every parameter comes from a run that the bench makes at the corner, in its run folder. The cell
current is taken on the schematic bitcell, whose devices the drawn cell repeats exactly: at
tt_1v80_27 its current with both wordlines at 1.8 V was 143.41 uA against 143.39 uA for the same
sweep on a cell of the extracted slice (which adds only capacitance).

| Parameter | Run | Circuit |
|---|---|---|
| I_cell(V_WL) | `cell`: dc sweep of both ports' wordlines of a cell together, the falling lines held 100 mV below the supply, one cell holding each bit | schematic bitcell on the column's footer segment |
| C1, C2, Cc | `bitline`: ac currents at 10 MHz into each line, the others held, with the lines biased as in the sweep | extracted slice, its column's precharge and write drivers (off) |
| V_WL(t), t_SAE | `timer`: the column's periphery under the model's stimulus, the slice replaced by its loads (two access gates and the extracted wiring on every wordline, one sense amplifier and the extracted wiring on each SAE) | schematic periphery, extracted wire loads |
| mu, sigma_os | `offset_N`: 30 mismatch samples (seeds 1 to 30) of one firing from reset, the input difference bisected to 0.06 mV | schematic sense amplifier with the column's SAE buffer and loads |
| sigma_n | `noise`: .noise of the input pair and tail with SAE high and the drains 0.2 V below the supply, input-referred, integrated from 1 MHz to 5 GHz (one 100 ps integration) | schematic |

The noise figure is an estimate. ngspice has no periodic noise analysis, and its devices are
silent in a transient, so the noise of a clocked comparator can only be bounded from a static
operating point. The operating point chosen is the one at which integration starts, and the
bandwidth is that of a 100 ps integration window. It comes to 0.4 mV, a tenth of the offset sigma,
so a factor of two in it moves the need by less than 2 mV.

The offset from single firings from reset is not the senseamp bench's figure. That bench ramps the
input across the offset at 2.5 mV a cycle, so each decision carries the last one's residue; the
model bisects clean first decisions. Both are given in the README for each corner.

## The comparison
The split is computed from the parameters above. The bench then runs the same stimulus on the
column with the extracted slice (`transient`, `trtol=1` as the access bench) and takes the split at
SAE of every read as the slice read check prints it. Both ports read the same row together, so that
the cell carries both ports' read current, as in the cell run. model.split_error_pct is the largest
|model - transient| / transient over port and stored bit, each the mean of four reads.

The transient's own time step matters. On the default truncation tolerance the extracted transient
read its splits 8 to 13% high at the typical corner against a run with a 10 ps step limit; with
`trtol=1` it agreed with that run within 0.3%, at a third of its cost (doc/notes/model-01).

## The sense budget's floor
The model bench also prints the model's smallest split, which the row sense_split_floor holds to
the sense timing budget's floor of 100 mV at every corner. The planted fault timer_copies_wide
(the timer's four read-path copies typed at the pull-down's 1.7 um) fires SAE early: in a scratch
run of the model bench on the patched timer (three offset samples, no comparison transient,
2026-12-26) the model's smallest split fell to 40.2 mV at ss_1v62_m20 and 102.6 mV at ff_1v98_70,
and its BER at ss_1v62_m20 rose from 2.5e-227 to 1.2e-119.
