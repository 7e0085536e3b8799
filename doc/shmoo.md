# Shmoo of the error model

`make shmoo JOBS=4` on commit 5b6db2a, 2026-12-26: the model bench at each of the five corners'
process and temperature with the supply set to 1.62, 1.71, 1.80, 1.89 and 1.98 V, each with its
comparison transient on the extracted slice (`signoff sim signoff/dpram.toml model --corner ...
--at vdd=...`). The 25 runs took 15.8 minutes of wall time at four jobs, with other simulations on
the machine, and 2.0 to 2.6 minutes each (58.3 minutes in all, from the run folders' file times).
The target ended with exit status 0.

Every point passed. The model's smallest split at SAE is 172.5 mV (ss_1v62_m20 at 1.62 V, port A),
the sense amplifier needs 33 to 39 mV for one error in 1e9 reads, and the margin is at least
139.2 mV. The model's split lies 3.1 to 5.6% above the extracted transient's at every point, so
all 25 points are inside the 10% of the row model_agreement. The BER is far below 1e-9 everywhere;
the largest is 2.2e-200 (ff_1v98_70 at 1.62 V, port B). A BER below 1e-300 is printed at that
floor, and its log10 is exact. The sense amplifier's noise in this table is an estimate from
.noise (doc/error-model.md).

Split is the port's smaller one over its two stored bits, and BER and the comparison are the
port's worse. The plot is `doc/plots/split_ber_vs_supply.png`, made from `build/shmoo/shmoo.csv`
by `doc/plots/make_plots.py shmoo`.

| corner | VDD (V) | port | split (mV) | need (mV) | margin (mV) | BER | log10 BER | model against transient (%) |
| tt_1v80_27 | 1.62 | A | 190.0 | 36.2 | 153.8 | 5.82e-238 | -237.24 | 3.35 |
| tt_1v80_27 | 1.62 | B | 187.6 | 36.2 | 151.4 | 6.18e-232 | -231.21 | 3.35 |
| tt_1v80_27 | 1.71 | A | 204.5 | 36.2 | 168.3 | 1.12e-275 | -274.95 | 3.58 |
| tt_1v80_27 | 1.71 | B | 201.3 | 36.2 | 165.0 | 5.31e-267 | -266.27 | 3.58 |
| tt_1v80_27 | 1.80 | A | 219.1 | 36.1 | 183.0 | 1.00e-300 | -317.78 | 3.84 |
| tt_1v80_27 | 1.80 | B | 214.9 | 36.1 | 178.8 | 1.00e-300 | -305.82 | 3.84 |
| tt_1v80_27 | 1.89 | A | 233.4 | 36.1 | 197.3 | 1.00e-300 | -360.41 | 4.27 |
| tt_1v80_27 | 1.89 | B | 228.3 | 36.1 | 192.1 | 1.00e-300 | -344.61 | 4.27 |
| tt_1v80_27 | 1.98 | A | 247.0 | 36.1 | 210.9 | 1.00e-300 | -404.36 | 4.59 |
| tt_1v80_27 | 1.98 | B | 241.2 | 36.1 | 205.1 | 1.00e-300 | -385.35 | 4.59 |
| ss_1v62_m20 | 1.62 | A | 172.5 | 33.2 | 139.2 | 2.46e-228 | -227.61 | 3.14 |
| ss_1v62_m20 | 1.62 | B | 175.4 | 33.2 | 142.2 | 3.16e-236 | -235.50 | 3.14 |
| ss_1v62_m20 | 1.71 | A | 188.5 | 33.7 | 154.7 | 6.14e-270 | -269.21 | 3.33 |
| ss_1v62_m20 | 1.71 | B | 190.8 | 33.7 | 157.1 | 1.05e-276 | -275.98 | 3.33 |
| ss_1v62_m20 | 1.80 | A | 204.1 | 33.7 | 170.3 | 1.00e-300 | -315.95 | 3.55 |
| ss_1v62_m20 | 1.80 | B | 205.5 | 33.7 | 171.8 | 1.00e-300 | -320.51 | 3.55 |
| ss_1v62_m20 | 1.89 | A | 218.9 | 33.6 | 185.2 | 1.00e-300 | -366.11 | 3.81 |
| ss_1v62_m20 | 1.89 | B | 219.5 | 33.6 | 185.9 | 1.00e-300 | -368.26 | 3.81 |
| ss_1v62_m20 | 1.98 | A | 233.1 | 33.6 | 199.5 | 1.00e-300 | -415.90 | 4.17 |
| ss_1v62_m20 | 1.98 | B | 233.1 | 33.6 | 199.5 | 1.00e-300 | -415.64 | 4.17 |
| ff_1v98_70 | 1.62 | A | 195.9 | 39.1 | 156.8 | 1.62e-216 | -215.79 | 3.34 |
| ff_1v98_70 | 1.62 | B | 188.4 | 39.1 | 149.3 | 2.22e-200 | -199.65 | 3.34 |
| ff_1v98_70 | 1.71 | A | 210.0 | 39.1 | 170.9 | 8.12e-249 | -248.09 | 3.76 |
| ff_1v98_70 | 1.71 | B | 201.7 | 39.1 | 162.6 | 1.19e-229 | -228.92 | 3.76 |
| ff_1v98_70 | 1.80 | A | 224.1 | 39.0 | 185.1 | 6.98e-285 | -284.16 | 4.13 |
| ff_1v98_70 | 1.80 | B | 214.8 | 39.0 | 175.8 | 9.69e-262 | -261.01 | 4.13 |
| ff_1v98_70 | 1.89 | A | 237.6 | 39.1 | 198.6 | 1.00e-300 | -318.83 | 4.63 |
| ff_1v98_70 | 1.89 | B | 227.6 | 39.1 | 188.6 | 3.85e-293 | -292.41 | 4.63 |
| ff_1v98_70 | 1.98 | A | 251.9 | 39.0 | 212.9 | 1.00e-300 | -360.19 | 5.30 |
| ff_1v98_70 | 1.98 | B | 240.7 | 39.0 | 201.7 | 1.00e-300 | -328.91 | 5.30 |
| sf_1v62_m20 | 1.62 | A | 207.8 | 37.5 | 170.3 | 6.23e-266 | -265.21 | 3.43 |
| sf_1v62_m20 | 1.62 | B | 199.2 | 37.5 | 161.8 | 1.50e-244 | -243.82 | 3.43 |
| sf_1v62_m20 | 1.71 | A | 224.3 | 37.2 | 187.0 | 1.00e-300 | -312.83 | 3.74 |
| sf_1v62_m20 | 1.71 | B | 215.3 | 37.2 | 178.1 | 5.37e-289 | -288.27 | 3.74 |
| sf_1v62_m20 | 1.80 | A | 240.6 | 36.9 | 203.6 | 1.00e-300 | -365.64 | 4.49 |
| sf_1v62_m20 | 1.80 | B | 230.9 | 36.9 | 194.0 | 1.00e-300 | -336.70 | 4.49 |
| sf_1v62_m20 | 1.89 | A | 256.2 | 36.7 | 219.5 | 1.00e-300 | -420.70 | 4.94 |
| sf_1v62_m20 | 1.89 | B | 246.0 | 36.7 | 209.3 | 1.00e-300 | -387.84 | 4.94 |
| sf_1v62_m20 | 1.98 | A | 271.6 | 36.6 | 234.9 | 1.00e-300 | -474.51 | 5.56 |
| sf_1v62_m20 | 1.98 | B | 260.9 | 36.6 | 224.3 | 1.00e-300 | -437.80 | 5.56 |
| fs_1v62_70 | 1.62 | A | 179.4 | 34.8 | 144.5 | 2.03e-229 | -228.69 | 3.51 |
| fs_1v62_70 | 1.62 | B | 178.5 | 34.8 | 143.7 | 2.72e-227 | -226.57 | 3.51 |
| fs_1v62_70 | 1.71 | A | 192.1 | 35.0 | 157.1 | 2.91e-260 | -259.54 | 3.74 |
| fs_1v62_70 | 1.71 | B | 190.4 | 35.0 | 155.3 | 1.55e-255 | -254.81 | 3.74 |
| fs_1v62_70 | 1.80 | A | 204.2 | 35.2 | 169.0 | 4.20e-291 | -290.38 | 3.79 |
| fs_1v62_70 | 1.80 | B | 201.5 | 35.2 | 166.3 | 1.51e-283 | -282.82 | 3.79 |
| fs_1v62_70 | 1.89 | A | 216.5 | 35.3 | 181.1 | 1.00e-300 | -324.26 | 4.03 |
| fs_1v62_70 | 1.89 | B | 213.0 | 35.3 | 177.7 | 1.00e-300 | -314.06 | 4.03 |
| fs_1v62_70 | 1.98 | A | 228.7 | 35.5 | 193.3 | 1.00e-300 | -359.52 | 4.39 |
| fs_1v62_70 | 1.98 | B | 224.6 | 35.5 | 189.1 | 1.00e-300 | -346.56 | 4.39 |
