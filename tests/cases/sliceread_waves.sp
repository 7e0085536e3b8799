* slice read check test waves
* Four reads: port A at 10 ns (bit 1) and 20 ns (bit 0), port B at 10 ns (bit 0) and 20 ns
* (bit 1). SAEA rises through 0.9 V at 11.1 and 21.1 ns, SAEB at 11.3 and 21.3 ns. Each line of a
* pair falls from 1.8 V at 0.5 ns after the edge by its dip (a .param) at SAE's crossing, then
* returns. DOUTA and DOUTB change 2 ns after each edge to the levels da0, da1, db0, db1.
.param ta0=0 ca0=0.2 ta1=0.15 ca1=0 tb0=0.3 cb0=0 tb1=0 cb1=0.25
.param da0=1.8 da1=0 db0=0 db1=1.8 saeb_hi=1.8

VDD vdd 0 1.8
VSAEA saea 0 PWL(0 0 11.0n 0 11.2n 1.8 14n 1.8 14.1n 0 21.0n 0 21.2n 1.8 24n 1.8 24.1n 0)
VSAEB saeb 0 PWL(0 0 11.2n 0 11.4n {saeb_hi} 14n {saeb_hi} 14.1n 0 21.2n 0 21.4n {saeb_hi} 24n {saeb_hi} 24.1n 0)
VBLA  bla  0 PWL(0 1.8 10.5n 1.8 11.1n {1.8-ta0} 13n 1.8 20.5n 1.8 21.1n {1.8-ta1} 23n 1.8)
VBLBA blba 0 PWL(0 1.8 10.5n 1.8 11.1n {1.8-ca0} 13n 1.8 20.5n 1.8 21.1n {1.8-ca1} 23n 1.8)
VBLB  blb  0 PWL(0 1.8 10.5n 1.8 11.3n {1.8-tb0} 13n 1.8 20.5n 1.8 21.3n {1.8-tb1} 23n 1.8)
VBLBB blbb 0 PWL(0 1.8 10.5n 1.8 11.3n {1.8-cb0} 13n 1.8 20.5n 1.8 21.3n {1.8-cb1} 23n 1.8)
VDA douta 0 PWL(0 0 12n 0 12.1n {da0} 22n {da0} 22.1n {da1})
VDB doutb 0 PWL(0 0 12n 0 12.1n {db0} 22n {db0} 22.1n {db1})
