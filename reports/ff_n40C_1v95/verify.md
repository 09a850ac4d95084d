# Direct-run verification at ff_n40C_1v95

Every written setup and hold value was compared with a fresh sweep of direct ngspice runs from 4 ps below to 4 ps above it in 0.5 ps steps, offset by 0.25 ps from the value itself. The other data edge sat at F and the criterion was the 10% pushout against t0, both simulated again for the sweep. A hold was swept in both phases of the data's previous edge, with the setup edge after and before the opposite clock edge, each against its own t0, and its crossing is the larger of the two. The crossing is where the output delay reaches its limit, interpolated between the last failing and the first passing probe. The difference is the written value minus the crossing, so a negative difference is optimistic. The bound B is the tighter of 3 ps and the larger of 5% and 2 ps. It was written by `itwin verify --report-only --split` from the runs named below.

## sky130_fd_sc_hd__dfbbn_1

| Run | Value |
|---|---|
| Command | `itwin verify --split --cells sky130_fd_sc_hd__dfbbn_1 --corners ff_n40C_1v95 --jobs 2 --workers 2` |
| Commit | 8473ba980e04 |
| Started | 2026-12-21T18:35:26Z |
| Finished | 2026-12-21T19:12:11Z |
| Cores | 8 |

| Run | Value |
|---|---|
| Command | `itwin verify --split --cells sky130_fd_sc_hd__dfbbn_1 --corners ff_n40C_1v95 --jobs 2 --workers 2` |
| Commit | 8473ba980e04 |
| Started | 2026-12-21T18:35:26Z |
| Finished | 2026-12-21T19:08:02Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/ff_n40C_1v95/sky130_fd_sc_hd__dfbbn_1.lib` (sha256 857e127441f979aa) |
| Pairings | A, B |
| Longest wall time of a run | 2204 s |

The worst difference of each written table. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Values | Worst difference | At | Bound there | Misses | Errors |
|---|---|---|---|---|---|---|---|---|---|
| D | hold_falling | fall_constraint | A | 100 | 0.07 | (0.3672, 0.0574) | 2.00 | 0 | 0 |
| D | hold_falling | rise_constraint | B | 100 | 0.06 | (0.0548, 1.5) | 2.00 | 0 | 0 |
| D | setup_falling | fall_constraint | B | 100 | -0.07 | (1.5, 0.674) | 2.00 | 0 | 0 |
| D | setup_falling | rise_constraint | A | 100 | 0.07 | (0.3672, 0.5) | 2.00 | 0 | 0 |

Every written value. Values are in ps, points in ns.

| Pin | Timing type | Table | Point | Written | Crossing | Difference | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| D | hold_falling | fall_constraint | (0.01, 0.01) | -75.50 | -75.53 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.01) | 52.54 | 52.49 | 0.06 | 2.63 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.01) | 50.09 | 50.07 | 0.02 | 2.50 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.01) | 88.56 | 88.52 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.0574) | -93.78 | -93.80 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.0574) | 65.90 | 65.89 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.0574) | 36.73 | 36.68 | 0.05 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.0574) | 107.15 | 107.10 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.1218) | -121.90 | -121.91 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.1218) | 79.13 | 79.11 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.1218) | 24.91 | 24.88 | 0.03 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.1218) | 134.99 | 134.97 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.2217) | -164.74 | -164.76 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.2217) | 92.62 | 92.54 | 0.08 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.2217) | 12.67 | 12.68 | -0.01 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.2217) | 178.18 | 178.18 | 0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.3535) | -213.68 | -213.70 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.3535) | 102.68 | 102.63 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.3535) | 2.76 | 2.76 | 0.00 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.3535) | 228.60 | 228.60 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.5) | -259.79 | -259.84 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.5) | 108.56 | 108.50 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.5) | -3.10 | -3.10 | 0.01 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.5) | 276.20 | 276.20 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.674) | -307.92 | -307.99 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.674) | 111.08 | 111.05 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.674) | -5.60 | -5.60 | 0.00 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.674) | 325.70 | 325.68 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.8972) | -363.26 | -363.30 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.8972) | 109.86 | 109.85 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.8972) | -4.04 | -4.09 | 0.05 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.8972) | 382.09 | 382.05 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 1.1854) | -427.99 | -428.05 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 1.1854) | 103.45 | 103.38 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 1.1854) | 3.21 | 3.19 | 0.02 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 1.1854) | 447.57 | 447.51 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 1.5) | -493.26 | -493.27 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 1.5) | 91.99 | 91.94 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 1.5) | 15.88 | 15.85 | 0.03 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 1.5) | 513.26 | 513.26 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0548, 0.01) | -60.11 | -60.14 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0548, 0.01) | 33.72 | 33.67 | 0.05 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.0548, 0.01) | 67.12 | 67.10 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.0548, 0.01) | 72.46 | 72.48 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0548, 0.0574) | -78.39 | -78.40 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0548, 0.0574) | 47.07 | 47.00 | 0.07 | 2.35 | pass |
| D | hold_falling | rise_constraint | (0.0548, 0.0574) | 53.61 | 53.56 | 0.05 | 2.68 | pass |
| D | setup_falling | fall_constraint | (0.0548, 0.0574) | 91.06 | 91.05 | 0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0548, 0.1218) | -106.35 | -106.39 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0548, 0.1218) | 60.15 | 60.14 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0548, 0.1218) | 41.73 | 41.67 | 0.06 | 2.09 | pass |
| D | setup_falling | fall_constraint | (0.0548, 0.1218) | 118.90 | 118.90 | 0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0548, 0.2217) | -148.87 | -148.92 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0548, 0.2217) | 73.55 | 73.54 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0548, 0.2217) | 29.79 | 29.78 | 0.01 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0548, 0.2217) | 161.93 | 161.87 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0548, 0.3535) | -197.70 | -197.74 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0548, 0.3535) | 83.66 | 83.63 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0548, 0.3535) | 20.28 | 20.25 | 0.03 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0548, 0.3535) | 212.06 | 212.04 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0548, 0.5) | -243.77 | -243.79 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0548, 0.5) | 89.58 | 89.52 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0548, 0.5) | 14.56 | 14.53 | 0.03 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0548, 0.5) | 259.50 | 259.47 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0548, 0.674) | -291.77 | -291.84 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0548, 0.674) | 92.16 | 92.08 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0548, 0.674) | 12.06 | 12.05 | 0.01 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0548, 0.674) | 308.82 | 308.82 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0548, 0.8972) | -347.02 | -347.03 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0548, 0.8972) | 90.93 | 90.89 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0548, 0.8972) | 13.54 | 13.51 | 0.03 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0548, 0.8972) | 365.12 | 365.08 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0548, 1.1854) | -411.63 | -411.68 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0548, 1.1854) | 84.43 | 84.42 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0548, 1.1854) | 20.69 | 20.69 | -0.00 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0548, 1.1854) | 430.48 | 430.43 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0548, 1.5) | -476.78 | -476.81 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0548, 1.5) | 73.04 | 72.98 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0548, 1.5) | 33.34 | 33.27 | 0.06 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0548, 1.5) | 496.13 | 496.07 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1587, 0.01) | -20.65 | -20.72 | 0.06 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.1587, 0.01) | -14.41 | -14.44 | 0.03 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.1587, 0.01) | 110.80 | 110.74 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1587, 0.01) | 33.01 | 33.02 | -0.01 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.1587, 0.0574) | -39.17 | -39.19 | 0.02 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.1587, 0.0574) | -1.13 | -1.15 | 0.02 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.1587, 0.0574) | 97.36 | 97.34 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1587, 0.0574) | 51.53 | 51.49 | 0.03 | 2.58 | pass |
| D | hold_falling | fall_constraint | (0.1587, 0.1218) | -66.51 | -66.53 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1587, 0.1218) | 11.99 | 11.98 | 0.01 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.1587, 0.1218) | 84.96 | 84.95 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1587, 0.1218) | 78.95 | 78.96 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1587, 0.2217) | -108.62 | -108.67 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1587, 0.2217) | 25.40 | 25.39 | 0.01 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.1587, 0.2217) | 73.23 | 73.20 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1587, 0.2217) | 121.49 | 121.42 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1587, 0.3535) | -156.82 | -156.86 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1587, 0.3535) | 35.58 | 35.52 | 0.06 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.1587, 0.3535) | 64.08 | 64.07 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1587, 0.3535) | 170.81 | 170.76 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1587, 0.5) | -202.44 | -202.43 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1587, 0.5) | 41.51 | 41.44 | 0.07 | 2.08 | pass |
| D | hold_falling | rise_constraint | (0.1587, 0.5) | 58.75 | 58.74 | 0.02 | 2.94 | pass |
| D | setup_falling | fall_constraint | (0.1587, 0.5) | 217.43 | 217.41 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1587, 0.674) | -250.05 | -250.10 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1587, 0.674) | 44.10 | 44.04 | 0.06 | 2.20 | pass |
| D | hold_falling | rise_constraint | (0.1587, 0.674) | 56.49 | 56.49 | -0.00 | 2.82 | pass |
| D | setup_falling | fall_constraint | (0.1587, 0.674) | 266.01 | 265.99 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1587, 0.8972) | -304.95 | -304.97 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1587, 0.8972) | 42.89 | 42.87 | 0.01 | 2.14 | pass |
| D | hold_falling | rise_constraint | (0.1587, 0.8972) | 58.04 | 58.05 | -0.01 | 2.90 | pass |
| D | setup_falling | fall_constraint | (0.1587, 0.8972) | 321.53 | 321.47 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1587, 1.1854) | -369.28 | -369.31 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1587, 1.1854) | 36.48 | 36.42 | 0.05 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.1587, 1.1854) | 65.20 | 65.20 | -0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1587, 1.1854) | 386.26 | 386.22 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1587, 1.5) | -434.19 | -434.20 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1587, 1.5) | 25.03 | 24.97 | 0.06 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.1587, 1.5) | 77.70 | 77.69 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1587, 1.5) | 451.53 | 451.51 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2613, 0.01) | 13.25 | 13.18 | 0.07 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.2613, 0.01) | -57.53 | -57.58 | 0.04 | 2.88 | pass |
| D | hold_falling | rise_constraint | (0.2613, 0.01) | 150.17 | 150.15 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2613, 0.01) | -0.27 | -0.30 | 0.03 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.2613, 0.0574) | -5.81 | -5.86 | 0.05 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.2613, 0.0574) | -44.18 | -44.21 | 0.03 | 2.21 | pass |
| D | hold_falling | rise_constraint | (0.2613, 0.0574) | 137.12 | 137.10 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2613, 0.0574) | 18.40 | 18.40 | -0.00 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.2613, 0.1218) | -33.51 | -33.57 | 0.06 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.2613, 0.1218) | -30.95 | -30.95 | 0.00 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.2613, 0.1218) | 124.95 | 124.96 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2613, 0.1218) | 45.96 | 45.92 | 0.04 | 2.30 | pass |
| D | hold_falling | fall_constraint | (0.2613, 0.2217) | -75.69 | -75.70 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2613, 0.2217) | -17.38 | -17.44 | 0.06 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.2613, 0.2217) | 113.55 | 113.54 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2613, 0.2217) | 88.24 | 88.17 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2613, 0.3535) | -123.45 | -123.47 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2613, 0.3535) | -7.21 | -7.28 | 0.07 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.2613, 0.3535) | 104.77 | 104.76 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2613, 0.3535) | 136.82 | 136.77 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2613, 0.5) | -168.73 | -168.74 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2613, 0.5) | -1.30 | -1.34 | 0.03 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.2613, 0.5) | 99.86 | 99.82 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2613, 0.5) | 182.79 | 182.79 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2613, 0.674) | -216.09 | -216.16 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2613, 0.674) | 1.34 | 1.28 | 0.06 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.2613, 0.674) | 98.00 | 97.94 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2613, 0.674) | 230.81 | 230.78 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2613, 0.8972) | -270.76 | -270.81 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2613, 0.8972) | 0.20 | 0.13 | 0.07 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.2613, 0.8972) | 99.76 | 99.74 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2613, 0.8972) | 285.86 | 285.82 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2613, 1.1854) | -334.94 | -334.97 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2613, 1.1854) | -6.27 | -6.31 | 0.04 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.2613, 1.1854) | 107.03 | 106.98 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2613, 1.1854) | 350.29 | 350.29 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2613, 1.5) | -399.69 | -399.70 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2613, 1.5) | -17.71 | -17.78 | 0.06 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.2613, 1.5) | 119.43 | 119.42 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2613, 1.5) | 415.40 | 415.36 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3672, 0.01) | 42.94 | 42.89 | 0.05 | 2.15 | pass |
| D | setup_falling | rise_constraint | (0.3672, 0.01) | -94.18 | -94.18 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.3672, 0.01) | 184.94 | 184.95 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3672, 0.01) | -30.04 | -30.07 | 0.03 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.3672, 0.0574) | 23.56 | 23.49 | 0.07 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.3672, 0.0574) | -80.74 | -80.78 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.3672, 0.0574) | 172.12 | 172.14 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3672, 0.0574) | -10.90 | -10.90 | 0.00 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.3672, 0.1218) | -4.71 | -4.76 | 0.05 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.3672, 0.1218) | -67.40 | -67.46 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.3672, 0.1218) | 160.50 | 160.44 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3672, 0.1218) | 17.06 | 17.03 | 0.03 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.3672, 0.2217) | -47.09 | -47.11 | 0.02 | 2.35 | pass |
| D | setup_falling | rise_constraint | (0.3672, 0.2217) | -53.75 | -53.82 | 0.07 | 2.69 | pass |
| D | hold_falling | rise_constraint | (0.3672, 0.2217) | 149.34 | 149.32 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3672, 0.2217) | 59.34 | 59.35 | -0.01 | 2.97 | pass |
| D | hold_falling | fall_constraint | (0.3672, 0.3535) | -94.72 | -94.78 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3672, 0.3535) | -43.55 | -43.62 | 0.08 | 2.18 | pass |
| D | hold_falling | rise_constraint | (0.3672, 0.3535) | 141.02 | 140.97 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3672, 0.3535) | 107.62 | 107.58 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3672, 0.5) | -139.93 | -139.93 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3672, 0.5) | -37.60 | -37.67 | 0.07 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.3672, 0.5) | 136.38 | 136.36 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3672, 0.5) | 153.31 | 153.27 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3672, 0.674) | -187.15 | -187.20 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3672, 0.674) | -35.06 | -35.08 | 0.02 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.3672, 0.674) | 134.86 | 134.85 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3672, 0.674) | 200.94 | 200.94 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3672, 0.8972) | -241.61 | -241.68 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3672, 0.8972) | -36.26 | -36.27 | 0.00 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.3672, 0.8972) | 137.05 | 136.99 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3672, 0.8972) | 255.70 | 255.71 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3672, 1.1854) | -305.61 | -305.67 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3672, 1.1854) | -42.74 | -42.77 | 0.03 | 2.14 | pass |
| D | hold_falling | rise_constraint | (0.3672, 1.1854) | 144.48 | 144.44 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3672, 1.1854) | 320.02 | 319.96 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3672, 1.5) | -370.24 | -370.29 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3672, 1.5) | -54.26 | -54.28 | 0.03 | 2.71 | pass |
| D | hold_falling | rise_constraint | (0.3672, 1.5) | 156.97 | 156.94 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3672, 1.5) | 384.91 | 384.90 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.01) | 74.97 | 74.90 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.01) | -133.32 | -133.35 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.01) | 222.98 | 223.00 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.01) | -62.38 | -62.43 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.0574) | 55.83 | 55.77 | 0.06 | 2.79 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.0574) | -119.88 | -119.92 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.0574) | 210.33 | 210.35 | -0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.0574) | -43.16 | -43.16 | 0.00 | 2.16 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.1218) | 27.09 | 27.02 | 0.07 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.1218) | -106.54 | -106.59 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.1218) | 199.15 | 199.15 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.1218) | -14.71 | -14.70 | -0.01 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.2217) | -15.62 | -15.67 | 0.05 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.2217) | -92.81 | -92.81 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.2217) | 188.37 | 188.32 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.2217) | 27.87 | 27.86 | 0.02 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.3535) | -63.37 | -63.38 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.3535) | -82.43 | -82.49 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.3535) | 180.47 | 180.46 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.3535) | 75.92 | 75.90 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.5) | -108.48 | -108.49 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.5) | -76.43 | -76.48 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.5) | 176.23 | 176.17 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.5) | 121.44 | 121.39 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.674) | -155.65 | -155.67 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.674) | -73.84 | -73.89 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.674) | 175.02 | 175.00 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.674) | 168.86 | 168.85 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.8972) | -209.98 | -210.02 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.8972) | -75.13 | -75.14 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.8972) | 177.53 | 177.52 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.8972) | 223.44 | 223.43 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 1.1854) | -273.81 | -273.87 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 1.1854) | -81.64 | -81.71 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 1.1854) | 185.30 | 185.30 | -0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 1.1854) | 287.51 | 287.51 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 1.5) | -338.41 | -338.40 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 1.5) | -93.28 | -93.32 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 1.5) | 198.00 | 197.97 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 1.5) | 352.30 | 352.30 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6581, 0.01) | 108.56 | 108.52 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6581, 0.01) | -173.94 | -173.97 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6581, 0.01) | 263.06 | 263.05 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6581, 0.01) | -96.13 | -96.13 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6581, 0.0574) | 89.81 | 89.80 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6581, 0.0574) | -160.50 | -160.53 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6581, 0.0574) | 250.48 | 250.51 | -0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6581, 0.0574) | -77.22 | -77.20 | -0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6581, 0.1218) | 60.90 | 60.89 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6581, 0.1218) | -147.17 | -147.23 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6581, 0.1218) | 239.72 | 239.75 | -0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6581, 0.1218) | -48.41 | -48.39 | -0.02 | 2.42 | pass |
| D | hold_falling | fall_constraint | (0.6581, 0.2217) | 17.85 | 17.83 | 0.02 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.6581, 0.2217) | -133.36 | -133.36 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6581, 0.2217) | 229.28 | 229.27 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6581, 0.2217) | -5.51 | -5.50 | -0.01 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.6581, 0.3535) | -30.05 | -30.05 | 0.00 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.6581, 0.3535) | -122.87 | -122.91 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6581, 0.3535) | 221.83 | 221.83 | -0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6581, 0.3535) | 42.57 | 42.52 | 0.05 | 2.13 | pass |
| D | hold_falling | fall_constraint | (0.6581, 0.5) | -75.16 | -75.22 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6581, 0.5) | -116.68 | -116.76 | 0.08 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6581, 0.5) | 217.92 | 217.87 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6581, 0.5) | 87.96 | 87.94 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6581, 0.674) | -122.33 | -122.35 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6581, 0.674) | -114.10 | -114.12 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6581, 0.674) | 217.04 | 216.98 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6581, 0.674) | 135.32 | 135.27 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6581, 0.8972) | -176.59 | -176.62 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6581, 0.8972) | -115.32 | -115.38 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6581, 0.8972) | 219.88 | 219.84 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6581, 0.8972) | 189.73 | 189.71 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6581, 1.1854) | -240.33 | -240.37 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6581, 1.1854) | -121.97 | -122.02 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6581, 1.1854) | 228.01 | 227.98 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6581, 1.1854) | 253.67 | 253.65 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6581, 1.5) | -304.82 | -304.82 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6581, 1.5) | -133.68 | -133.71 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6581, 1.5) | 240.94 | 240.89 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6581, 1.5) | 318.30 | 318.32 | -0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8822, 0.01) | 151.45 | 151.42 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8822, 0.01) | -224.88 | -224.88 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8822, 0.01) | 313.61 | 313.61 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8822, 0.01) | -138.79 | -138.80 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8822, 0.0574) | 132.94 | 132.93 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8822, 0.0574) | -211.44 | -211.44 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8822, 0.0574) | 301.19 | 301.15 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8822, 0.0574) | -120.19 | -120.22 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8822, 0.1218) | 104.27 | 104.22 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8822, 0.1218) | -198.11 | -198.17 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8822, 0.1218) | 290.87 | 290.84 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8822, 0.1218) | -91.41 | -91.41 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8822, 0.2217) | 60.81 | 60.76 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8822, 0.2217) | -184.30 | -184.30 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8822, 0.2217) | 280.89 | 280.84 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8822, 0.2217) | -48.10 | -48.13 | 0.03 | 2.41 | pass |
| D | hold_falling | fall_constraint | (0.8822, 0.3535) | 12.69 | 12.63 | 0.05 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.8822, 0.3535) | -173.65 | -173.73 | 0.08 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8822, 0.3535) | 273.81 | 273.77 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8822, 0.3535) | 0.06 | 0.02 | 0.04 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.8822, 0.5) | -32.68 | -32.73 | 0.05 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.8822, 0.5) | -167.37 | -167.39 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8822, 0.5) | 270.24 | 270.24 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8822, 0.5) | 45.54 | 45.51 | 0.04 | 2.28 | pass |
| D | hold_falling | fall_constraint | (0.8822, 0.674) | -79.91 | -79.91 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8822, 0.674) | -164.60 | -164.62 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8822, 0.674) | 269.67 | 269.64 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8822, 0.674) | 92.77 | 92.80 | -0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8822, 0.8972) | -134.10 | -134.14 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8822, 0.8972) | -165.80 | -165.81 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8822, 0.8972) | 272.84 | 272.82 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8822, 0.8972) | 147.18 | 147.14 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8822, 1.1854) | -197.82 | -197.82 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8822, 1.1854) | -172.44 | -172.48 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8822, 1.1854) | 281.39 | 281.36 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8822, 1.1854) | 210.94 | 210.97 | -0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8822, 1.5) | -262.14 | -262.20 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8822, 1.5) | -184.21 | -184.24 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8822, 1.5) | 294.64 | 294.60 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8822, 1.5) | 275.55 | 275.53 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.1729, 0.01) | 202.16 | 202.11 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.1729, 0.01) | -284.18 | -284.25 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.1729, 0.01) | 372.44 | 372.45 | -0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.1729, 0.01) | -189.10 | -189.04 | -0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.1729, 0.0574) | 183.64 | 183.65 | -0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.1729, 0.0574) | -270.82 | -270.82 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.1729, 0.0574) | 360.09 | 360.06 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.1729, 0.0574) | -170.58 | -170.57 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.1729, 0.1218) | 155.36 | 155.32 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.1729, 0.1218) | -257.51 | -257.57 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.1729, 0.1218) | 350.12 | 350.15 | -0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.1729, 0.1218) | -142.07 | -142.09 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.1729, 0.2217) | 111.65 | 111.61 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.1729, 0.2217) | -243.74 | -243.77 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.1729, 0.2217) | 340.66 | 340.66 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.1729, 0.2217) | -98.54 | -98.48 | -0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.1729, 0.3535) | 63.19 | 63.16 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.1729, 0.3535) | -233.08 | -233.13 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.1729, 0.3535) | 333.89 | 333.88 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.1729, 0.3535) | -50.17 | -50.12 | -0.05 | 2.51 | pass |
| D | hold_falling | fall_constraint | (1.1729, 0.5) | 17.53 | 17.53 | 0.01 | 2.00 | pass |
| D | setup_falling | rise_constraint | (1.1729, 0.5) | -226.54 | -226.61 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.1729, 0.5) | 330.82 | 330.78 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.1729, 0.5) | -4.45 | -4.45 | 0.00 | 2.00 | pass |
| D | hold_falling | fall_constraint | (1.1729, 0.674) | -29.74 | -29.81 | 0.07 | 2.00 | pass |
| D | setup_falling | rise_constraint | (1.1729, 0.674) | -223.61 | -223.68 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.1729, 0.674) | 330.52 | 330.50 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.1729, 0.674) | 42.90 | 42.91 | -0.02 | 2.14 | pass |
| D | hold_falling | fall_constraint | (1.1729, 0.8972) | -84.05 | -84.10 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.1729, 0.8972) | -224.71 | -224.75 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.1729, 0.8972) | 333.97 | 333.94 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.1729, 0.8972) | 97.22 | 97.27 | -0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.1729, 1.1854) | -147.70 | -147.77 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.1729, 1.1854) | -231.35 | -231.35 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.1729, 1.1854) | 342.81 | 342.80 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.1729, 1.1854) | 161.04 | 161.04 | 0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.1729, 1.5) | -212.09 | -212.12 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.1729, 1.5) | -243.06 | -243.12 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.1729, 1.5) | 356.43 | 356.37 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.1729, 1.5) | 225.55 | 225.53 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.01) | 255.13 | 255.07 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.01) | -345.82 | -345.82 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.01) | 433.06 | 433.06 | -0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.01) | -241.52 | -241.46 | -0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.0574) | 236.61 | 236.60 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.0574) | -332.38 | -332.42 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.0574) | 420.72 | 420.72 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.0574) | -223.00 | -222.99 | -0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.1218) | 208.56 | 208.51 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.1218) | -319.20 | -319.22 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.1218) | 411.14 | 411.13 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.1218) | -194.80 | -194.80 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.2217) | 164.82 | 164.78 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.2217) | -305.48 | -305.48 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.2217) | 402.05 | 402.06 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.2217) | -151.13 | -151.09 | -0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.3535) | 116.10 | 116.03 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.3535) | -294.79 | -294.85 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.3535) | 395.61 | 395.56 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.3535) | -102.50 | -102.49 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.5) | 70.14 | 70.10 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.5) | -288.15 | -288.17 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.5) | 392.83 | 392.78 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.5) | -56.64 | -56.59 | -0.06 | 2.83 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.674) | 22.59 | 22.57 | 0.02 | 2.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.674) | -285.10 | -285.12 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.674) | 392.81 | 392.79 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.674) | -9.14 | -9.07 | -0.07 | 2.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.8972) | -31.85 | -31.87 | 0.02 | 2.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.8972) | -286.04 | -286.07 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.8972) | 396.45 | 396.45 | -0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.8972) | 45.32 | 45.38 | -0.06 | 2.27 | pass |
| D | hold_falling | fall_constraint | (1.5, 1.1854) | -95.57 | -95.60 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 1.1854) | -292.56 | -292.56 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 1.1854) | 405.53 | 405.50 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 1.1854) | 109.15 | 109.19 | -0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 1.5) | -159.98 | -159.99 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 1.5) | -304.21 | -304.29 | 0.08 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 1.5) | 419.34 | 419.30 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 1.5) | 173.67 | 173.66 | 0.01 | 3.00 | pass |

## sky130_fd_sc_hd__dfrtp_4

| Run | Value |
|---|---|
| Command | `itwin verify --split --cells sky130_fd_sc_hd__dfrtp_4 --corners ff_n40C_1v95 --jobs 2 --workers 1` |
| Commit | b9c14bc8ae0a |
| Started | 2026-12-21T18:52:46Z |
| Finished | 2026-12-21T19:49:48Z |
| Cores | 8 |

| Run | Value |
|---|---|
| Command | `itwin verify --split --cells sky130_fd_sc_hd__dfrtp_4 --corners ff_n40C_1v95 --jobs 2 --workers 1` |
| Commit | b9c14bc8ae0a |
| Started | 2026-12-21T18:52:46Z |
| Finished | 2026-12-21T19:50:50Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/ff_n40C_1v95/sky130_fd_sc_hd__dfrtp_4.lib` (sha256 d5d07bd019e194ca) |
| Pairings | A, B |
| Longest wall time of a run | 3484 s |

The worst difference of each written table. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Values | Worst difference | At | Bound there | Misses | Errors |
|---|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | A | 72 | 0.07 | (0.75, 0.1325) | 2.00 | 0 | 0 |
| D | hold_rising | rise_constraint | B | 72 | 0.07 | (0.07125, 1.5) | 2.00 | 0 | 0 |
| D | setup_rising | fall_constraint | B | 72 | 0.06 | (0.75, 0.01) | 2.00 | 0 | 0 |
| D | setup_rising | rise_constraint | A | 72 | 0.07 | (0.5, 0.07125) | 2.00 | 0 | 0 |

Every written value. Values are in ps, points in ns.

| Pin | Timing type | Table | Point | Written | Crossing | Difference | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | (0.01, 0.01) | -24.88 | -24.89 | 0.01 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.01) | 47.89 | 47.82 | 0.07 | 2.39 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.01) | -22.53 | -22.56 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.01) | 74.05 | 74.02 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.07125) | -49.25 | -49.29 | 0.04 | 2.46 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.07125) | 65.55 | 65.50 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.07125) | -40.19 | -40.21 | 0.02 | 2.01 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.07125) | 98.58 | 98.56 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.1325) | -75.27 | -75.28 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.1325) | 79.22 | 79.16 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.1325) | -51.67 | -51.72 | 0.05 | 2.58 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.1325) | 125.38 | 125.37 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.255) | -121.99 | -122.01 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.255) | 96.17 | 96.10 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.255) | -64.48 | -64.51 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.255) | 178.43 | 178.37 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.5) | -195.03 | -195.06 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.5) | 111.72 | 111.72 | 0.00 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.5) | -73.39 | -73.44 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.5) | 268.19 | 268.17 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.75) | -254.88 | -254.96 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.75) | 116.18 | 116.14 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.75) | -72.17 | -72.20 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.75) | 343.62 | 343.56 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 1) | -306.45 | -306.49 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 1) | 114.46 | 114.41 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 1) | -65.24 | -65.30 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 1) | 409.28 | 409.27 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 1.5) | -395.84 | -395.89 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 1.5) | 100.10 | 100.07 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 1.5) | -41.30 | -41.31 | 0.01 | 2.07 | pass |
| D | setup_rising | fall_constraint | (0.01, 1.5) | 523.57 | 523.57 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.01) | -8.70 | -8.73 | 0.03 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.01) | 29.53 | 29.53 | -0.00 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.01) | -9.87 | -9.86 | -0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.01) | 58.51 | 58.50 | 0.00 | 2.93 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.07125) | -32.61 | -32.63 | 0.02 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.07125) | 47.34 | 47.33 | 0.01 | 2.37 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.07125) | -27.14 | -27.12 | -0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.07125) | 83.04 | 83.03 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.1325) | -58.24 | -58.26 | 0.02 | 2.91 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.1325) | 60.39 | 60.38 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.1325) | -38.00 | -38.01 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.1325) | 109.91 | 109.89 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.255) | -105.11 | -105.12 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.255) | 76.48 | 76.47 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.255) | -49.95 | -50.00 | 0.04 | 2.50 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.255) | 162.65 | 162.65 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.5) | -179.17 | -179.23 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.5) | 91.41 | 91.38 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.5) | -58.08 | -58.09 | 0.01 | 2.90 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.5) | 251.86 | 251.86 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.75) | -240.53 | -240.56 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.75) | 95.54 | 95.46 | 0.08 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.75) | -56.37 | -56.37 | 0.01 | 2.82 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.75) | 327.20 | 327.18 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 1) | -293.91 | -293.93 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 1) | 93.58 | 93.52 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 1) | -49.19 | -49.24 | 0.05 | 2.46 | pass |
| D | setup_rising | fall_constraint | (0.07125, 1) | 393.24 | 393.24 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 1.5) | -386.86 | -386.87 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 1.5) | 78.87 | 78.87 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 1.5) | -25.22 | -25.29 | 0.07 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 1.5) | 508.52 | 508.50 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.01) | 3.87 | 3.81 | 0.07 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.01) | 20.94 | 20.94 | 0.00 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.01) | -4.01 | -4.04 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.01) | 47.41 | 47.39 | 0.02 | 2.37 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.07125) | -20.74 | -20.81 | 0.07 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.07125) | 38.52 | 38.45 | 0.07 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.07125) | -20.97 | -20.95 | -0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.07125) | 71.71 | 71.70 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.1325) | -46.28 | -46.35 | 0.06 | 2.31 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.1325) | 50.78 | 50.74 | 0.04 | 2.54 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.1325) | -31.67 | -31.70 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.1325) | 98.43 | 98.42 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.255) | -93.00 | -93.01 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.255) | 65.63 | 65.60 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.255) | -43.39 | -43.40 | 0.01 | 2.17 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.255) | 150.77 | 150.70 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.5) | -167.53 | -167.60 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.5) | 79.06 | 79.00 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.5) | -51.12 | -51.17 | 0.04 | 2.56 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.5) | 239.52 | 239.46 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.75) | -230.07 | -230.09 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.75) | 82.31 | 82.24 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.75) | -49.25 | -49.28 | 0.03 | 2.46 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.75) | 314.69 | 314.65 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 1) | -284.87 | -284.93 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 1) | 79.77 | 79.77 | -0.00 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 1) | -41.99 | -42.00 | 0.01 | 2.10 | pass |
| D | setup_rising | fall_constraint | (0.1325, 1) | 380.96 | 380.93 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 1.5) | -381.66 | -381.69 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 1.5) | 64.54 | 64.53 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 1.5) | -17.77 | -17.81 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 1.5) | 497.39 | 497.37 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.01) | 19.34 | 19.33 | 0.01 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.01) | 15.31 | 15.29 | 0.02 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.01) | 0.13 | 0.13 | -0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.01) | 34.05 | 33.99 | 0.06 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.07125) | -6.28 | -6.35 | 0.06 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.07125) | 32.42 | 32.36 | 0.07 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.07125) | -16.20 | -16.25 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.07125) | 58.43 | 58.37 | 0.06 | 2.92 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.1325) | -32.14 | -32.15 | 0.01 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.1325) | 44.14 | 44.09 | 0.05 | 2.21 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.1325) | -26.83 | -26.88 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.1325) | 84.99 | 84.98 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.255) | -78.78 | -78.81 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.255) | 58.13 | 58.12 | 0.01 | 2.91 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.255) | -38.47 | -38.48 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.255) | 136.63 | 136.56 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.5) | -153.70 | -153.75 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.5) | 70.16 | 70.09 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.5) | -46.12 | -46.17 | 0.04 | 2.31 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.5) | 224.60 | 224.53 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.75) | -216.95 | -217.00 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.75) | 72.04 | 72.03 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.75) | -44.33 | -44.37 | 0.04 | 2.22 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.75) | 299.52 | 299.51 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 1) | -272.78 | -272.84 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 1) | 68.46 | 68.45 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 1) | -37.22 | -37.27 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 1) | 365.92 | 365.89 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 1.5) | -372.16 | -372.19 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 1.5) | 51.69 | 51.63 | 0.05 | 2.58 | pass |
| D | hold_rising | rise_constraint | (0.255, 1.5) | -13.39 | -13.39 | -0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 1.5) | 483.19 | 483.17 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.01) | 27.86 | 27.81 | 0.05 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.01) | 15.08 | 15.03 | 0.05 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.01) | -0.11 | -0.15 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.01) | 26.32 | 26.28 | 0.03 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.07125) | 1.92 | 1.91 | 0.02 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.07125) | 31.72 | 31.72 | 0.00 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.07125) | -16.05 | -16.10 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.07125) | 51.01 | 50.99 | 0.02 | 2.55 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.1325) | -24.02 | -24.06 | 0.04 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.1325) | 43.20 | 43.18 | 0.03 | 2.16 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.1325) | -26.59 | -26.62 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.1325) | 77.65 | 77.57 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.255) | -70.74 | -70.80 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.255) | 56.95 | 56.91 | 0.04 | 2.85 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.255) | -38.23 | -38.26 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.255) | 128.66 | 128.64 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.5) | -145.74 | -145.81 | 0.08 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.5) | 68.44 | 68.39 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.5) | -45.97 | -46.03 | 0.06 | 2.30 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.5) | 216.08 | 216.07 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.75) | -209.30 | -209.35 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.75) | 70.00 | 69.98 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.75) | -44.41 | -44.39 | -0.02 | 2.22 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.75) | 290.91 | 290.90 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 1) | -265.59 | -265.67 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 1) | 66.02 | 65.96 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 1) | -37.46 | -37.51 | 0.06 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 1) | 357.31 | 357.24 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 1.5) | -366.08 | -366.10 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 1.5) | 48.05 | 48.04 | 0.01 | 2.40 | pass |
| D | hold_rising | rise_constraint | (0.3775, 1.5) | -14.10 | -14.14 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 1.5) | 474.78 | 474.74 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.01) | 32.31 | 32.29 | 0.02 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.01) | 17.34 | 17.32 | 0.03 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.01) | -2.76 | -2.76 | -0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.01) | 21.86 | 21.81 | 0.05 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.07125) | 6.53 | 6.50 | 0.03 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.07125) | 33.75 | 33.68 | 0.07 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.07125) | -18.39 | -18.39 | 0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.07125) | 46.86 | 46.85 | 0.02 | 2.34 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.1325) | -19.41 | -19.46 | 0.06 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.1325) | 45.00 | 44.93 | 0.07 | 2.25 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.1325) | -28.78 | -28.79 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.1325) | 73.51 | 73.47 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.255) | -66.13 | -66.15 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.255) | 58.52 | 58.51 | 0.01 | 2.93 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.255) | -40.50 | -40.47 | -0.02 | 2.02 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.255) | 124.29 | 124.25 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.5) | -141.20 | -141.26 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.5) | 69.77 | 69.73 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.5) | -48.31 | -48.33 | 0.02 | 2.42 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.5) | 211.24 | 211.17 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.75) | -204.85 | -204.90 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.75) | 71.25 | 71.22 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.75) | -46.83 | -46.88 | 0.05 | 2.34 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.75) | 285.83 | 285.80 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 1) | -261.38 | -261.40 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 1) | 67.18 | 67.14 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 1) | -40.19 | -40.22 | 0.03 | 2.01 | pass |
| D | setup_rising | fall_constraint | (0.5, 1) | 352.13 | 352.13 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 1.5) | -362.41 | -362.42 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 1.5) | 48.97 | 48.91 | 0.05 | 2.45 | pass |
| D | hold_rising | rise_constraint | (0.5, 1.5) | -17.31 | -17.34 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 1.5) | 469.82 | 469.80 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.01) | 34.11 | 34.10 | 0.01 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.01) | 26.48 | 26.44 | 0.04 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.01) | -12.30 | -12.27 | -0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.01) | 19.29 | 19.22 | 0.06 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.07125) | 8.87 | 8.85 | 0.02 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.07125) | 42.34 | 42.29 | 0.05 | 2.12 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.07125) | -27.45 | -27.47 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.07125) | 44.68 | 44.62 | 0.05 | 2.23 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.1325) | -16.75 | -16.82 | 0.07 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.1325) | 53.20 | 53.20 | 0.00 | 2.66 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.1325) | -37.61 | -37.63 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.1325) | 71.40 | 71.32 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.255) | -63.00 | -63.07 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.255) | 66.64 | 66.57 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.255) | -49.41 | -49.39 | -0.02 | 2.47 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.255) | 121.71 | 121.71 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.5) | -138.08 | -138.10 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.5) | 77.50 | 77.49 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.5) | -57.37 | -57.40 | 0.03 | 2.87 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.5) | 208.11 | 208.05 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.75) | -201.88 | -201.93 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.75) | 78.97 | 78.93 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.75) | -56.13 | -56.19 | 0.06 | 2.81 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.75) | 282.30 | 282.28 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 1) | -258.64 | -258.65 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 1) | 74.98 | 74.95 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 1) | -49.89 | -49.91 | 0.02 | 2.49 | pass |
| D | setup_rising | fall_constraint | (0.75, 1) | 348.44 | 348.41 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 1.5) | -360.15 | -360.22 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 1.5) | 56.98 | 56.97 | 0.01 | 2.85 | pass |
| D | hold_rising | rise_constraint | (0.75, 1.5) | -27.95 | -27.95 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 1.5) | 466.11 | 466.11 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.01) | 29.89 | 29.88 | 0.01 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.01) | 39.22 | 39.18 | 0.04 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.01) | -25.26 | -25.27 | 0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.01) | 22.49 | 22.48 | 0.01 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.07125) | 5.20 | 5.19 | 0.01 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.07125) | 54.77 | 54.70 | 0.07 | 2.74 | pass |
| D | hold_rising | rise_constraint | (1, 0.07125) | -40.19 | -40.19 | 0.00 | 2.01 | pass |
| D | setup_rising | fall_constraint | (1, 0.07125) | 47.96 | 47.93 | 0.03 | 2.40 | pass |
| D | hold_rising | fall_constraint | (1, 0.1325) | -20.03 | -20.07 | 0.04 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.1325) | 65.39 | 65.32 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.1325) | -50.11 | -50.13 | 0.02 | 2.51 | pass |
| D | setup_rising | fall_constraint | (1, 0.1325) | 74.68 | 74.62 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.255) | -65.66 | -65.71 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.255) | 78.59 | 78.54 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.255) | -61.91 | -61.93 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.255) | 124.68 | 124.63 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.5) | -140.27 | -140.34 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.5) | 89.30 | 89.23 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.5) | -70.03 | -70.07 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.5) | 210.61 | 210.55 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.75) | -204.21 | -204.21 | -0.00 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.75) | 90.69 | 90.66 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.75) | -69.02 | -69.01 | -0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.75) | 284.63 | 284.58 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 1) | -261.05 | -261.11 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 1) | 86.84 | 86.80 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 1) | -62.94 | -62.96 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 1) | 350.61 | 350.57 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 1.5) | -363.08 | -363.12 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 1.5) | 69.31 | 69.29 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 1.5) | -41.71 | -41.73 | 0.02 | 2.09 | pass |
| D | setup_rising | fall_constraint | (1, 1.5) | 468.18 | 468.16 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.01) | 11.84 | 11.81 | 0.03 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.01) | 71.09 | 71.07 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.01) | -57.30 | -57.31 | 0.02 | 2.86 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.01) | 39.60 | 39.59 | 0.01 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.07125) | -12.06 | -12.09 | 0.02 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.07125) | 86.17 | 86.16 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.07125) | -71.83 | -71.86 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.07125) | 64.83 | 64.82 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.1325) | -36.52 | -36.57 | 0.06 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.1325) | 96.41 | 96.38 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.1325) | -81.51 | -81.50 | -0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.1325) | 91.40 | 91.34 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.255) | -80.97 | -81.03 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.255) | 109.38 | 109.32 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.255) | -93.31 | -93.32 | 0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.255) | 140.61 | 140.58 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.5) | -154.72 | -154.73 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.5) | 119.69 | 119.68 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.5) | -101.67 | -101.65 | -0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.5) | 225.69 | 225.67 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.75) | -218.33 | -218.38 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.75) | 121.07 | 121.03 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.75) | -100.75 | -100.80 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.75) | 299.38 | 299.35 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 1) | -275.31 | -275.36 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 1) | 117.37 | 117.35 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 1) | -94.98 | -95.04 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 1) | 365.26 | 365.20 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 1.5) | -378.01 | -378.02 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 1.5) | 100.69 | 100.65 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 1.5) | -74.70 | -74.70 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 1.5) | 482.79 | 482.73 | 0.06 | 3.00 | pass |

## sky130_fd_sc_hd__dfbbn_1 between grid points

This section is kept from the previous report, because the growth's result is not under the build folder of this run. Its off-grid values were compared with the tables that the growth wrote, not with the library checked above.

`itwin grow --cells sky130_fd_sc_hd__dfbbn_1 --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2 --workers 2` at commit 3a51436c0708 (2026-12-21T01:24:46Z to 2026-12-21T02:52:33Z, 6 cores) placed the index points of each axis from line scans, characterised the cell on them, then ran the independent searches at the centre of every cell of the grid and compared them with the written table interpolated bilinearly. Where a centre missed B, the midpoints of that cell's four edges were searched as well, and each interval whose edge midpoint missed was split, or the axis with the larger edge error where none missed, and the cell was characterised again on the grown grid in a full pass.

### Placement of D

Each axis was scanned at the first and last index of the other axis, at points spaced geometrically from the fastest ramp, with the independent setup and hold of both pairings searched to 0.01 ps. At every inner scan point the demand is the largest |f''| / B over the four tables and both lines, where f'' is the second difference of neighbouring results and B the bound of the least of them. Points were placed between the kit's own index points so that h^2 |f''| / 8 stays below B / 2 in every interval of length h, with the demand linear between scan points, as few as that allows and spread evenly, at most 24 points per axis.

Along the clock transition at 0.01, 1.5 ns of the other axis (1490 probes). The largest step that the rule allows at a point is 2 / sqrt(demand).

| Scan point (ns) | Demand (1/ns^2) | Largest step (ns) |
|---|---|---|
| 0.01577 | 1852.5 | 0.0465 |
| 0.024869 | 1286.6 | 0.0558 |
| 0.039217 | 513.6 | 0.0883 |
| 0.061845 | 269.5 | 0.1218 |
| 0.097529 | 158.5 | 0.1588 |
| 0.153801 | 308.1 | 0.1139 |
| 0.242541 | 353.7 | 0.1063 |
| 0.382483 | 194.0 | 0.1436 |
| 0.603168 | 70.1 | 0.2389 |
| 0.951185 | 29.9 | 0.3656 |

Placed clock transition index (10 points, kit's own and added): 0.01, 0.0548, 0.1587, 0.2613, 0.3672, 0.5, 0.6581, 0.8822, 1.1729, 1.5 ns.

Along the data transition at 0.01, 1.5 ns of the other axis (1244 probes). The largest step that the rule allows at a point is 2 / sqrt(demand).

| Scan point (ns) | Demand (1/ns^2) | Largest step (ns) |
|---|---|---|
| 0.01577 | 1445.4 | 0.0526 |
| 0.024869 | 1683.6 | 0.0487 |
| 0.039217 | 1435.6 | 0.0528 |
| 0.061845 | 783.8 | 0.0714 |
| 0.097529 | 443.5 | 0.0950 |
| 0.153801 | 292.9 | 0.1169 |
| 0.242541 | 194.9 | 0.1433 |
| 0.382483 | 171.5 | 0.1527 |
| 0.603168 | 86.5 | 0.2150 |
| 0.951185 | 38.6 | 0.3219 |

Placed data transition index (10 points, kit's own and added): 0.01, 0.0574, 0.1218, 0.2217, 0.3535, 0.5, 0.674, 0.8972, 1.1854, 1.5 ns.

The constraint grid of D is 10 x 10 points. The points added to the kit's own are 0.0548, 0.1587, 0.2613, 0.3672, 0.6581, 0.8822, 1.1729 ns of clock transition and 0.0574, 0.1218, 0.2217, 0.3535, 0.674, 0.8972, 1.1854 ns of data transition.

Each round of this run, with the index points it added (ns).

| Round | Pin | Grid | Off-grid values | Cells missed | Edge midpoint values | Added |
|---|---|---|---|---|---|---|
| 0 | D | 10 x 10 | 324 | 0 | 0 | none |

The worst difference of each table at the cell centres of the last round, the table interpolated minus the search. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Centres | Worst difference | At | Bound there | Misses |
|---|---|---|---|---|---|---|---|---|
| D | hold_falling | fall_constraint | A | 81 | -1.17 | (0.21, 0.0337) | 2.00 | 0 |
| D | hold_falling | rise_constraint | B | 81 | 1.09 | (0.0324, 0.17175) | 2.00 | 0 |
| D | setup_falling | fall_constraint | B | 81 | 1.09 | (0.4336, 0.0337) | 2.00 | 0 |
| D | setup_falling | rise_constraint | A | 81 | -1.33 | (0.0324, 0.17175) | 3.00 | 0 |

The line-scan values lie on the outer grid lines, where a curvature that the cell centres hide (the two axes bending opposite ways) still shows. The worst difference of each table against the table of the last round, the table interpolated minus the scan. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Scan values | Worst difference | At | Bound there | Misses |
|---|---|---|---|---|---|---|---|---|
| D | hold_falling | fall_constraint | A | 48 | 0.71 | (1.5, 0.603168) | 2.06 | 0 |
| D | hold_falling | rise_constraint | B | 48 | 0.75 | (0.01, 0.039217) | 2.06 | 0 |
| D | setup_falling | fall_constraint | B | 48 | -0.67 | (1.5, 0.603168) | 2.00 | 0 |
| D | setup_falling | rise_constraint | A | 48 | 0.63 | (0.242541, 1.5) | 2.00 | 0 |

## sky130_fd_sc_hd__dfrtp_4 between grid points

This section is kept from the previous report, because the growth's result is not under the build folder of this run. Its off-grid values were compared with the tables that the growth wrote, not with the library checked above.

`itwin grow --cells dfrtp_4 --jobs 3` at commit b814fe78d91e (2026-12-20T09:06:00Z to 2026-12-20T10:11:00Z, 8 cores) ran the independent searches at the centre of every cell of the grid and compared them with the written table interpolated bilinearly. Where a centre missed B, the midpoints of that cell's four edges were searched as well, and each interval whose edge midpoint missed was split, or the axis with the larger edge error where none missed.

The constraint grid of D is 9 x 8 points. The points added to the kit's own are 0.07125, 0.1325, 0.255, 0.3775, 0.75, 1 ns of clock transition and 0.07125, 0.1325, 0.255, 0.75, 1 ns of data transition.

Each round of this run, with the index points it added (ns).

| Round | Pin | Grid | Off-grid values | Cells missed | Edge midpoints | Added |
|---|---|---|---|---|---|---|
| 0 | D | 3 x 3 | 16 | 4 | 64 | clock 0.255, 1; data 0.255, 1 |
| 1 | D | 5 x 5 | 64 | 7 | 112 | clock 0.1325, 0.3775, 0.75; data 0.1325, 0.75 |
| 2 | D | 8 x 7 | 168 | 9 | 144 | clock 0.07125; data 0.07125 |
| 3 | D | 9 x 8 | 224 | 0 | 0 | none |

The worst difference of each table at the cell centres of the last round, the table interpolated minus the search. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Centres | Worst difference | At | Bound there | Misses |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | A | 56 | -1.64 | (1.25, 0.040625) | 2.00 | 0 |
| D | hold_rising | rise_constraint | B | 56 | 1.41 | (0.43875, 0.3775) | 2.23 | 0 |
| D | setup_rising | fall_constraint | B | 56 | 1.95 | (1.25, 0.040625) | 2.09 | 0 |
| D | setup_rising | rise_constraint | A | 56 | -1.56 | (0.040625, 0.3775) | 3.00 | 0 |
