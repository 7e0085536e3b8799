# column-07: the first one-diffusion quad loaded DP more than DN

**What was seen.** The first cut of the input quad on one diffusion had a single dummy between the
B fingers, both its sides on DN (VSS [d] VSS [d] DP [INP] S [INN] DN [d] DN [INN] S [INP] DP [d]
VSS [d] VSS). Device for device it was symmetric: two 0.28 um regions and two dummy gate edges on
each drain. The extraction was not. The amplifier alone (Magic with the commands of signoff's
extraction, scratch runs, 2026-12-25) gave DP 5.37 fF of wiring against DN 4.91 fF, and port B's
amplifier in the slice (`signoff run signoff/slice.toml --only drc,lvs,pex`) 5.58 against 5.10 fF.
The earlier island layout had 5.35 and 5.29 fF. At the sensitivity measured on that layout (0.53 fF
on DP moved one sample's offset by 3.75 mV, layout-sense-amp) this is about 3 mV of systematic
offset, which the schematic's bench does not see.

**Cause.** Each DP column faced, across its outer dummy, a VSS region with its own contact column,
and beyond it the end dummy and the end region, all on VSS. Each DN column faced, across the centre
dummy, the other DN column, which is the same net and adds nothing. Cutting the VSS regions down to
one contact at their top end removed only 0.12 fF. With the bars and regions cut from their nets
in a scratch variant, each DP region alone coupled 0.36 fF to VSS against 0.11 fF for a DN region.

**Fix.** Two dummies sit between the B fingers with a VSS region between them, so that each drain
faces VSS across one dummy gate on both sides of the quad, and every VSS region beside a drain's
dummy holds a full li column. The amplifier alone then gives DP 5.62 and DN 5.62 fF, and port B's
amplifier in the slice 5.83 and 5.81 fF. With the centre VSS region contacted only at its top the
difference was 0.28 fF. The second centre dummy moves the B fingers out by 0.29 um, which raises
the diffusion stress left between the halves from 0.74 to 1.14 mV at tt (column-06).

Port A's amplifier still carries 0.45 fF more on DN than on DP (5.86 and 6.31 fF), from port B's
bitlines and VGND on met3 over its DN half. The island layout had 0.39 fF there. That imbalance
belongs to the slice's met3 lanes and is not changed here.
