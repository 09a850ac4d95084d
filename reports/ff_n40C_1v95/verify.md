# Direct-run verification at ff_n40C_1v95

Every written setup and hold value was compared with a fresh sweep of direct ngspice runs from 4 ps below to 4 ps above it in 0.5 ps steps, offset by 0.25 ps from the value itself. The other data edge sat at F and the criterion was the 10% pushout against t0, both simulated again for the sweep. The crossing is where the output delay reaches its limit, interpolated between the last failing and the first passing probe. The difference is the written value minus the crossing, so a negative difference is optimistic. The bound B is the tighter of 3 ps and the larger of 5% and 2 ps. It was written by `itwin verify --cells dfrtp_4 --corners ff_n40C_1v95 --split --jobs 2` from the runs named below.

## sky130_fd_sc_hd__dfrtp_4

| Run | Value |
|---|---|
| Command | `itwin verify --cells dfrtp_4 --corners ff_n40C_1v95 --split --jobs 2` |
| Commit | bea3353ae40d |
| Started | 2026-12-20T10:13:47Z |
| Finished | 2026-12-20T10:30:43Z |
| Cores | 8 |

| Run | Value |
|---|---|
| Command | `itwin verify --cells dfrtp_4 --corners ff_n40C_1v95 --split --jobs 2` |
| Commit | bea3353ae40d |
| Started | 2026-12-20T10:13:47Z |
| Finished | 2026-12-20T10:30:52Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/ff_n40C_1v95/sky130_fd_sc_hd__dfrtp_4.lib` (sha256 ef4b8c5d0a7703af) |
| Pairings | A, B |
| Longest wall time of a run | 1025 s |

The worst difference of each written table. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Values | Worst difference | At | Bound there | Misses | Errors |
|---|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | A | 72 | 0.07 | (0.5, 0.1325) | 2.00 | 0 | 0 |
| D | hold_rising | rise_constraint | B | 72 | 0.05 | (0.3775, 1) | 2.00 | 0 | 0 |
| D | setup_rising | fall_constraint | B | 72 | 0.06 | (1, 0.01) | 2.00 | 0 | 0 |
| D | setup_rising | rise_constraint | A | 72 | 0.06 | (0.3775, 0.07125) | 2.00 | 0 | 0 |

Every written value. Values are in ps, points in ns.

| Pin | Timing type | Table | Point | Written | Crossing | Difference | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | (0.01, 0.01) | -24.87 | -24.86 | -0.00 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.01) | 47.87 | 47.83 | 0.04 | 2.39 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.01) | -22.47 | -22.45 | -0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.01) | 74.03 | 74.01 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.07125) | -49.32 | -49.37 | 0.06 | 2.47 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.07125) | 65.53 | 65.50 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.07125) | -40.05 | -40.09 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.07125) | 98.56 | 98.56 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.1325) | -75.41 | -75.46 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.1325) | 79.20 | 79.15 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.1325) | -51.69 | -51.68 | -0.01 | 2.58 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.1325) | 125.36 | 125.36 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.255) | -122.37 | -122.44 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.255) | 96.15 | 96.10 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.255) | -64.50 | -64.52 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.255) | 178.41 | 178.37 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.5) | -196.12 | -196.13 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.5) | 111.78 | 111.72 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.5) | -73.41 | -73.45 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.5) | 268.17 | 268.17 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.75) | -256.84 | -256.86 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.75) | 116.16 | 116.14 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.75) | -72.18 | -72.22 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.75) | 343.60 | 343.56 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 1) | -309.36 | -309.43 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 1) | 114.45 | 114.41 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 1) | -65.25 | -65.32 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 1) | 409.34 | 409.27 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 1.5) | -400.81 | -400.87 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 1.5) | 100.08 | 100.07 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 1.5) | -41.32 | -41.34 | 0.02 | 2.07 | pass |
| D | setup_rising | fall_constraint | (0.01, 1.5) | 523.62 | 523.57 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.01) | -8.77 | -8.81 | 0.03 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.01) | 29.59 | 29.54 | 0.06 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.01) | -9.81 | -9.81 | -0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.01) | 58.56 | 58.49 | 0.07 | 2.93 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.07125) | -32.68 | -32.74 | 0.06 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.07125) | 47.40 | 47.33 | 0.07 | 2.37 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.07125) | -27.08 | -27.07 | -0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.07125) | 83.09 | 83.03 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.1325) | -58.38 | -58.45 | 0.07 | 2.92 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.1325) | 60.45 | 60.38 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.1325) | -38.02 | -38.00 | -0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.1325) | 109.89 | 109.89 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.255) | -105.49 | -105.55 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.255) | 76.54 | 76.47 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.255) | -49.97 | -50.00 | 0.03 | 2.50 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.255) | 162.70 | 162.65 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.5) | -180.26 | -180.31 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.5) | 91.39 | 91.38 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.5) | -58.09 | -58.10 | 0.01 | 2.90 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.5) | 251.92 | 251.86 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.75) | -242.41 | -242.43 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.75) | 95.52 | 95.46 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.75) | -56.38 | -56.39 | 0.00 | 2.82 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.75) | 327.18 | 327.18 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 1) | -296.67 | -296.70 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 1) | 93.56 | 93.52 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 1) | -49.21 | -49.26 | 0.06 | 2.46 | pass |
| D | setup_rising | fall_constraint | (0.07125, 1) | 393.30 | 393.24 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 1.5) | -391.75 | -391.78 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 1.5) | 78.93 | 78.87 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 1.5) | -25.32 | -25.32 | -0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 1.5) | 508.50 | 508.50 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.01) | 3.73 | 3.70 | 0.03 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.01) | 21.00 | 20.94 | 0.06 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.01) | -3.95 | -3.99 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.01) | 47.39 | 47.38 | 0.01 | 2.37 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.07125) | -20.88 | -20.92 | 0.04 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.07125) | 38.50 | 38.45 | 0.05 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.07125) | -20.91 | -20.94 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.07125) | 71.77 | 71.69 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.1325) | -46.51 | -46.54 | 0.04 | 2.33 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.1325) | 50.76 | 50.74 | 0.03 | 2.54 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.1325) | -31.69 | -31.70 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.1325) | 98.48 | 98.42 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.255) | -93.38 | -93.44 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.255) | 65.61 | 65.60 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.255) | -43.41 | -43.41 | 0.00 | 2.17 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.255) | 150.75 | 150.70 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.5) | -168.62 | -168.68 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.5) | 79.04 | 79.00 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.5) | -51.14 | -51.18 | 0.04 | 2.56 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.5) | 239.50 | 239.46 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.75) | -231.87 | -231.93 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.75) | 82.29 | 82.24 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.75) | -49.27 | -49.30 | 0.03 | 2.46 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.75) | 314.67 | 314.65 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 1) | -287.55 | -287.57 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 1) | 79.83 | 79.77 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 1) | -42.00 | -42.02 | 0.01 | 2.10 | pass |
| D | setup_rising | fall_constraint | (0.1325, 1) | 380.94 | 380.93 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 1.5) | -386.01 | -386.05 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 1.5) | 64.59 | 64.53 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 1.5) | -17.79 | -17.82 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 1.5) | 497.45 | 497.37 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.01) | 19.27 | 19.23 | 0.05 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.01) | 15.29 | 15.29 | 0.00 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.01) | 0.11 | 0.13 | -0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.01) | 34.03 | 33.99 | 0.05 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.07125) | -6.43 | -6.46 | 0.03 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.07125) | 32.40 | 32.36 | 0.05 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.07125) | -16.22 | -16.25 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.07125) | 58.41 | 58.36 | 0.04 | 2.92 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.1325) | -32.29 | -32.35 | 0.06 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.1325) | 44.12 | 44.09 | 0.03 | 2.21 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.1325) | -26.84 | -26.88 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.1325) | 85.05 | 84.98 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.255) | -79.16 | -79.24 | 0.08 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.255) | 58.18 | 58.12 | 0.06 | 2.91 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.255) | -38.48 | -38.49 | 0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.255) | 136.61 | 136.56 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.5) | -154.79 | -154.82 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.5) | 70.14 | 70.09 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.5) | -46.14 | -46.18 | 0.04 | 2.31 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.5) | 224.58 | 224.52 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.75) | -218.75 | -218.80 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.75) | 72.10 | 72.03 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.75) | -44.34 | -44.38 | 0.04 | 2.22 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.75) | 299.58 | 299.51 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 1) | -275.37 | -275.39 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 1) | 68.52 | 68.44 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 1) | -37.23 | -37.28 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 1) | 365.90 | 365.89 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 1.5) | -376.20 | -376.23 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 1.5) | 51.66 | 51.63 | 0.03 | 2.58 | pass |
| D | hold_rising | rise_constraint | (0.255, 1.5) | -13.41 | -13.40 | -0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 1.5) | 483.17 | 483.17 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.01) | 27.71 | 27.69 | 0.02 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.01) | 15.06 | 15.03 | 0.03 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.01) | -0.13 | -0.16 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.01) | 26.30 | 26.28 | 0.02 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.07125) | 1.85 | 1.78 | 0.07 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.07125) | 31.78 | 31.72 | 0.06 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.07125) | -16.06 | -16.11 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.07125) | 50.98 | 50.99 | -0.00 | 2.55 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.1325) | -24.24 | -24.27 | 0.03 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.1325) | 43.18 | 43.18 | 0.01 | 2.16 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.1325) | -26.61 | -26.63 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.1325) | 77.63 | 77.57 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.255) | -71.19 | -71.25 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.255) | 56.93 | 56.91 | 0.02 | 2.85 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.255) | -38.25 | -38.26 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.255) | 128.64 | 128.64 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.5) | -146.82 | -146.89 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.5) | 68.42 | 68.39 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.5) | -45.98 | -46.03 | 0.05 | 2.30 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.5) | 216.06 | 216.07 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.75) | -211.10 | -211.16 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.75) | 70.06 | 69.98 | 0.08 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.75) | -44.35 | -44.41 | 0.06 | 2.22 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.75) | 290.97 | 290.90 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 1) | -268.19 | -268.22 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 1) | 66.00 | 65.96 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 1) | -37.47 | -37.53 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 1) | 357.29 | 357.24 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 1.5) | -370.02 | -370.09 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 1.5) | 48.11 | 48.04 | 0.06 | 2.41 | pass |
| D | hold_rising | rise_constraint | (0.3775, 1.5) | -14.12 | -14.16 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 1.5) | 474.76 | 474.74 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.01) | 32.17 | 32.15 | 0.01 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.01) | 17.33 | 17.31 | 0.01 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.01) | -2.78 | -2.76 | -0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.01) | 21.84 | 21.81 | 0.04 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.07125) | 6.38 | 6.35 | 0.03 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.07125) | 33.73 | 33.68 | 0.05 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.07125) | -18.41 | -18.40 | -0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.07125) | 46.84 | 46.84 | 0.00 | 2.34 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.1325) | -19.63 | -19.70 | 0.07 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.1325) | 44.98 | 44.93 | 0.05 | 2.25 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.1325) | -28.80 | -28.80 | 0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.1325) | 73.48 | 73.47 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.255) | -66.58 | -66.63 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.255) | 58.58 | 58.51 | 0.07 | 2.93 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.255) | -40.44 | -40.48 | 0.04 | 2.02 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.255) | 124.27 | 124.25 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.5) | -142.37 | -142.38 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.5) | 69.75 | 69.73 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.5) | -48.33 | -48.34 | 0.01 | 2.42 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.5) | 211.22 | 211.17 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.75) | -206.72 | -206.74 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.75) | 71.22 | 71.22 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.75) | -46.85 | -46.89 | 0.04 | 2.34 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.75) | 285.81 | 285.80 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 1) | -263.97 | -263.98 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 1) | 67.16 | 67.14 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 1) | -40.21 | -40.23 | 0.01 | 2.01 | pass |
| D | setup_rising | fall_constraint | (0.5, 1) | 352.19 | 352.13 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 1.5) | -366.36 | -366.44 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 1.5) | 48.94 | 48.91 | 0.03 | 2.45 | pass |
| D | hold_rising | rise_constraint | (0.5, 1.5) | -17.33 | -17.35 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 1.5) | 469.80 | 469.80 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.01) | 33.96 | 33.95 | 0.01 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.01) | 26.47 | 26.44 | 0.02 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.01) | -12.31 | -12.29 | -0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.01) | 19.27 | 19.22 | 0.04 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.07125) | 8.73 | 8.69 | 0.04 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.07125) | 42.33 | 42.29 | 0.03 | 2.12 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.07125) | -27.47 | -27.48 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.07125) | 44.66 | 44.62 | 0.03 | 2.23 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.1325) | -17.05 | -17.09 | 0.04 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.1325) | 53.26 | 53.20 | 0.06 | 2.66 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.1325) | -37.63 | -37.64 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.1325) | 71.38 | 71.32 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.255) | -63.54 | -63.59 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.255) | 66.62 | 66.57 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.255) | -49.42 | -49.40 | -0.02 | 2.47 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.255) | 121.77 | 121.71 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.5) | -139.24 | -139.26 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.5) | 77.56 | 77.49 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.5) | -57.39 | -57.41 | 0.02 | 2.87 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.5) | 208.09 | 208.05 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.75) | -203.75 | -203.83 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.75) | 78.95 | 78.93 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.75) | -56.15 | -56.20 | 0.06 | 2.81 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.75) | 282.28 | 282.28 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 1) | -261.24 | -261.27 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 1) | 74.96 | 74.95 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 1) | -49.90 | -49.92 | 0.02 | 2.50 | pass |
| D | setup_rising | fall_constraint | (0.75, 1) | 348.41 | 348.41 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 1.5) | -364.25 | -364.26 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 1.5) | 57.05 | 56.97 | 0.07 | 2.85 | pass |
| D | hold_rising | rise_constraint | (0.75, 1.5) | -27.96 | -27.96 | 0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 1.5) | 466.16 | 466.11 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.01) | 29.82 | 29.82 | 0.00 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.01) | 39.20 | 39.18 | 0.02 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.01) | -25.28 | -25.29 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.01) | 22.55 | 22.48 | 0.06 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.07125) | 5.13 | 5.13 | 0.01 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.07125) | 54.75 | 54.70 | 0.05 | 2.74 | pass |
| D | hold_rising | rise_constraint | (1, 0.07125) | -40.20 | -40.20 | 0.00 | 2.01 | pass |
| D | setup_rising | fall_constraint | (1, 0.07125) | 47.94 | 47.93 | 0.01 | 2.40 | pass |
| D | hold_rising | fall_constraint | (1, 0.1325) | -20.18 | -20.22 | 0.04 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.1325) | 65.37 | 65.33 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.1325) | -50.13 | -50.14 | 0.02 | 2.51 | pass |
| D | setup_rising | fall_constraint | (1, 0.1325) | 74.66 | 74.62 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.255) | -66.04 | -66.09 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.255) | 78.58 | 78.54 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.255) | -61.92 | -61.95 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.255) | 124.66 | 124.63 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.5) | -141.27 | -141.32 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.5) | 89.28 | 89.23 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.5) | -70.05 | -70.08 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.5) | 210.59 | 210.55 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.75) | -205.85 | -205.87 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.75) | 90.67 | 90.66 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.75) | -69.04 | -69.03 | -0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.75) | 284.61 | 284.58 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 1) | -263.41 | -263.46 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 1) | 86.82 | 86.80 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 1) | -62.96 | -62.98 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 1) | 350.59 | 350.57 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 1.5) | -366.79 | -366.79 | 0.00 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 1.5) | 69.37 | 69.29 | 0.08 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 1.5) | -41.73 | -41.74 | 0.01 | 2.09 | pass |
| D | setup_rising | fall_constraint | (1, 1.5) | 468.16 | 468.16 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.01) | 11.85 | 11.81 | 0.04 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.01) | 71.08 | 71.07 | 0.00 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.01) | -57.31 | -57.33 | 0.01 | 2.87 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.01) | 39.66 | 39.59 | 0.06 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.07125) | -12.05 | -12.09 | 0.03 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.07125) | 86.23 | 86.16 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.07125) | -71.84 | -71.88 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.07125) | 64.89 | 64.82 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.1325) | -36.51 | -36.57 | 0.07 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.1325) | 96.39 | 96.38 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.1325) | -81.53 | -81.52 | -0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.1325) | 91.38 | 91.34 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.255) | -80.96 | -81.03 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.255) | 109.36 | 109.32 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.255) | -93.33 | -93.33 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.255) | 140.59 | 140.58 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.5) | -154.71 | -154.73 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.5) | 119.75 | 119.68 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.5) | -101.69 | -101.66 | -0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.5) | 225.67 | 225.67 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.75) | -218.71 | -218.76 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.75) | 121.05 | 121.03 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.75) | -100.76 | -100.82 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.75) | 299.36 | 299.35 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 1) | -276.16 | -276.22 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 1) | 117.36 | 117.35 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 1) | -95.00 | -95.05 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 1) | 365.24 | 365.20 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 1.5) | -379.79 | -379.82 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 1.5) | 100.67 | 100.65 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 1.5) | -74.71 | -74.71 | -0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 1.5) | 482.77 | 482.73 | 0.04 | 3.00 | pass |

## sky130_fd_sc_hd__dfrtp_4 between grid points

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
