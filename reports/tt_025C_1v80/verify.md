# Direct-run verification at tt_025C_1v80

Every written setup and hold value was compared with a fresh sweep of direct ngspice runs from 4 ps below to 4 ps above it in 0.5 ps steps, offset by 0.25 ps from the value itself. The other data edge sat at F and the criterion was the 10% pushout against t0, both simulated again for the sweep. The crossing is where the output delay reaches its limit, interpolated between the last failing and the first passing probe. The difference is the written value minus the crossing, so a negative difference is optimistic. The bound B is the tighter of 3 ps and the larger of 5% and 2 ps. It was written by `itwin verify --cells dfrtp_4 --corners tt_025C_1v80 ss_100C_1v60 --split --jobs 4` from the runs named below.

## sky130_fd_sc_hd__dfrtp_4

| Run | Value |
|---|---|
| Command | `itwin verify --cells dfrtp_4 --corners tt_025C_1v80 ss_100C_1v60 --split --jobs 4` |
| Commit | bea3353ae40d |
| Started | 2026-12-20T10:09:26Z |
| Finished | 2026-12-20T10:24:44Z |
| Cores | 8 |

| Run | Value |
|---|---|
| Command | `itwin verify --cells dfrtp_4 --corners tt_025C_1v80 ss_100C_1v60 --split --jobs 4` |
| Commit | bea3353ae40d |
| Started | 2026-12-20T10:09:26Z |
| Finished | 2026-12-20T10:26:53Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4.lib` (sha256 f78eb46b75897cd3) |
| Pairings | A, B |
| Longest wall time of a run | 1048 s |

The worst difference of each written table. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Values | Worst difference | At | Bound there | Misses | Errors |
|---|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | A | 80 | 0.08 | (0.3775, 0.1325) | 2.00 | 0 | 0 |
| D | hold_rising | rise_constraint | B | 80 | 0.06 | (0.75, 0.255) | 2.00 | 0 | 0 |
| D | setup_rising | fall_constraint | B | 80 | 0.08 | (0.75, 0.01) | 2.00 | 0 | 0 |
| D | setup_rising | rise_constraint | A | 80 | 0.07 | (1.5, 0.07125) | 2.00 | 0 | 0 |

Every written value. Values are in ps, points in ns.

| Pin | Timing type | Table | Point | Written | Crossing | Difference | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | (0.01, 0.01) | -29.81 | -29.83 | 0.02 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.01) | 72.19 | 72.15 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.01) | -38.07 | -38.07 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.01) | 109.33 | 109.28 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.07125) | -55.67 | -55.69 | 0.01 | 2.78 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.07125) | 93.83 | 93.76 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.07125) | -59.63 | -59.63 | 0.00 | 2.98 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.07125) | 135.43 | 135.36 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.1325) | -83.88 | -83.90 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.1325) | 112.43 | 112.39 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.1325) | -78.07 | -78.12 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.1325) | 163.79 | 163.71 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.255) | -138.17 | -138.20 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.255) | 143.52 | 143.47 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.255) | -105.18 | -105.20 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.255) | 221.52 | 221.45 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.5) | -230.28 | -230.32 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.5) | 185.87 | 185.86 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.5) | -139.71 | -139.75 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.5) | 330.97 | 330.93 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.75) | -307.16 | -307.19 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.75) | 215.01 | 214.95 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.75) | -161.66 | -161.68 | 0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.75) | 428.21 | 428.17 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 1) | -373.18 | -373.24 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 1) | 235.80 | 235.79 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 1) | -175.96 | -175.99 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 1) | 514.04 | 514.01 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 1.5) | -483.58 | -483.61 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 1.5) | 262.37 | 262.35 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 1.5) | -190.57 | -190.61 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 1.5) | 664.21 | 664.16 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.01) | -10.59 | -10.65 | 0.06 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.01) | 49.38 | 49.35 | 0.03 | 2.47 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.01) | -19.55 | -19.60 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.01) | 88.94 | 88.92 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.07125) | -35.67 | -35.67 | 0.00 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.07125) | 71.18 | 71.15 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.07125) | -41.82 | -41.83 | 0.01 | 2.09 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.07125) | 115.04 | 114.98 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.1325) | -63.33 | -63.37 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.1325) | 90.01 | 89.94 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.1325) | -60.49 | -60.51 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.1325) | 143.40 | 143.37 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.255) | -117.39 | -117.46 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.255) | 120.79 | 120.79 | -0.00 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.255) | -86.82 | -86.88 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.255) | 201.37 | 201.32 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.5) | -210.36 | -210.39 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.5) | 162.66 | 162.65 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.5) | -120.33 | -120.35 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.5) | 310.12 | 310.07 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.75) | -288.27 | -288.28 | 0.00 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.75) | 191.41 | 191.34 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.75) | -141.72 | -141.76 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.75) | 406.48 | 406.46 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 1) | -355.56 | -355.64 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 1) | 211.95 | 211.89 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 1) | -155.76 | -155.79 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 1) | 491.74 | 491.67 | 0.08 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 1.5) | -469.43 | -469.47 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 1.5) | 238.11 | 238.04 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 1.5) | -170.18 | -170.22 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 1.5) | 641.18 | 641.15 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.01) | 7.22 | 7.15 | 0.06 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.01) | 34.23 | 34.19 | 0.04 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.01) | -8.38 | -8.42 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.01) | 71.68 | 71.66 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.07125) | -18.49 | -18.50 | 0.01 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.07125) | 56.26 | 56.20 | 0.05 | 2.81 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.07125) | -30.80 | -30.84 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.07125) | 97.46 | 97.40 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.1325) | -45.83 | -45.89 | 0.06 | 2.29 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.1325) | 74.85 | 74.84 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.1325) | -48.92 | -48.97 | 0.05 | 2.45 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.1325) | 125.74 | 125.72 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.255) | -99.42 | -99.44 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.255) | 104.38 | 104.38 | -0.00 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.255) | -74.86 | -74.85 | -0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.255) | 183.63 | 183.57 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.5) | -192.86 | -192.87 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.5) | 144.38 | 144.31 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.5) | -107.44 | -107.45 | 0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.5) | 291.60 | 291.53 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.75) | -271.95 | -271.97 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.75) | 171.92 | 171.91 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.75) | -128.26 | -128.31 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.75) | 387.48 | 387.43 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 1) | -340.89 | -340.92 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 1) | 191.80 | 191.72 | 0.08 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 1) | -141.97 | -141.99 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 1) | 472.26 | 472.23 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 1.5) | -459.39 | -459.40 | 0.00 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 1.5) | 217.02 | 216.96 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 1.5) | -156.04 | -156.06 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 1.5) | 621.20 | 621.15 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.01) | 36.20 | 36.15 | 0.05 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.01) | 17.27 | 17.24 | 0.03 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.01) | 5.06 | 5.06 | -0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.01) | 44.41 | 44.35 | 0.06 | 2.22 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.07125) | 9.25 | 9.20 | 0.05 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.07125) | 39.15 | 39.11 | 0.04 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.07125) | -16.42 | -16.48 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.07125) | 70.04 | 70.00 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.1325) | -18.41 | -18.48 | 0.07 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.1325) | 57.51 | 57.44 | 0.06 | 2.88 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.1325) | -34.16 | -34.15 | -0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.1325) | 98.16 | 98.11 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.255) | -71.84 | -71.87 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.255) | 85.87 | 85.87 | -0.00 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.255) | -59.78 | -59.85 | 0.06 | 2.99 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.255) | 155.35 | 155.32 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.5) | -165.36 | -165.40 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.5) | 123.44 | 123.44 | 0.00 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.5) | -91.82 | -91.83 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.5) | 261.76 | 261.69 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.75) | -245.39 | -245.41 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.75) | 149.21 | 149.19 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.75) | -112.16 | -112.18 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.75) | 357.05 | 356.99 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 1) | -315.82 | -315.89 | 0.08 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 1) | 167.63 | 167.59 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 1) | -125.54 | -125.55 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 1) | 441.49 | 441.46 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 1.5) | -438.62 | -438.65 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 1.5) | 190.81 | 190.75 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 1.5) | -139.27 | -139.32 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 1.5) | 590.21 | 590.16 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.01) | 57.61 | 57.56 | 0.05 | 2.88 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.01) | 7.43 | 7.42 | 0.00 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.01) | 13.97 | 13.97 | 0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.01) | 24.10 | 24.08 | 0.02 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.07125) | 29.95 | 29.91 | 0.04 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.07125) | 29.07 | 29.05 | 0.01 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.07125) | -7.13 | -7.18 | 0.06 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.07125) | 49.96 | 49.92 | 0.04 | 2.50 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.1325) | 1.98 | 1.91 | 0.08 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.1325) | 47.19 | 47.13 | 0.07 | 2.36 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.1325) | -24.63 | -24.62 | -0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.1325) | 78.01 | 77.95 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.255) | -51.53 | -51.59 | 0.06 | 2.58 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.255) | 75.16 | 75.15 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.255) | -50.25 | -50.31 | 0.06 | 2.51 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.255) | 134.72 | 134.65 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.5) | -145.13 | -145.14 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.5) | 111.80 | 111.74 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.5) | -82.05 | -82.10 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.5) | 239.96 | 239.90 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.75) | -225.55 | -225.58 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.75) | 136.61 | 136.55 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.75) | -102.15 | -102.21 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.75) | 334.61 | 334.55 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 1) | -296.60 | -296.66 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 1) | 154.16 | 154.15 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 1) | -115.38 | -115.41 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 1) | 418.71 | 418.69 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 1.5) | -420.97 | -421.04 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 1.5) | 175.97 | 175.90 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 1.5) | -129.02 | -129.09 | 0.07 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 1.5) | 567.30 | 567.23 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.01) | 74.25 | 74.20 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.01) | 0.94 | 0.92 | 0.02 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.01) | 19.98 | 19.95 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.01) | 7.77 | 7.71 | 0.06 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.07125) | 46.44 | 46.41 | 0.02 | 2.32 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.07125) | 22.35 | 22.29 | 0.06 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.07125) | -0.88 | -0.88 | 0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.07125) | 33.94 | 33.89 | 0.05 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.1325) | 18.23 | 18.23 | 0.01 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.1325) | 40.16 | 40.16 | 0.01 | 2.01 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.1325) | -18.07 | -18.10 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.1325) | 62.07 | 62.00 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.255) | -35.44 | -35.45 | 0.02 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.255) | 67.98 | 67.93 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.255) | -43.77 | -43.80 | 0.03 | 2.19 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.255) | 118.32 | 118.31 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.5) | -128.95 | -129.01 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.5) | 104.07 | 104.01 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.5) | -75.49 | -75.52 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.5) | 222.62 | 222.59 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.75) | -209.53 | -209.58 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.75) | 128.32 | 128.28 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.75) | -95.51 | -95.51 | -0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.75) | 316.85 | 316.83 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 1) | -280.97 | -281.02 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 1) | 145.46 | 145.40 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 1) | -108.58 | -108.61 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 1) | 400.70 | 400.68 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 1.5) | -406.35 | -406.40 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 1.5) | 166.39 | 166.37 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 1.5) | -122.22 | -122.21 | -0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 1.5) | 548.94 | 548.92 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.01) | 99.09 | 99.03 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.01) | -6.48 | -6.52 | 0.04 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.01) | 26.70 | 26.65 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.01) | -17.85 | -17.93 | 0.08 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.07125) | 71.44 | 71.42 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.07125) | 14.46 | 14.40 | 0.06 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.07125) | 6.31 | 6.31 | 0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.07125) | 8.87 | 8.86 | 0.01 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.1325) | 43.31 | 43.25 | 0.06 | 2.17 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.1325) | 31.88 | 31.86 | 0.02 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.1325) | -10.49 | -10.51 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.1325) | 37.30 | 37.23 | 0.07 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.255) | -10.59 | -10.60 | 0.01 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.255) | 59.30 | 59.28 | 0.03 | 2.97 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.255) | -36.11 | -36.17 | 0.06 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.255) | 93.24 | 93.23 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.5) | -104.19 | -104.25 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.5) | 94.85 | 94.84 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.5) | -67.91 | -67.95 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.5) | 196.05 | 196.04 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.75) | -184.93 | -184.96 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.75) | 118.47 | 118.45 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.75) | -87.78 | -87.84 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.75) | 289.48 | 289.45 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 1) | -256.60 | -256.67 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 1) | 135.05 | 135.00 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 1) | -100.85 | -100.84 | -0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 1) | 372.91 | 372.83 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 1.5) | -383.08 | -383.09 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 1.5) | 155.10 | 155.06 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 1.5) | -114.33 | -114.39 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 1.5) | 520.70 | 520.66 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.01) | 116.12 | 116.06 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.01) | -9.06 | -9.09 | 0.03 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.01) | 28.65 | 28.67 | -0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.01) | -36.21 | -36.25 | 0.04 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.07125) | 88.86 | 88.81 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.07125) | 11.49 | 11.48 | 0.01 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.07125) | 8.65 | 8.64 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.07125) | -9.18 | -9.20 | 0.01 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.1325) | 60.89 | 60.84 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.1325) | 28.68 | 28.61 | 0.06 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.1325) | -7.83 | -7.87 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.1325) | 19.33 | 19.32 | 0.01 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.255) | 7.14 | 7.12 | 0.02 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.255) | 55.79 | 55.73 | 0.06 | 2.79 | pass |
| D | hold_rising | rise_constraint | (1, 0.255) | -33.38 | -33.41 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.255) | 75.27 | 75.24 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.5) | -86.38 | -86.45 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.5) | 91.10 | 91.06 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.5) | -65.33 | -65.33 | -0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.5) | 177.15 | 177.15 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.75) | -167.19 | -167.26 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.75) | 114.32 | 114.27 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.75) | -85.20 | -85.21 | 0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.75) | 270.01 | 269.94 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 1) | -239.10 | -239.13 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 1) | 130.51 | 130.46 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 1) | -98.12 | -98.17 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 1) | 352.95 | 352.87 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 1.5) | -365.96 | -366.03 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 1.5) | 150.00 | 149.99 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 1.5) | -111.69 | -111.69 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 1.5) | 500.23 | 500.17 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.01) | 128.00 | 128.00 | 0.00 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.01) | -8.43 | -8.48 | 0.05 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.01) | 27.64 | 27.59 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.01) | -49.42 | -49.45 | 0.03 | 2.47 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.07125) | 101.12 | 101.09 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.07125) | 11.88 | 11.83 | 0.05 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.07125) | 7.79 | 7.77 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.07125) | -22.31 | -22.33 | 0.02 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.1325) | 73.39 | 73.38 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.1325) | 28.76 | 28.68 | 0.07 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.1325) | -8.46 | -8.47 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.1325) | 6.21 | 6.20 | 0.01 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.255) | 19.95 | 19.94 | 0.01 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.255) | 55.55 | 55.51 | 0.04 | 2.78 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.255) | -33.85 | -33.87 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.255) | 62.07 | 62.06 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.5) | -73.33 | -73.36 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.5) | 90.79 | 90.73 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.5) | -65.88 | -65.94 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.5) | 163.32 | 163.30 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.75) | -154.06 | -154.12 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.75) | 113.69 | 113.68 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.75) | -85.83 | -85.85 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.75) | 255.70 | 255.64 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 1) | -226.04 | -226.10 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 1) | 129.65 | 129.62 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 1) | -98.75 | -98.80 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 1) | 338.23 | 338.22 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 1.5) | -353.29 | -353.33 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 1.5) | 148.82 | 148.75 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 1.5) | -112.32 | -112.32 | -0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 1.5) | 485.10 | 485.04 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.01) | 136.28 | 136.26 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.01) | -5.54 | -5.58 | 0.04 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.01) | 24.28 | 24.26 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.01) | -58.79 | -58.82 | 0.03 | 2.94 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.07125) | 109.72 | 109.66 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.07125) | 14.62 | 14.54 | 0.07 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.07125) | 4.59 | 4.60 | -0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.07125) | -31.68 | -31.74 | 0.05 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.1325) | 82.22 | 82.20 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.1325) | 31.18 | 31.15 | 0.02 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.1325) | -11.42 | -11.42 | -0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.1325) | -3.24 | -3.28 | 0.04 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.255) | 29.17 | 29.14 | 0.03 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.255) | 57.74 | 57.72 | 0.02 | 2.89 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.255) | -36.66 | -36.67 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.255) | 52.46 | 52.46 | 0.00 | 2.62 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.5) | -63.72 | -63.79 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.5) | 92.90 | 92.87 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.5) | -68.85 | -68.87 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.5) | 153.16 | 153.14 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.75) | -144.37 | -144.42 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.75) | 115.65 | 115.64 | 0.00 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.75) | -88.80 | -88.85 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.75) | 245.14 | 245.10 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 1) | -216.34 | -216.39 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 1) | 131.44 | 131.37 | 0.08 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 1) | -101.80 | -101.80 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 1) | 327.43 | 327.40 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 1.5) | -343.80 | -343.85 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 1.5) | 150.22 | 150.19 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 1.5) | -115.30 | -115.32 | 0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 1.5) | 473.88 | 473.83 | 0.05 | 3.00 | pass |

## sky130_fd_sc_hd__dfrtp_4 between grid points

`itwin grow --cells dfrtp_4 --jobs 3` at commit b814fe78d91e (2026-12-20T09:06:00Z to 2026-12-20T10:07:53Z, 8 cores) ran the independent searches at the centre of every cell of the grid and compared them with the written table interpolated bilinearly. Where a centre missed B, the midpoints of that cell's four edges were searched as well, and each interval whose edge midpoint missed was split, or the axis with the larger edge error where none missed.

The constraint grid of D is 10 x 8 points. The points added to the kit's own are 0.07125, 0.1325, 0.255, 0.3775, 0.75, 1, 1.25 ns of clock transition and 0.07125, 0.1325, 0.255, 0.75, 1 ns of data transition.

Each round of this run, with the index points it added (ns).

| Round | Pin | Grid | Off-grid values | Cells missed | Edge midpoints | Added |
|---|---|---|---|---|---|---|
| 0 | D | 3 x 3 | 16 | 4 | 64 | clock 0.255, 1; data 0.255, 1 |
| 1 | D | 5 x 5 | 64 | 7 | 112 | clock 0.1325, 0.75; data 0.1325, 0.75 |
| 2 | D | 7 x 7 | 144 | 3 | 48 | clock 0.07125, 0.3775, 1.25; data 0.07125 |
| 3 | D | 10 x 8 | 252 | 0 | 0 | none |

The worst difference of each table at the cell centres of the last round, the table interpolated minus the search. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Centres | Worst difference | At | Bound there | Misses |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | A | 63 | 2.81 | (0.101875, 1.25) | 3.00 | 0 |
| D | hold_rising | rise_constraint | B | 63 | 1.95 | (1.375, 0.3775) | 2.66 | 0 |
| D | setup_rising | fall_constraint | B | 63 | -2.58 | (0.101875, 1.25) | 3.00 | 0 |
| D | setup_rising | rise_constraint | A | 63 | -2.03 | (0.040625, 0.3775) | 3.00 | 0 |
