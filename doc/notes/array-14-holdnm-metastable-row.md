# array-14: a row left metastable through the hold bench's VGND search

**Seen:** in CI on the extracted slice (2026-12-25) the hold noise margin row had no figure at
fs_1v62_70 sample 12. The bench printed "2 cell checks lost their data during the equilibrium
search" and found VGND at 525.4 mV, against 283 to 318 mV in the other 19 samples.
`signoff sim signoff/dpram.toml holdnm --corner fs_1v62_70 --samples 20 -j 2` gave the same.

**Cause:** the bench's fault, not the cell's. In a copy of that sample's deck run under signoff's
start-up file (ngbehavior=hsa; without it the same deck gives another operating point), the 16
cells' nodes at the 40th point of the search were all at their checkerboard levels but row 7's,
which sat at 0.760 V and 0.784 V, its metastable point. The current that the search source takes at
VGND = 0 was 8.33 uA against 0.94 nA in sample 11, which is the crowbar current of a cell held
between its states. Row 7 is the row whose curves are traced, so it had a .nodeset but no .ic, and
gmin stepping at the search's initial point dropped the nodeset there. A transient of 10 ms steps
cannot leave an equilibrium, stable or not, so the row stayed at that point for the whole search.

**Fix:** row 7 is held by the .ic with the other 15 cells. In the two curves its 1-ohm forcing
source overrides the .ic from the first step, and the curves are read only after 2 us, as before.

| Run | fs_1v62_70, 20 samples | Sample 12 |
|---|---|---|
| before (CI) | no figure in sample 12, 558.4 mV worst of the other 19 | VGND 525.4 mV, lobes 440.6 and 461.3 mV |
| after (`signoff sim`, same command) | 558.38 to 579.11 mV, VGND 283.0 to 317.9 mV | VGND 295.3 mV, lobes 563.3 and 585.3 mV |

The other four corners were not rerun with the fix before CI.
