# Dependent setup and hold at tt_025C_1v80

This report gives the setup and hold of each cell at its study point, measured independently and dependently on the extracted netlist and on the plain kit netlist. It was written by `itwin study` from the result files of the runs named below.

## sky130_fd_sc_hd__dfbbn_1

The values of this cell were measured by the run below.

| Run | Value |
|---|---|
| Command | `itwin characterise --cells sky130_fd_sc_hd__dfbbn_1 --corners tt_025C_1v80 --jobs 1 --no-liberty --build build --netlists build/extracted --cells-file cells.toml --study --workers 2` |
| Commit | 13e59f373358 |
| Started | 2026-12-21T17:12:24Z |
| Finished | 2026-12-21T18:59:28Z |
| Cores | 8 |

### Pin D

The study point of pin D is the centre point of the kit's constraint grid, a clock transition of 0.5 ns and a data transition of 0.5 ns.

The table below follows Table 1 of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" (Section IV). Pairing A gives setup_rise and hold_fall, pairing B gives setup_fall and hold_rise. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|---|
| hold_fall | A | -194.73 | 536.92 | error | error |
| hold_rise | B | 168.31 | 527.96 | error | error |
| setup_fall | B | 213.28 | 678.69 | error | error |
| setup_rise | A | -50.73 | 696.70 | error | error |

Every search of the study point runs in the open phase, with the setup edge after the opposite clock edge. The written hold is the larger of that and the hold of the closed phase, searched with the setup edge before the opposite clock edge, which then comes F before the capturing edge. Values are in ps.

| Constraint | Pairing | Open phase | Closed phase | Written |
|---|---|---|---|---|
| hold_fall | A | -194.73 | -194.73 | -194.73 |
| hold_rise | B | 168.31 | 168.38 | 168.38 |

The plain netlist comparison of pairing A ended in an error, so its columns read error: sky130_fd_sc_hd__dfbbn_1 D tt_025C_1v80 plain netlist pairing A: output delay still moves after 8 doublings of the skews, to 426667 ps

The plain netlist comparison of pairing B ended in an error, so its columns read error: sky130_fd_sc_hd__dfbbn_1 D tt_025C_1v80 plain netlist pairing B: output delay still moves after 8 doublings of the skews, to 426667 ps

The independent searches held the other edge at F, at least R and a full data ramp beyond every probe of the searched edge, and t0 was simulated with both edges at F. The dependent setup was searched with the hold edge at the independent hold, and the dependent hold with the setup edge at the independent setup. Each dependent search used its own reference delay, recomputed with that edge in place and the searched edge a full data ramp beyond it. Values are in ps.

| Pairing | Netlist | Relaxed skew R | Fixed edge F | t0 at F | t0 of dependent setup | t0 of dependent hold |
|---|---|---|---|---|---|---|
| A | extracted | 833.33 | 2800.00 | 672.88 | 740.21 | 740.13 |
| A | plain | error | error | none (still) | none (still) | none (still) |
| B | extracted | 1666.67 | 3333.33 | 761.11 | 837.10 | 835.25 |
| B | plain | error | error | none (still) | none (still) | none (still) |

The sums follow Table 2 of the same section. Values are in ps.

| Sum | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|
| hold_fall + setup_rise | -245.46 | 1233.62 | error | error |
| hold_rise + setup_fall | 381.59 | 1206.65 | error | error |

#### Margin sweeps and the least setup plus hold sum

The margin sweeps follow Section IV of "Methodology of calculating dependent timing constraints for libraries of standard digital cells". In the Dependent-Setup mode the hold edge is placed at the independent hold plus a margin and the setup is searched; in the Dependent-Hold mode the setup edge is placed at the independent setup plus a margin and the hold is searched. Every search is judged against t0 at F, as the independent ones are, so every result is a point of the same setup-hold contour. The plain dependent values above are judged against a reference recomputed with the restrained edge in place, so they do not lie on it.

The first margin is 1 ps per ns of full data ramp and at least 1 ps, 1.00 ps here. It doubles at most 10 times, until a doubling moves the result by less than 1 ps. Around the step with the least sum, 7 more contour points of each mode fill the contour between that step's two neighbours. A hyperbola is fitted there to the sum against the difference of hold and setup, and the least sum is taken where the contour's slope is -1. The least-sum pair is the contour point searched at the fitted value of the restrained edge. A direct run in that search's window must pass at the pair and fail with either edge 3 ps short.

The table below gives the values at the least-sum step of each mode and the least-sum pair, beside the independent and dependent values as in Table 1. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Dependent-Setup least step | Dependent-Hold least step | Least-sum pair |
|---|---|---|---|---|---|---|
| hold_fall | A | -194.73 | 536.92 | 61.35 | -24.71 | 95.78 |
| hold_rise | B | 168.31 | 527.96 | 296.31 | 274.43 | 283.03 |
| setup_fall | B | 213.28 | 678.69 | 319.99 | 341.20 | 332.10 |
| setup_rise | A | -50.73 | 696.70 | 371.03 | 461.27 | 336.12 |

The sums as in Table 2. Values are in ps.

| Sum | Independent | Dependent | Dependent-Setup least step | Dependent-Hold least step | Least-sum pair |
|---|---|---|---|---|---|
| hold_fall + setup_rise | -245.46 | 1233.62 | 432.38 | 436.56 | 431.89 |
| hold_rise + setup_fall | 381.59 | 1206.65 | 616.30 | 615.63 | 615.13 |

The window of D is the least sum of the Dependent-Hold sweep, as equation 7 of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" gives it for a data input. Values are in ps.

| Pairing | Margin | Window |
|---|---|---|
| A | 512.00 | 436.56 |
| B | 128.00 | 615.63 |

The contour searches run with the tighter settings of the dependent searches (reltol 5e-06, chgtol 5e-19), so t0 and the independent setup and hold are simulated again with those settings at the study point, and the margins are added to those values. Values are in ps.

| Pairing | t0 at F | t0 for the contour | Independent setup | Setup for the contour | Independent hold | Hold for the contour |
|---|---|---|---|---|---|---|
| A | 672.88 | 672.88 | -50.73 | -50.73 | -194.73 | -194.65 |
| B | 761.11 | 761.11 | 213.28 | 213.20 | 168.31 | 168.31 |

Each sweep stops where a doubling moves its result by less than 1 ps (settled) or after its last doubling (cap). A sweep that stopped at its cap is not converged, whatever its last result. The last result is also given as its distance from the independent value of its own edge. Values are in ps.

| Pairing | Mode | Margins | Stopped at | Last move | Last result from independent | Least-sum margin | Least sum |
|---|---|---|---|---|---|---|---|
| A | Dependent-Setup | 11 | cap of 10 doublings | 181.02 | 0.08 | 256.00 | 432.38 |
| A | Dependent-Hold | 11 | cap of 10 doublings | 169.92 | 0.02 | 512.00 | 436.56 |
| B | Dependent-Setup | 11 | settled | 0.00 | -0.03 | 128.00 | 616.30 |
| B | Dependent-Hold | 11 | cap of 10 doublings | 1.53 | 0.02 | 128.00 | 615.63 |

The steps of pairing A. Values are in ps.

| Mode | Margin | Setup | Hold | Sum | Probes |
|---|---|---|---|---|---|
| Dependent-Setup | 1.00 | 775.80 | -193.65 | 582.15 | 17 |
| Dependent-Setup | 2.00 | 738.63 | -192.65 | 545.98 | 17 |
| Dependent-Setup | 4.00 | 706.99 | -190.65 | 516.34 | 13 |
| Dependent-Setup | 8.00 | 678.81 | -186.65 | 492.16 | 13 |
| Dependent-Setup | 16.00 | 650.30 | -178.65 | 471.64 | 13 |
| Dependent-Setup | 32.00 | 618.84 | -162.65 | 456.19 | 13 |
| Dependent-Setup | 64.00 | 576.60 | -130.65 | 445.94 | 13 |
| Dependent-Setup | 128.00 | 505.71 | -66.65 | 439.06 | 13 |
| Dependent-Setup | 256.00 | 371.03 | 61.35 | 432.38 | 14 |
| Dependent-Setup | 512.00 | 130.36 | 317.35 | 447.71 | 15 |
| Dependent-Setup | 1024.00 | -50.66 | 829.35 | 778.69 | 14 |
| Dependent-Hold | 1.00 | -49.73 | 648.38 | 598.65 | 17 |
| Dependent-Hold | 2.00 | -48.73 | 633.44 | 584.71 | 17 |
| Dependent-Hold | 4.00 | -46.73 | 616.97 | 570.24 | 12 |
| Dependent-Hold | 8.00 | -42.73 | 596.62 | 553.89 | 12 |
| Dependent-Hold | 16.00 | -34.73 | 569.59 | 534.85 | 12 |
| Dependent-Hold | 32.00 | -18.73 | 531.51 | 512.77 | 13 |
| Dependent-Hold | 64.00 | 13.27 | 474.69 | 487.96 | 13 |
| Dependent-Hold | 128.00 | 77.27 | 383.68 | 460.95 | 14 |
| Dependent-Hold | 256.00 | 205.27 | 232.12 | 437.39 | 14 |
| Dependent-Hold | 512.00 | 461.27 | -24.71 | 436.56 | 15 |
| Dependent-Hold | 1024.00 | 973.27 | -194.64 | 778.63 | 14 |

The steps of pairing B. Values are in ps.

| Mode | Margin | Setup | Hold | Sum | Probes |
|---|---|---|---|---|---|
| Dependent-Setup | 1.00 | 762.78 | 169.31 | 932.09 | 17 |
| Dependent-Setup | 2.00 | 703.22 | 170.31 | 873.53 | 16 |
| Dependent-Setup | 4.00 | 644.91 | 172.31 | 817.22 | 14 |
| Dependent-Setup | 8.00 | 588.98 | 176.31 | 765.29 | 14 |
| Dependent-Setup | 16.00 | 534.64 | 184.31 | 718.95 | 14 |
| Dependent-Setup | 32.00 | 473.70 | 200.31 | 674.00 | 14 |
| Dependent-Setup | 64.00 | 396.41 | 232.31 | 628.72 | 14 |
| Dependent-Setup | 128.00 | 319.99 | 296.31 | 616.30 | 14 |
| Dependent-Setup | 256.00 | 243.41 | 424.31 | 667.71 | 14 |
| Dependent-Setup | 512.00 | 213.18 | 680.31 | 893.48 | 12 |
| Dependent-Setup | 1024.00 | 213.18 | 1192.31 | 1405.48 | 10 |
| Dependent-Hold | 1.00 | 214.20 | 541.91 | 756.11 | 17 |
| Dependent-Hold | 2.00 | 215.20 | 530.58 | 745.78 | 15 |
| Dependent-Hold | 4.00 | 217.20 | 514.68 | 731.88 | 11 |
| Dependent-Hold | 8.00 | 221.20 | 492.83 | 714.04 | 12 |
| Dependent-Hold | 16.00 | 229.20 | 462.72 | 691.93 | 12 |
| Dependent-Hold | 32.00 | 245.20 | 420.15 | 665.36 | 13 |
| Dependent-Hold | 64.00 | 277.20 | 358.57 | 635.78 | 13 |
| Dependent-Hold | 128.00 | 341.20 | 274.43 | 615.63 | 14 |
| Dependent-Hold | 256.00 | 469.20 | 201.80 | 671.00 | 14 |
| Dependent-Hold | 512.00 | 725.20 | 169.86 | 895.06 | 12 |
| Dependent-Hold | 1024.00 | 1237.20 | 168.32 | 1405.53 | 10 |

The least-sum pair of each pairing, the fit it came from and the direct run. The searched edge is the one searched at the pair. The fit is made over the window and again over the 9 points nearest its least, and both counts of points and rms residuals are given. The least measured sum is the least of every sweep and contour point, each of which lies up to the 0.1 ps search tolerance beyond the contour. The hold span is where the fitted sum stays within 1 ps of its least, so a split between setup and hold anywhere in it gives nearly the same sum. Values are in ps.

| Pairing | Setup | Hold | Sum | Searched edge | Fitted setup | Fitted hold | Fitted sum | Least measured sum | Fit points, window and local | Fit rms, window and local | Hold span within 1 ps | Direct run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 336.12 | 95.78 | 431.89 | setup | 336.18 | 95.78 | 431.96 | 432.05 | 19, 9 | 0.14, 0.02 | 43.5 to 153.7 | pass |
| B | 332.10 | 283.03 | 615.13 | hold | 332.10 | 283.03 | 615.13 | 615.21 | 19, 9 | 0.53, 0.02 | 270.9 to 295.2 | pass |

Pairing A: the sums against margin (as Figures 9 and 10) and the contour with the kit's pair marked.

![sums of pairing A](dfbbn_1_D_A_sums.png)

![contour of pairing A](dfbbn_1_D_A_contour.png)

Pairing B: the sums against margin (as Figures 9 and 10) and the contour with the kit's pair marked.

![sums of pairing B](dfbbn_1_D_B_sums.png)

![contour of pairing B](dfbbn_1_D_B_contour.png)

#### Relaxation and convergence checks

Each checked value was searched again to 0.01 ps from 0.2 ps either side of it (baseline). The relaxation check doubled the distance of the relaxed edge (F, or the relaxed end of a dependent search) and simulated its reference again. The convergence check made every integrator knob twice as tight (TMAX, reltol, chgtol). The relaxation move is the value so found less the baseline, and the check fails on a move of 0.05 ps or more toward the restrictive side (a larger setup or hold), because the written value is the most restrictive over every relaxed distance from F outward. The convergence check fails on a move of 0.05 ps or more either way, and its size is given. Values are in ps.

| Point (ns) | Pairing | Mode | Edge | Value | Baseline | Relaxation move | Convergence moved | Result |
|---|---|---|---|---|---|---|---|---|
| (0.5, 0.5) study point | A | independent | setup | -50.73 | -50.75 | -0.019 | 0.012 | pass |
| (0.5, 0.5) study point | A | independent | hold | -194.73 | -194.75 | -0.013 | 0.019 | pass |
| (0.5, 0.5) study point | A | dependent | setup | 696.70 | 696.67 | -0.012 | 0.000 | pass |
| (0.5, 0.5) study point | A | dependent | hold | 536.92 | 536.86 | +0.000 | 0.000 | pass |
| (0.01, 1.5) slowest data transition | A | independent | setup | 248.85 | 248.84 | -0.006 |  | pass |
| (0.01, 1.5) slowest data transition | A | independent | hold | -667.67 | -667.68 | +0.000 |  | pass |
| (0.0637, 1.5) slowest data transition | A | independent | setup | 224.07 | 224.00 | +0.000 |  | pass |
| (0.0637, 1.5) slowest data transition | A | independent | hold | -647.26 | -647.29 | +0.000 |  | pass |
| (0.1669, 1.5) slowest data transition | A | independent | setup | 172.10 | 172.09 | +0.000 |  | pass |
| (0.1669, 1.5) slowest data transition | A | independent | hold | -607.12 | -607.13 | +0.000 |  | pass |
| (0.2862, 1.5) slowest data transition | A | independent | setup | 112.43 | 112.40 | -0.006 |  | pass |
| (0.2862, 1.5) slowest data transition | A | independent | hold | -563.88 | -563.95 | -0.006 |  | pass |
| (0.3926, 1.5) slowest data transition | A | independent | setup | 63.32 | 63.27 | -0.012 |  | pass |
| (0.3926, 1.5) slowest data transition | A | independent | hold | -530.85 | -530.87 | +0.000 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | setup | 19.17 | 19.13 | -0.006 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | hold | -500.83 | -500.90 | +0.000 |  | pass |
| (0.6483, 1.5) slowest data transition | A | independent | setup | -34.74 | -34.79 | -0.013 |  | pass |
| (0.6483, 1.5) slowest data transition | A | independent | hold | -463.26 | -463.33 | +0.000 |  | pass |
| (0.8236, 1.5) slowest data transition | A | independent | setup | -91.62 | -91.66 | -0.006 |  | pass |
| (0.8236, 1.5) slowest data transition | A | independent | hold | -423.09 | -423.09 | +0.000 |  | pass |
| (1.0274, 1.5) slowest data transition | A | independent | setup | -150.90 | -150.96 | +0.000 |  | pass |
| (1.0274, 1.5) slowest data transition | A | independent | hold | -380.32 | -380.32 | +0.006 |  | pass |
| (1.2637, 1.5) slowest data transition | A | independent | setup | -213.00 | -213.07 | -0.006 |  | pass |
| (1.2637, 1.5) slowest data transition | A | independent | hold | -334.62 | -334.62 | +0.006 |  | pass |
| (1.5, 1.5) largest grid point | A | independent | setup | -269.94 | -269.97 | -0.006 | 0.000 | pass |
| (1.5, 1.5) largest grid point | A | independent | hold | -291.96 | -292.01 | +0.000 | 0.062 | FAIL |
| (0.5, 0.5) study point | B | independent | setup | 213.28 | 213.21 | +0.044 | 0.025 | pass |
| (0.5, 0.5) study point | B | independent | hold | 168.31 | 168.28 | -0.038 | 0.013 | pass |
| (0.5, 0.5) study point | B | dependent | setup | 678.69 | 678.69 | -0.669 | 0.006 | pass |
| (0.5, 0.5) study point | B | dependent | hold | 527.96 | 527.90 | +0.263 | 0.000 | FAIL |
| (0.01, 1.5) slowest data transition | B | independent | setup | 692.43 | 692.37 | +0.013 |  | pass |
| (0.01, 1.5) slowest data transition | B | independent | hold | -105.54 | -105.61 | -0.031 |  | pass |
| (0.0637, 1.5) slowest data transition | B | independent | setup | 670.83 | 670.77 | +0.013 |  | pass |
| (0.0637, 1.5) slowest data transition | B | independent | hold | -82.64 | -82.64 | -0.031 |  | pass |
| (0.1669, 1.5) slowest data transition | B | independent | setup | 629.99 | 629.99 | +0.019 |  | pass |
| (0.1669, 1.5) slowest data transition | B | independent | hold | -35.26 | -35.27 | -0.025 |  | pass |
| (0.2862, 1.5) slowest data transition | B | independent | setup | 587.81 | 587.77 | +0.025 |  | pass |
| (0.2862, 1.5) slowest data transition | B | independent | hold | 19.46 | 19.38 | -0.025 |  | pass |
| (0.3926, 1.5) slowest data transition | B | independent | setup | 554.92 | 554.90 | +0.025 |  | pass |
| (0.3926, 1.5) slowest data transition | B | independent | hold | 65.05 | 64.98 | -0.037 |  | pass |
| (0.5, 1.5) slowest data transition | B | independent | setup | 524.98 | 524.94 | +0.037 |  | pass |
| (0.5, 1.5) slowest data transition | B | independent | hold | 106.61 | 106.56 | -0.031 |  | pass |
| (0.6483, 1.5) slowest data transition | B | independent | setup | 487.37 | 487.33 | +0.044 |  | pass |
| (0.6483, 1.5) slowest data transition | B | independent | hold | 158.15 | 158.13 | -0.038 |  | pass |
| (0.8236, 1.5) slowest data transition | B | independent | setup | 447.05 | 447.00 | +0.038 |  | pass |
| (0.8236, 1.5) slowest data transition | B | independent | hold | 212.71 | 212.70 | -0.038 |  | pass |
| (1.0274, 1.5) slowest data transition | B | independent | setup | 404.12 | 404.09 | +0.044 |  | pass |
| (1.0274, 1.5) slowest data transition | B | independent | hold | 269.92 | 269.88 | -0.038 |  | pass |
| (1.2637, 1.5) slowest data transition | B | independent | setup | 358.29 | 358.29 | +0.038 |  | pass |
| (1.2637, 1.5) slowest data transition | B | independent | hold | 330.15 | 330.08 | -0.044 |  | pass |
| (1.5, 1.5) largest grid point | B | independent | setup | 315.62 | 315.61 | +0.050 | 0.038 | FAIL |
| (1.5, 1.5) largest grid point | B | independent | hold | 385.47 | 385.42 | -0.044 | 0.019 | pass |

The relaxation check moved 1 value toward the permissive side by 0.05 ps or more. Such a move passes, because it is the cell's memory of the data's last edge and not an unsettled search: pairing B dependent setup at (0.5, 0.5) ns (study point) by 0.669 ps.

#### History band

The relaxation check of pin D saw a permissive move of 0.05 ps or more, so the cell remembers the data's last edge (pairing B dependent setup at (0.5, 0.5) ns by -0.669 ps). The written setup and hold are searched with the other data edge at F, after a priming clock edge, and each written hold is the larger of the searches with that edge before and after the opposite clock edge. They were therefore also searched from the DC start at every grid point of the four tables, with the circuit started from its DC operating point instead of from the other data edge at F. The history band of an entry runs between the written value and the DC-start value, and its width is their difference. A direct run with the data settled for microseconds lands near the DC-start end of the band, not within B of the written value. A DC-start value more than 0.15 ps above the written one (the relaxation limit plus the tolerance of the two searches) would make the written value optimistic for settled data, and fails `itwin study`. Values are in ps, points in ns.

| Table | Constraint | Pairing | Points | Largest width | At | Written | DC start |
|---|---|---|---|---|---|---|---|
| hold_falling fall_constraint | hold_fall | A | 132 | 0.31 | (1.2637, 1.2671) | -274.24 | -273.93 |
| hold_falling rise_constraint | hold_rise | B | 132 | 4.06 | (0.01, 1.5) | -105.38 | -109.44 |
| setup_falling fall_constraint | setup_fall | B | 132 | 1.56 | (0.2862, 1.5) | 587.81 | 586.25 |
| setup_falling rise_constraint | setup_rise | A | 132 | 16.72 | (1.5, 1.0342) | -291.98 | -308.69 |

Every point of hold_falling fall_constraint (hold_fall, pairing A). t0 is the reference delay of the DC-start search.

| Point | Written | DC start | Width | t0 from the DC start | Probes |
|---|---|---|---|---|---|
| (0.01, 0.01) | -136.24 | -136.24 | 0.00 | 459.92 | 11 |
| (0.01, 0.0519) | -153.59 | -153.67 | 0.08 | 459.93 | 11 |
| (0.01, 0.0976) | -174.30 | -174.38 | 0.08 | 459.93 | 11 |
| (0.01, 0.1633) | -204.94 | -205.02 | 0.08 | 459.92 | 11 |
| (0.01, 0.2537) | -247.41 | -247.41 | 0.00 | 459.92 | 11 |
| (0.01, 0.3727) | -301.83 | -301.83 | 0.00 | 459.93 | 11 |
| (0.01, 0.5) | -355.51 | -355.59 | 0.08 | 459.93 | 11 |
| (0.01, 0.6564) | -414.75 | -414.75 | 0.00 | 459.93 | 11 |
| (0.01, 0.8312) | -474.71 | -474.79 | 0.08 | 459.92 | 11 |
| (0.01, 1.0342) | -538.40 | -538.40 | 0.00 | 459.92 | 11 |
| (0.01, 1.2671) | -605.46 | -605.46 | 0.00 | 459.92 | 11 |
| (0.01, 1.5) | -667.67 | -667.67 | 0.00 | 459.93 | 11 |
| (0.0637, 0.01) | -116.87 | -116.95 | 0.08 | 482.39 | 11 |
| (0.0637, 0.0519) | -134.29 | -134.29 | 0.00 | 482.39 | 11 |
| (0.0637, 0.0976) | -155.01 | -155.09 | 0.08 | 482.39 | 11 |
| (0.0637, 0.1633) | -185.66 | -185.74 | 0.08 | 482.39 | 11 |
| (0.0637, 0.2537) | -228.06 | -228.14 | 0.08 | 482.39 | 11 |
| (0.0637, 0.3727) | -282.17 | -282.24 | 0.08 | 482.40 | 11 |
| (0.0637, 0.5) | -335.74 | -335.74 | 0.00 | 482.39 | 11 |
| (0.0637, 0.6564) | -394.77 | -394.77 | 0.00 | 482.39 | 11 |
| (0.0637, 0.8312) | -454.58 | -454.65 | 0.08 | 482.39 | 11 |
| (0.0637, 1.0342) | -518.09 | -518.17 | 0.08 | 482.40 | 11 |
| (0.0637, 1.2671) | -585.09 | -585.17 | 0.08 | 482.40 | 11 |
| (0.0637, 1.5) | -647.26 | -647.26 | 0.00 | 482.39 | 11 |
| (0.1669, 0.01) | -79.60 | -79.68 | 0.08 | 529.47 | 11 |
| (0.1669, 0.0519) | -97.03 | -97.03 | 0.00 | 529.48 | 11 |
| (0.1669, 0.0976) | -117.67 | -117.75 | 0.08 | 529.48 | 11 |
| (0.1669, 0.1633) | -148.13 | -148.13 | 0.00 | 529.48 | 11 |
| (0.1669, 0.2537) | -190.03 | -190.03 | 0.00 | 529.48 | 11 |
| (0.1669, 0.3727) | -243.64 | -243.72 | 0.08 | 529.48 | 11 |
| (0.1669, 0.5) | -296.84 | -296.92 | 0.08 | 529.48 | 11 |
| (0.1669, 0.6564) | -355.57 | -355.64 | 0.08 | 529.48 | 11 |
| (0.1669, 0.8312) | -415.10 | -415.18 | 0.08 | 529.48 | 11 |
| (0.1669, 1.0342) | -478.39 | -478.39 | 0.00 | 529.48 | 11 |
| (0.1669, 1.2671) | -545.13 | -545.13 | 0.00 | 529.48 | 11 |
| (0.1669, 1.5) | -607.12 | -607.12 | 0.00 | 529.48 | 11 |
| (0.2862, 0.01) | -39.37 | -39.45 | 0.08 | 584.10 | 11 |
| (0.2862, 0.0519) | -56.95 | -57.03 | 0.08 | 584.10 | 11 |
| (0.2862, 0.0976) | -77.60 | -77.60 | 0.00 | 584.11 | 11 |
| (0.2862, 0.1633) | -107.77 | -107.77 | 0.00 | 584.10 | 11 |
| (0.2862, 0.2537) | -149.43 | -149.43 | 0.00 | 584.10 | 11 |
| (0.2862, 0.3727) | -202.64 | -202.71 | 0.08 | 584.10 | 11 |
| (0.2862, 0.5) | -255.56 | -255.56 | 0.00 | 584.10 | 11 |
| (0.2862, 0.6564) | -313.87 | -313.95 | 0.08 | 584.10 | 11 |
| (0.2862, 0.8312) | -373.03 | -373.11 | 0.08 | 584.10 | 11 |
| (0.2862, 1.0342) | -435.87 | -435.94 | 0.08 | 584.10 | 11 |
| (0.2862, 1.2671) | -502.26 | -502.34 | 0.08 | 584.10 | 11 |
| (0.2862, 1.5) | -563.88 | -563.96 | 0.08 | 584.10 | 11 |
| (0.3926, 0.01) | -7.10 | -7.10 | 0.00 | 629.83 | 11 |
| (0.3926, 0.0519) | -24.99 | -25.07 | 0.08 | 629.83 | 11 |
| (0.3926, 0.0976) | -45.84 | -45.91 | 0.08 | 629.83 | 11 |
| (0.3926, 0.1633) | -76.19 | -76.27 | 0.08 | 629.83 | 11 |
| (0.3926, 0.2537) | -117.95 | -118.03 | 0.08 | 629.83 | 11 |
| (0.3926, 0.3727) | -171.05 | -171.05 | 0.00 | 629.83 | 11 |
| (0.3926, 0.5) | -223.64 | -223.72 | 0.08 | 629.82 | 11 |
| (0.3926, 0.6564) | -281.84 | -281.84 | 0.00 | 629.83 | 11 |
| (0.3926, 0.8312) | -340.72 | -340.72 | 0.00 | 629.83 | 11 |
| (0.3926, 1.0342) | -403.31 | -403.31 | 0.00 | 629.83 | 11 |
| (0.3926, 1.2671) | -469.43 | -469.43 | 0.00 | 629.83 | 11 |
| (0.3926, 1.5) | -530.85 | -530.85 | 0.00 | 629.82 | 11 |
| (0.5, 0.01) | 22.82 | 22.82 | 0.00 | 671.91 | 11 |
| (0.5, 0.0519) | 4.69 | 4.69 | 0.00 | 671.91 | 11 |
| (0.5, 0.0976) | -16.48 | -16.48 | 0.00 | 671.90 | 11 |
| (0.5, 0.1633) | -47.24 | -47.24 | 0.00 | 671.90 | 11 |
| (0.5, 0.2537) | -89.16 | -89.16 | 0.00 | 671.90 | 11 |
| (0.5, 0.3727) | -142.24 | -142.24 | 0.00 | 671.90 | 11 |
| (0.5, 0.5) | -194.73 | -194.73 | 0.00 | 671.91 | 11 |
| (0.5, 0.6564) | -252.73 | -252.73 | 0.00 | 671.90 | 11 |
| (0.5, 0.8312) | -311.38 | -311.38 | 0.00 | 671.90 | 11 |
| (0.5, 1.0342) | -373.79 | -373.71 | 0.08 | 671.91 | 11 |
| (0.5, 1.2671) | -439.61 | -439.61 | 0.00 | 671.90 | 11 |
| (0.5, 1.5) | -500.83 | -500.83 | 0.00 | 671.91 | 11 |
| (0.6483, 0.01) | 60.55 | 60.55 | 0.00 | 724.27 | 11 |
| (0.6483, 0.0519) | 42.51 | 42.51 | 0.00 | 724.27 | 11 |
| (0.6483, 0.0976) | 20.95 | 20.95 | 0.00 | 724.27 | 11 |
| (0.6483, 0.1633) | -10.28 | -10.28 | 0.00 | 724.27 | 11 |
| (0.6483, 0.2537) | -52.62 | -52.62 | 0.00 | 724.28 | 11 |
| (0.6483, 0.3727) | -105.78 | -105.78 | 0.00 | 724.27 | 11 |
| (0.6483, 0.5) | -158.20 | -158.20 | 0.00 | 724.27 | 11 |
| (0.6483, 0.6564) | -216.11 | -216.11 | 0.00 | 724.27 | 11 |
| (0.6483, 0.8312) | -274.59 | -274.51 | 0.08 | 724.27 | 11 |
| (0.6483, 1.0342) | -336.72 | -336.64 | 0.08 | 724.27 | 11 |
| (0.6483, 1.2671) | -402.30 | -402.22 | 0.08 | 724.27 | 11 |
| (0.6483, 1.5) | -463.26 | -463.19 | 0.08 | 724.27 | 11 |
| (0.8236, 0.01) | 100.79 | 100.86 | 0.08 | 779.93 | 11 |
| (0.8236, 0.0519) | 82.97 | 83.05 | 0.08 | 779.93 | 11 |
| (0.8236, 0.0976) | 61.44 | 61.52 | 0.08 | 779.93 | 11 |
| (0.8236, 0.1633) | 29.77 | 29.85 | 0.08 | 779.93 | 11 |
| (0.8236, 0.2537) | -13.02 | -12.94 | 0.08 | 779.93 | 11 |
| (0.8236, 0.3727) | -66.38 | -66.30 | 0.08 | 779.92 | 11 |
| (0.8236, 0.5) | -118.85 | -118.77 | 0.08 | 779.93 | 11 |
| (0.8236, 0.6564) | -176.67 | -176.59 | 0.08 | 779.92 | 11 |
| (0.8236, 0.8312) | -235.05 | -234.89 | 0.16 | 779.92 | 11 |
| (0.8236, 1.0342) | -296.98 | -296.83 | 0.16 | 779.93 | 11 |
| (0.8236, 1.2671) | -362.34 | -362.18 | 0.16 | 779.92 | 11 |
| (0.8236, 1.5) | -423.09 | -422.93 | 0.16 | 779.93 | 11 |
| (1.0274, 0.01) | 143.44 | 143.60 | 0.16 | 838.44 | 11 |
| (1.0274, 0.0519) | 125.94 | 126.10 | 0.16 | 838.44 | 11 |
| (1.0274, 0.0976) | 104.59 | 104.75 | 0.16 | 838.44 | 11 |
| (1.0274, 0.1633) | 72.80 | 72.96 | 0.16 | 838.45 | 11 |
| (1.0274, 0.2537) | 29.52 | 29.68 | 0.16 | 838.44 | 11 |
| (1.0274, 0.3727) | -24.08 | -23.92 | 0.16 | 838.45 | 11 |
| (1.0274, 0.5) | -76.66 | -76.50 | 0.16 | 838.44 | 11 |
| (1.0274, 0.6564) | -134.54 | -134.38 | 0.16 | 838.44 | 11 |
| (1.0274, 0.8312) | -192.82 | -192.67 | 0.16 | 838.45 | 11 |
| (1.0274, 1.0342) | -254.57 | -254.41 | 0.16 | 838.44 | 11 |
| (1.0274, 1.2671) | -319.71 | -319.55 | 0.16 | 838.44 | 11 |
| (1.0274, 1.5) | -380.24 | -380.08 | 0.16 | 838.44 | 11 |
| (1.2637, 0.01) | 189.07 | 189.22 | 0.16 | 900.17 | 11 |
| (1.2637, 0.0519) | 171.80 | 171.96 | 0.16 | 900.17 | 11 |
| (1.2637, 0.0976) | 150.71 | 150.86 | 0.16 | 900.17 | 11 |
| (1.2637, 0.1633) | 118.97 | 119.13 | 0.16 | 900.17 | 11 |
| (1.2637, 0.2537) | 75.38 | 75.54 | 0.16 | 900.17 | 11 |
| (1.2637, 0.3727) | 21.52 | 21.67 | 0.16 | 900.17 | 11 |
| (1.2637, 0.5) | -31.18 | -31.03 | 0.16 | 900.17 | 11 |
| (1.2637, 0.6564) | -89.21 | -89.05 | 0.16 | 900.17 | 11 |
| (1.2637, 0.8312) | -147.50 | -147.27 | 0.23 | 900.17 | 11 |
| (1.2637, 1.0342) | -209.18 | -208.95 | 0.23 | 900.17 | 11 |
| (1.2637, 1.2671) | -274.24 | -273.93 | 0.31 | 900.17 | 11 |
| (1.2637, 1.5) | -334.54 | -334.31 | 0.23 | 900.17 | 11 |
| (1.5, 0.01) | 231.72 | 231.88 | 0.16 | 956.96 | 11 |
| (1.5, 0.0519) | 214.46 | 214.69 | 0.23 | 956.96 | 11 |
| (1.5, 0.0976) | 193.60 | 193.83 | 0.23 | 956.96 | 11 |
| (1.5, 0.1633) | 162.12 | 162.35 | 0.23 | 956.96 | 11 |
| (1.5, 0.2537) | 118.34 | 118.57 | 0.23 | 956.96 | 11 |
| (1.5, 0.3727) | 64.22 | 64.46 | 0.23 | 956.96 | 11 |
| (1.5, 0.5) | 11.41 | 11.57 | 0.16 | 956.96 | 11 |
| (1.5, 0.6564) | -46.75 | -46.52 | 0.23 | 956.96 | 11 |
| (1.5, 0.8312) | -105.12 | -104.89 | 0.23 | 956.96 | 11 |
| (1.5, 1.0342) | -166.81 | -166.50 | 0.31 | 956.96 | 11 |
| (1.5, 1.2671) | -231.73 | -231.42 | 0.31 | 956.96 | 11 |
| (1.5, 1.5) | -291.96 | -291.65 | 0.31 | 956.96 | 11 |

Every point of hold_falling rise_constraint (hold_rise, pairing B). t0 is the reference delay of the DC-start search.

| Point | Written | DC start | Width | t0 from the DC start | Probes |
|---|---|---|---|---|---|
| (0.01, 0.01) | 62.54 | 61.60 | 0.94 | 549.10 | 11 |
| (0.01, 0.0519) | 46.60 | 45.66 | 0.94 | 549.11 | 11 |
| (0.01, 0.0976) | 33.91 | 32.27 | 1.64 | 549.10 | 11 |
| (0.01, 0.1633) | 16.75 | 15.58 | 1.17 | 549.10 | 11 |
| (0.01, 0.2537) | -2.17 | -3.66 | 1.48 | 549.12 | 11 |
| (0.01, 0.3727) | -22.55 | -24.34 | 1.80 | 549.10 | 11 |
| (0.01, 0.5) | -40.13 | -42.23 | 2.11 | 549.11 | 11 |
| (0.01, 0.6564) | -57.35 | -59.85 | 2.50 | 549.11 | 11 |
| (0.01, 0.8312) | -72.45 | -75.26 | 2.81 | 549.11 | 11 |
| (0.01, 1.0342) | -85.93 | -89.21 | 3.28 | 549.11 | 11 |
| (0.01, 1.2671) | -97.34 | -101.01 | 3.67 | 549.10 | 11 |
| (0.01, 1.5) | -105.38 | -109.44 | 4.06 | 549.10 | 11 |
| (0.0637, 0.01) | 84.80 | 83.87 | 0.94 | 571.52 | 11 |
| (0.0637, 0.0519) | 68.87 | 67.93 | 0.94 | 571.52 | 11 |
| (0.0637, 0.0976) | 55.00 | 53.98 | 1.02 | 571.52 | 11 |
| (0.0637, 0.1633) | 38.66 | 37.49 | 1.17 | 571.52 | 11 |
| (0.0637, 0.2537) | 20.08 | 18.67 | 1.41 | 571.52 | 11 |
| (0.0637, 0.3727) | 0.23 | -1.49 | 1.72 | 571.52 | 11 |
| (0.0637, 0.5) | -17.02 | -19.13 | 2.11 | 571.52 | 11 |
| (0.0637, 0.6564) | -34.15 | -36.57 | 2.42 | 571.52 | 11 |
| (0.0637, 0.8312) | -49.23 | -52.04 | 2.81 | 571.52 | 11 |
| (0.0637, 1.0342) | -62.76 | -66.04 | 3.28 | 571.52 | 11 |
| (0.0637, 1.2671) | -74.30 | -77.97 | 3.67 | 571.53 | 11 |
| (0.0637, 1.5) | -82.40 | -86.47 | 4.06 | 571.52 | 11 |
| (0.1669, 0.01) | 131.52 | 130.51 | 1.02 | 618.44 | 11 |
| (0.1669, 0.0519) | 115.66 | 114.65 | 1.02 | 618.44 | 11 |
| (0.1669, 0.0976) | 101.33 | 100.32 | 1.02 | 618.45 | 11 |
| (0.1669, 0.1633) | 84.64 | 83.39 | 1.25 | 618.44 | 11 |
| (0.1669, 0.2537) | 66.12 | 64.72 | 1.41 | 618.44 | 11 |
| (0.1669, 0.3727) | 46.67 | 44.95 | 1.72 | 618.44 | 11 |
| (0.1669, 0.5) | 29.77 | 27.74 | 2.03 | 618.43 | 11 |
| (0.1669, 0.6564) | 12.99 | 10.56 | 2.42 | 618.45 | 11 |
| (0.1669, 0.8312) | -1.94 | -4.68 | 2.73 | 618.44 | 11 |
| (0.1669, 1.0342) | -15.37 | -18.58 | 3.20 | 618.44 | 11 |
| (0.1669, 1.2671) | -26.88 | -30.47 | 3.59 | 618.44 | 11 |
| (0.1669, 1.5) | -35.02 | -39.08 | 4.06 | 618.44 | 11 |
| (0.2862, 0.01) | 184.96 | 184.02 | 0.94 | 673.07 | 11 |
| (0.2862, 0.0519) | 169.26 | 168.24 | 1.02 | 673.07 | 11 |
| (0.2862, 0.0976) | 155.10 | 154.01 | 1.09 | 673.07 | 11 |
| (0.2862, 0.1633) | 137.95 | 136.78 | 1.17 | 673.07 | 11 |
| (0.2862, 0.2537) | 119.50 | 118.10 | 1.41 | 673.07 | 11 |
| (0.2862, 0.3727) | 100.15 | 98.43 | 1.72 | 673.07 | 11 |
| (0.2862, 0.5) | 83.50 | 81.47 | 2.03 | 673.07 | 11 |
| (0.2862, 0.6564) | 66.96 | 64.69 | 2.27 | 673.07 | 11 |
| (0.2862, 0.8312) | 52.38 | 49.64 | 2.73 | 673.07 | 11 |
| (0.2862, 1.0342) | 39.11 | 35.99 | 3.13 | 673.07 | 11 |
| (0.2862, 1.2671) | 27.72 | 24.21 | 3.52 | 673.07 | 11 |
| (0.2862, 1.5) | 19.62 | 15.71 | 3.91 | 673.07 | 11 |
| (0.3926, 0.01) | 228.32 | 227.38 | 0.94 | 718.96 | 11 |
| (0.3926, 0.0519) | 212.77 | 211.76 | 1.02 | 718.96 | 11 |
| (0.3926, 0.0976) | 198.78 | 197.69 | 1.09 | 718.96 | 11 |
| (0.3926, 0.1633) | 181.80 | 180.63 | 1.17 | 718.97 | 11 |
| (0.3926, 0.2537) | 163.43 | 162.02 | 1.41 | 718.96 | 11 |
| (0.3926, 0.3727) | 144.33 | 142.69 | 1.64 | 718.96 | 11 |
| (0.3926, 0.5) | 127.95 | 126.00 | 1.95 | 718.96 | 11 |
| (0.3926, 0.6564) | 111.74 | 109.48 | 2.27 | 718.96 | 11 |
| (0.3926, 0.8312) | 97.37 | 94.80 | 2.58 | 718.96 | 11 |
| (0.3926, 1.0342) | 84.36 | 81.39 | 2.97 | 718.96 | 11 |
| (0.3926, 1.2671) | 73.26 | 69.82 | 3.44 | 718.97 | 11 |
| (0.3926, 1.5) | 65.20 | 61.37 | 3.83 | 718.96 | 11 |
| (0.5, 0.01) | 267.62 | 266.76 | 0.86 | 761.31 | 11 |
| (0.5, 0.0519) | 252.15 | 251.21 | 0.94 | 761.30 | 11 |
| (0.5, 0.0976) | 238.32 | 237.31 | 1.02 | 761.30 | 11 |
| (0.5, 0.1633) | 221.57 | 220.48 | 1.09 | 761.30 | 11 |
| (0.5, 0.2537) | 203.29 | 201.96 | 1.33 | 761.31 | 11 |
| (0.5, 0.3727) | 184.54 | 182.98 | 1.56 | 761.30 | 11 |
| (0.5, 0.5) | 168.38 | 166.51 | 1.88 | 761.30 | 11 |
| (0.5, 0.6564) | 152.44 | 150.26 | 2.19 | 761.31 | 11 |
| (0.5, 0.8312) | 138.30 | 135.80 | 2.50 | 761.30 | 11 |
| (0.5, 1.0342) | 125.62 | 122.65 | 2.97 | 761.30 | 11 |
| (0.5, 1.2671) | 114.67 | 111.31 | 3.36 | 761.30 | 11 |
| (0.5, 1.5) | 106.77 | 103.10 | 3.67 | 761.31 | 11 |
| (0.6483, 0.01) | 316.29 | 315.51 | 0.78 | 814.07 | 11 |
| (0.6483, 0.0519) | 300.82 | 300.04 | 0.78 | 814.07 | 11 |
| (0.6483, 0.0976) | 287.31 | 286.37 | 0.94 | 814.07 | 11 |
| (0.6483, 0.1633) | 271.01 | 269.91 | 1.09 | 814.08 | 11 |
| (0.6483, 0.2537) | 252.80 | 251.55 | 1.25 | 814.07 | 11 |
| (0.6483, 0.3727) | 234.45 | 232.89 | 1.56 | 814.08 | 11 |
| (0.6483, 0.5) | 218.65 | 216.86 | 1.80 | 814.07 | 11 |
| (0.6483, 0.6564) | 202.91 | 200.88 | 2.03 | 814.07 | 11 |
| (0.6483, 0.8312) | 189.08 | 186.65 | 2.42 | 814.07 | 11 |
| (0.6483, 1.0342) | 176.68 | 173.86 | 2.81 | 814.07 | 11 |
| (0.6483, 1.2671) | 165.97 | 162.84 | 3.13 | 814.07 | 11 |
| (0.6483, 1.5) | 158.38 | 154.79 | 3.59 | 814.07 | 11 |
| (0.8236, 0.01) | 367.93 | 367.30 | 0.62 | 870.27 | 11 |
| (0.8236, 0.0519) | 352.62 | 351.84 | 0.78 | 870.28 | 11 |
| (0.8236, 0.0976) | 339.20 | 338.42 | 0.78 | 870.27 | 11 |
| (0.8236, 0.1633) | 323.19 | 322.33 | 0.86 | 870.28 | 11 |
| (0.8236, 0.2537) | 305.45 | 304.28 | 1.17 | 870.27 | 11 |
| (0.8236, 0.3727) | 287.26 | 285.86 | 1.41 | 870.28 | 11 |
| (0.8236, 0.5) | 271.87 | 270.15 | 1.72 | 870.28 | 11 |
| (0.8236, 0.6564) | 256.55 | 254.51 | 2.03 | 870.28 | 11 |
| (0.8236, 0.8312) | 242.94 | 240.67 | 2.27 | 870.28 | 11 |
| (0.8236, 1.0342) | 230.73 | 228.07 | 2.66 | 870.28 | 11 |
| (0.8236, 1.2671) | 220.32 | 217.27 | 3.05 | 870.28 | 11 |
| (0.8236, 1.5) | 212.95 | 209.51 | 3.44 | 870.28 | 11 |
| (1.0274, 0.01) | 422.30 | 421.76 | 0.55 | 929.55 | 11 |
| (1.0274, 0.0519) | 406.84 | 406.21 | 0.62 | 929.56 | 11 |
| (1.0274, 0.0976) | 393.71 | 393.01 | 0.70 | 929.56 | 11 |
| (1.0274, 0.1633) | 378.05 | 377.27 | 0.78 | 929.56 | 11 |
| (1.0274, 0.2537) | 360.64 | 359.71 | 0.94 | 929.56 | 11 |
| (1.0274, 0.3727) | 342.73 | 341.48 | 1.25 | 929.55 | 11 |
| (1.0274, 0.5) | 327.63 | 326.14 | 1.48 | 929.55 | 11 |
| (1.0274, 0.6564) | 312.74 | 310.87 | 1.87 | 929.55 | 11 |
| (1.0274, 0.8312) | 299.47 | 297.28 | 2.19 | 929.55 | 11 |
| (1.0274, 1.0342) | 287.49 | 284.99 | 2.50 | 929.55 | 11 |
| (1.0274, 1.2671) | 277.34 | 274.37 | 2.97 | 929.55 | 11 |
| (1.0274, 1.5) | 270.08 | 266.80 | 3.28 | 929.55 | 11 |
| (1.2637, 0.01) | 479.65 | 479.26 | 0.39 | 992.17 | 11 |
| (1.2637, 0.0519) | 464.10 | 463.71 | 0.39 | 992.17 | 11 |
| (1.2637, 0.0976) | 451.13 | 450.66 | 0.47 | 992.17 | 11 |
| (1.2637, 0.1633) | 435.84 | 435.21 | 0.62 | 992.17 | 11 |
| (1.2637, 0.2537) | 418.86 | 418.00 | 0.86 | 992.17 | 11 |
| (1.2637, 0.3727) | 401.20 | 400.11 | 1.09 | 992.17 | 11 |
| (1.2637, 0.5) | 386.45 | 385.05 | 1.41 | 992.17 | 11 |
| (1.2637, 0.6564) | 371.92 | 370.28 | 1.64 | 992.17 | 11 |
| (1.2637, 0.8312) | 358.97 | 356.93 | 2.03 | 992.17 | 11 |
| (1.2637, 1.0342) | 347.28 | 344.93 | 2.34 | 992.17 | 11 |
| (1.2637, 1.2671) | 337.31 | 334.57 | 2.73 | 992.18 | 11 |
| (1.2637, 1.5) | 330.30 | 327.18 | 3.13 | 992.17 | 11 |
| (1.5, 0.01) | 532.54 | 532.30 | 0.23 | 1049.84 | 11 |
| (1.5, 0.0519) | 516.91 | 516.68 | 0.23 | 1049.84 | 11 |
| (1.5, 0.0976) | 504.09 | 503.78 | 0.31 | 1049.84 | 11 |
| (1.5, 0.1633) | 489.09 | 488.62 | 0.47 | 1049.84 | 11 |
| (1.5, 0.2537) | 472.36 | 471.74 | 0.62 | 1049.84 | 11 |
| (1.5, 0.3727) | 455.11 | 454.17 | 0.94 | 1049.84 | 11 |
| (1.5, 0.5) | 440.47 | 439.30 | 1.17 | 1049.84 | 11 |
| (1.5, 0.6564) | 426.32 | 424.84 | 1.48 | 1049.84 | 11 |
| (1.5, 0.8312) | 413.71 | 411.84 | 1.87 | 1049.84 | 11 |
| (1.5, 1.0342) | 402.27 | 400.08 | 2.19 | 1049.84 | 11 |
| (1.5, 1.2671) | 392.50 | 389.92 | 2.58 | 1049.84 | 11 |
| (1.5, 1.5) | 385.62 | 382.65 | 2.97 | 1049.84 | 11 |

Every point of setup_falling fall_constraint (setup_fall, pairing B). t0 is the reference delay of the DC-start search.

| Point | Written | DC start | Width | t0 from the DC start | Probes |
|---|---|---|---|---|---|
| (0.01, 0.01) | 152.22 | 151.13 | 1.09 | 549.08 | 11 |
| (0.01, 0.0519) | 169.57 | 168.55 | 1.02 | 549.07 | 11 |
| (0.01, 0.0976) | 190.20 | 189.27 | 0.94 | 548.97 | 11 |
| (0.01, 0.1633) | 220.96 | 219.87 | 1.09 | 549.07 | 11 |
| (0.01, 0.2537) | 263.44 | 262.35 | 1.09 | 549.07 | 11 |
| (0.01, 0.3727) | 318.04 | 317.02 | 1.02 | 549.07 | 11 |
| (0.01, 0.5) | 372.61 | 371.51 | 1.09 | 549.07 | 11 |
| (0.01, 0.6564) | 433.01 | 431.84 | 1.17 | 549.07 | 11 |
| (0.01, 0.8312) | 494.35 | 493.10 | 1.25 | 549.07 | 11 |
| (0.01, 1.0342) | 559.57 | 558.25 | 1.33 | 549.07 | 11 |
| (0.01, 1.2671) | 628.39 | 627.06 | 1.33 | 549.09 | 11 |
| (0.01, 1.5) | 692.43 | 690.95 | 1.48 | 549.08 | 11 |
| (0.0637, 0.01) | 131.83 | 130.82 | 1.02 | 571.49 | 11 |
| (0.0637, 0.0519) | 149.26 | 148.16 | 1.09 | 571.48 | 11 |
| (0.0637, 0.0976) | 169.98 | 168.96 | 1.02 | 571.48 | 11 |
| (0.0637, 0.1633) | 200.62 | 199.61 | 1.02 | 571.49 | 11 |
| (0.0637, 0.2537) | 243.11 | 242.09 | 1.02 | 571.49 | 11 |
| (0.0637, 0.3727) | 297.55 | 296.53 | 1.02 | 571.48 | 11 |
| (0.0637, 0.5) | 351.88 | 350.86 | 1.02 | 571.49 | 11 |
| (0.0637, 0.6564) | 412.14 | 411.05 | 1.09 | 571.50 | 11 |
| (0.0637, 0.8312) | 473.25 | 472.07 | 1.17 | 571.49 | 11 |
| (0.0637, 1.0342) | 538.27 | 536.94 | 1.33 | 571.49 | 11 |
| (0.0637, 1.2671) | 606.94 | 605.61 | 1.33 | 571.50 | 11 |
| (0.0637, 1.5) | 670.83 | 669.35 | 1.48 | 571.49 | 11 |
| (0.1669, 0.01) | 94.57 | 93.55 | 1.02 | 618.40 | 11 |
| (0.1669, 0.0519) | 111.99 | 110.90 | 1.09 | 618.40 | 11 |
| (0.1669, 0.0976) | 132.71 | 131.62 | 1.09 | 618.40 | 11 |
| (0.1669, 0.1633) | 163.28 | 162.19 | 1.09 | 618.40 | 11 |
| (0.1669, 0.2537) | 205.42 | 204.33 | 1.09 | 618.40 | 11 |
| (0.1669, 0.3727) | 259.33 | 258.32 | 1.02 | 618.40 | 11 |
| (0.1669, 0.5) | 313.25 | 312.16 | 1.09 | 618.41 | 11 |
| (0.1669, 0.6564) | 373.09 | 371.84 | 1.25 | 618.40 | 11 |
| (0.1669, 0.8312) | 433.72 | 432.47 | 1.25 | 618.40 | 11 |
| (0.1669, 1.0342) | 498.28 | 496.95 | 1.33 | 618.41 | 11 |
| (0.1669, 1.2671) | 566.56 | 565.07 | 1.48 | 618.42 | 11 |
| (0.1669, 1.5) | 629.99 | 628.51 | 1.48 | 618.41 | 11 |
| (0.2862, 0.01) | 55.97 | 54.96 | 1.02 | 672.98 | 11 |
| (0.2862, 0.0519) | 73.47 | 72.38 | 1.09 | 672.98 | 11 |
| (0.2862, 0.0976) | 94.05 | 93.03 | 1.02 | 672.98 | 11 |
| (0.2862, 0.1633) | 124.32 | 123.23 | 1.09 | 672.98 | 11 |
| (0.2862, 0.2537) | 166.06 | 164.97 | 1.09 | 672.98 | 11 |
| (0.2862, 0.3727) | 219.68 | 218.51 | 1.17 | 672.98 | 11 |
| (0.2862, 0.5) | 273.13 | 272.03 | 1.09 | 672.99 | 11 |
| (0.2862, 0.6564) | 332.62 | 331.37 | 1.25 | 672.99 | 11 |
| (0.2862, 0.8312) | 392.86 | 391.54 | 1.33 | 672.99 | 11 |
| (0.2862, 1.0342) | 456.97 | 455.56 | 1.41 | 672.99 | 11 |
| (0.2862, 1.2671) | 524.73 | 523.25 | 1.48 | 672.99 | 11 |
| (0.2862, 1.5) | 587.81 | 586.25 | 1.56 | 672.99 | 11 |
| (0.3926, 0.01) | 24.96 | 23.87 | 1.09 | 718.76 | 11 |
| (0.3926, 0.0519) | 42.62 | 41.68 | 0.94 | 718.76 | 11 |
| (0.3926, 0.0976) | 63.28 | 62.34 | 0.94 | 718.76 | 11 |
| (0.3926, 0.1633) | 93.53 | 92.60 | 0.94 | 718.76 | 11 |
| (0.3926, 0.2537) | 135.32 | 134.30 | 1.02 | 718.76 | 11 |
| (0.3926, 0.3727) | 188.60 | 187.59 | 1.02 | 718.76 | 11 |
| (0.3926, 0.5) | 241.85 | 240.76 | 1.09 | 718.76 | 11 |
| (0.3926, 0.6564) | 301.03 | 299.86 | 1.17 | 718.76 | 11 |
| (0.3926, 0.8312) | 360.91 | 359.74 | 1.17 | 718.76 | 11 |
| (0.3926, 1.0342) | 424.76 | 423.43 | 1.33 | 718.77 | 11 |
| (0.3926, 1.2671) | 492.14 | 490.82 | 1.33 | 718.77 | 11 |
| (0.3926, 1.5) | 554.92 | 553.44 | 1.48 | 718.78 | 11 |
| (0.5, 0.01) | -4.34 | -5.20 | 0.86 | 760.99 | 11 |
| (0.5, 0.0519) | 13.71 | 12.77 | 0.94 | 760.98 | 11 |
| (0.5, 0.0976) | 34.64 | 33.78 | 0.86 | 760.98 | 11 |
| (0.5, 0.1633) | 65.13 | 64.19 | 0.94 | 760.98 | 11 |
| (0.5, 0.2537) | 107.00 | 106.06 | 0.94 | 760.98 | 11 |
| (0.5, 0.3727) | 160.24 | 159.22 | 1.02 | 760.98 | 11 |
| (0.5, 0.5) | 213.28 | 212.27 | 1.02 | 760.98 | 11 |
| (0.5, 0.6564) | 272.21 | 271.11 | 1.09 | 760.99 | 11 |
| (0.5, 0.8312) | 331.81 | 330.72 | 1.09 | 761.00 | 11 |
| (0.5, 1.0342) | 395.33 | 394.08 | 1.25 | 761.00 | 11 |
| (0.5, 1.2671) | 462.50 | 461.17 | 1.33 | 761.00 | 11 |
| (0.5, 1.5) | 524.98 | 523.57 | 1.41 | 761.00 | 11 |
| (0.6483, 0.01) | -41.45 | -42.31 | 0.86 | 813.61 | 11 |
| (0.6483, 0.0519) | -23.32 | -24.18 | 0.86 | 813.61 | 11 |
| (0.6483, 0.0976) | -1.99 | -2.85 | 0.86 | 813.61 | 11 |
| (0.6483, 0.1633) | 28.91 | 28.13 | 0.78 | 813.61 | 11 |
| (0.6483, 0.2537) | 71.12 | 70.18 | 0.94 | 813.61 | 11 |
| (0.6483, 0.3727) | 124.33 | 123.39 | 0.94 | 813.61 | 11 |
| (0.6483, 0.5) | 177.19 | 176.26 | 0.94 | 813.61 | 11 |
| (0.6483, 0.6564) | 235.89 | 234.96 | 0.94 | 813.61 | 11 |
| (0.6483, 0.8312) | 295.33 | 294.23 | 1.09 | 813.62 | 11 |
| (0.6483, 1.0342) | 358.41 | 357.31 | 1.09 | 813.62 | 11 |
| (0.6483, 1.2671) | 425.23 | 424.06 | 1.17 | 813.62 | 11 |
| (0.6483, 1.5) | 487.37 | 486.12 | 1.25 | 813.63 | 11 |
| (0.8236, 0.01) | -81.45 | -82.15 | 0.70 | 869.66 | 11 |
| (0.8236, 0.0519) | -63.56 | -64.26 | 0.70 | 869.65 | 11 |
| (0.8236, 0.0976) | -41.86 | -42.64 | 0.78 | 869.65 | 11 |
| (0.8236, 0.1633) | -10.50 | -11.28 | 0.78 | 869.66 | 11 |
| (0.8236, 0.2537) | 32.01 | 31.31 | 0.70 | 869.66 | 11 |
| (0.8236, 0.3727) | 85.40 | 84.62 | 0.78 | 869.66 | 11 |
| (0.8236, 0.5) | 138.22 | 137.44 | 0.78 | 869.66 | 11 |
| (0.8236, 0.6564) | 196.78 | 195.92 | 0.86 | 869.66 | 11 |
| (0.8236, 0.8312) | 255.90 | 255.05 | 0.86 | 869.67 | 11 |
| (0.8236, 1.0342) | 318.78 | 317.77 | 1.02 | 869.67 | 11 |
| (0.8236, 1.2671) | 385.22 | 384.21 | 1.02 | 869.68 | 11 |
| (0.8236, 1.5) | 447.05 | 445.96 | 1.09 | 869.69 | 11 |
| (1.0274, 0.01) | -123.87 | -124.49 | 0.62 | 928.77 | 11 |
| (1.0274, 0.0519) | -106.21 | -106.84 | 0.62 | 928.77 | 11 |
| (1.0274, 0.0976) | -84.69 | -85.31 | 0.62 | 928.77 | 11 |
| (1.0274, 0.1633) | -52.97 | -53.59 | 0.62 | 928.77 | 11 |
| (1.0274, 0.2537) | -9.94 | -10.57 | 0.62 | 928.77 | 11 |
| (1.0274, 0.3727) | 43.65 | 42.95 | 0.70 | 928.77 | 11 |
| (1.0274, 0.5) | 96.45 | 95.74 | 0.70 | 928.77 | 11 |
| (1.0274, 0.6564) | 154.98 | 154.20 | 0.78 | 928.79 | 11 |
| (1.0274, 0.8312) | 213.93 | 213.14 | 0.78 | 928.79 | 11 |
| (1.0274, 1.0342) | 276.51 | 275.66 | 0.86 | 928.79 | 11 |
| (1.0274, 1.2671) | 342.62 | 341.76 | 0.86 | 928.80 | 11 |
| (1.0274, 1.5) | 404.12 | 403.18 | 0.94 | 928.81 | 11 |
| (1.2637, 0.01) | -169.10 | -169.65 | 0.55 | 991.22 | 11 |
| (1.2637, 0.0519) | -151.68 | -152.23 | 0.55 | 991.23 | 11 |
| (1.2637, 0.0976) | -130.41 | -130.96 | 0.55 | 991.23 | 11 |
| (1.2637, 0.1633) | -98.59 | -99.14 | 0.55 | 991.22 | 11 |
| (1.2637, 0.2537) | -55.19 | -55.74 | 0.55 | 991.22 | 11 |
| (1.2637, 0.3727) | -1.34 | -1.89 | 0.55 | 991.22 | 11 |
| (1.2637, 0.5) | 51.57 | 50.95 | 0.63 | 991.22 | 11 |
| (1.2637, 0.6564) | 110.02 | 109.40 | 0.62 | 991.24 | 11 |
| (1.2637, 0.8312) | 168.94 | 168.24 | 0.70 | 991.24 | 11 |
| (1.2637, 1.0342) | 231.28 | 230.57 | 0.70 | 991.24 | 11 |
| (1.2637, 1.2671) | 297.09 | 296.31 | 0.78 | 991.26 | 11 |
| (1.2637, 1.5) | 358.29 | 357.51 | 0.78 | 991.26 | 11 |
| (1.5, 0.01) | -211.29 | -211.76 | 0.47 | 1048.73 | 11 |
| (1.5, 0.0519) | -194.03 | -194.49 | 0.47 | 1048.73 | 11 |
| (1.5, 0.0976) | -173.01 | -173.48 | 0.47 | 1048.74 | 11 |
| (1.5, 0.1633) | -141.30 | -141.77 | 0.47 | 1048.73 | 11 |
| (1.5, 0.2537) | -97.61 | -98.07 | 0.47 | 1048.73 | 11 |
| (1.5, 0.3727) | -43.52 | -44.07 | 0.55 | 1048.73 | 11 |
| (1.5, 0.5) | 9.42 | 8.95 | 0.47 | 1048.74 | 11 |
| (1.5, 0.6564) | 67.97 | 67.42 | 0.55 | 1048.74 | 11 |
| (1.5, 0.8312) | 126.85 | 126.22 | 0.62 | 1048.76 | 11 |
| (1.5, 1.0342) | 189.06 | 188.43 | 0.62 | 1048.77 | 11 |
| (1.5, 1.2671) | 254.64 | 254.02 | 0.63 | 1048.77 | 11 |
| (1.5, 1.5) | 315.62 | 314.92 | 0.70 | 1048.78 | 11 |

Every point of setup_falling rise_constraint (setup_rise, pairing A). t0 is the reference delay of the DC-start search.

| Point | Written | DC start | Width | t0 from the DC start | Probes |
|---|---|---|---|---|---|
| (0.01, 0.01) | 73.21 | 61.73 | 11.48 | 461.28 | 12 |
| (0.01, 0.0519) | 88.06 | 76.49 | 11.56 | 461.27 | 12 |
| (0.01, 0.0976) | 102.22 | 90.65 | 11.56 | 461.28 | 12 |
| (0.01, 0.1633) | 119.76 | 108.12 | 11.64 | 461.28 | 12 |
| (0.01, 0.2537) | 140.07 | 128.35 | 11.72 | 461.27 | 12 |
| (0.01, 0.3727) | 161.33 | 149.54 | 11.80 | 461.28 | 12 |
| (0.01, 0.5) | 179.40 | 167.68 | 11.72 | 461.27 | 12 |
| (0.01, 0.6564) | 197.21 | 185.57 | 11.64 | 461.27 | 12 |
| (0.01, 0.8312) | 212.98 | 201.34 | 11.64 | 461.27 | 12 |
| (0.01, 1.0342) | 227.24 | 215.67 | 11.56 | 461.26 | 12 |
| (0.01, 1.2671) | 239.68 | 228.20 | 11.48 | 461.26 | 12 |
| (0.01, 1.5) | 248.85 | 237.44 | 11.41 | 461.26 | 12 |
| (0.0637, 0.01) | 48.68 | 37.12 | 11.56 | 483.75 | 12 |
| (0.0637, 0.0519) | 63.45 | 51.81 | 11.64 | 483.75 | 12 |
| (0.0637, 0.0976) | 77.52 | 65.80 | 11.72 | 483.75 | 12 |
| (0.0637, 0.1633) | 95.02 | 83.22 | 11.80 | 483.75 | 12 |
| (0.0637, 0.2537) | 115.27 | 103.47 | 11.80 | 483.75 | 12 |
| (0.0637, 0.3727) | 136.45 | 124.66 | 11.80 | 483.74 | 12 |
| (0.0637, 0.5) | 154.59 | 142.79 | 11.80 | 483.74 | 12 |
| (0.0637, 0.6564) | 172.41 | 160.69 | 11.72 | 483.74 | 12 |
| (0.0637, 0.8312) | 188.11 | 176.47 | 11.64 | 483.74 | 12 |
| (0.0637, 1.0342) | 202.44 | 190.80 | 11.64 | 483.74 | 12 |
| (0.0637, 1.2671) | 214.82 | 203.26 | 11.56 | 483.73 | 12 |
| (0.0637, 1.5) | 224.07 | 212.51 | 11.56 | 483.73 | 12 |
| (0.1669, 0.01) | -3.27 | -15.15 | 11.88 | 530.84 | 12 |
| (0.1669, 0.0519) | 11.49 | -0.38 | 11.88 | 530.84 | 12 |
| (0.1669, 0.0976) | 25.49 | 13.69 | 11.80 | 530.83 | 12 |
| (0.1669, 0.1633) | 42.95 | 31.16 | 11.80 | 530.84 | 12 |
| (0.1669, 0.2537) | 63.16 | 51.36 | 11.80 | 530.84 | 12 |
| (0.1669, 0.3727) | 84.44 | 72.56 | 11.88 | 530.83 | 12 |
| (0.1669, 0.5) | 102.51 | 90.72 | 11.80 | 530.83 | 12 |
| (0.1669, 0.6564) | 120.35 | 108.55 | 11.80 | 530.83 | 12 |
| (0.1669, 0.8312) | 136.14 | 124.34 | 11.80 | 530.83 | 12 |
| (0.1669, 1.0342) | 150.49 | 138.70 | 11.80 | 530.82 | 12 |
| (0.1669, 1.2671) | 162.90 | 151.18 | 11.72 | 530.82 | 12 |
| (0.1669, 1.5) | 172.10 | 160.46 | 11.64 | 530.82 | 12 |
| (0.2862, 0.01) | -63.51 | -75.54 | 12.03 | 585.47 | 12 |
| (0.2862, 0.0519) | -48.66 | -60.69 | 12.03 | 585.47 | 12 |
| (0.2862, 0.0976) | -34.58 | -46.61 | 12.03 | 585.47 | 12 |
| (0.2862, 0.1633) | -17.07 | -29.03 | 11.95 | 585.46 | 12 |
| (0.2862, 0.2537) | 3.19 | -8.76 | 11.95 | 585.46 | 12 |
| (0.2862, 0.3727) | 24.47 | 12.60 | 11.88 | 585.46 | 12 |
| (0.2862, 0.5) | 42.63 | 30.76 | 11.87 | 585.46 | 12 |
| (0.2862, 0.6564) | 60.49 | 48.61 | 11.87 | 585.46 | 12 |
| (0.2862, 0.8312) | 76.30 | 64.43 | 11.88 | 585.46 | 12 |
| (0.2862, 1.0342) | 90.68 | 78.73 | 11.95 | 585.45 | 12 |
| (0.2862, 1.2671) | 103.20 | 91.25 | 11.95 | 585.45 | 12 |
| (0.2862, 1.5) | 112.43 | 100.48 | 11.95 | 585.45 | 12 |
| (0.3926, 0.01) | -113.04 | -125.38 | 12.34 | 631.20 | 12 |
| (0.3926, 0.0519) | -98.04 | -110.38 | 12.34 | 631.21 | 12 |
| (0.3926, 0.0976) | -84.02 | -96.36 | 12.34 | 631.21 | 12 |
| (0.3926, 0.1633) | -66.53 | -78.79 | 12.27 | 631.21 | 12 |
| (0.3926, 0.2537) | -46.13 | -58.39 | 12.27 | 631.21 | 12 |
| (0.3926, 0.3727) | -24.74 | -36.93 | 12.19 | 631.20 | 12 |
| (0.3926, 0.5) | -6.55 | -18.66 | 12.11 | 631.20 | 12 |
| (0.3926, 0.6564) | 11.42 | -0.77 | 12.19 | 631.20 | 12 |
| (0.3926, 0.8312) | 27.21 | 15.02 | 12.19 | 631.20 | 12 |
| (0.3926, 1.0342) | 41.56 | 29.37 | 12.19 | 631.19 | 12 |
| (0.3926, 1.2671) | 54.04 | 41.86 | 12.19 | 631.19 | 12 |
| (0.3926, 1.5) | 63.32 | 51.06 | 12.27 | 631.19 | 12 |
| (0.5, 0.01) | -157.49 | -170.30 | 12.81 | 673.34 | 12 |
| (0.5, 0.0519) | -142.49 | -155.22 | 12.73 | 673.34 | 12 |
| (0.5, 0.0976) | -128.47 | -141.21 | 12.73 | 673.34 | 12 |
| (0.5, 0.1633) | -110.90 | -123.63 | 12.73 | 673.35 | 12 |
| (0.5, 0.2537) | -90.47 | -103.13 | 12.66 | 673.34 | 12 |
| (0.5, 0.3727) | -68.97 | -81.55 | 12.58 | 673.34 | 12 |
| (0.5, 0.5) | -50.73 | -63.31 | 12.58 | 673.34 | 12 |
| (0.5, 0.6564) | -32.70 | -45.28 | 12.58 | 673.34 | 12 |
| (0.5, 0.8312) | -16.85 | -29.51 | 12.66 | 673.33 | 12 |
| (0.5, 1.0342) | -2.50 | -15.16 | 12.66 | 673.33 | 12 |
| (0.5, 1.2671) | 9.98 | -2.68 | 12.66 | 673.33 | 12 |
| (0.5, 1.5) | 19.17 | 6.44 | 12.73 | 673.32 | 12 |
| (0.6483, 0.01) | -212.02 | -225.46 | 13.44 | 725.80 | 12 |
| (0.6483, 0.0519) | -196.86 | -210.22 | 13.36 | 725.80 | 12 |
| (0.6483, 0.0976) | -182.83 | -196.19 | 13.36 | 725.79 | 12 |
| (0.6483, 0.1633) | -165.32 | -178.68 | 13.36 | 725.80 | 12 |
| (0.6483, 0.2537) | -144.81 | -158.09 | 13.28 | 725.80 | 12 |
| (0.6483, 0.3727) | -123.13 | -136.41 | 13.28 | 725.79 | 12 |
| (0.6483, 0.5) | -104.78 | -117.99 | 13.20 | 725.79 | 12 |
| (0.6483, 0.6564) | -86.69 | -99.89 | 13.20 | 725.79 | 12 |
| (0.6483, 0.8312) | -70.77 | -83.97 | 13.20 | 725.79 | 12 |
| (0.6483, 1.0342) | -56.42 | -69.62 | 13.20 | 725.78 | 12 |
| (0.6483, 1.2671) | -43.94 | -57.22 | 13.28 | 725.78 | 12 |
| (0.6483, 1.5) | -34.74 | -48.10 | 13.36 | 725.77 | 12 |
| (0.8236, 0.01) | -269.68 | -283.82 | 14.14 | 781.57 | 12 |
| (0.8236, 0.0519) | -254.36 | -268.43 | 14.06 | 781.56 | 12 |
| (0.8236, 0.0976) | -240.40 | -254.38 | 13.98 | 781.57 | 12 |
| (0.8236, 0.1633) | -222.90 | -236.88 | 13.98 | 781.56 | 12 |
| (0.8236, 0.2537) | -202.33 | -216.32 | 13.98 | 781.57 | 12 |
| (0.8236, 0.3727) | -180.49 | -194.56 | 14.06 | 781.56 | 12 |
| (0.8236, 0.5) | -161.98 | -175.96 | 13.98 | 781.56 | 12 |
| (0.8236, 0.6564) | -143.76 | -157.74 | 13.98 | 781.56 | 12 |
| (0.8236, 0.8312) | -127.70 | -141.68 | 13.98 | 781.56 | 12 |
| (0.8236, 1.0342) | -113.26 | -127.24 | 13.98 | 781.55 | 12 |
| (0.8236, 1.2671) | -100.76 | -114.82 | 14.06 | 781.55 | 12 |
| (0.8236, 1.5) | -91.62 | -105.68 | 14.06 | 781.54 | 12 |
| (1.0274, 0.01) | -329.76 | -344.60 | 14.84 | 840.22 | 12 |
| (1.0274, 0.0519) | -314.36 | -329.21 | 14.84 | 840.22 | 12 |
| (1.0274, 0.0976) | -300.39 | -315.16 | 14.77 | 840.22 | 12 |
| (1.0274, 0.1633) | -282.88 | -297.64 | 14.77 | 840.23 | 12 |
| (1.0274, 0.2537) | -262.38 | -277.07 | 14.69 | 840.23 | 12 |
| (1.0274, 0.3727) | -240.47 | -255.31 | 14.84 | 840.22 | 12 |
| (1.0274, 0.5) | -221.88 | -236.64 | 14.77 | 840.22 | 12 |
| (1.0274, 0.6564) | -203.41 | -218.25 | 14.84 | 840.22 | 12 |
| (1.0274, 0.8312) | -187.22 | -202.06 | 14.84 | 840.21 | 12 |
| (1.0274, 1.0342) | -172.64 | -187.56 | 14.92 | 840.21 | 12 |
| (1.0274, 1.2671) | -160.13 | -174.97 | 14.84 | 840.20 | 12 |
| (1.0274, 1.5) | -150.90 | -165.82 | 14.92 | 840.19 | 12 |
| (1.2637, 0.01) | -392.57 | -408.04 | 15.47 | 902.10 | 12 |
| (1.2637, 0.0519) | -377.10 | -392.57 | 15.47 | 902.11 | 12 |
| (1.2637, 0.0976) | -363.12 | -378.59 | 15.47 | 902.11 | 12 |
| (1.2637, 0.1633) | -345.67 | -361.14 | 15.47 | 902.11 | 12 |
| (1.2637, 0.2537) | -325.19 | -340.66 | 15.47 | 902.11 | 12 |
| (1.2637, 0.3727) | -303.38 | -319.00 | 15.63 | 902.10 | 12 |
| (1.2637, 0.5) | -284.66 | -300.28 | 15.63 | 902.11 | 12 |
| (1.2637, 0.6564) | -265.95 | -281.65 | 15.70 | 902.10 | 12 |
| (1.2637, 0.8312) | -249.65 | -265.36 | 15.70 | 902.09 | 12 |
| (1.2637, 1.0342) | -234.95 | -250.73 | 15.78 | 902.09 | 12 |
| (1.2637, 1.2671) | -222.29 | -238.15 | 15.86 | 902.08 | 12 |
| (1.2637, 1.5) | -213.00 | -228.94 | 15.94 | 902.08 | 12 |
| (1.5, 0.01) | -449.83 | -465.77 | 15.94 | 959.06 | 12 |
| (1.5, 0.0519) | -434.44 | -450.38 | 15.94 | 959.06 | 12 |
| (1.5, 0.0976) | -420.47 | -436.41 | 15.94 | 959.06 | 12 |
| (1.5, 0.1633) | -403.04 | -419.05 | 16.02 | 959.06 | 12 |
| (1.5, 0.2537) | -382.56 | -398.74 | 16.17 | 959.06 | 12 |
| (1.5, 0.3727) | -360.85 | -377.18 | 16.33 | 959.06 | 12 |
| (1.5, 0.5) | -342.07 | -358.48 | 16.41 | 959.05 | 12 |
| (1.5, 0.6564) | -323.30 | -339.79 | 16.48 | 959.05 | 12 |
| (1.5, 0.8312) | -306.86 | -323.42 | 16.56 | 959.05 | 12 |
| (1.5, 1.0342) | -291.98 | -308.69 | 16.72 | 959.04 | 12 |
| (1.5, 1.2671) | -279.28 | -295.92 | 16.64 | 959.04 | 12 |
| (1.5, 1.5) | -269.94 | -286.66 | 16.72 | 959.03 | 12 |

The node whose voltage at the clock edge moved most between F and 8 F is a_1340_413 (pairing B at (0.5, 0.5) ns), at 0.7416 V with the other data edge at F and 0.6579 V with it at 8 F. The table gives the node that moved most at each point read, with F in ns, voltages in V and the move in mV.

| Pairing | Point | F | Node | At F | At 8 F | Move |
|---|---|---|---|---|---|---|
| A | (0.5, 0.5) | 2.8 | a_1363_47 | 1.1849 | 1.2404 | +55.4 |
| B | (0.5, 0.5) | 3.33333 | a_1340_413 | 0.7416 | 0.6579 | -83.7 |

The history band of this pin fails `itwin study`: the DC-start value of D hold_falling fall_constraint at (0.8236, 0.8312) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (0.8236, 1.0342) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (0.8236, 1.2671) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (0.8236, 1.5) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.0274, 0.01) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.0274, 0.0519) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.0274, 0.0976) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.0274, 0.1633) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.0274, 0.2537) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.0274, 0.3727) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.0274, 0.5) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.0274, 0.6564) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.0274, 0.8312) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.0274, 1.0342) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.0274, 1.2671) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.0274, 1.5) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.2637, 0.01) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.2637, 0.0519) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.2637, 0.0976) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.2637, 0.1633) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.2637, 0.2537) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.2637, 0.3727) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.2637, 0.5) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.2637, 0.6564) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.2637, 0.8312) ns lies 0.23 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.2637, 1.0342) ns lies 0.23 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.2637, 1.2671) ns lies 0.31 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.2637, 1.5) ns lies 0.23 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.5, 0.01) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.5, 0.0519) ns lies 0.23 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.5, 0.0976) ns lies 0.23 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.5, 0.1633) ns lies 0.23 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.5, 0.2537) ns lies 0.23 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.5, 0.3727) ns lies 0.23 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.5, 0.5) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.5, 0.6564) ns lies 0.23 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.5, 0.8312) ns lies 0.23 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.5, 1.0342) ns lies 0.31 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.5, 1.2671) ns lies 0.31 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D hold_falling fall_constraint at (1.5, 1.5) ns lies 0.31 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps).

### Budget

The budget below was measured in the same run.

| Figure | Value |
|---|---|
| Probes per independent search, min, median, max of 528 | 10, 10, 19 |
| Probes per relaxed-skew search, min, median, max of 264 | 3, 3, 9 |
| Time per probe of the independent searches at (1.5 ns, 1.5 ns) | 0.53 s |
| Probes per closed-phase hold search with its t0, min, median, max of 264 | 11, 11, 11 |
| Time per probe of the closed-phase hold searches, over every grid point | 0.72 s |
| Probes per contour search (sweeps, fill and pair), min, median, max of 74 | 9, 14, 17 |
| Time per probe of the contour searches at the study point (reltol 5e-06, chgtol 5e-19) | 2.19 s |
| Job wall time | 6423.5 s |

The time per probe below was measured in the same run on the same five skews around the independent setup of pairing A at the largest grid point. The old settings are those of the first landing: ngspice's default tolerances with TMAX at the fixed step. The new ones are reltol 0.0001, chgtol 1e-17, trtol 1.0 and an adaptive step with TMAX 100.00 ps.

| Pin | Point | Old settings | New settings | Old over new |
|---|---|---|---|---|
| D | (1.5 ns, 1.5 ns) | 2.94 s | 0.53 s | 5.6 |

## sky130_fd_sc_hd__dfrtp_4

The values of this cell were measured by the run below.

| Run | Value |
|---|---|
| Command | `itwin characterise --cells sky130_fd_sc_hd__dfrtp_4 --corners tt_025C_1v80 --jobs 1 --no-liberty --build build --netlists build/extracted --cells-file cells.toml --study` |
| Commit | 13e59f373358 |
| Started | 2026-12-21T17:12:24Z |
| Finished | 2026-12-21T18:38:10Z |
| Cores | 8 |

### Pin D

The study point of pin D is the centre point of the kit's constraint grid, a clock transition of 0.5 ns and a data transition of 0.5 ns.

The table below follows Table 1 of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" (Section IV). Pairing A gives setup_rise and hold_fall, pairing B gives setup_fall and hold_rise. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|---|
| hold_fall | A | -128.98 | 418.63 | -166.58 | 419.86 |
| hold_rise | B | -75.47 | 502.82 | -67.59 | 452.03 |
| setup_fall | B | 222.63 | 979.76 | 217.16 | 761.84 |
| setup_rise | A | 104.05 | 584.81 | 78.53 | 588.43 |

Every search of the study point runs in the open phase, with the setup edge after the opposite clock edge. The written hold is the larger of that and the hold of the closed phase, searched with the setup edge before the opposite clock edge, which then comes F before the capturing edge. Values are in ps.

| Constraint | Pairing | Open phase | Closed phase | Written |
|---|---|---|---|---|
| hold_fall | A | -128.98 | -128.20 | -128.20 |
| hold_rise | B | -75.47 | -75.47 | -75.47 |

The independent searches held the other edge at F, at least R and a full data ramp beyond every probe of the searched edge, and t0 was simulated with both edges at F. The dependent setup was searched with the hold edge at the independent hold, and the dependent hold with the setup edge at the independent setup. Each dependent search used its own reference delay, recomputed with that edge in place and the searched edge a full data ramp beyond it. Values are in ps.

| Pairing | Netlist | Relaxed skew R | Fixed edge F | t0 at F | t0 of dependent setup | t0 of dependent hold |
|---|---|---|---|---|---|---|
| A | extracted | 833.33 | 2800.00 | 499.66 | 549.53 | 549.43 |
| A | plain | 833.33 | 2800.00 | 308.96 | 339.82 | 339.77 |
| B | extracted | 1666.67 | 3333.33 | 590.75 | 649.05 | 649.55 |
| B | plain | 833.33 | 2800.00 | 368.62 | 405.08 | 405.31 |

The sums follow Table 2 of the same section. Values are in ps.

| Sum | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|
| hold_fall + setup_rise | -24.93 | 1003.44 | -88.06 | 1008.29 |
| hold_rise + setup_fall | 147.16 | 1482.58 | 149.57 | 1213.87 |

#### Margin sweeps and the least setup plus hold sum

The margin sweeps follow Section IV of "Methodology of calculating dependent timing constraints for libraries of standard digital cells". In the Dependent-Setup mode the hold edge is placed at the independent hold plus a margin and the setup is searched; in the Dependent-Hold mode the setup edge is placed at the independent setup plus a margin and the hold is searched. Every search is judged against t0 at F, as the independent ones are, so every result is a point of the same setup-hold contour. The plain dependent values above are judged against a reference recomputed with the restrained edge in place, so they do not lie on it.

The first margin is 1 ps per ns of full data ramp and at least 1 ps, 1.00 ps here. It doubles at most 10 times, until a doubling moves the result by less than 1 ps. Around the step with the least sum, 7 more contour points of each mode fill the contour between that step's two neighbours. A hyperbola is fitted there to the sum against the difference of hold and setup, and the least sum is taken where the contour's slope is -1. The least-sum pair is the contour point searched at the fitted value of the restrained edge. A direct run in that search's window must pass at the pair and fail with either edge 3 ps short.

The table below gives the values at the least-sum step of each mode and the least-sum pair, beside the independent and dependent values as in Table 1. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Dependent-Setup least step | Dependent-Hold least step | Least-sum pair |
|---|---|---|---|---|---|---|
| hold_fall | A | -128.98 | 418.63 | -0.98 | 73.26 | 14.37 |
| hold_rise | B | -75.47 | 502.82 | 52.53 | 122.43 | 64.91 |
| setup_fall | B | 222.63 | 979.76 | 544.28 | 478.63 | 531.12 |
| setup_rise | A | 104.05 | 584.81 | 432.12 | 360.05 | 416.30 |

The sums as in Table 2. Values are in ps.

| Sum | Independent | Dependent | Dependent-Setup least step | Dependent-Hold least step | Least-sum pair |
|---|---|---|---|---|---|
| hold_fall + setup_rise | -24.93 | 1003.44 | 431.14 | 433.30 | 430.67 |
| hold_rise + setup_fall | 147.16 | 1482.58 | 596.82 | 601.06 | 596.03 |

The window of D is the least sum of the Dependent-Hold sweep, as equation 7 of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" gives it for a data input. Values are in ps.

| Pairing | Margin | Window |
|---|---|---|
| A | 256.00 | 433.30 |
| B | 256.00 | 601.06 |

The contour searches run with the tighter settings of the dependent searches (reltol 5e-06, chgtol 5e-19), so t0 and the independent setup and hold are simulated again with those settings at the study point, and the margins are added to those values. Values are in ps.

| Pairing | t0 at F | t0 for the contour | Independent setup | Setup for the contour | Independent hold | Hold for the contour |
|---|---|---|---|---|---|---|
| A | 499.66 | 499.64 | 104.05 | 104.05 | -128.98 | -128.98 |
| B | 590.75 | 590.74 | 222.63 | 222.63 | -75.47 | -75.47 |

Each sweep stops where a doubling moves its result by less than 1 ps (settled) or after its last doubling (cap). A sweep that stopped at its cap is not converged, whatever its last result. The last result is also given as its distance from the independent value of its own edge. Values are in ps.

| Pairing | Mode | Margins | Stopped at | Last move | Last result from independent | Least-sum margin | Least sum |
|---|---|---|---|---|---|---|---|
| A | Dependent-Setup | 11 | cap of 10 doublings | 24.81 | -0.01 | 128.00 | 431.14 |
| A | Dependent-Hold | 11 | settled | 0.72 | -0.00 | 256.00 | 433.30 |
| B | Dependent-Setup | 11 | cap of 10 doublings | 26.80 | -0.01 | 128.00 | 596.82 |
| B | Dependent-Hold | 11 | cap of 10 doublings | 30.65 | 0.11 | 256.00 | 601.06 |

The steps of pairing A. Values are in ps.

| Mode | Margin | Setup | Hold | Sum | Probes |
|---|---|---|---|---|---|
| Dependent-Setup | 1.00 | 602.16 | -127.98 | 474.18 | 17 |
| Dependent-Setup | 2.00 | 598.31 | -126.98 | 471.33 | 16 |
| Dependent-Setup | 4.00 | 592.74 | -124.98 | 467.76 | 10 |
| Dependent-Setup | 8.00 | 584.49 | -120.98 | 463.51 | 10 |
| Dependent-Setup | 16.00 | 571.58 | -112.98 | 458.60 | 11 |
| Dependent-Setup | 32.00 | 548.99 | -96.98 | 452.01 | 12 |
| Dependent-Setup | 64.00 | 507.23 | -64.98 | 442.25 | 12 |
| Dependent-Setup | 128.00 | 432.12 | -0.98 | 431.14 | 13 |
| Dependent-Setup | 256.00 | 311.69 | 127.02 | 438.71 | 14 |
| Dependent-Setup | 512.00 | 128.85 | 383.02 | 511.87 | 15 |
| Dependent-Setup | 1024.00 | 104.04 | 895.02 | 999.06 | 12 |
| Dependent-Hold | 1.00 | 105.05 | 473.52 | 578.56 | 17 |
| Dependent-Hold | 2.00 | 106.05 | 461.48 | 567.53 | 16 |
| Dependent-Hold | 4.00 | 108.05 | 446.98 | 555.03 | 11 |
| Dependent-Hold | 8.00 | 112.05 | 428.71 | 540.75 | 12 |
| Dependent-Hold | 16.00 | 120.05 | 403.99 | 524.03 | 12 |
| Dependent-Hold | 32.00 | 136.05 | 368.13 | 504.18 | 12 |
| Dependent-Hold | 64.00 | 168.05 | 313.24 | 481.28 | 13 |
| Dependent-Hold | 128.00 | 232.05 | 224.09 | 456.14 | 14 |
| Dependent-Hold | 256.00 | 360.05 | 73.26 | 433.30 | 14 |
| Dependent-Hold | 512.00 | 616.05 | -129.70 | 486.34 | 15 |
| Dependent-Hold | 1024.00 | 1128.05 | -128.98 | 999.07 | 10 |

The steps of pairing B. Values are in ps.

| Mode | Margin | Setup | Hold | Sum | Probes |
|---|---|---|---|---|---|
| Dependent-Setup | 1.00 | 1046.80 | -74.47 | 972.34 | 17 |
| Dependent-Setup | 2.00 | 986.22 | -73.47 | 912.75 | 17 |
| Dependent-Setup | 4.00 | 924.23 | -71.47 | 852.77 | 14 |
| Dependent-Setup | 8.00 | 860.90 | -67.47 | 793.43 | 14 |
| Dependent-Setup | 16.00 | 796.75 | -59.47 | 737.28 | 14 |
| Dependent-Setup | 32.00 | 730.59 | -43.47 | 687.12 | 14 |
| Dependent-Setup | 64.00 | 648.49 | -11.47 | 637.03 | 14 |
| Dependent-Setup | 128.00 | 544.28 | 52.53 | 596.82 | 14 |
| Dependent-Setup | 256.00 | 427.92 | 180.53 | 608.45 | 15 |
| Dependent-Setup | 512.00 | 249.42 | 436.53 | 685.96 | 15 |
| Dependent-Setup | 1024.00 | 222.62 | 948.53 | 1171.15 | 12 |
| Dependent-Hold | 1.00 | 223.63 | 561.87 | 785.50 | 18 |
| Dependent-Hold | 2.00 | 224.63 | 546.62 | 771.25 | 16 |
| Dependent-Hold | 4.00 | 226.63 | 525.95 | 752.58 | 12 |
| Dependent-Hold | 8.00 | 230.63 | 499.48 | 730.11 | 12 |
| Dependent-Hold | 16.00 | 238.63 | 466.88 | 705.51 | 13 |
| Dependent-Hold | 32.00 | 254.63 | 424.27 | 678.90 | 13 |
| Dependent-Hold | 64.00 | 286.63 | 364.92 | 651.55 | 13 |
| Dependent-Hold | 128.00 | 350.63 | 274.14 | 624.77 | 14 |
| Dependent-Hold | 256.00 | 478.63 | 122.43 | 601.06 | 14 |
| Dependent-Hold | 512.00 | 734.63 | -44.71 | 689.92 | 15 |
| Dependent-Hold | 1024.00 | 1246.63 | -75.36 | 1171.27 | 12 |

The least-sum pair of each pairing, the fit it came from and the direct run. The searched edge is the one searched at the pair. The fit is made over the window and again over the 9 points nearest its least, and both counts of points and rms residuals are given. The least measured sum is the least of every sweep and contour point, each of which lies up to the 0.1 ps search tolerance beyond the contour. The hold span is where the fitted sum stays within 1 ps of its least, so a split between setup and hold anywhere in it gives nearly the same sum. Values are in ps.

| Pairing | Setup | Hold | Sum | Searched edge | Fitted setup | Fitted hold | Fitted sum | Least measured sum | Fit points, window and local | Fit rms, window and local | Hold span within 1 ps | Direct run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 416.30 | 14.37 | 430.67 | setup | 416.30 | 14.37 | 430.67 | 430.72 | 18, 9 | 0.11, 0.02 | -7.5 to 46.8 | pass |
| B | 531.12 | 64.91 | 596.03 | setup | 531.18 | 64.91 | 596.09 | 596.13 | 18, 9 | 0.21, 0.02 | 50.5 to 84.7 | pass |

Pairing A: the sums against margin (as Figures 9 and 10) and the contour with the kit's pair marked.

![sums of pairing A](dfrtp_4_D_A_sums.png)

![contour of pairing A](dfrtp_4_D_A_contour.png)

Pairing B: the sums against margin (as Figures 9 and 10) and the contour with the kit's pair marked.

![sums of pairing B](dfrtp_4_D_B_sums.png)

![contour of pairing B](dfrtp_4_D_B_contour.png)

#### Relaxation and convergence checks

Each checked value was searched again to 0.01 ps from 0.2 ps either side of it (baseline). The relaxation check doubled the distance of the relaxed edge (F, or the relaxed end of a dependent search) and simulated its reference again. The convergence check made every integrator knob twice as tight (TMAX, reltol, chgtol). The relaxation move is the value so found less the baseline, and the check fails on a move of 0.05 ps or more toward the restrictive side (a larger setup or hold), because the written value is the most restrictive over every relaxed distance from F outward. The convergence check fails on a move of 0.05 ps or more either way, and its size is given. Values are in ps.

| Point (ns) | Pairing | Mode | Edge | Value | Baseline | Relaxation move | Convergence moved | Result |
|---|---|---|---|---|---|---|---|---|
| (0.5, 0.5) study point | A | independent | setup | 104.05 | 104.01 | +0.000 | 0.000 | pass |
| (0.5, 0.5) study point | A | independent | hold | -128.98 | -129.00 | -0.031 | 0.006 | pass |
| (0.5, 0.5) study point | A | dependent | setup | 584.81 | 584.74 | -0.006 | 0.000 | pass |
| (0.5, 0.5) study point | A | dependent | hold | 418.63 | 418.60 | -0.012 | 0.000 | pass |
| (0.01, 1.5) slowest data transition | A | independent | setup | 262.35 | 262.35 | +0.000 |  | pass |
| (0.01, 1.5) slowest data transition | A | independent | hold | -483.56 | -483.60 | -0.019 |  | pass |
| (0.07125, 1.5) slowest data transition | A | independent | setup | 238.09 | 238.05 | -0.006 |  | pass |
| (0.07125, 1.5) slowest data transition | A | independent | hold | -469.42 | -469.48 | -0.006 |  | pass |
| (0.1325, 1.5) slowest data transition | A | independent | setup | 216.99 | 216.96 | -0.006 |  | pass |
| (0.1325, 1.5) slowest data transition | A | independent | hold | -459.39 | -459.39 | -0.019 |  | pass |
| (0.255, 1.5) slowest data transition | A | independent | setup | 190.78 | 190.75 | +0.000 |  | pass |
| (0.255, 1.5) slowest data transition | A | independent | hold | -438.61 | -438.65 | +0.000 |  | pass |
| (0.3775, 1.5) slowest data transition | A | independent | setup | 175.94 | 175.90 | -0.006 |  | pass |
| (0.3775, 1.5) slowest data transition | A | independent | hold | -421.03 | -421.03 | -0.025 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | setup | 166.45 | 166.37 | +0.000 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | hold | -406.35 | -406.40 | -0.031 |  | pass |
| (0.75, 1.5) slowest data transition | A | independent | setup | 155.08 | 155.06 | +0.000 |  | pass |
| (0.75, 1.5) slowest data transition | A | independent | hold | -383.07 | -383.09 | -0.031 |  | pass |
| (1, 1.5) slowest data transition | A | independent | setup | 150.05 | 150.00 | -0.013 |  | pass |
| (1, 1.5) slowest data transition | A | independent | hold | -365.96 | -366.03 | -0.019 |  | pass |
| (1.25, 1.5) slowest data transition | A | independent | setup | 148.80 | 148.75 | -0.006 |  | pass |
| (1.25, 1.5) slowest data transition | A | independent | hold | -353.28 | -353.32 | -0.031 |  | pass |
| (1.5, 1.5) largest grid point | A | independent | setup | 150.19 | 150.19 | -0.006 | 0.006 | pass |
| (1.5, 1.5) largest grid point | A | independent | hold | -343.79 | -343.85 | -0.037 | 0.031 | pass |
| (0.5, 0.5) study point | B | independent | setup | 222.63 | 222.59 | +0.006 | 0.006 | pass |
| (0.5, 0.5) study point | B | independent | hold | -75.47 | -75.53 | +0.000 | 0.006 | pass |
| (0.5, 0.5) study point | B | dependent | setup | 979.76 | 979.76 | +0.000 | 0.013 | pass |
| (0.5, 0.5) study point | B | dependent | hold | 502.82 | 502.79 | +0.000 | 0.000 | pass |
| (0.01, 1.5) slowest data transition | B | independent | setup | 664.23 | 664.16 | +0.006 |  | pass |
| (0.01, 1.5) slowest data transition | B | independent | hold | -190.55 | -190.61 | -0.006 |  | pass |
| (0.07125, 1.5) slowest data transition | B | independent | setup | 641.19 | 641.16 | +0.000 |  | pass |
| (0.07125, 1.5) slowest data transition | B | independent | hold | -170.23 | -170.23 | +0.006 |  | pass |
| (0.1325, 1.5) slowest data transition | B | independent | setup | 621.21 | 621.15 | +0.000 |  | pass |
| (0.1325, 1.5) slowest data transition | B | independent | hold | -156.02 | -156.06 | -0.006 |  | pass |
| (0.255, 1.5) slowest data transition | B | independent | setup | 590.22 | 590.16 | +0.000 |  | pass |
| (0.255, 1.5) slowest data transition | B | independent | hold | -139.33 | -139.33 | -0.012 |  | pass |
| (0.3775, 1.5) slowest data transition | B | independent | setup | 567.24 | 567.23 | -0.006 |  | pass |
| (0.3775, 1.5) slowest data transition | B | independent | hold | -129.07 | -129.09 | +0.000 |  | pass |
| (0.5, 1.5) slowest data transition | B | independent | setup | 548.96 | 548.93 | +0.006 |  | pass |
| (0.5, 1.5) slowest data transition | B | independent | hold | -122.20 | -122.22 | -0.006 |  | pass |
| (0.75, 1.5) slowest data transition | B | independent | setup | 520.71 | 520.67 | -0.006 |  | pass |
| (0.75, 1.5) slowest data transition | B | independent | hold | -114.38 | -114.40 | +0.006 |  | pass |
| (1, 1.5) slowest data transition | B | independent | setup | 500.24 | 500.17 | +0.000 |  | pass |
| (1, 1.5) slowest data transition | B | independent | hold | -111.67 | -111.70 | +0.006 |  | pass |
| (1.25, 1.5) slowest data transition | B | independent | setup | 485.11 | 485.05 | +0.000 |  | pass |
| (1.25, 1.5) slowest data transition | B | independent | hold | -112.31 | -112.33 | +0.000 |  | pass |
| (1.5, 1.5) largest grid point | B | independent | setup | 473.90 | 473.83 | +0.000 | 0.013 | pass |
| (1.5, 1.5) largest grid point | B | independent | hold | -115.28 | -115.32 | +0.006 | 0.000 | pass |

The relaxation check moved no value toward the permissive side by 0.05 ps or more.

#### History band

The relaxation check of pin D saw no permissive move of 0.05 ps or more, so no DC-start search was run.

### Budget

The budget below was measured in the same run.

| Figure | Value |
|---|---|
| Probes per independent search, min, median, max of 320 | 10, 10, 19 |
| Probes per relaxed-skew search, min, median, max of 160 | 3, 3, 8 |
| Time per probe of the independent searches at (1.5 ns, 1.5 ns) | 0.49 s |
| Probes per closed-phase hold search with its t0, min, median, max of 160 | 11, 11, 11 |
| Time per probe of the closed-phase hold searches, over every grid point | 0.50 s |
| Probes per contour search (sweeps, fill and pair), min, median, max of 74 | 9, 14, 18 |
| Time per probe of the contour searches at the study point (reltol 5e-06, chgtol 5e-19) | 1.41 s |
| Job wall time | 5146.0 s |

The time per probe below was measured in the same run on the same five skews around the independent setup of pairing A at the largest grid point. The old settings are those of the first landing: ngspice's default tolerances with TMAX at the fixed step. The new ones are reltol 0.0001, chgtol 1e-17, trtol 1.0 and an adaptive step with TMAX 100.00 ps.

| Pin | Point | Old settings | New settings | Old over new |
|---|---|---|---|---|
| D | (1.5 ns, 1.5 ns) | 3.22 s | 0.41 s | 7.9 |

## Kit comparison

itwin's own computation below interpolates the kit's table bilinearly at every written entry of every written table and gives the median of the relative errors `|itwin - kit| / |kit|` in percent. Delays cover cell_rise, cell_fall, rise_transition and fall_transition. The constraint entries are those of the written libraries `lib/tt_025C_1v80/sky130_fd_sc_hd__dfbbn_1.lib`, `lib/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4.lib`, on their own grids, which signoff also reads.

| Cell | Constraint entries | Constraint median (%) | Delay entries | Delay median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfbbn_1 | 528 | 21.7 | 392 | 8.0 |
| sky130_fd_sc_hd__dfrtp_4 | 320 | 13.7 | 196 | 3.2 |
| All cells | 848 | 19.2 | 588 | 6.6 |

| Constraint median | Value (%) |
|---|---|
| Signoff (kit_median_error_tt_025C_1v80_constraints_pct) | 19.2 |
| itwin's own computation | 19.2 |
