# Shmoo of the error model

`make shmoo JOBS=4` on commit 87044ac, 2026-12-26: the model bench at each of the five corners'
process and temperature with the supply set to 1.62, 1.71, 1.80, 1.89 and 1.98 V, each with its
comparison transient on the extracted slice (`signoff sim signoff/dpram.toml model --corner ...
--at vdd=...`). The 25 runs took 16.2 minutes of wall time at four jobs, with other simulations on
the machine, and 2.1 to 2.6 minutes each (59.5 minutes in all, from the run folders' file times).
The target ended with exit status 0.

Every point passed. The model's smallest split at SAE is 174.4 mV (ss_1v62_m20 at 1.62 V, port A),
the sense amplifier needs 33.2 to 39.1 mV for one error in 1e9 reads, and the margin is at least
141.1 mV. The model's split lies 4.2 to 6.1% above the extracted transient's at every point, so all
25 points are inside the 10% of the row model_agreement. The BER is far below 1e-9 everywhere; the
largest is 9.5e-210 (ff_1v98_70 at 1.62 V, port B). A BER below 1e-300 is printed at that floor,
and its log10 is exact. The sense amplifier's noise in this table is an estimate from .noise
(doc/error-model.md).

The same target on commit 5b6db2a, before each column's lighter bitline carried its pair's extra
wiring (periphery-15), also passed at every point: smallest split 172.5 mV, model 3.1 to 5.6%
above the transient.

Split is the port's smaller one over its two stored bits, and BER and the comparison are the
port's worse. The plot is `doc/plots/split_ber_vs_supply.png`, made from `build/shmoo/shmoo.csv`
by `doc/plots/make_plots.py shmoo`. The table below is as `model/shmoo.py` printed it.

| corner | VDD (V) | port | split (mV) | need (mV) | margin (mV) | BER | log10 BER | model against transient (%) |
| tt_1v80_27 | 1.62 | A | 192.2 | 36.2 | 156.0 | 2.26e-243 | -242.65 | 4.53 |
| tt_1v80_27 | 1.62 | B | 191.8 | 36.2 | 155.6 | 2.13e-242 | -241.67 | 4.53 |
| tt_1v80_27 | 1.71 | A | 206.8 | 36.2 | 170.6 | 5.09e-282 | -281.29 | 4.78 |
| tt_1v80_27 | 1.71 | B | 205.8 | 36.2 | 169.6 | 3.15e-279 | -278.50 | 4.78 |
| tt_1v80_27 | 1.80 | A | 221.6 | 36.1 | 185.5 | 1.00e-300 | -325.17 | 4.94 |
| tt_1v80_27 | 1.80 | B | 219.8 | 36.1 | 183.7 | 1.00e-300 | -319.98 | 4.94 |
| tt_1v80_27 | 1.89 | A | 236.1 | 36.1 | 200.0 | 1.00e-300 | -368.87 | 5.28 |
| tt_1v80_27 | 1.89 | B | 233.5 | 36.1 | 197.4 | 1.00e-300 | -360.70 | 5.28 |
| tt_1v80_27 | 1.98 | A | 250.0 | 36.1 | 213.9 | 1.00e-300 | -414.20 | 5.57 |
| tt_1v80_27 | 1.98 | B | 246.7 | 36.1 | 210.6 | 1.00e-300 | -403.24 | 5.57 |
| ss_1v62_m20 | 1.62 | A | 174.4 | 33.2 | 141.1 | 2.36e-233 | -232.63 | 4.35 |
| ss_1v62_m20 | 1.62 | B | 179.3 | 33.2 | 146.0 | 1.23e-246 | -245.91 | 4.35 |
| ss_1v62_m20 | 1.71 | A | 190.5 | 33.7 | 156.8 | 6.24e-276 | -275.20 | 4.54 |
| ss_1v62_m20 | 1.71 | B | 195.0 | 33.7 | 161.3 | 4.66e-289 | -288.33 | 4.54 |
| ss_1v62_m20 | 1.80 | A | 206.4 | 33.7 | 172.6 | 1.00e-300 | -323.11 | 4.68 |
| ss_1v62_m20 | 1.80 | B | 210.1 | 33.7 | 176.4 | 1.00e-300 | -334.98 | 4.68 |
| ss_1v62_m20 | 1.89 | A | 221.3 | 33.6 | 187.7 | 1.00e-300 | -374.48 | 4.89 |
| ss_1v62_m20 | 1.89 | B | 224.4 | 33.6 | 190.8 | 1.00e-300 | -385.03 | 4.89 |
| ss_1v62_m20 | 1.98 | A | 235.8 | 33.6 | 202.2 | 1.00e-300 | -425.48 | 5.21 |
| ss_1v62_m20 | 1.98 | B | 238.3 | 33.6 | 204.7 | 1.00e-300 | -434.71 | 5.21 |
| ff_1v98_70 | 1.62 | A | 198.2 | 39.1 | 159.1 | 1.38e-221 | -220.86 | 4.46 |
| ff_1v98_70 | 1.62 | B | 192.8 | 39.1 | 153.7 | 9.51e-210 | -209.02 | 4.46 |
| ff_1v98_70 | 1.71 | A | 212.4 | 39.1 | 173.3 | 1.07e-254 | -253.97 | 4.80 |
| ff_1v98_70 | 1.71 | B | 206.4 | 39.1 | 167.3 | 2.13e-240 | -239.67 | 4.80 |
| ff_1v98_70 | 1.80 | A | 226.7 | 39.0 | 187.7 | 1.14e-291 | -290.94 | 5.12 |
| ff_1v98_70 | 1.80 | B | 219.8 | 39.0 | 180.8 | 4.33e-274 | -273.36 | 5.12 |
| ff_1v98_70 | 1.89 | A | 240.5 | 39.1 | 201.4 | 1.00e-300 | -326.51 | 5.52 |
| ff_1v98_70 | 1.89 | B | 233.0 | 39.1 | 193.9 | 1.00e-300 | -306.44 | 5.52 |
| ff_1v98_70 | 1.98 | A | 254.9 | 39.0 | 215.9 | 1.00e-300 | -368.91 | 6.05 |
| ff_1v98_70 | 1.98 | B | 246.4 | 39.0 | 207.4 | 1.00e-300 | -344.73 | 6.05 |
| sf_1v62_m20 | 1.62 | A | 210.3 | 37.5 | 172.8 | 1.89e-272 | -271.72 | 4.15 |
| sf_1v62_m20 | 1.62 | B | 204.0 | 37.5 | 166.5 | 2.52e-256 | -255.60 | 4.15 |
| sf_1v62_m20 | 1.71 | A | 226.9 | 37.2 | 189.7 | 1.00e-300 | -320.35 | 4.50 |
| sf_1v62_m20 | 1.71 | B | 220.3 | 37.2 | 183.1 | 1.00e-300 | -301.77 | 4.50 |
| sf_1v62_m20 | 1.80 | A | 243.5 | 36.9 | 206.6 | 1.00e-300 | -374.72 | 5.11 |
| sf_1v62_m20 | 1.80 | B | 236.4 | 36.9 | 199.5 | 1.00e-300 | -353.11 | 5.11 |
| sf_1v62_m20 | 1.89 | A | 259.3 | 36.7 | 222.6 | 1.00e-300 | -431.20 | 5.49 |
| sf_1v62_m20 | 1.89 | B | 252.0 | 36.7 | 215.3 | 1.00e-300 | -406.98 | 5.49 |
| sf_1v62_m20 | 1.98 | A | 275.0 | 36.6 | 238.3 | 1.00e-300 | -486.47 | 6.09 |
| sf_1v62_m20 | 1.98 | B | 267.3 | 36.6 | 230.6 | 1.00e-300 | -459.49 | 6.09 |
| fs_1v62_70 | 1.62 | A | 181.3 | 34.8 | 146.4 | 2.56e-234 | -233.59 | 4.86 |
| fs_1v62_70 | 1.62 | B | 182.3 | 34.8 | 147.5 | 4.16e-237 | -236.38 | 4.86 |
| fs_1v62_70 | 1.71 | A | 194.2 | 35.0 | 159.1 | 7.09e-266 | -265.15 | 5.10 |
| fs_1v62_70 | 1.71 | B | 194.4 | 35.0 | 159.4 | 1.44e-266 | -265.84 | 5.10 |
| fs_1v62_70 | 1.80 | A | 206.4 | 35.2 | 171.1 | 2.17e-297 | -296.66 | 5.13 |
| fs_1v62_70 | 1.80 | B | 205.9 | 35.2 | 170.7 | 5.81e-296 | -295.24 | 5.13 |
| fs_1v62_70 | 1.89 | A | 218.8 | 35.3 | 183.5 | 1.00e-300 | -331.45 | 5.26 |
| fs_1v62_70 | 1.89 | B | 217.7 | 35.3 | 182.4 | 1.00e-300 | -327.98 | 5.26 |
| fs_1v62_70 | 1.98 | A | 231.2 | 35.5 | 195.8 | 1.00e-300 | -367.51 | 5.60 |
| fs_1v62_70 | 1.98 | B | 229.5 | 35.5 | 194.0 | 1.00e-300 | -361.93 | 5.60 |
