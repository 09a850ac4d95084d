# Direct-run verification at tt_025C_1v80

Every written setup and hold value was compared with a fresh sweep of direct ngspice runs from 4 ps below to 4 ps above it in 0.5 ps steps, offset by 0.25 ps from the value itself. The other data edge sat at F and the criterion was the 10% pushout against t0, both simulated again for the sweep. The crossing is where the output delay reaches its limit, interpolated between the last failing and the first passing probe. The difference is the written value minus the crossing, so a negative difference is optimistic. The bound B is the tighter of 3 ps and the larger of 5% and 2 ps. It was written by `itwin verify --report-only --split --corners tt_025C_1v80 ff_n40C_1v95` from the runs named below.

## sky130_fd_sc_hd__dfbbn_1

| Run | Value |
|---|---|
| Command | `itwin verify --cells sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dfbbn_1 --corners tt_025C_1v80 ff_n40C_1v95 --split --jobs 4 --build /work/main/build --reports /tmp/verify-reports` |
| Commit | b5e650300c70 |
| Started | 2026-12-21T06:18:08Z |
| Finished | 2026-12-21T07:39:13Z |
| Cores | 4 |

| Run | Value |
|---|---|
| Command | `itwin verify --cells sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dfbbn_1 --corners tt_025C_1v80 ff_n40C_1v95 --split --jobs 4 --build /work/main/build --reports /tmp/verify-reports` |
| Commit | b5e650300c70 |
| Started | 2026-12-21T06:18:08Z |
| Finished | 2026-12-21T07:36:28Z |
| Cores | 4 |

| Checked | Value |
|---|---|
| Library | `lib/tt_025C_1v80/sky130_fd_sc_hd__dfbbn_1.lib` (sha256 df3e891bc7f625f6) |
| Pairings | A, B |
| Longest wall time of a run | 4866 s |

The worst difference of each written table. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Values | Worst difference | At | Bound there | Misses | Errors |
|---|---|---|---|---|---|---|---|---|---|
| D | hold_falling | fall_constraint | A | 132 | 0.07 | (0.6483, 0.0976) | 2.00 | 0 | 0 |
| D | hold_falling | rise_constraint | B | 132 | 0.07 | (0.0637, 0.3727) | 2.00 | 0 | 0 |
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
| D | hold_falling | rise_constraint | (0.01, 0.0976) | 33.83 | 33.79 | 0.04 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.0976) | 190.20 | 190.19 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.1633) | -204.94 | -204.99 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.1633) | 119.76 | 119.74 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.1633) | 16.71 | 16.72 | -0.01 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.1633) | 220.96 | 220.91 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.2537) | -247.41 | -247.42 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.2537) | 140.07 | 140.02 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.2537) | -2.22 | -2.25 | 0.02 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.2537) | 263.44 | 263.38 | 0.07 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.3727) | -301.83 | -301.84 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.3727) | 161.33 | 161.30 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.3727) | -22.62 | -22.63 | 0.00 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.3727) | 318.04 | 318.02 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.5) | -355.51 | -355.57 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.5) | 179.40 | 179.36 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.5) | -40.23 | -40.23 | 0.01 | 2.01 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.5) | 372.61 | 372.56 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.6564) | -414.75 | -414.76 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.6564) | 197.21 | 197.21 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.6564) | -57.40 | -57.46 | 0.07 | 2.87 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.6564) | 433.01 | 433.00 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 0.8312) | -474.71 | -474.75 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 0.8312) | 212.98 | 212.95 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 0.8312) | -72.53 | -72.59 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 0.8312) | 494.35 | 494.31 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 1.0342) | -538.40 | -538.41 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 1.0342) | 227.24 | 227.22 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 1.0342) | -86.04 | -86.10 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 1.0342) | 559.57 | 559.51 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 1.2671) | -605.46 | -605.48 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 1.2671) | 239.68 | 239.64 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 1.2671) | -97.48 | -97.54 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 1.2671) | 628.39 | 628.38 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.01, 1.5) | -667.67 | -667.68 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.01, 1.5) | 248.85 | 248.83 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.01, 1.5) | -105.55 | -105.61 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.01, 1.5) | 692.43 | 692.37 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.01) | -116.87 | -116.93 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.01) | 48.68 | 48.68 | 0.00 | 2.43 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.01) | 84.80 | 84.79 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.01) | 131.83 | 131.82 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.0519) | -134.29 | -134.32 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.0519) | 63.45 | 63.43 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.0519) | 68.87 | 68.85 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.0519) | 149.26 | 149.21 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.0976) | -155.01 | -155.06 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.0976) | 77.52 | 77.51 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.0976) | 55.00 | 54.97 | 0.03 | 2.75 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.0976) | 169.98 | 169.92 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.1633) | -185.66 | -185.71 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.1633) | 95.02 | 95.01 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.1633) | 38.66 | 38.63 | 0.03 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.1633) | 200.62 | 200.58 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.2537) | -228.06 | -228.10 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.2537) | 115.27 | 115.22 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.2537) | 20.08 | 20.04 | 0.04 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.2537) | 243.11 | 243.07 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.3727) | -282.17 | -282.23 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.3727) | 136.45 | 136.45 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.3727) | 0.23 | 0.16 | 0.07 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.3727) | 297.55 | 297.56 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.5) | -335.74 | -335.77 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.5) | 154.59 | 154.51 | 0.08 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.5) | -17.10 | -17.12 | 0.03 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.5) | 351.88 | 351.88 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.6564) | -394.77 | -394.79 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.6564) | 172.41 | 172.35 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.6564) | -34.25 | -34.27 | 0.02 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.6564) | 412.14 | 412.12 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 0.8312) | -454.58 | -454.61 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 0.8312) | 188.11 | 188.11 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 0.8312) | -49.35 | -49.39 | 0.04 | 2.47 | pass |
| D | setup_falling | fall_constraint | (0.0637, 0.8312) | 473.25 | 473.23 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 1.0342) | -518.09 | -518.15 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 1.0342) | 202.44 | 202.38 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 1.0342) | -62.90 | -62.94 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 1.0342) | 538.27 | 538.24 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 1.2671) | -585.09 | -585.13 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 1.2671) | 214.82 | 214.80 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 1.2671) | -74.47 | -74.47 | -0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 1.2671) | 606.94 | 606.93 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.0637, 1.5) | -647.26 | -647.29 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.0637, 1.5) | 224.07 | 224.00 | 0.08 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.0637, 1.5) | -82.60 | -82.64 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.0637, 1.5) | 670.83 | 670.78 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.01) | -79.60 | -79.66 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.01) | -3.27 | -3.31 | 0.04 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.01) | 131.44 | 131.45 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.01) | 94.57 | 94.56 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.0519) | -97.03 | -97.04 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.0519) | 11.49 | 11.43 | 0.07 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.0519) | 115.59 | 115.60 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.0519) | 111.99 | 111.95 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.0976) | -117.67 | -117.72 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.0976) | 25.49 | 25.45 | 0.04 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.0976) | 101.33 | 101.32 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.0976) | 132.71 | 132.68 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.1633) | -148.13 | -148.14 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.1633) | 42.95 | 42.94 | 0.01 | 2.15 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.1633) | 84.60 | 84.57 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.1633) | 163.28 | 163.24 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.2537) | -190.03 | -190.06 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.2537) | 63.16 | 63.12 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.2537) | 66.10 | 66.09 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.2537) | 205.42 | 205.40 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.3727) | -243.64 | -243.69 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.3727) | 84.44 | 84.37 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.3727) | 46.67 | 46.60 | 0.07 | 2.33 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.3727) | 259.33 | 259.34 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.5) | -296.84 | -296.90 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.5) | 102.51 | 102.44 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.5) | 29.71 | 29.69 | 0.02 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.5) | 313.25 | 313.23 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.6564) | -355.57 | -355.62 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.6564) | 120.35 | 120.31 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.6564) | 12.94 | 12.88 | 0.06 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.6564) | 373.09 | 373.06 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 0.8312) | -415.10 | -415.14 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 0.8312) | 136.14 | 136.10 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 0.8312) | -2.05 | -2.07 | 0.02 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 0.8312) | 433.72 | 433.72 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 1.0342) | -478.39 | -478.39 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 1.0342) | 150.49 | 150.41 | 0.08 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 1.0342) | -15.56 | -15.55 | -0.00 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 1.0342) | 498.28 | 498.27 | 0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 1.2671) | -545.13 | -545.14 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 1.2671) | 162.90 | 162.88 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 1.2671) | -27.07 | -27.07 | 0.00 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 1.2671) | 566.56 | 566.52 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.1669, 1.5) | -607.12 | -607.13 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.1669, 1.5) | 172.10 | 172.09 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.1669, 1.5) | -35.22 | -35.27 | 0.06 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.1669, 1.5) | 629.99 | 630.00 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.01) | -39.37 | -39.42 | 0.05 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.01) | -63.51 | -63.54 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.01) | 184.96 | 184.95 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.01) | 55.97 | 55.98 | -0.01 | 2.80 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.0519) | -56.95 | -57.02 | 0.07 | 2.85 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.0519) | -48.66 | -48.70 | 0.04 | 2.43 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.0519) | 169.26 | 169.22 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.0519) | 73.47 | 73.46 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.0976) | -77.60 | -77.60 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.0976) | -34.58 | -34.65 | 0.07 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.0976) | 155.02 | 155.02 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.0976) | 94.05 | 94.05 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.1633) | -107.77 | -107.77 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.1633) | -17.07 | -17.14 | 0.07 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.1633) | 137.91 | 137.91 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.1633) | 124.32 | 124.31 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.2537) | -149.43 | -149.44 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.2537) | 3.19 | 3.13 | 0.06 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.2537) | 119.53 | 119.46 | 0.07 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.2537) | 166.06 | 166.04 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.3727) | -202.64 | -202.70 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.3727) | 24.47 | 24.46 | 0.01 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.3727) | 100.10 | 100.09 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.3727) | 219.68 | 219.62 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.5) | -255.56 | -255.56 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.5) | 42.63 | 42.59 | 0.04 | 2.13 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.5) | 83.45 | 83.40 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.5) | 273.13 | 273.13 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.6564) | -313.87 | -313.94 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.6564) | 60.49 | 60.48 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.6564) | 66.90 | 66.89 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.6564) | 332.62 | 332.60 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 0.8312) | -373.03 | -373.07 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 0.8312) | 76.30 | 76.30 | -0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 0.8312) | 52.23 | 52.23 | 0.01 | 2.61 | pass |
| D | setup_falling | fall_constraint | (0.2862, 0.8312) | 392.86 | 392.81 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 1.0342) | -435.87 | -435.94 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 1.0342) | 90.68 | 90.65 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 1.0342) | 38.95 | 38.95 | -0.00 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 1.0342) | 456.97 | 456.92 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 1.2671) | -502.26 | -502.30 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 1.2671) | 103.20 | 103.14 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 1.2671) | 27.62 | 27.56 | 0.06 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 1.2671) | 524.73 | 524.70 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.2862, 1.5) | -563.88 | -563.95 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.2862, 1.5) | 112.43 | 112.40 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.2862, 1.5) | 19.41 | 19.39 | 0.02 | 2.00 | pass |
| D | setup_falling | fall_constraint | (0.2862, 1.5) | 587.81 | 587.78 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.01) | -7.10 | -7.13 | 0.02 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.01) | -113.04 | -113.03 | -0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.01) | 228.32 | 228.28 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.01) | 24.96 | 24.89 | 0.07 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.0519) | -24.99 | -25.06 | 0.07 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.0519) | -98.04 | -98.09 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.0519) | 212.77 | 212.73 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.0519) | 42.62 | 42.57 | 0.04 | 2.13 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.0976) | -45.91 | -45.91 | -0.00 | 2.30 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.0976) | -84.02 | -84.06 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.0976) | 198.71 | 198.70 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.0976) | 63.28 | 63.28 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.1633) | -76.22 | -76.26 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.1633) | -66.53 | -66.54 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.1633) | 181.77 | 181.76 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.1633) | 93.53 | 93.53 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.2537) | -117.93 | -118.00 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.2537) | -46.13 | -46.19 | 0.07 | 2.31 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.2537) | 163.38 | 163.32 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.2537) | 135.32 | 135.26 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.3727) | -171.03 | -171.08 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.3727) | -24.74 | -24.76 | 0.02 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.3727) | 144.33 | 144.29 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.3727) | 188.60 | 188.59 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.5) | -223.69 | -223.71 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.5) | -6.55 | -6.58 | 0.03 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.5) | 127.86 | 127.84 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.5) | 241.85 | 241.82 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.6564) | -281.83 | -281.85 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.6564) | 11.42 | 11.34 | 0.08 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.6564) | 111.68 | 111.62 | 0.07 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.6564) | 301.03 | 301.00 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 0.8312) | -340.72 | -340.73 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 0.8312) | 27.21 | 27.17 | 0.04 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 0.8312) | 97.28 | 97.24 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 0.8312) | 360.91 | 360.91 | 0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 1.0342) | -403.32 | -403.35 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 1.0342) | 41.56 | 41.52 | 0.04 | 2.08 | pass |
| D | hold_falling | rise_constraint | (0.3926, 1.0342) | 84.30 | 84.23 | 0.07 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 1.0342) | 424.76 | 424.70 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 1.2671) | -469.44 | -469.46 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 1.2671) | 54.04 | 54.01 | 0.03 | 2.70 | pass |
| D | hold_falling | rise_constraint | (0.3926, 1.2671) | 73.08 | 73.03 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 1.2671) | 492.14 | 492.15 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.3926, 1.5) | -530.80 | -530.87 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.3926, 1.5) | 63.32 | 63.27 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.3926, 1.5) | 64.99 | 64.98 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.3926, 1.5) | 554.92 | 554.90 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.01) | 22.82 | 22.80 | 0.02 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.01) | -157.49 | -157.56 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.01) | 267.62 | 267.56 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.01) | -4.34 | -4.34 | 0.00 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.0519) | 4.69 | 4.68 | 0.01 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.0519) | -142.49 | -142.51 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.0519) | 252.07 | 252.04 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.0519) | 13.71 | 13.65 | 0.05 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.0976) | -16.48 | -16.54 | 0.06 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.0976) | -128.47 | -128.49 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.0976) | 238.24 | 238.22 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.0976) | 34.64 | 34.64 | 0.00 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.1633) | -47.24 | -47.24 | 0.01 | 2.36 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.1633) | -110.90 | -110.96 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.1633) | 221.56 | 221.54 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.1633) | 65.13 | 65.12 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.2537) | -89.16 | -89.20 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.2537) | -90.47 | -90.52 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.2537) | 203.21 | 203.18 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.2537) | 107.00 | 106.95 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.3727) | -142.24 | -142.25 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.3727) | -68.97 | -68.99 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.3727) | 184.45 | 184.46 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.3727) | 160.24 | 160.18 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.5) | -194.73 | -194.76 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.5) | -50.73 | -50.75 | 0.02 | 2.54 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.5) | 168.30 | 168.29 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.5) | 213.28 | 213.22 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.6564) | -252.73 | -252.75 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.6564) | -32.70 | -32.76 | 0.06 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.6564) | 152.35 | 152.32 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.6564) | 272.21 | 272.16 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 0.8312) | -311.38 | -311.42 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 0.8312) | -16.85 | -16.92 | 0.07 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 0.8312) | 138.20 | 138.18 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 0.8312) | 331.81 | 331.80 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 1.0342) | -373.79 | -373.80 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 1.0342) | -2.50 | -2.57 | 0.07 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 1.0342) | 125.43 | 125.43 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 1.0342) | 395.33 | 395.29 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 1.2671) | -439.61 | -439.67 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 1.2671) | 9.98 | 9.91 | 0.07 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 1.2671) | 114.46 | 114.46 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 1.2671) | 462.50 | 462.44 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.5, 1.5) | -500.83 | -500.89 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.5, 1.5) | 19.17 | 19.13 | 0.04 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.5, 1.5) | 106.62 | 106.56 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.5, 1.5) | 524.98 | 524.94 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.01) | 60.55 | 60.48 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.01) | -212.02 | -212.05 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.01) | 316.29 | 316.24 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.01) | -41.45 | -41.49 | 0.04 | 2.07 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.0519) | 42.51 | 42.44 | 0.07 | 2.13 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.0519) | -196.86 | -196.89 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.0519) | 300.82 | 300.78 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.0519) | -23.32 | -23.38 | 0.06 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.0976) | 20.95 | 20.88 | 0.07 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.0976) | -182.83 | -182.87 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.0976) | 287.23 | 287.20 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.0976) | -1.99 | -2.00 | 0.01 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.1633) | -10.28 | -10.34 | 0.06 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.1633) | -165.32 | -165.36 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.1633) | 270.89 | 270.89 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.1633) | 28.91 | 28.89 | 0.02 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.2537) | -52.62 | -52.69 | 0.06 | 2.63 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.2537) | -144.81 | -144.85 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.2537) | 252.79 | 252.73 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.2537) | 71.12 | 71.05 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.3727) | -105.78 | -105.82 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.3727) | -123.13 | -123.17 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.3727) | 234.36 | 234.32 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.3727) | 124.33 | 124.26 | 0.07 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.5) | -158.20 | -158.27 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.5) | -104.78 | -104.81 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.5) | 218.54 | 218.52 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.5) | 177.19 | 177.15 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.6564) | -216.11 | -216.16 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.6564) | -86.69 | -86.70 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.6564) | 202.86 | 202.84 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.6564) | 235.89 | 235.91 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 0.8312) | -274.59 | -274.63 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 0.8312) | -70.77 | -70.79 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 0.8312) | 189.00 | 188.98 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 0.8312) | 295.32 | 295.26 | 0.07 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 1.0342) | -336.72 | -336.76 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 1.0342) | -56.42 | -56.42 | 0.01 | 2.82 | pass |
| D | hold_falling | rise_constraint | (0.6483, 1.0342) | 176.50 | 176.50 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 1.0342) | 358.41 | 358.41 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 1.2671) | -402.30 | -402.36 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 1.2671) | -43.94 | -43.97 | 0.03 | 2.20 | pass |
| D | hold_falling | rise_constraint | (0.6483, 1.2671) | 165.84 | 165.81 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 1.2671) | 425.23 | 425.19 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.6483, 1.5) | -463.26 | -463.33 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.6483, 1.5) | -34.74 | -34.79 | 0.05 | 2.00 | pass |
| D | hold_falling | rise_constraint | (0.6483, 1.5) | 158.14 | 158.14 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.6483, 1.5) | 487.37 | 487.34 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.01) | 100.79 | 100.74 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.01) | -269.68 | -269.68 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.01) | 367.93 | 367.89 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.01) | -81.45 | -81.46 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.0519) | 82.97 | 82.96 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.0519) | -254.36 | -254.42 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.0519) | 352.46 | 352.46 | -0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.0519) | -63.56 | -63.55 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.0976) | 61.44 | 61.38 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.0976) | -240.40 | -240.41 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.0976) | 339.10 | 339.09 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.0976) | -41.86 | -41.92 | 0.06 | 2.09 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.1633) | 29.77 | 29.74 | 0.03 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.1633) | -222.90 | -222.90 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.1633) | 323.11 | 323.12 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.1633) | -10.50 | -10.51 | 0.01 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.2537) | -13.02 | -13.06 | 0.04 | 2.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.2537) | -202.33 | -202.36 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.2537) | 305.39 | 305.36 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.2537) | 32.01 | 32.00 | 0.01 | 2.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.3727) | -66.38 | -66.39 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.3727) | -180.49 | -180.56 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.3727) | 287.15 | 287.14 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.3727) | 85.40 | 85.37 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.5) | -118.85 | -118.87 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.5) | -161.98 | -162.05 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.5) | 271.78 | 271.74 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.5) | 138.22 | 138.19 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.6564) | -176.67 | -176.74 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.6564) | -143.76 | -143.78 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.6564) | 256.40 | 256.41 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.6564) | 196.78 | 196.78 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 0.8312) | -235.05 | -235.06 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 0.8312) | -127.70 | -127.74 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 0.8312) | 242.81 | 242.81 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 0.8312) | 255.90 | 255.92 | -0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 1.0342) | -296.98 | -296.99 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 1.0342) | -113.26 | -113.29 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 1.0342) | 230.63 | 230.59 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 1.0342) | 318.78 | 318.76 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 1.2671) | -362.34 | -362.35 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 1.2671) | -100.76 | -100.82 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 1.2671) | 220.16 | 220.16 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 1.2671) | 385.22 | 385.19 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (0.8236, 1.5) | -423.09 | -423.08 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (0.8236, 1.5) | -91.62 | -91.66 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (0.8236, 1.5) | 212.75 | 212.71 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (0.8236, 1.5) | 447.05 | 447.00 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.01) | 143.44 | 143.41 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.01) | -329.75 | -329.77 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.01) | 422.23 | 422.21 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.01) | -123.87 | -123.93 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.0519) | 125.94 | 125.93 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.0519) | -314.36 | -314.44 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.0519) | 406.76 | 406.72 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.0519) | -106.21 | -106.24 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.0976) | 104.59 | 104.56 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.0976) | -300.39 | -300.42 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.0976) | 393.64 | 393.58 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.0976) | -84.69 | -84.71 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.1633) | 72.80 | 72.75 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.1633) | -282.88 | -282.92 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.1633) | 377.97 | 377.96 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.1633) | -52.97 | -52.97 | 0.01 | 2.65 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.2537) | 29.52 | 29.50 | 0.02 | 2.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.2537) | -262.38 | -262.41 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.2537) | 360.57 | 360.57 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.2537) | -9.94 | -9.96 | 0.02 | 2.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.3727) | -24.08 | -24.09 | 0.01 | 2.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.3727) | -240.47 | -240.54 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.3727) | 342.65 | 342.61 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.3727) | 43.65 | 43.61 | 0.04 | 2.18 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.5) | -76.66 | -76.66 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.5) | -221.88 | -221.90 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.5) | 327.55 | 327.55 | -0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.5) | 96.45 | 96.45 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.6564) | -134.54 | -134.57 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.6564) | -203.41 | -203.44 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.6564) | 312.66 | 312.62 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.6564) | 154.98 | 154.95 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 0.8312) | -192.82 | -192.84 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 0.8312) | -187.22 | -187.25 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 0.8312) | 299.31 | 299.31 | 0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 0.8312) | 213.93 | 213.92 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 1.0342) | -254.57 | -254.61 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 1.0342) | -172.64 | -172.68 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 1.0342) | 287.40 | 287.33 | 0.07 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 1.0342) | 276.51 | 276.49 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 1.2671) | -319.71 | -319.78 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 1.2671) | -160.13 | -160.15 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 1.2671) | 277.17 | 277.14 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 1.2671) | 342.62 | 342.60 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.0274, 1.5) | -380.32 | -380.31 | -0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.0274, 1.5) | -150.90 | -150.96 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.0274, 1.5) | 269.91 | 269.89 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.0274, 1.5) | 404.12 | 404.10 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.01) | 189.07 | 189.02 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.01) | -392.57 | -392.58 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.01) | 479.57 | 479.55 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.01) | -169.10 | -169.15 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.0519) | 171.80 | 171.73 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.0519) | -377.10 | -377.18 | 0.08 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.0519) | 464.02 | 464.01 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.0519) | -151.68 | -151.74 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.0976) | 150.71 | 150.66 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.0976) | -363.12 | -363.18 | 0.06 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.0976) | 451.05 | 451.04 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.0976) | -130.41 | -130.45 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.1633) | 118.97 | 118.93 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.1633) | -345.67 | -345.70 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.1633) | 435.76 | 435.75 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.1633) | -98.59 | -98.62 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.2537) | 75.38 | 75.33 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.2537) | -325.19 | -325.22 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.2537) | 418.78 | 418.76 | 0.03 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.2537) | -55.19 | -55.20 | 0.01 | 2.76 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.3727) | 21.52 | 21.46 | 0.06 | 2.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.3727) | -303.38 | -303.40 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.3727) | 401.20 | 401.14 | 0.07 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.3727) | -1.34 | -1.38 | 0.03 | 2.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.5) | -31.18 | -31.25 | 0.06 | 2.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.5) | -284.66 | -284.66 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.5) | 386.38 | 386.33 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.5) | 51.57 | 51.53 | 0.04 | 2.58 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.6564) | -89.21 | -89.27 | 0.06 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.6564) | -265.95 | -266.02 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.6564) | 371.84 | 371.82 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.6564) | 110.02 | 110.02 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 0.8312) | -147.50 | -147.55 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 0.8312) | -249.65 | -249.66 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 0.8312) | 358.87 | 358.85 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 0.8312) | 168.94 | 168.89 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 1.0342) | -209.18 | -209.23 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 1.0342) | -234.95 | -234.96 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 1.0342) | 347.17 | 347.13 | 0.04 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 1.0342) | 231.28 | 231.25 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 1.2671) | -274.24 | -274.24 | -0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 1.2671) | -222.29 | -222.31 | 0.02 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 1.2671) | 337.18 | 337.16 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 1.2671) | 297.09 | 297.08 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.2637, 1.5) | -334.62 | -334.61 | -0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.2637, 1.5) | -213.00 | -213.07 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.2637, 1.5) | 330.08 | 330.09 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.2637, 1.5) | 358.29 | 358.29 | -0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.01) | 231.72 | 231.66 | 0.07 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.01) | -449.83 | -449.86 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.01) | 532.46 | 532.40 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.01) | -211.29 | -211.34 | 0.05 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.0519) | 214.46 | 214.43 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.0519) | -434.44 | -434.45 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.0519) | 516.84 | 516.81 | 0.02 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.0519) | -194.03 | -194.05 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.0976) | 193.60 | 193.58 | 0.01 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.0976) | -420.47 | -420.48 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.0976) | 504.01 | 503.95 | 0.06 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.0976) | -173.01 | -173.03 | 0.02 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.1633) | 162.12 | 162.07 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.1633) | -403.04 | -403.04 | 0.00 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.1633) | 488.94 | 488.94 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.1633) | -141.30 | -141.32 | 0.01 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.2537) | 118.34 | 118.31 | 0.03 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.2537) | -382.56 | -382.63 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.2537) | 472.33 | 472.28 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.2537) | -97.61 | -97.64 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.3727) | 64.22 | 64.18 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.3727) | -360.85 | -360.90 | 0.05 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.3727) | 455.01 | 455.01 | -0.00 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.3727) | -43.52 | -43.58 | 0.06 | 2.18 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.5) | 11.33 | 11.33 | 0.01 | 2.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.5) | -342.07 | -342.15 | 0.08 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.5) | 440.38 | 440.39 | -0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.5) | 9.42 | 9.42 | -0.01 | 2.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.6564) | -46.77 | -46.81 | 0.04 | 2.34 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.6564) | -323.30 | -323.37 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.6564) | 426.24 | 426.23 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.6564) | 67.97 | 67.94 | 0.03 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 0.8312) | -105.15 | -105.17 | 0.02 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 0.8312) | -306.86 | -306.89 | 0.03 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 0.8312) | 413.64 | 413.58 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 0.8312) | 126.85 | 126.79 | 0.06 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 1.0342) | -166.77 | -166.82 | 0.04 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 1.0342) | -291.98 | -292.05 | 0.07 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 1.0342) | 402.13 | 402.12 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 1.0342) | 189.06 | 189.02 | 0.04 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 1.2671) | -231.69 | -231.75 | 0.05 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 1.2671) | -279.28 | -279.29 | 0.01 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 1.2671) | 392.36 | 392.34 | 0.01 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 1.2671) | 254.64 | 254.64 | 0.00 | 3.00 | pass |
| D | hold_falling | fall_constraint | (1.5, 1.5) | -292.00 | -292.01 | 0.00 | 3.00 | pass |
| D | setup_falling | rise_constraint | (1.5, 1.5) | -269.94 | -269.98 | 0.04 | 3.00 | pass |
| D | hold_falling | rise_constraint | (1.5, 1.5) | 385.48 | 385.43 | 0.05 | 3.00 | pass |
| D | setup_falling | fall_constraint | (1.5, 1.5) | 315.62 | 315.62 | -0.00 | 3.00 | pass |

## sky130_fd_sc_hd__dfrtp_4

| Run | Value |
|---|---|
| Command | `itwin verify --cells sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dfbbn_1 --corners tt_025C_1v80 ff_n40C_1v95 --split --jobs 4 --build /work/main/build --reports /tmp/verify-reports` |
| Commit | b5e650300c70 |
| Started | 2026-12-21T06:18:08Z |
| Finished | 2026-12-21T06:46:54Z |
| Cores | 4 |

| Run | Value |
|---|---|
| Command | `itwin verify --cells sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dfbbn_1 --corners tt_025C_1v80 ff_n40C_1v95 --split --jobs 4 --build /work/main/build --reports /tmp/verify-reports` |
| Commit | b5e650300c70 |
| Started | 2026-12-21T06:18:08Z |
| Finished | 2026-12-21T06:42:14Z |
| Cores | 4 |

| Checked | Value |
|---|---|
| Library | `lib/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4.lib` (sha256 71bb7995fc6e8ce8) |
| Pairings | A, B |
| Longest wall time of a run | 1726 s |

The worst difference of each written table. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Values | Worst difference | At | Bound there | Misses | Errors |
|---|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | A | 80 | 0.07 | (1, 0.255) | 2.00 | 0 | 0 |
| D | hold_rising | rise_constraint | B | 80 | 0.06 | (0.1325, 0.07125) | 2.00 | 0 | 0 |
| D | setup_rising | fall_constraint | B | 80 | 0.07 | (0.5, 0.01) | 2.00 | 0 | 0 |
| D | setup_rising | rise_constraint | A | 80 | 0.08 | (0.75, 0.1325) | 2.00 | 0 | 0 |

Every written value. Values are in ps, points in ns.

| Pin | Timing type | Table | Point | Written | Crossing | Difference | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | (0.01, 0.01) | -29.84 | -29.86 | 0.03 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.01) | 72.17 | 72.15 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.01) | -38.05 | -38.08 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.01) | 109.35 | 109.28 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.07125) | -55.62 | -55.69 | 0.07 | 2.78 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.07125) | 93.81 | 93.78 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.07125) | -59.61 | -59.64 | 0.03 | 2.98 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.07125) | 135.36 | 135.36 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.1325) | -83.90 | -83.90 | 0.00 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.1325) | 112.40 | 112.39 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.1325) | -78.12 | -78.13 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.1325) | 163.72 | 163.71 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.255) | -138.20 | -138.23 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.255) | 143.50 | 143.47 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.255) | -105.23 | -105.22 | -0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.255) | 221.46 | 221.45 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.5) | -230.31 | -230.33 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.5) | 185.92 | 185.86 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.5) | -139.69 | -139.75 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.5) | 330.99 | 330.93 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 0.75) | -307.19 | -307.18 | -0.00 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 0.75) | 214.99 | 214.95 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 0.75) | -161.64 | -161.68 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 0.75) | 428.22 | 428.17 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 1) | -373.21 | -373.23 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 1) | 235.86 | 235.79 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 1) | -175.94 | -175.99 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 1) | 514.05 | 514.01 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.01, 1.5) | -483.53 | -483.61 | 0.08 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.01, 1.5) | 262.35 | 262.35 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.01, 1.5) | -190.55 | -190.61 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.01, 1.5) | 664.23 | 664.16 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.01) | -10.62 | -10.68 | 0.06 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.01) | 49.36 | 49.35 | 0.01 | 2.47 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.01) | -20.47 | -20.52 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.01) | 88.96 | 88.92 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.07125) | -35.62 | -35.67 | 0.05 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.07125) | 71.15 | 71.15 | 0.00 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.07125) | -42.58 | -42.56 | -0.01 | 2.13 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.07125) | 114.97 | 114.98 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.1325) | -63.35 | -63.37 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.1325) | 89.98 | 89.94 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.1325) | -60.70 | -60.69 | -0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.1325) | 143.41 | 143.37 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.255) | -117.42 | -117.46 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.255) | 120.84 | 120.79 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.255) | -86.87 | -86.87 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.255) | 201.38 | 201.32 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.5) | -210.39 | -210.39 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.5) | 162.72 | 162.65 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.5) | -120.31 | -120.35 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.5) | 310.13 | 310.07 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 0.75) | -288.22 | -288.28 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 0.75) | 191.38 | 191.34 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 0.75) | -141.70 | -141.76 | 0.07 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 0.75) | 406.49 | 406.46 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 1) | -355.59 | -355.63 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 1) | 211.93 | 211.89 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 1) | -155.74 | -155.79 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 1) | 491.68 | 491.67 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.07125, 1.5) | -469.46 | -469.48 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.07125, 1.5) | 238.09 | 238.05 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.07125, 1.5) | -170.23 | -170.22 | -0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.07125, 1.5) | 641.19 | 641.15 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.01) | 7.19 | 7.12 | 0.07 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.01) | 34.20 | 34.19 | 0.01 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.01) | -9.14 | -9.13 | -0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.01) | 71.69 | 71.66 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.07125) | -18.51 | -18.53 | 0.02 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.07125) | 56.23 | 56.20 | 0.03 | 2.81 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.07125) | -31.01 | -31.08 | 0.06 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.07125) | 97.40 | 97.40 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.1325) | -45.85 | -45.92 | 0.07 | 2.29 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.1325) | 74.90 | 74.84 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.1325) | -48.98 | -49.02 | 0.04 | 2.45 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.1325) | 125.75 | 125.72 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.255) | -99.37 | -99.44 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.255) | 104.44 | 104.38 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.255) | -74.84 | -74.85 | 0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.255) | 183.57 | 183.56 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.5) | -192.81 | -192.87 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.5) | 144.36 | 144.31 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.5) | -107.42 | -107.45 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.5) | 291.54 | 291.53 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 0.75) | -271.90 | -271.97 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 0.75) | 171.97 | 171.91 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 0.75) | -128.24 | -128.31 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 0.75) | 387.49 | 387.43 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 1) | -340.92 | -340.92 | 0.00 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 1) | 191.77 | 191.72 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 1) | -141.95 | -141.99 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 1) | 472.27 | 472.23 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.1325, 1.5) | -459.34 | -459.40 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.1325, 1.5) | 216.99 | 216.96 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.1325, 1.5) | -156.02 | -156.06 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.1325, 1.5) | 621.21 | 621.15 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.01) | 36.18 | 36.13 | 0.05 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.01) | 17.25 | 17.24 | 0.01 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.01) | 5.08 | 5.06 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.01) | 44.35 | 44.35 | 0.00 | 2.22 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.07125) | 9.22 | 9.19 | 0.03 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.07125) | 39.12 | 39.11 | 0.02 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.07125) | -16.48 | -16.48 | -0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.07125) | 70.05 | 69.99 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.1325) | -18.43 | -18.49 | 0.05 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.1325) | 57.48 | 57.44 | 0.04 | 2.87 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.1325) | -34.14 | -34.15 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.1325) | 98.18 | 98.11 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.255) | -71.87 | -71.87 | 0.00 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.255) | 85.92 | 85.87 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.255) | -59.84 | -59.85 | 0.00 | 2.99 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.255) | 155.36 | 155.32 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.5) | -165.39 | -165.40 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.5) | 123.50 | 123.44 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.5) | -91.80 | -91.83 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.5) | 261.69 | 261.69 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 0.75) | -245.34 | -245.41 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 0.75) | 149.19 | 149.18 | 0.00 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 0.75) | -112.13 | -112.18 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 0.75) | 356.99 | 356.99 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 1) | -315.84 | -315.89 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 1) | 167.61 | 167.59 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 1) | -125.52 | -125.55 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 1) | 441.50 | 441.46 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.255, 1.5) | -438.64 | -438.64 | -0.00 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.255, 1.5) | 190.79 | 190.75 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.255, 1.5) | -139.33 | -139.33 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.255, 1.5) | 590.22 | 590.16 | 0.06 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.01) | 57.58 | 57.55 | 0.03 | 2.88 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.01) | 7.48 | 7.42 | 0.06 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.01) | 13.99 | 13.96 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.01) | 24.11 | 24.08 | 0.03 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.07125) | 29.93 | 29.90 | 0.03 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.07125) | 29.12 | 29.05 | 0.07 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.07125) | -7.19 | -7.19 | -0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.07125) | 49.97 | 49.92 | 0.06 | 2.50 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.1325) | 1.96 | 1.91 | 0.05 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.1325) | 47.17 | 47.13 | 0.04 | 2.36 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.1325) | -24.61 | -24.62 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.1325) | 78.02 | 77.95 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.255) | -51.56 | -51.60 | 0.04 | 2.58 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.255) | 75.22 | 75.15 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.255) | -50.31 | -50.31 | -0.00 | 2.52 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.255) | 134.66 | 134.65 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.5) | -145.07 | -145.14 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.5) | 111.78 | 111.74 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.5) | -82.03 | -82.10 | 0.07 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.5) | 239.97 | 239.90 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 0.75) | -225.50 | -225.57 | 0.08 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 0.75) | 136.59 | 136.55 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 0.75) | -102.21 | -102.21 | -0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 0.75) | 334.54 | 334.54 | 0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 1) | -296.62 | -296.66 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 1) | 154.21 | 154.15 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 1) | -115.36 | -115.41 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 1) | 418.73 | 418.69 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.3775, 1.5) | -420.99 | -421.03 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.3775, 1.5) | 175.94 | 175.90 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.3775, 1.5) | -129.07 | -129.09 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.3775, 1.5) | 567.24 | 567.23 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.01) | 74.22 | 74.19 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.01) | 0.92 | 0.92 | 0.01 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.01) | 20.00 | 19.94 | 0.06 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.01) | 7.79 | 7.71 | 0.07 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.07125) | 46.49 | 46.41 | 0.08 | 2.32 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.07125) | 22.33 | 22.29 | 0.03 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.07125) | -0.86 | -0.88 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.07125) | 33.96 | 33.89 | 0.07 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.1325) | 18.29 | 18.23 | 0.06 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.1325) | 40.22 | 40.15 | 0.06 | 2.01 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.1325) | -18.05 | -18.10 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.1325) | 62.00 | 61.99 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.255) | -35.39 | -35.45 | 0.07 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.255) | 67.95 | 67.93 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.255) | -43.75 | -43.80 | 0.05 | 2.19 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.255) | 118.33 | 118.31 | 0.02 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.5) | -128.98 | -129.01 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.5) | 104.05 | 104.01 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.5) | -75.47 | -75.52 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.5) | 222.63 | 222.58 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 0.75) | -209.56 | -209.58 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 0.75) | 128.30 | 128.28 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 0.75) | -95.49 | -95.50 | 0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 0.75) | 316.87 | 316.83 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 1) | -281.00 | -281.03 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 1) | 145.44 | 145.40 | 0.04 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 1) | -108.56 | -108.61 | 0.05 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 1) | 400.71 | 400.68 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.5, 1.5) | -406.39 | -406.40 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.5, 1.5) | 166.45 | 166.37 | 0.08 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.5, 1.5) | -122.20 | -122.22 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.5, 1.5) | 548.96 | 548.92 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.01) | 99.07 | 99.03 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.01) | -6.50 | -6.52 | 0.02 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.01) | 26.64 | 26.65 | -0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.01) | -17.92 | -17.93 | 0.01 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.07125) | 71.49 | 71.42 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.07125) | 14.44 | 14.40 | 0.04 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.07125) | 6.33 | 6.31 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.07125) | 8.88 | 8.86 | 0.02 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.1325) | 43.29 | 43.25 | 0.04 | 2.16 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.1325) | 31.94 | 31.86 | 0.08 | 2.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.1325) | -10.47 | -10.51 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.1325) | 37.24 | 37.23 | 0.01 | 2.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.255) | -10.54 | -10.60 | 0.06 | 2.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.255) | 59.28 | 59.28 | 0.00 | 2.96 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.255) | -36.17 | -36.17 | 0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.255) | 93.25 | 93.22 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.5) | -104.21 | -104.25 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.5) | 94.90 | 94.84 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.5) | -67.89 | -67.95 | 0.06 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.5) | 196.07 | 196.04 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 0.75) | -184.95 | -184.96 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 0.75) | 118.52 | 118.45 | 0.08 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 0.75) | -87.83 | -87.84 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 0.75) | 289.49 | 289.45 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 1) | -256.63 | -256.67 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 1) | 135.03 | 135.00 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 1) | -100.82 | -100.84 | 0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 1) | 372.84 | 372.83 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (0.75, 1.5) | -383.03 | -383.09 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (0.75, 1.5) | 155.08 | 155.06 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (0.75, 1.5) | -114.38 | -114.39 | 0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (0.75, 1.5) | 520.71 | 520.66 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.01) | 116.10 | 116.06 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.01) | -9.08 | -9.09 | 0.01 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.01) | 28.67 | 28.67 | -0.00 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.01) | -36.20 | -36.25 | 0.05 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.07125) | 88.83 | 88.81 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.07125) | 11.55 | 11.48 | 0.06 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.07125) | 8.67 | 8.64 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.07125) | -9.17 | -9.20 | 0.03 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.1325) | 60.86 | 60.84 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.1325) | 28.65 | 28.61 | 0.04 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.1325) | -7.81 | -7.87 | 0.06 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.1325) | 19.35 | 19.32 | 0.03 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.255) | 7.19 | 7.12 | 0.07 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.255) | 55.76 | 55.73 | 0.04 | 2.79 | pass |
| D | hold_rising | rise_constraint | (1, 0.255) | -33.36 | -33.41 | 0.05 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.255) | 75.29 | 75.24 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.5) | -86.40 | -86.45 | 0.05 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.5) | 91.08 | 91.06 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.5) | -65.31 | -65.33 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.5) | 177.16 | 177.15 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 0.75) | -167.22 | -167.25 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 0.75) | 114.30 | 114.28 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 0.75) | -85.18 | -85.21 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 0.75) | 269.94 | 269.95 | -0.00 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 1) | -239.13 | -239.13 | -0.00 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 1) | 130.49 | 130.46 | 0.02 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 1) | -98.18 | -98.17 | -0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 1) | 352.88 | 352.87 | 0.01 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1, 1.5) | -365.99 | -366.03 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1, 1.5) | 150.05 | 149.99 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1, 1.5) | -111.67 | -111.69 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1, 1.5) | 500.24 | 500.17 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.01) | 128.05 | 128.00 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.01) | -8.45 | -8.48 | 0.03 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.01) | 27.58 | 27.59 | -0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.01) | -49.40 | -49.45 | 0.05 | 2.47 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.07125) | 101.10 | 101.09 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.07125) | 11.86 | 11.83 | 0.03 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.07125) | 7.81 | 7.77 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.07125) | -22.29 | -22.33 | 0.03 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.1325) | 73.44 | 73.38 | 0.06 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.1325) | 28.73 | 28.68 | 0.05 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.1325) | -8.44 | -8.47 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.1325) | 6.22 | 6.20 | 0.03 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.255) | 20.00 | 19.94 | 0.06 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.255) | 55.53 | 55.51 | 0.02 | 2.78 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.255) | -33.83 | -33.87 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.255) | 62.08 | 62.06 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.5) | -73.35 | -73.35 | 0.00 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.5) | 90.76 | 90.73 | 0.03 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.5) | -65.94 | -65.93 | -0.00 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.5) | 163.33 | 163.30 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 0.75) | -154.09 | -154.12 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 0.75) | 113.75 | 113.68 | 0.07 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 0.75) | -85.81 | -85.85 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 0.75) | 255.71 | 255.64 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 1) | -226.07 | -226.10 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 1) | 129.62 | 129.62 | 0.01 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 1) | -98.81 | -98.80 | -0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 1) | 338.25 | 338.22 | 0.03 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.25, 1.5) | -353.32 | -353.33 | 0.01 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.25, 1.5) | 148.80 | 148.75 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.25, 1.5) | -112.31 | -112.32 | 0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.25, 1.5) | 485.11 | 485.04 | 0.07 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.01) | 136.33 | 136.26 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.01) | -5.56 | -5.58 | 0.02 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.01) | 24.30 | 24.26 | 0.04 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.01) | -58.78 | -58.82 | 0.04 | 2.94 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.07125) | 109.69 | 109.66 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.07125) | 14.59 | 14.54 | 0.05 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.07125) | 4.61 | 4.60 | 0.01 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.07125) | -31.67 | -31.74 | 0.07 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.1325) | 82.27 | 82.20 | 0.07 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.1325) | 31.15 | 31.15 | 0.00 | 2.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.1325) | -11.40 | -11.42 | 0.02 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.1325) | -3.23 | -3.29 | 0.06 | 2.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.255) | 29.15 | 29.14 | 0.01 | 2.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.255) | 57.80 | 57.72 | 0.07 | 2.89 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.255) | -36.64 | -36.67 | 0.03 | 2.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.255) | 52.47 | 52.46 | 0.02 | 2.62 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.5) | -63.75 | -63.79 | 0.04 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.5) | 92.87 | 92.87 | -0.00 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.5) | -68.83 | -68.87 | 0.04 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.5) | 153.18 | 153.14 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 0.75) | -144.39 | -144.42 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 0.75) | 115.70 | 115.64 | 0.06 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 0.75) | -88.86 | -88.85 | -0.01 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 0.75) | 245.15 | 245.10 | 0.05 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 1) | -216.36 | -216.39 | 0.03 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 1) | 131.41 | 131.37 | 0.05 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 1) | -101.78 | -101.80 | 0.02 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 1) | 327.44 | 327.40 | 0.04 | 3.00 | pass |
| D | hold_rising | fall_constraint | (1.5, 1.5) | -343.83 | -343.85 | 0.02 | 3.00 | pass |
| D | setup_rising | rise_constraint | (1.5, 1.5) | 150.19 | 150.19 | 0.00 | 3.00 | pass |
| D | hold_rising | rise_constraint | (1.5, 1.5) | -115.28 | -115.32 | 0.03 | 3.00 | pass |
| D | setup_rising | fall_constraint | (1.5, 1.5) | 473.90 | 473.83 | 0.06 | 3.00 | pass |

## sky130_fd_sc_hd__dfbbn_1 between grid points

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

This section is kept from the previous report, because the growth's result is not under the build folder of this run.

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
