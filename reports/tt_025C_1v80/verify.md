# Direct-run verification at tt_025C_1v80

Every written setup and hold value was compared with a fresh sweep of direct ngspice runs from 4 ps below to 4 ps above it in 0.5 ps steps, offset by 0.25 ps from the value itself. The other data edge sat at F and the criterion was the 10% pushout against t0, both simulated again for the sweep. A hold was swept in both phases of the data's previous edge, with the setup edge after and before the opposite clock edge, each against its own t0, and its crossing is the larger of the two. The crossing is where the output delay reaches its limit, interpolated between the last failing and the first passing probe. The difference is the written value minus the crossing, so a negative difference is optimistic. The bound B is the tighter of 3 ps and the larger of 5% and 2 ps. It was written by `itwin verify --report-only --split` from the runs named below.

## sky130_fd_sc_hd__dfbbn_1

| Run | Value |
|---|---|
| Command | `itwin verify --split --cells sky130_fd_sc_hd__dfbbn_1 --corners tt_025C_1v80 --jobs 2 --workers 3 --resume` |
| Commit | 36129e84664d |
| Started | 2026-12-21T19:54:58Z |
| Finished | 2026-12-21T20:17:11Z |
| Cores | 8 |

| Run | Value |
|---|---|
| Command | `itwin verify --split --cells sky130_fd_sc_hd__dfbbn_1 --corners tt_025C_1v80 --jobs 2 --workers 3 --resume` |
| Commit | 36129e84664d |
| Started | 2026-12-21T19:54:58Z |
| Finished | 2026-12-21T20:15:00Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/tt_025C_1v80/sky130_fd_sc_hd__dfbbn_1.lib` (sha256 c08e373f336dd52f) |
| Pairings | A, B |
| Longest wall time of a run | 1334 s |

The worst difference of each written table. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Values | Worst difference | At | Bound there | Misses | Errors |
|---|---|---|---|---|---|---|---|---|---|
| D | hold_falling | fall_constraint | A | 132 | 0.07 | (1.5, 0.5) | 2.00 | 0 | 0 |
| D | hold_falling | rise_constraint | B | 132 | 0.07 | (0.01, 0.5) | 2.01 | 0 | 0 |
| D | setup_falling | fall_constraint | B | 132 | 0.07 | (0.3926, 0.01) | 2.00 | 0 | 0 |
| D | setup_falling | rise_constraint | A | 132 | 0.08 | (0.3926, 0.6564) | 2.00 | 0 | 0 |

Every written value. Values are in ps, points in ns.

| Pin | Timing type | Table | Point | Written | Crossing | Difference | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| D | hold_falling | fall_constraint | (0.01, 0.01) | -136.24 | -136.24 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.01) | 73.21 | 73.20 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.01) | 62.54 | 62.52 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.01) | 152.22 | 152.18 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.0519) | -153.59 | -153.63 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.0519) | 88.06 | 87.99 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.0519) | 46.60 | 46.57 | 0.03 | 2.33 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.0519) | 169.57 | 169.57 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.0976) | -174.30 | -174.36 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.0976) | 102.22 | 102.17 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.0976) | 33.91 | 33.90 | 0.01 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.0976) | 190.20 | 190.19 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.1633) | -204.94 | -204.99 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.1633) | 119.76 | 119.74 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.1633) | 16.75 | 16.73 | 0.01 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.1633) | 220.96 | 220.91 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.2537) | -247.41 | -247.42 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.2537) | 140.07 | 140.02 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.2537) | -2.17 | -2.22 | 0.05 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.2537) | 263.44 | 263.38 | 0.07 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.3727) | -301.83 | -301.84 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.3727) | 161.33 | 161.30 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.3727) | -22.55 | -22.60 | 0.05 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.3727) | 318.04 | 318.02 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.5) | -355.51 | -355.57 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.5) | 179.40 | 179.36 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.5) | -40.13 | -40.19 | 0.07 | 2.01 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.5) | 372.61 | 372.56 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.6564) | -414.75 | -414.76 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.6564) | 197.21 | 197.21 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.6564) | -57.35 | -57.40 | 0.05 | 2.87 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.6564) | 433.01 | 433.00 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.8312) | -474.71 | -474.75 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.8312) | 212.98 | 212.95 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.8312) | -72.45 | -72.50 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.8312) | 494.35 | 494.31 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 1.0342) | -538.40 | -538.41 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 1.0342) | 227.24 | 227.22 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 1.0342) | -85.93 | -85.98 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 1.0342) | 559.57 | 559.51 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 1.2671) | -605.46 | -605.48 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 1.2671) | 239.68 | 239.64 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 1.2671) | -97.34 | -97.38 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 1.2671) | 628.39 | 628.38 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 1.5) | -667.67 | -667.68 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 1.5) | 248.85 | 248.83 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 1.5) | -105.38 | -105.40 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 1.5) | 692.43 | 692.37 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.01) | -116.87 | -116.93 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.01) | 48.68 | 48.68 | 0.00 | 2.43 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.01) | 84.80 | 84.79 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.01) | 131.83 | 131.82 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.0519) | -134.29 | -134.32 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.0519) | 63.45 | 63.43 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.0519) | 68.87 | 68.86 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.0519) | 149.26 | 149.21 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.0976) | -155.01 | -155.06 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.0976) | 77.52 | 77.51 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.0976) | 55.00 | 54.99 | 0.01 | 2.75 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.0976) | 169.98 | 169.92 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.1633) | -185.66 | -185.70 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.1633) | 95.02 | 95.01 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.1633) | 38.66 | 38.65 | 0.01 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.1633) | 200.62 | 200.58 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.2537) | -228.06 | -228.10 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.2537) | 115.27 | 115.22 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.2537) | 20.08 | 20.07 | 0.01 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.2537) | 243.11 | 243.07 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.3727) | -282.17 | -282.23 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.3727) | 136.45 | 136.45 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.3727) | 0.23 | 0.19 | 0.04 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.3727) | 297.55 | 297.56 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.5) | -335.74 | -335.77 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.5) | 154.59 | 154.51 | 0.08 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.5) | -17.02 | -17.07 | 0.05 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.5) | 351.88 | 351.88 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.6564) | -394.77 | -394.79 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.6564) | 172.41 | 172.35 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.6564) | -34.15 | -34.20 | 0.05 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.6564) | 412.14 | 412.12 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.8312) | -454.58 | -454.61 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.8312) | 188.11 | 188.11 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.8312) | -49.23 | -49.30 | 0.06 | 2.46 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.8312) | 473.25 | 473.23 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 1.0342) | -518.09 | -518.15 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 1.0342) | 202.44 | 202.38 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 1.0342) | -62.76 | -62.82 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 1.0342) | 538.27 | 538.24 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 1.2671) | -585.09 | -585.13 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 1.2671) | 214.82 | 214.80 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 1.2671) | -74.30 | -74.30 | -0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 1.2671) | 606.94 | 606.93 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 1.5) | -647.26 | -647.29 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 1.5) | 224.07 | 224.00 | 0.08 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 1.5) | -82.40 | -82.43 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 1.5) | 670.83 | 670.78 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.01) | -79.60 | -79.66 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.01) | -3.27 | -3.31 | 0.04 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.01) | 131.52 | 131.46 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.01) | 94.57 | 94.56 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.0519) | -97.03 | -97.04 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.0519) | 11.49 | 11.43 | 0.07 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.0519) | 115.66 | 115.61 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.0519) | 111.99 | 111.95 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.0976) | -117.67 | -117.71 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.0976) | 25.49 | 25.45 | 0.04 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.0976) | 101.33 | 101.34 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.0976) | 132.71 | 132.68 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.1633) | -148.13 | -148.13 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.1633) | 42.95 | 42.94 | 0.01 | 2.15 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.1633) | 84.64 | 84.59 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.1633) | 163.28 | 163.24 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.2537) | -190.03 | -190.06 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.2537) | 63.16 | 63.12 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.2537) | 66.12 | 66.12 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.2537) | 205.42 | 205.40 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.3727) | -243.64 | -243.69 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.3727) | 84.44 | 84.37 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.3727) | 46.67 | 46.65 | 0.02 | 2.33 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.3727) | 259.33 | 259.34 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.5) | -296.84 | -296.90 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.5) | 102.51 | 102.44 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.5) | 29.77 | 29.74 | 0.03 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.5) | 313.25 | 313.23 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.6564) | -355.57 | -355.61 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.6564) | 120.35 | 120.31 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.6564) | 12.99 | 12.95 | 0.03 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.6564) | 373.09 | 373.06 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.8312) | -415.10 | -415.14 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.8312) | 136.14 | 136.10 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.8312) | -1.94 | -1.97 | 0.03 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.8312) | 433.72 | 433.72 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 1.0342) | -478.39 | -478.39 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 1.0342) | 150.49 | 150.41 | 0.08 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 1.0342) | -15.37 | -15.43 | 0.06 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 1.0342) | 498.28 | 498.27 | 0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 1.2671) | -545.13 | -545.14 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 1.2671) | 162.90 | 162.88 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 1.2671) | -26.88 | -26.91 | 0.03 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 1.2671) | 566.56 | 566.52 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 1.5) | -607.12 | -607.13 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 1.5) | 172.10 | 172.09 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 1.5) | -35.02 | -35.06 | 0.04 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 1.5) | 629.99 | 630.00 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.01) | -39.37 | -39.41 | 0.04 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.01) | -63.51 | -63.54 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.01) | 184.96 | 184.97 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.01) | 55.97 | 55.98 | -0.01 | 2.80 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.0519) | -56.95 | -57.01 | 0.06 | 2.85 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.0519) | -48.66 | -48.70 | 0.04 | 2.43 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.0519) | 169.26 | 169.25 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.0519) | 73.47 | 73.46 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.0976) | -77.60 | -77.60 | -0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.0976) | -34.58 | -34.65 | 0.07 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.0976) | 155.10 | 155.04 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.0976) | 94.05 | 94.05 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.1633) | -107.77 | -107.77 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.1633) | -17.07 | -17.14 | 0.07 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.1633) | 137.95 | 137.93 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.1633) | 124.32 | 124.31 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.2537) | -149.43 | -149.44 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.2537) | 3.19 | 3.13 | 0.06 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.2537) | 119.50 | 119.51 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.2537) | 166.06 | 166.04 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.3727) | -202.64 | -202.70 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.3727) | 24.47 | 24.46 | 0.01 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.3727) | 100.15 | 100.13 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.3727) | 219.68 | 219.62 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.5) | -255.56 | -255.56 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.5) | 42.63 | 42.59 | 0.04 | 2.13 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.5) | 83.50 | 83.45 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.5) | 273.13 | 273.13 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.6564) | -313.87 | -313.94 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.6564) | 60.49 | 60.48 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.6564) | 66.96 | 66.96 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.6564) | 332.62 | 332.60 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.8312) | -373.03 | -373.07 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.8312) | 76.30 | 76.30 | -0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.8312) | 52.38 | 52.32 | 0.06 | 2.62 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.8312) | 392.86 | 392.81 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 1.0342) | -435.87 | -435.93 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 1.0342) | 90.68 | 90.65 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 1.0342) | 39.11 | 39.08 | 0.04 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 1.0342) | 456.97 | 456.92 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 1.2671) | -502.26 | -502.30 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 1.2671) | 103.20 | 103.14 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 1.2671) | 27.72 | 27.72 | 0.01 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 1.2671) | 524.73 | 524.70 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 1.5) | -563.88 | -563.95 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 1.5) | 112.43 | 112.40 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 1.5) | 19.62 | 19.59 | 0.02 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 1.5) | 587.81 | 587.78 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.01) | -7.10 | -7.12 | 0.02 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.01) | -113.04 | -113.03 | -0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.01) | 228.32 | 228.31 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.01) | 24.96 | 24.89 | 0.07 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.0519) | -24.99 | -25.04 | 0.05 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.0519) | -98.04 | -98.09 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.0519) | 212.77 | 212.78 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.0519) | 42.62 | 42.57 | 0.04 | 2.13 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.0976) | -45.84 | -45.90 | 0.07 | 2.29 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.0976) | -84.02 | -84.06 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.0976) | 198.78 | 198.76 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.0976) | 63.28 | 63.28 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.1633) | -76.19 | -76.25 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.1633) | -66.53 | -66.54 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.1633) | 181.80 | 181.81 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.1633) | 93.53 | 93.53 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.2537) | -117.95 | -117.99 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.2537) | -46.13 | -46.19 | 0.07 | 2.31 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.2537) | 163.43 | 163.37 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.2537) | 135.32 | 135.26 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.3727) | -171.05 | -171.07 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.3727) | -24.74 | -24.76 | 0.02 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.3727) | 144.33 | 144.33 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.3727) | 188.60 | 188.59 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.5) | -223.64 | -223.71 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.5) | -6.55 | -6.58 | 0.03 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.5) | 127.95 | 127.90 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.5) | 241.85 | 241.82 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.6564) | -281.84 | -281.85 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.6564) | 11.42 | 11.34 | 0.08 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.6564) | 111.74 | 111.68 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.6564) | 301.03 | 301.00 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.8312) | -340.72 | -340.73 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.8312) | 27.21 | 27.17 | 0.04 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.8312) | 97.37 | 97.33 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.8312) | 360.91 | 360.91 | 0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 1.0342) | -403.31 | -403.35 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 1.0342) | 41.56 | 41.52 | 0.04 | 2.08 | pass |
| D | hold_falling | rise_constraint | (0.3926, 1.0342) | 84.36 | 84.35 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 1.0342) | 424.76 | 424.70 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 1.2671) | -469.43 | -469.45 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 1.2671) | 54.04 | 54.01 | 0.03 | 2.70 | pass |
| D | hold_falling | rise_constraint | (0.3926, 1.2671) | 73.26 | 73.19 | 0.07 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 1.2671) | 492.14 | 492.15 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 1.5) | -530.85 | -530.86 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 1.5) | 63.32 | 63.27 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 1.5) | 65.20 | 65.18 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 1.5) | 554.92 | 554.90 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.01) | 22.82 | 22.81 | 0.01 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.01) | -157.49 | -157.56 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.01) | 267.62 | 267.62 | -0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.01) | -4.34 | -4.34 | 0.00 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.0519) | 4.69 | 4.69 | 0.00 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.0519) | -142.49 | -142.51 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.0519) | 252.15 | 252.10 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.0519) | 13.71 | 13.65 | 0.05 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.0976) | -16.48 | -16.53 | 0.05 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.0976) | -128.47 | -128.49 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.0976) | 238.32 | 238.27 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.0976) | 34.64 | 34.64 | 0.00 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.1633) | -47.24 | -47.24 | 0.00 | 2.36 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.1633) | -110.90 | -110.96 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.1633) | 221.57 | 221.59 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.1633) | 65.13 | 65.12 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.2537) | -89.16 | -89.20 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.2537) | -90.47 | -90.52 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.2537) | 203.29 | 203.23 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.2537) | 107.00 | 106.95 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.3727) | -142.24 | -142.24 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.3727) | -68.97 | -68.99 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.3727) | 184.54 | 184.51 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.3727) | 160.24 | 160.18 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.5) | -194.73 | -194.76 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.5) | -50.73 | -50.75 | 0.02 | 2.54 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.5) | 168.38 | 168.35 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.5) | 213.28 | 213.22 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.6564) | -252.73 | -252.75 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.6564) | -32.70 | -32.76 | 0.06 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.6564) | 152.44 | 152.39 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.6564) | 272.21 | 272.16 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.8312) | -311.38 | -311.41 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.8312) | -16.85 | -16.92 | 0.07 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.8312) | 138.30 | 138.28 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.8312) | 331.81 | 331.80 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 1.0342) | -373.79 | -373.79 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 1.0342) | -2.50 | -2.57 | 0.07 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 1.0342) | 125.62 | 125.55 | 0.07 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 1.0342) | 395.33 | 395.29 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 1.2671) | -439.61 | -439.67 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 1.2671) | 9.98 | 9.91 | 0.07 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 1.2671) | 114.67 | 114.62 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 1.2671) | 462.50 | 462.44 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 1.5) | -500.83 | -500.89 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 1.5) | 19.17 | 19.13 | 0.04 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 1.5) | 106.77 | 106.76 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 1.5) | 524.98 | 524.94 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.01) | 60.55 | 60.50 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.01) | -212.02 | -212.05 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.01) | 316.29 | 316.30 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.01) | -41.45 | -41.49 | 0.04 | 2.07 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.0519) | 42.51 | 42.45 | 0.05 | 2.13 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.0519) | -196.86 | -196.89 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.0519) | 300.82 | 300.83 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.0519) | -23.32 | -23.38 | 0.06 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.0976) | 20.95 | 20.89 | 0.06 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.0976) | -182.83 | -182.87 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.0976) | 287.31 | 287.25 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.0976) | -1.99 | -2.00 | 0.01 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.1633) | -10.28 | -10.33 | 0.05 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.1633) | -165.32 | -165.36 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.1633) | 271.01 | 270.97 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.1633) | 28.91 | 28.89 | 0.02 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.2537) | -52.62 | -52.68 | 0.05 | 2.63 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.2537) | -144.81 | -144.85 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.2537) | 252.80 | 252.78 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.2537) | 71.12 | 71.05 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.3727) | -105.78 | -105.82 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.3727) | -123.13 | -123.17 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.3727) | 234.45 | 234.39 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.3727) | 124.33 | 124.26 | 0.07 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.5) | -158.20 | -158.27 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.5) | -104.78 | -104.81 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.5) | 218.65 | 218.59 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.5) | 177.19 | 177.15 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.6564) | -216.11 | -216.16 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.6564) | -86.69 | -86.70 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.6564) | 202.91 | 202.92 | -0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.6564) | 235.89 | 235.91 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.8312) | -274.59 | -274.62 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.8312) | -70.77 | -70.79 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.8312) | 189.08 | 189.07 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.8312) | 295.32 | 295.26 | 0.07 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 1.0342) | -336.72 | -336.76 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 1.0342) | -56.42 | -56.42 | 0.01 | 2.82 | pass |
| D | hold_falling | rise_constraint | (0.6483, 1.0342) | 176.68 | 176.63 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 1.0342) | 358.41 | 358.41 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 1.2671) | -402.30 | -402.36 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 1.2671) | -43.94 | -43.97 | 0.03 | 2.20 | pass |
| D | hold_falling | rise_constraint | (0.6483, 1.2671) | 165.97 | 165.97 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 1.2671) | 425.23 | 425.19 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 1.5) | -463.26 | -463.33 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 1.5) | -34.74 | -34.79 | 0.05 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 1.5) | 158.38 | 158.34 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 1.5) | 487.37 | 487.34 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.01) | 100.79 | 100.75 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.01) | -269.68 | -269.68 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.01) | 367.93 | 367.94 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.01) | -81.45 | -81.46 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.0519) | 82.97 | 82.97 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.0519) | -254.36 | -254.42 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.0519) | 352.62 | 352.56 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.0519) | -63.56 | -63.55 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.0976) | 61.44 | 61.39 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.0976) | -240.40 | -240.41 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.0976) | 339.20 | 339.14 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.0976) | -41.86 | -41.92 | 0.06 | 2.09 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.1633) | 29.77 | 29.75 | 0.02 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.1633) | -222.90 | -222.90 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.1633) | 323.19 | 323.17 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.1633) | -10.50 | -10.51 | 0.01 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.2537) | -13.02 | -13.05 | 0.03 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.2537) | -202.33 | -202.36 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.2537) | 305.45 | 305.43 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.2537) | 32.01 | 32.00 | 0.01 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.3727) | -66.38 | -66.39 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.3727) | -180.49 | -180.56 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.3727) | 287.26 | 287.21 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.3727) | 85.40 | 85.37 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.5) | -118.85 | -118.87 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.5) | -161.98 | -162.05 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.5) | 271.87 | 271.81 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.5) | 138.22 | 138.19 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.6564) | -176.67 | -176.73 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.6564) | -143.76 | -143.78 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.6564) | 256.55 | 256.49 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.6564) | 196.78 | 196.78 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.8312) | -235.05 | -235.05 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.8312) | -127.70 | -127.74 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.8312) | 242.94 | 242.90 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.8312) | 255.90 | 255.92 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 1.0342) | -296.98 | -296.98 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 1.0342) | -113.26 | -113.29 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 1.0342) | 230.73 | 230.71 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 1.0342) | 318.78 | 318.76 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 1.2671) | -362.34 | -362.35 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 1.2671) | -100.76 | -100.82 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 1.2671) | 220.32 | 220.31 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 1.2671) | 385.22 | 385.19 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 1.5) | -423.09 | -423.08 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 1.5) | -91.62 | -91.66 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 1.5) | 212.95 | 212.90 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 1.5) | 447.05 | 447.00 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.01) | 143.44 | 143.42 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.01) | -329.75 | -329.77 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.01) | 422.30 | 422.32 | -0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.01) | -123.87 | -123.93 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.0519) | 125.94 | 125.94 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.0519) | -314.36 | -314.44 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.0519) | 406.84 | 406.82 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.0519) | -106.21 | -106.24 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.0976) | 104.59 | 104.57 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.0976) | -300.39 | -300.42 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.0976) | 393.71 | 393.67 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.0976) | -84.69 | -84.71 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.1633) | 72.80 | 72.75 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.1633) | -282.88 | -282.92 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.1633) | 378.05 | 378.05 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.1633) | -52.97 | -52.97 | 0.01 | 2.65 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.2537) | 29.52 | 29.51 | 0.01 | 2.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.2537) | -262.38 | -262.41 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.2537) | 360.64 | 360.65 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.2537) | -9.94 | -9.96 | 0.02 | 2.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.3727) | -24.08 | -24.09 | 0.01 | 2.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.3727) | -240.47 | -240.54 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.3727) | 342.73 | 342.68 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.3727) | 43.65 | 43.61 | 0.04 | 2.18 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.5) | -76.66 | -76.66 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.5) | -221.88 | -221.90 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.5) | 327.63 | 327.62 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.5) | 96.45 | 96.45 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.6564) | -134.54 | -134.57 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.6564) | -203.41 | -203.44 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.6564) | 312.74 | 312.70 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.6564) | 154.98 | 154.95 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.8312) | -192.82 | -192.84 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.8312) | -187.22 | -187.25 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.8312) | 299.47 | 299.41 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.8312) | 213.93 | 213.92 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 1.0342) | -254.57 | -254.61 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 1.0342) | -172.64 | -172.68 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 1.0342) | 287.49 | 287.45 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 1.0342) | 276.51 | 276.49 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 1.2671) | -319.71 | -319.77 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 1.2671) | -160.13 | -160.15 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 1.2671) | 277.34 | 277.29 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 1.2671) | 342.62 | 342.60 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 1.5) | -380.24 | -380.31 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 1.5) | -150.90 | -150.96 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 1.5) | 270.08 | 270.08 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 1.5) | 404.12 | 404.10 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.01) | 189.07 | 189.04 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.01) | -392.57 | -392.58 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.01) | 479.65 | 479.66 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.01) | -169.10 | -169.15 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.0519) | 171.80 | 171.75 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.0519) | -377.10 | -377.18 | 0.08 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.0519) | 464.10 | 464.11 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.0519) | -151.68 | -151.74 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.0976) | 150.71 | 150.68 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.0976) | -363.12 | -363.18 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.0976) | 451.13 | 451.13 | -0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.0976) | -130.41 | -130.45 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.1633) | 118.97 | 118.94 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.1633) | -345.67 | -345.70 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.1633) | 435.84 | 435.84 | -0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.1633) | -98.59 | -98.62 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.2537) | 75.38 | 75.35 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.2537) | -325.19 | -325.22 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.2537) | 418.86 | 418.84 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.2537) | -55.19 | -55.20 | 0.01 | 2.76 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.3727) | 21.52 | 21.46 | 0.05 | 2.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.3727) | -303.38 | -303.40 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.3727) | 401.20 | 401.21 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.3727) | -1.34 | -1.38 | 0.03 | 2.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.5) | -31.18 | -31.24 | 0.06 | 2.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.5) | -284.66 | -284.66 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.5) | 386.45 | 386.40 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.5) | 51.57 | 51.53 | 0.04 | 2.58 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.6564) | -89.21 | -89.26 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.6564) | -265.95 | -266.02 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.6564) | 371.92 | 371.91 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.6564) | 110.02 | 110.02 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.8312) | -147.50 | -147.54 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.8312) | -249.65 | -249.66 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.8312) | 358.97 | 358.95 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.8312) | 168.94 | 168.89 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 1.0342) | -209.18 | -209.22 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 1.0342) | -234.95 | -234.96 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 1.0342) | 347.28 | 347.25 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 1.0342) | 231.28 | 231.25 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 1.2671) | -274.24 | -274.24 | -0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 1.2671) | -222.29 | -222.31 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 1.2671) | 337.31 | 337.30 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 1.2671) | 297.09 | 297.08 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 1.5) | -334.54 | -334.61 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 1.5) | -213.00 | -213.07 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 1.5) | 330.30 | 330.27 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 1.5) | 358.29 | 358.29 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.01) | 231.72 | 231.67 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.01) | -449.83 | -449.86 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.01) | 532.54 | 532.51 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.01) | -211.29 | -211.34 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.0519) | 214.46 | 214.44 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.0519) | -434.44 | -434.45 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.0519) | 516.91 | 516.92 | -0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.0519) | -194.03 | -194.05 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.0976) | 193.60 | 193.60 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.0976) | -420.47 | -420.48 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.0976) | 504.09 | 504.05 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.0976) | -173.01 | -173.03 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.1633) | 162.12 | 162.08 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.1633) | -403.04 | -403.04 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.1633) | 489.09 | 489.03 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.1633) | -141.30 | -141.32 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.2537) | 118.34 | 118.32 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.2537) | -382.56 | -382.63 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.2537) | 472.36 | 472.37 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.2537) | -97.61 | -97.64 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.3727) | 64.22 | 64.18 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.3727) | -360.85 | -360.90 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.3727) | 455.11 | 455.09 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.3727) | -43.52 | -43.58 | 0.06 | 2.18 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.5) | 11.41 | 11.34 | 0.07 | 2.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.5) | -342.07 | -342.15 | 0.08 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.5) | 440.47 | 440.46 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.5) | 9.42 | 9.42 | -0.01 | 2.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.6564) | -46.75 | -46.80 | 0.05 | 2.34 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.6564) | -323.30 | -323.37 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.6564) | 426.32 | 426.32 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.6564) | 67.97 | 67.94 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.8312) | -105.12 | -105.16 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.8312) | -306.86 | -306.89 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.8312) | 413.71 | 413.68 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.8312) | 126.85 | 126.79 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 1.0342) | -166.81 | -166.82 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 1.0342) | -291.98 | -292.05 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 1.0342) | 402.27 | 402.23 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 1.0342) | 189.06 | 189.02 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 1.2671) | -231.73 | -231.75 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 1.2671) | -279.28 | -279.29 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 1.2671) | 392.50 | 392.49 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 1.2671) | 254.64 | 254.64 | 0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 1.5) | -291.96 | -292.00 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 1.5) | -269.94 | -269.98 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 1.5) | 385.62 | 385.61 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 1.5) | 315.62 | 315.62 | -0.00 | 3.00 | pass |

## sky130_fd_sc_hd__dfrtp_4

| Run | Value |
|---|---|
| Command | `itwin verify --split --cells sky130_fd_sc_hd__dfrtp_4 --corners tt_025C_1v80 --jobs 2 --workers 1` |
| Commit | e3f713a42144 |
| Started | 2026-12-21T18:43:41Z |
| Finished | 2026-12-21T19:30:38Z |
| Cores | 8 |

| Run | Value |
|---|---|
| Command | `itwin verify --split --cells sky130_fd_sc_hd__dfrtp_4 --corners tt_025C_1v80 --jobs 2 --workers 1` |
| Commit | e3f713a42144 |
| Started | 2026-12-21T18:43:41Z |
| Finished | 2026-12-21T19:22:45Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4.lib` (sha256 653a1e40f95f0db3) |
| Pairings | A, B |
| Longest wall time of a run | 2817 s |

The worst difference of each written table. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Values | Worst difference | At | Bound there | Misses | Errors |
|---|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | A | 80 | 0.07 | (1, 0.255) | 2.00 | 0 | 0 |
| D | hold_rising | rise_constraint | B | 80 | 0.06 | (0.07125, 0.07125) | 2.12 | 0 | 0 |
| D | setup_rising | fall_constraint | B | 80 | 0.07 | (0.5, 0.01) | 2.00 | 0 | 0 |
| D | setup_rising | rise_constraint | A | 80 | 0.08 | (0.75, 0.1325) | 2.00 | 0 | 0 |

Every written value. Values are in ps, points in ns.

| Pin | Timing type | Table | Point | Written | Crossing | Difference | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | (0.01, 0.01) | -29.84 | -29.86 | 0.02 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.01) | 72.17 | 72.15 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.01) | -38.05 | -38.08 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.01) | 109.35 | 109.28 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.07125) | -55.54 | -55.59 | 0.05 | 2.78 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.07125) | 93.81 | 93.78 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.07125) | -59.61 | -59.63 | 0.03 | 2.98 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.07125) | 135.36 | 135.36 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.1325) | -83.75 | -83.76 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.1325) | 112.40 | 112.39 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.1325) | -78.12 | -78.13 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.1325) | 163.72 | 163.71 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.255) | -137.96 | -137.97 | 0.00 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.255) | 143.50 | 143.47 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.255) | -105.15 | -105.22 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.255) | 221.46 | 221.45 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.5) | -229.53 | -229.58 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.5) | 185.92 | 185.86 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.5) | -139.69 | -139.73 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.5) | 330.99 | 330.93 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.75) | -305.77 | -305.79 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.75) | 214.99 | 214.95 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.75) | -161.64 | -161.65 | 0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.75) | 428.22 | 428.17 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 1) | -371.00 | -371.00 | 0.00 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 1) | 235.86 | 235.79 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 1) | -175.94 | -175.94 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 1) | 514.05 | 514.01 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 1.5) | -479.03 | -479.08 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 1.5) | 262.35 | 262.35 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 1.5) | -190.47 | -190.52 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 1.5) | 664.23 | 664.16 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.01) | -10.62 | -10.67 | 0.05 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.01) | 49.36 | 49.35 | 0.01 | 2.47 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.01) | -20.47 | -20.52 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.01) | 88.96 | 88.92 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.07125) | -35.54 | -35.55 | 0.01 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.07125) | 71.15 | 71.15 | 0.00 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.07125) | -42.50 | -42.56 | 0.06 | 2.12 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.07125) | 114.97 | 114.98 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.1325) | -63.20 | -63.23 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.1325) | 89.98 | 89.94 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.1325) | -60.62 | -60.68 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.1325) | 143.41 | 143.37 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.255) | -117.10 | -117.16 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.255) | 120.84 | 120.79 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.255) | -86.87 | -86.87 | -0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.255) | 201.38 | 201.32 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.5) | -209.60 | -209.64 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.5) | 162.72 | 162.65 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.5) | -120.31 | -120.33 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.5) | 310.13 | 310.07 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.75) | -286.88 | -286.89 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.75) | 191.38 | 191.34 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.75) | -141.70 | -141.73 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.75) | 406.49 | 406.46 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 1) | -353.38 | -353.45 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 1) | 211.93 | 211.89 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 1) | -155.74 | -155.74 | 0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 1) | 491.68 | 491.67 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 1.5) | -464.97 | -465.04 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 1.5) | 238.09 | 238.05 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 1.5) | -170.07 | -170.14 | 0.07 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 1.5) | 641.19 | 641.15 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.01) | 7.27 | 7.22 | 0.05 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.01) | 34.20 | 34.19 | 0.01 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.01) | -9.14 | -9.13 | -0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.01) | 71.69 | 71.66 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.07125) | -18.43 | -18.43 | 0.00 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.07125) | 56.23 | 56.20 | 0.03 | 2.81 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.07125) | -31.01 | -31.06 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.07125) | 97.40 | 97.40 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.1325) | -45.78 | -45.80 | 0.03 | 2.29 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.1325) | 74.90 | 74.84 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.1325) | -48.98 | -49.01 | 0.03 | 2.45 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.1325) | 125.75 | 125.72 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.255) | -99.06 | -99.13 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.255) | 104.44 | 104.38 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.255) | -74.84 | -74.85 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.255) | 183.57 | 183.56 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.5) | -192.10 | -192.10 | -0.00 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.5) | 144.36 | 144.31 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.5) | -107.42 | -107.44 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.5) | 291.54 | 291.53 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.75) | -270.57 | -270.59 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.75) | 171.97 | 171.91 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.75) | -128.24 | -128.28 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.75) | 387.49 | 387.43 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 1) | -338.79 | -338.82 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 1) | 191.77 | 191.72 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 1) | -141.95 | -141.95 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 1) | 472.27 | 472.23 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 1.5) | -455.40 | -455.47 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 1.5) | 216.99 | 216.96 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 1.5) | -155.94 | -155.99 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 1.5) | 621.21 | 621.15 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.01) | 36.25 | 36.23 | 0.02 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.01) | 17.25 | 17.24 | 0.01 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.01) | 5.08 | 5.06 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.01) | 44.35 | 44.35 | 0.00 | 2.22 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.07125) | 9.38 | 9.32 | 0.06 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.07125) | 39.12 | 39.11 | 0.02 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.07125) | -16.48 | -16.47 | -0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.07125) | 70.05 | 69.99 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.1325) | -18.28 | -18.33 | 0.06 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.1325) | 57.48 | 57.44 | 0.04 | 2.87 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.1325) | -34.14 | -34.15 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.1325) | 98.18 | 98.11 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.255) | -71.48 | -71.55 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.255) | 85.92 | 85.87 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.255) | -59.84 | -59.84 | 0.00 | 2.99 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.255) | 155.36 | 155.32 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.5) | -164.60 | -164.61 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.5) | 123.50 | 123.44 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.5) | -91.80 | -91.82 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.5) | 261.69 | 261.69 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.75) | -244.01 | -244.04 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.75) | 149.19 | 149.18 | 0.00 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.75) | -112.13 | -112.17 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.75) | 356.99 | 356.99 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 1) | -313.80 | -313.85 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 1) | 167.61 | 167.59 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 1) | -125.52 | -125.52 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 1) | 441.50 | 441.46 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 1.5) | -435.02 | -435.06 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 1.5) | 190.79 | 190.75 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 1.5) | -139.25 | -139.28 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 1.5) | 590.22 | 590.16 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.01) | 57.74 | 57.68 | 0.06 | 2.89 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.01) | 7.48 | 7.42 | 0.06 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.01) | 13.99 | 13.96 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.01) | 24.11 | 24.08 | 0.03 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.07125) | 30.08 | 30.03 | 0.05 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.07125) | 29.12 | 29.05 | 0.07 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.07125) | -7.19 | -7.18 | -0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.07125) | 49.97 | 49.92 | 0.06 | 2.50 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.1325) | 2.11 | 2.06 | 0.05 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.1325) | 47.17 | 47.13 | 0.04 | 2.36 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.1325) | -24.61 | -24.62 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.1325) | 78.02 | 77.95 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.255) | -51.25 | -51.27 | 0.02 | 2.56 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.255) | 75.22 | 75.15 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.255) | -50.31 | -50.31 | -0.00 | 2.52 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.255) | 134.66 | 134.65 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.5) | -144.29 | -144.35 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.5) | 111.78 | 111.74 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.5) | -82.03 | -82.09 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.5) | 239.97 | 239.90 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.75) | -224.16 | -224.20 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.75) | 136.59 | 136.55 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.75) | -102.13 | -102.19 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.75) | 334.54 | 334.54 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 1) | -294.57 | -294.62 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 1) | 154.21 | 154.15 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 1) | -115.36 | -115.39 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 1) | 418.73 | 418.69 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 1.5) | -417.51 | -417.55 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 1.5) | 175.94 | 175.90 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 1.5) | -128.99 | -129.04 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 1.5) | 567.24 | 567.23 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.01) | 74.38 | 74.30 | 0.08 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.01) | 0.92 | 0.92 | 0.01 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.01) | 20.00 | 19.95 | 0.06 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.01) | 7.79 | 7.71 | 0.07 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.07125) | 46.57 | 46.54 | 0.03 | 2.33 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.07125) | 22.33 | 22.29 | 0.03 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.07125) | -0.86 | -0.88 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.07125) | 33.96 | 33.89 | 0.07 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.1325) | 18.44 | 18.38 | 0.07 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.1325) | 40.22 | 40.15 | 0.06 | 2.01 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.1325) | -18.05 | -18.10 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.1325) | 62.00 | 61.99 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.255) | -35.07 | -35.13 | 0.06 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.255) | 67.95 | 67.93 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.255) | -43.75 | -43.79 | 0.04 | 2.19 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.255) | 118.33 | 118.31 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.5) | -128.20 | -128.23 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.5) | 104.05 | 104.01 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.5) | -75.47 | -75.52 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.5) | 222.63 | 222.58 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.75) | -208.15 | -208.22 | 0.08 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.75) | 128.30 | 128.28 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.75) | -95.49 | -95.49 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.75) | 316.87 | 316.83 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 1) | -278.95 | -279.01 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 1) | 145.44 | 145.40 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 1) | -108.56 | -108.60 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 1) | 400.71 | 400.68 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 1.5) | -402.91 | -402.98 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 1.5) | 166.45 | 166.37 | 0.08 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 1.5) | -122.12 | -122.18 | 0.07 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 1.5) | 548.96 | 548.92 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.01) | 99.22 | 99.16 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.01) | -6.50 | -6.52 | 0.02 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.01) | 26.64 | 26.65 | -0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.01) | -17.92 | -17.93 | 0.01 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.07125) | 71.57 | 71.55 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.07125) | 14.44 | 14.40 | 0.04 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.07125) | 6.33 | 6.31 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.07125) | 8.88 | 8.86 | 0.02 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.1325) | 43.44 | 43.40 | 0.05 | 2.17 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.1325) | 31.94 | 31.86 | 0.08 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.1325) | -10.47 | -10.51 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.1325) | 37.24 | 37.23 | 0.01 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.255) | -10.23 | -10.28 | 0.05 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.255) | 59.28 | 59.28 | 0.00 | 2.96 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.255) | -36.17 | -36.17 | -0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.255) | 93.25 | 93.22 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.5) | -103.43 | -103.46 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.5) | 94.90 | 94.84 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.5) | -67.89 | -67.95 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.5) | 196.07 | 196.04 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.75) | -183.54 | -183.59 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.75) | 118.52 | 118.45 | 0.08 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.75) | -87.83 | -87.83 | -0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.75) | 289.49 | 289.45 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 1) | -254.58 | -254.65 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 1) | 135.03 | 135.00 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 1) | -100.82 | -100.82 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 1) | 372.84 | 372.83 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 1.5) | -379.63 | -379.68 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 1.5) | 155.08 | 155.06 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 1.5) | -114.31 | -114.36 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 1.5) | 520.71 | 520.66 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.01) | 116.25 | 116.18 | 0.08 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.01) | -9.08 | -9.09 | 0.01 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.01) | 28.67 | 28.67 | -0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.01) | -36.20 | -36.25 | 0.05 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.07125) | 88.99 | 88.92 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.07125) | 11.55 | 11.48 | 0.06 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.07125) | 8.67 | 8.64 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.07125) | -9.17 | -9.20 | 0.03 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.1325) | 61.02 | 60.98 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.1325) | 28.65 | 28.61 | 0.04 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.1325) | -7.81 | -7.87 | 0.06 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.1325) | 19.35 | 19.32 | 0.03 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.255) | 7.50 | 7.44 | 0.07 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.255) | 55.76 | 55.73 | 0.04 | 2.79 | pass |
| D | hold_rising | rise_constraint | (1, 0.255) | -33.36 | -33.41 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.255) | 75.29 | 75.24 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.5) | -85.62 | -85.67 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.5) | 91.08 | 91.06 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.5) | -65.31 | -65.32 | 0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.5) | 177.16 | 177.15 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.75) | -165.88 | -165.89 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.75) | 114.30 | 114.28 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.75) | -85.18 | -85.20 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.75) | 269.94 | 269.95 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 1) | -237.08 | -237.12 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 1) | 130.49 | 130.46 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 1) | -98.10 | -98.16 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 1) | 352.88 | 352.87 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 1.5) | -362.60 | -362.63 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 1.5) | 150.05 | 149.99 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 1.5) | -111.67 | -111.67 | 0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 1.5) | 500.24 | 500.17 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.01) | 128.13 | 128.11 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.01) | -8.45 | -8.48 | 0.03 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.01) | 27.58 | 27.59 | -0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.01) | -49.40 | -49.45 | 0.05 | 2.47 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.07125) | 101.25 | 101.20 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.07125) | 11.86 | 11.83 | 0.03 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.07125) | 7.81 | 7.77 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.07125) | -22.29 | -22.33 | 0.03 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.1325) | 73.52 | 73.51 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.1325) | 28.73 | 28.68 | 0.05 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.1325) | -8.44 | -8.47 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.1325) | 6.22 | 6.20 | 0.03 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.255) | 20.32 | 20.25 | 0.06 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.255) | 55.53 | 55.51 | 0.02 | 2.78 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.255) | -33.83 | -33.87 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.255) | 62.08 | 62.06 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.5) | -72.57 | -72.58 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.5) | 90.76 | 90.73 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.5) | -65.94 | -65.93 | -0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.5) | 163.33 | 163.30 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.75) | -152.75 | -152.77 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.75) | 113.75 | 113.68 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.75) | -85.81 | -85.85 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.75) | 255.71 | 255.64 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 1) | -224.10 | -224.11 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 1) | 129.62 | 129.62 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 1) | -98.73 | -98.79 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 1) | 338.25 | 338.22 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 1.5) | -349.92 | -349.96 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 1.5) | 148.80 | 148.75 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 1.5) | -112.31 | -112.30 | -0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 1.5) | 485.11 | 485.04 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.01) | 136.41 | 136.35 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.01) | -5.56 | -5.58 | 0.02 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.01) | 24.30 | 24.26 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.01) | -58.78 | -58.82 | 0.04 | 2.94 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.07125) | 109.77 | 109.75 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.07125) | 14.59 | 14.54 | 0.05 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.07125) | 4.61 | 4.61 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.07125) | -31.67 | -31.74 | 0.07 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.1325) | 82.35 | 82.31 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.1325) | 31.15 | 31.15 | 0.00 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.1325) | -11.40 | -11.42 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.1325) | -3.23 | -3.29 | 0.06 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.255) | 29.46 | 29.43 | 0.03 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.255) | 57.80 | 57.72 | 0.07 | 2.89 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.255) | -36.64 | -36.67 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.255) | 52.47 | 52.46 | 0.02 | 2.62 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.5) | -62.96 | -63.04 | 0.08 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.5) | 92.87 | 92.87 | -0.00 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.5) | -68.83 | -68.87 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.5) | 153.18 | 153.14 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.75) | -143.05 | -143.09 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.75) | 115.70 | 115.64 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.75) | -88.78 | -88.84 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.75) | 245.15 | 245.10 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 1) | -214.39 | -214.44 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 1) | 131.41 | 131.37 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 1) | -101.78 | -101.80 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 1) | 327.44 | 327.40 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 1.5) | -340.51 | -340.52 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 1.5) | 150.19 | 150.19 | 0.00 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 1.5) | -115.28 | -115.30 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 1.5) | 473.90 | 473.83 | 0.06 | 3.00 | pass |

## sky130_fd_sc_hd__dfbbn_1 between grid points

This section is kept from the previous report, because the growth's result is not under the build folder of this run. Its off-grid values were compared with the tables that the growth wrote, not with the library checked above.

`itwin grow --cells sky130_fd_sc_hd__dfbbn_1 --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2 --workers 2` at commit 3a51436c0708 (2026-12-21T01:24:46Z to 2026-12-21T03:12:59Z, 6 cores) placed the index points of each axis from line scans, characterised the cell on them, then ran the independent searches at the centre of every cell of the grid and compared them with the written table interpolated bilinearly. Where a centre missed B, the midpoints of that cell's four edges were searched as well, and each interval whose edge midpoint missed was split, or the axis with the larger edge error where none missed, and the cell was characterised again on the grown grid in a full pass.

### Placement of D

Each axis was scanned at the first and last index of the other axis, at points spaced geometrically from the fastest ramp, with the independent setup and hold of both pairings searched to 0.01 ps. At every inner scan point the demand is the largest |f''| / B over the four tables and both lines, where f'' is the second difference of neighbouring results and B the bound of the least of them. Points were placed between the kit's own index points so that h^2 |f''| / 8 stays below B / 2 in every interval of length h, with the demand linear between scan points, as few as that allows and spread evenly, at most 24 points per axis.

Along the clock transition at 0.01, 1.5 ns of the other axis (1550 probes). The largest step that the rule allows at a point is 2 / sqrt(demand).

| Scan point (ns) | Demand (1/ns^2) | Largest step (ns) |
|---|---|---|
| 0.01577 | 866.2 | 0.0680 |
| 0.024869 | 716.0 | 0.0747 |
| 0.039217 | 546.1 | 0.0856 |
| 0.061845 | 239.4 | 0.1293 |
| 0.097529 | 158.5 | 0.1588 |
| 0.153801 | 120.4 | 0.1823 |
| 0.242541 | 155.3 | 0.1605 |
| 0.382483 | 220.9 | 0.1346 |
| 0.603168 | 132.9 | 0.1735 |
| 0.951185 | 68.6 | 0.2415 |

Placed clock transition index (11 points, kit's own and added): 0.01, 0.0637, 0.1669, 0.2862, 0.3926, 0.5, 0.6483, 0.8236, 1.0274, 1.2637, 1.5 ns.

Along the data transition at 0.01, 1.5 ns of the other axis (1286 probes). The largest step that the rule allows at a point is 2 / sqrt(demand).

| Scan point (ns) | Demand (1/ns^2) | Largest step (ns) |
|---|---|---|
| 0.01577 | 1496.4 | 0.0517 |
| 0.024869 | 677.3 | 0.0768 |
| 0.039217 | 1108.3 | 0.0601 |
| 0.061845 | 1257.8 | 0.0564 |
| 0.097529 | 610.2 | 0.0810 |
| 0.153801 | 337.7 | 0.1088 |
| 0.242541 | 188.3 | 0.1458 |
| 0.382483 | 160.5 | 0.1579 |
| 0.603168 | 120.0 | 0.1825 |
| 0.951185 | 62.6 | 0.2527 |

Placed data transition index (12 points, kit's own and added): 0.01, 0.0519, 0.0976, 0.1633, 0.2537, 0.3727, 0.5, 0.6564, 0.8312, 1.0342, 1.2671, 1.5 ns.

The constraint grid of D is 11 x 12 points. The points added to the kit's own are 0.0637, 0.1669, 0.2862, 0.3926, 0.6483, 0.8236, 1.0274, 1.2637 ns of clock transition and 0.0519, 0.0976, 0.1633, 0.2537, 0.3727, 0.6564, 0.8312, 1.0342, 1.2671 ns of data transition.

Each round of this run, with the index points it added (ns).

| Round | Pin | Grid | Off-grid values | Cells missed | Edge midpoint values | Added |
|---|---|---|---|---|---|---|
| 0 | D | 11 x 12 | 440 | 0 | 0 | none |

The worst difference of each table at the cell centres of the last round, the table interpolated minus the search. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Centres | Worst difference | At | Bound there | Misses |
|---|---|---|---|---|---|---|---|---|
| D | hold_falling | fall_constraint | A | 110 | -0.86 | (0.57415, 0.03095) | 2.00 | 0 |
| D | hold_falling | rise_constraint | B | 110 | 0.86 | (0.03685, 0.3132) | 2.00 | 0 |
| D | setup_falling | fall_constraint | B | 110 | 0.78 | (0.57415, 0.03095) | 2.00 | 0 |
| D | setup_falling | rise_constraint | A | 110 | -1.17 | (0.03685, 0.3132) | 3.00 | 0 |

The line-scan values lie on the outer grid lines, where a curvature that the cell centres hide (the two axes bending opposite ways) still shows. The worst difference of each table against the table of the last round, the table interpolated minus the scan. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Scan values | Worst difference | At | Bound there | Misses |
|---|---|---|---|---|---|---|---|---|
| D | hold_falling | fall_constraint | A | 48 | -1.56 | (0.01, 0.097529) | 3.00 | 0 |
| D | hold_falling | rise_constraint | B | 48 | -0.63 | (0.951185, 1.5) | 3.00 | 0 |
| D | setup_falling | fall_constraint | B | 48 | -0.69 | (1.5, 0.603168) | 2.44 | 0 |
| D | setup_falling | rise_constraint | A | 48 | 0.68 | (0.603168, 1.5) | 2.00 | 0 |

## sky130_fd_sc_hd__dfrtp_4 between grid points

This section is kept from the previous report, because the growth's result is not under the build folder of this run. Its off-grid values were compared with the tables that the growth wrote, not with the library checked above.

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
