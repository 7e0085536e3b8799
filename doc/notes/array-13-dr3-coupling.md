# array-13: coupled differential on a floating read pair

The column's track order (BLA BLBA | VGND shield | BLBB BLB, neighbouring columns mirrored) is
meant to keep a full-swing write on one port's pair out of the other port's split. The design
review budgets the coupled differential at 20 mV (DR3). `benches/coupling.sp` measures it on the
schematic with the slice's estimated wire capacitors (array-11): nothing here is extracted yet.

## The bench
One dpram_slice with both ports' precharge and write drivers, the footer on and VGND loaded as the
macro's grid (100 fF). Port B precharges until 2 ns and then floats, its wordlines off. Port A
writes row 0 twice, a 1 (BLBA to ground) at 3 ns and a 0 (BLA to ground) at 7 ns, with a recharge in
between. The deck checks that each of port A's lines reached ground and that the cell took both
words, and prints coupled_diff_mv, the largest change of BLB - BLBB from 2.5 ns to the end. Every
control comes through a sky130_fd_sc_hd buffer.

## Figures (schematic, `signoff sim signoff/dpram.toml coupling --corner ...`, 2026-12-24)

| Corner | tt_1v80_27 | ss_1v62_m20 | ff_1v98_70 | sf_1v62_m20 | fs_1v62_70 |
|---|---|---|---|---|---|
| coupled_diff_mv | 0.66 | 0.42 | 1.61 | 0.56 | 0.89 |

The budget of 20 mV is met at every corner with a wide margin, because the only path from port A's
pair to port B's is the VGND shield, which the footer holds. The neighbouring column's outer track
faces the same port's line, so it adds nothing across ports. The figure must be taken again on the
extracted slice.

Note that port B's pair already differs by about 6 mV when its precharge lets go (ss): BLB and BLBB
carry unequal wire loads in the track order (BLBB faces the shield, BLB the neighbouring column,
which this one-column bench leaves out), so the precharge devices' turn-off charge moves them
unequally. That is an offset of the read pair, not coupling from port A, and it is not in the
figure above. In the macro the neighbouring column adds 2.2 fF to BLB, close to the 2.4 fF that
BLBB has to the shield; the release offset was not measured there.
