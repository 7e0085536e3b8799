# array-03: DR11, one bitcell's leakage at ff_1v98_70

Scratch deck (not a bench): one `bitcell` from `cells/bitcell.sp` on the kit's ff models, 70 C,
VDD = 1.98 V, storing '1' (.nodeset and .ic), both wordlines at VSS, VGND and the four bitlines
from ideal sources. Current drawn from VDD, from the operating point and, as a check, the average
of a 2 us transient over its last 0.5 us (they agree within 0.5 pA).

| VGND | Bitlines | From VDD | into VGND | into the bitlines |
|---|---|---|---|---|
| 0 | 0 (retention, precharge on VVDD = 0) | **87 pA** | 69 pA | 12 pA |
| 197 mV (clamp equilibrium, ff nominal) | 0 | **52 pA** | 30 pA | 14 pA |
| 0 | VDD (active standby, precharged) | 75 pA | 81 pA | -21 pA |
| 197 mV | VDD | 39 pA | 31 pA | -8 pA |

So 0.087 nA a cell with VGND at 0 and 0.052 nA at the clamp equilibrium; 256 cells: 22 nA and
13 nA. ngspice's default gmin (1 pS a junction) is part of these: with gmin = 1e-15 the first two
rows read 80 and 44 pA. The holdnm operating point at ff gives VGND 185 to 213 mV over 20
mismatch samples.

Where it goes: the off pull-down under the high node leaks into VGND (69 pA at VGND = 0, 30 pA
at 197 mV: body effect and less drain bias), which the clamp cuts; the high node's two access
devices leak into bitlines held near 0 (12 to 14 pA), which it cannot, since their source is the
bitline. The pull-ups (0.42/0.25) add about 1 pA (2.8 pA/um at ff, 70 C). At L = 0.15 the two
pull-ups would add 2 x 0.42 x 32 nA/um = 27 nA a cell, 6.9 uA for the array (DR11's figure).

This confirms DR11's fix before the slice is drawn: the array is about 13 nA of the 500 nA limit
(30 nA share) at the clamp equilibrium. Not run: the whole macro's retention bench (not this
block's), and leakage at the other corners.
