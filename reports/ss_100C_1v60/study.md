# Dependent setup and hold at ss_100C_1v60

This report gives the setup and hold of each cell at its study point, measured independently and dependently on the extracted netlist and on the plain kit netlist. It was written by `itwin study` from the result files of the runs named below.

## sky130_fd_sc_hd__dfrtp_4

The values of this cell were measured by the run below.

| Run | Value |
|---|---|
| Command | `itwin characterise --cells sky130_fd_sc_hd__dfrtp_4 --corners ss_100C_1v60 --jobs 1 --no-liberty --build build --netlists build/extracted --cells-file cells.toml --study --workers 3` |
| Commit | 13e59f373358 |
| Started | 2026-12-21T17:12:24Z |
| Finished | 2026-12-21T19:15:02Z |
| Cores | 8 |

### Pin D

The study point of pin D is the centre point of the kit's constraint grid, a clock transition of 2.5 ns and a data transition of 2.5 ns.

The table below follows Table 1 of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" (Section IV). Pairing A gives setup_rise and hold_fall, pairing B gives setup_fall and hold_rise. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|---|
| hold_fall | A | -506.47 | 2189.30 | -605.24 | 2179.74 |
| hold_rise | B | -274.42 | 2545.15 | -245.32 | 2326.92 |
| setup_fall | B | 714.25 | 3285.69 | 705.89 | 2966.71 |
| setup_rise | A | 337.06 | 2692.38 | 260.78 | 2695.20 |

Every search of the study point runs in the open phase, with the setup edge after the opposite clock edge. The written hold is the larger of that and the hold of the closed phase, searched with the setup edge before the opposite clock edge, which then comes F before the capturing edge. Values are in ps.

| Constraint | Pairing | Open phase | Closed phase | Written |
|---|---|---|---|---|
| hold_fall | A | -506.47 | -502.88 | -502.88 |
| hold_rise | B | -274.42 | -274.34 | -274.34 |

The independent searches held the other edge at F, at least R and a full data ramp beyond every probe of the searched edge, and t0 was simulated with both edges at F. The dependent setup was searched with the hold edge at the independent hold, and the dependent hold with the setup edge at the independent setup. Each dependent search used its own reference delay, recomputed with that edge in place and the searched edge a full data ramp beyond it. Values are in ps.

| Pairing | Netlist | Relaxed skew R | Fixed edge F | t0 at F | t0 of dependent setup | t0 of dependent hold |
|---|---|---|---|---|---|---|
| A | extracted | 4166.67 | 12800.00 | 1244.76 | 1369.12 | 1369.07 |
| A | plain | 4166.67 | 12800.00 | 781.83 | 860.03 | 859.67 |
| B | extracted | 4166.67 | 12800.00 | 1379.45 | 1517.39 | 1517.23 |
| B | plain | 4166.67 | 12800.00 | 853.66 | 939.08 | 938.52 |

The sums follow Table 2 of the same section. Values are in ps.

| Sum | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|
| hold_fall + setup_rise | -169.41 | 4881.68 | -344.45 | 4874.94 |
| hold_rise + setup_fall | 439.83 | 5830.84 | 460.57 | 5293.62 |

#### Margin sweeps and the least setup plus hold sum

The margin sweeps follow Section IV of "Methodology of calculating dependent timing constraints for libraries of standard digital cells". In the Dependent-Setup mode the hold edge is placed at the independent hold plus a margin and the setup is searched; in the Dependent-Hold mode the setup edge is placed at the independent setup plus a margin and the hold is searched. Every search is judged against t0 at F, as the independent ones are, so every result is a point of the same setup-hold contour. The plain dependent values above are judged against a reference recomputed with the restrained edge in place, so they do not lie on it.

The first margin is 1 ps per ns of full data ramp and at least 1 ps, 4.17 ps here. It doubles at most 10 times, until a doubling moves the result by less than 1 ps. Around the step with the least sum, 7 more contour points of each mode fill the contour between that step's two neighbours. A hyperbola is fitted there to the sum against the difference of hold and setup, and the least sum is taken where the contour's slope is -1. The least-sum pair is the contour point searched at the fitted value of the restrained edge. A direct run in that search's window must pass at the pair and fail with either edge 3 ps short.

The table below gives the values at the least-sum step of each mode and the least-sum pair, beside the independent and dependent values as in Table 1. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Dependent-Setup least step | Dependent-Hold least step | Least-sum pair |
|---|---|---|---|---|---|---|
| hold_fall | A | -506.47 | 2189.30 | 26.86 | -329.18 | -17.24 |
| hold_rise | B | -274.42 | 2545.15 | 258.99 | 876.42 | 175.40 |
| setup_fall | B | 714.25 | 3285.69 | 2354.39 | 1780.92 | 2435.85 |
| setup_rise | A | 337.06 | 2692.38 | 2059.44 | 2470.40 | 2102.80 |

The sums as in Table 2. Values are in ps.

| Sum | Independent | Dependent | Dependent-Setup least step | Dependent-Hold least step | Least-sum pair |
|---|---|---|---|---|---|
| hold_fall + setup_rise | -169.41 | 4881.68 | 2086.30 | 2141.21 | 2085.57 |
| hold_rise + setup_fall | 439.83 | 5830.84 | 2613.38 | 2657.34 | 2611.24 |

The window of D is the least sum of the Dependent-Hold sweep, as equation 7 of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" gives it for a data input. Values are in ps.

| Pairing | Margin | Window |
|---|---|---|
| A | 2133.33 | 2141.21 |
| B | 1066.67 | 2657.34 |

The contour searches run with the tighter settings of the dependent searches (reltol 5e-06, chgtol 5e-19), so t0 and the independent setup and hold are simulated again with those settings at the study point, and the margins are added to those values. Values are in ps.

| Pairing | t0 at F | t0 for the contour | Independent setup | Setup for the contour | Independent hold | Hold for the contour |
|---|---|---|---|---|---|---|
| A | 1244.76 | 1244.75 | 337.06 | 337.06 | -506.47 | -506.47 |
| B | 1379.45 | 1379.43 | 714.25 | 714.25 | -274.42 | -274.34 |

Each sweep stops where a doubling moves its result by less than 1 ps (settled) or after its last doubling (cap). A sweep that stopped at its cap is not converged, whatever its last result. The last result is also given as its distance from the independent value of its own edge. Values are in ps.

| Pairing | Mode | Margins | Stopped at | Last move | Last result from independent | Least-sum margin | Least sum |
|---|---|---|---|---|---|---|---|
| A | Dependent-Setup | 11 | cap of 10 doublings | 337.86 | 0.02 | 533.33 | 2086.30 |
| A | Dependent-Hold | 11 | cap of 10 doublings | 177.05 | 0.24 | 2133.33 | 2141.21 |
| B | Dependent-Setup | 11 | cap of 10 doublings | 314.43 | -0.02 | 533.33 | 2613.38 |
| B | Dependent-Hold | 11 | cap of 10 doublings | 159.67 | -0.06 | 1066.67 | 2657.34 |

The steps of pairing A. Values are in ps.

| Mode | Margin | Setup | Hold | Sum | Probes |
|---|---|---|---|---|---|
| Dependent-Setup | 4.17 | 2730.83 | -502.31 | 2228.52 | 19 |
| Dependent-Setup | 8.33 | 2720.26 | -498.14 | 2222.13 | 18 |
| Dependent-Setup | 16.67 | 2703.24 | -489.81 | 2213.43 | 11 |
| Dependent-Setup | 33.33 | 2675.03 | -473.14 | 2201.89 | 12 |
| Dependent-Setup | 66.67 | 2624.45 | -439.81 | 2184.65 | 13 |
| Dependent-Setup | 133.33 | 2529.88 | -373.14 | 2156.75 | 13 |
| Dependent-Setup | 266.67 | 2355.44 | -239.81 | 2115.63 | 14 |
| Dependent-Setup | 533.33 | 2059.44 | 26.86 | 2086.30 | 15 |
| Dependent-Setup | 1066.67 | 1562.29 | 560.19 | 2122.49 | 16 |
| Dependent-Setup | 2133.33 | 674.94 | 1626.86 | 2301.80 | 17 |
| Dependent-Setup | 4266.67 | 337.08 | 3760.19 | 4097.28 | 15 |
| Dependent-Hold | 4.17 | 341.23 | 2317.06 | 2658.29 | 20 |
| Dependent-Hold | 8.33 | 345.40 | 2278.49 | 2623.89 | 18 |
| Dependent-Hold | 16.67 | 353.73 | 2230.57 | 2584.30 | 13 |
| Dependent-Hold | 33.33 | 370.40 | 2167.40 | 2537.80 | 13 |
| Dependent-Hold | 66.67 | 403.73 | 2078.05 | 2481.78 | 14 |
| Dependent-Hold | 133.33 | 470.40 | 1943.54 | 2413.94 | 14 |
| Dependent-Hold | 266.67 | 603.73 | 1728.76 | 2332.49 | 15 |
| Dependent-Hold | 533.33 | 870.40 | 1369.11 | 2239.50 | 16 |
| Dependent-Hold | 1066.67 | 1403.73 | 738.04 | 2141.77 | 16 |
| Dependent-Hold | 2133.33 | 2470.40 | -329.18 | 2141.21 | 17 |
| Dependent-Hold | 4266.67 | 4603.73 | -506.23 | 4097.50 | 14 |

The steps of pairing B. Values are in ps.

| Mode | Margin | Setup | Hold | Sum | Probes |
|---|---|---|---|---|---|
| Dependent-Setup | 4.17 | 3311.25 | -270.18 | 3041.08 | 19 |
| Dependent-Setup | 8.33 | 3249.43 | -266.01 | 2983.42 | 18 |
| Dependent-Setup | 16.67 | 3187.72 | -257.68 | 2930.05 | 14 |
| Dependent-Setup | 33.33 | 3121.14 | -241.01 | 2880.13 | 14 |
| Dependent-Setup | 66.67 | 3036.30 | -207.68 | 2828.63 | 14 |
| Dependent-Setup | 133.33 | 2897.55 | -141.01 | 2756.54 | 14 |
| Dependent-Setup | 266.67 | 2665.14 | -7.68 | 2657.46 | 15 |
| Dependent-Setup | 533.33 | 2354.39 | 258.99 | 2613.38 | 16 |
| Dependent-Setup | 1066.67 | 1856.20 | 792.32 | 2648.52 | 16 |
| Dependent-Setup | 2133.33 | 1028.66 | 1858.99 | 2887.65 | 17 |
| Dependent-Setup | 4266.67 | 714.23 | 3992.32 | 4706.55 | 15 |
| Dependent-Hold | 4.17 | 718.42 | 2639.45 | 3357.87 | 19 |
| Dependent-Hold | 8.33 | 722.58 | 2594.48 | 3317.06 | 18 |
| Dependent-Hold | 16.67 | 730.92 | 2534.44 | 3265.36 | 13 |
| Dependent-Hold | 33.33 | 747.58 | 2453.40 | 3200.98 | 14 |
| Dependent-Hold | 66.67 | 780.92 | 2342.22 | 3123.14 | 14 |
| Dependent-Hold | 133.33 | 847.58 | 2181.91 | 3029.49 | 15 |
| Dependent-Hold | 266.67 | 980.92 | 1936.21 | 2917.13 | 15 |
| Dependent-Hold | 533.33 | 1247.58 | 1539.15 | 2786.74 | 16 |
| Dependent-Hold | 1066.67 | 1780.92 | 876.42 | 2657.34 | 16 |
| Dependent-Hold | 2133.33 | 2847.58 | -114.73 | 2732.85 | 17 |
| Dependent-Hold | 4266.67 | 4980.92 | -274.40 | 4706.51 | 14 |

The least-sum pair of each pairing, the fit it came from and the direct run. The searched edge is the one searched at the pair. The fit is made over the window and again over the 9 points nearest its least, and both counts of points and rms residuals are given. The least measured sum is the least of every sweep and contour point, each of which lies up to the 0.1 ps search tolerance beyond the contour. The hold span is where the fitted sum stays within 1 ps of its least, so a split between setup and hold anywhere in it gives nearly the same sum. Values are in ps.

| Pairing | Setup | Hold | Sum | Searched edge | Fitted setup | Fitted hold | Fitted sum | Least measured sum | Fit points, window and local | Fit rms, window and local | Hold span within 1 ps | Direct run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 2102.80 | -17.24 | 2085.57 | setup | 2102.87 | -17.24 | 2085.63 | 2085.81 | 17, 9 | 0.48, 0.05 | -60.9 to 40.8 | pass |
| B | 2435.85 | 175.40 | 2611.24 | setup | 2435.85 | 175.40 | 2611.24 | 2611.38 | 17, 9 | 0.63, 0.03 | 139.9 to 227.0 | pass |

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
| (2.5, 2.5) study point | A | independent | setup | 337.06 | 337.03 | +0.019 | 0.000 | pass |
| (2.5, 2.5) study point | A | independent | hold | -506.47 | -506.54 | -0.350 | 0.006 | pass |
| (2.5, 2.5) study point | A | dependent | setup | 2692.38 | 2692.35 | +0.056 | 0.000 | FAIL |
| (2.5, 2.5) study point | A | dependent | hold | 2189.30 | 2189.30 | +0.006 | 0.000 | pass |
| (0.01, 5) slowest data transition | A | independent | setup | 901.02 | 900.97 | +0.056 |  | FAIL |
| (0.01, 5) slowest data transition | A | independent | hold | -1392.41 | -1392.46 | -0.644 |  | pass |
| (0.0617, 5) slowest data transition | A | independent | setup | 876.58 | 876.55 | +0.044 |  | pass |
| (0.0617, 5) slowest data transition | A | independent | hold | -1381.22 | -1381.26 | -0.669 |  | pass |
| (0.1275, 5) slowest data transition | A | independent | setup | 845.74 | 845.74 | +0.056 |  | FAIL |
| (0.1275, 5) slowest data transition | A | independent | hold | -1375.99 | -1376.00 | -0.663 |  | pass |
| (0.2126, 5) slowest data transition | A | independent | setup | 810.28 | 810.28 | +0.031 |  | pass |
| (0.2126, 5) slowest data transition | A | independent | hold | -1376.49 | -1376.56 | -0.719 |  | pass |
| (0.3183, 5) slowest data transition | A | independent | setup | 774.18 | 774.18 | +0.037 |  | pass |
| (0.3183, 5) slowest data transition | A | independent | hold | -1378.72 | -1378.77 | -0.719 |  | pass |
| (0.4451, 5) slowest data transition | A | independent | setup | 740.09 | 740.08 | +0.044 |  | pass |
| (0.4451, 5) slowest data transition | A | independent | hold | -1374.30 | -1374.34 | -0.613 |  | pass |
| (0.5997, 5) slowest data transition | A | independent | setup | 707.30 | 707.23 | +0.050 |  | pass |
| (0.5997, 5) slowest data transition | A | independent | hold | -1358.12 | -1358.16 | -0.544 |  | pass |
| (0.7937, 5) slowest data transition | A | independent | setup | 674.67 | 674.65 | +0.037 |  | pass |
| (0.7937, 5) slowest data transition | A | independent | hold | -1331.12 | -1331.20 | -0.525 |  | pass |
| (1.0213, 5) slowest data transition | A | independent | setup | 643.97 | 643.96 | +0.031 |  | pass |
| (1.0213, 5) slowest data transition | A | independent | hold | -1298.57 | -1298.60 | -0.538 |  | pass |
| (1.2954, 5) slowest data transition | A | independent | setup | 613.73 | 613.71 | +0.025 |  | pass |
| (1.2954, 5) slowest data transition | A | independent | hold | -1261.28 | -1261.28 | -0.519 |  | pass |
| (1.6153, 5) slowest data transition | A | independent | setup | 584.62 | 584.62 | +0.019 |  | pass |
| (1.6153, 5) slowest data transition | A | independent | hold | -1220.97 | -1220.97 | -0.494 |  | pass |
| (2.0361, 5) slowest data transition | A | independent | setup | 553.44 | 553.43 | +0.019 |  | pass |
| (2.0361, 5) slowest data transition | A | independent | hold | -1172.66 | -1172.73 | -0.556 |  | pass |
| (2.5, 5) slowest data transition | A | independent | setup | 525.68 | 525.67 | +0.019 |  | pass |
| (2.5, 5) slowest data transition | A | independent | hold | -1125.20 | -1125.25 | -0.550 |  | pass |
| (3.0644, 5) slowest data transition | A | independent | setup | 498.50 | 498.45 | +0.019 |  | pass |
| (3.0644, 5) slowest data transition | A | independent | hold | -1074.13 | -1074.19 | -0.575 |  | pass |
| (3.7096, 5) slowest data transition | A | independent | setup | 473.55 | 473.50 | +0.025 |  | pass |
| (3.7096, 5) slowest data transition | A | independent | hold | -1023.16 | -1023.24 | -0.581 |  | pass |
| (4.3548, 5) slowest data transition | A | independent | setup | 453.28 | 453.28 | +0.031 |  | pass |
| (4.3548, 5) slowest data transition | A | independent | hold | -978.61 | -978.62 | -0.600 |  | pass |
| (5, 5) largest grid point | A | independent | setup | 436.84 | 436.78 | +0.031 | 0.006 | pass |
| (5, 5) largest grid point | A | independent | hold | -939.08 | -939.14 | -0.644 | 0.025 | pass |
| (2.5, 2.5) study point | B | independent | setup | 714.25 | 714.24 | +0.031 | 0.006 | pass |
| (2.5, 2.5) study point | B | independent | hold | -274.42 | -274.46 | -0.044 | 0.013 | pass |
| (2.5, 2.5) study point | B | dependent | setup | 3285.69 | 3285.60 | -0.319 | 0.044 | pass |
| (2.5, 2.5) study point | B | dependent | hold | 2545.15 | 2545.10 | +0.069 | 0.000 | FAIL |
| (0.01, 5) slowest data transition | B | independent | setup | 1974.18 | 1974.15 | -0.019 |  | pass |
| (0.01, 5) slowest data transition | B | independent | hold | -706.83 | -706.84 | -0.025 |  | pass |
| (0.0617, 5) slowest data transition | B | independent | setup | 1951.50 | 1951.45 | +0.000 |  | pass |
| (0.0617, 5) slowest data transition | B | independent | hold | -686.01 | -686.04 | -0.044 |  | pass |
| (0.1275, 5) slowest data transition | B | independent | setup | 1922.93 | 1922.87 | +0.025 |  | pass |
| (0.1275, 5) slowest data transition | B | independent | hold | -664.71 | -664.71 | -0.025 |  | pass |
| (0.2126, 5) slowest data transition | B | independent | setup | 1886.28 | 1886.25 | +0.012 |  | pass |
| (0.2126, 5) slowest data transition | B | independent | hold | -641.73 | -641.74 | -0.044 |  | pass |
| (0.3183, 5) slowest data transition | B | independent | setup | 1843.90 | 1843.85 | +0.019 |  | pass |
| (0.3183, 5) slowest data transition | B | independent | hold | -618.82 | -618.89 | -0.038 |  | pass |
| (0.4451, 5) slowest data transition | B | independent | setup | 1800.06 | 1800.02 | +0.012 |  | pass |
| (0.4451, 5) slowest data transition | B | independent | hold | -596.71 | -596.71 | -0.050 |  | pass |
| (0.5997, 5) slowest data transition | B | independent | setup | 1754.00 | 1754.00 | +0.013 |  | pass |
| (0.5997, 5) slowest data transition | B | independent | hold | -574.19 | -574.25 | -0.044 |  | pass |
| (0.7937, 5) slowest data transition | B | independent | setup | 1704.25 | 1704.19 | +0.025 |  | pass |
| (0.7937, 5) slowest data transition | B | independent | hold | -550.50 | -550.55 | -0.037 |  | pass |
| (1.0213, 5) slowest data transition | B | independent | setup | 1653.27 | 1653.24 | +0.006 |  | pass |
| (1.0213, 5) slowest data transition | B | independent | hold | -527.30 | -527.33 | -0.037 |  | pass |
| (1.2954, 5) slowest data transition | B | independent | setup | 1599.45 | 1599.45 | +0.025 |  | pass |
| (1.2954, 5) slowest data transition | B | independent | hold | -503.80 | -503.87 | -0.038 |  | pass |
| (1.6153, 5) slowest data transition | B | independent | setup | 1544.42 | 1544.41 | +0.013 |  | pass |
| (1.6153, 5) slowest data transition | B | independent | hold | -481.05 | -481.11 | -0.044 |  | pass |
| (2.0361, 5) slowest data transition | B | independent | setup | 1481.37 | 1481.29 | +0.031 |  | pass |
| (2.0361, 5) slowest data transition | B | independent | hold | -456.72 | -456.79 | -0.025 |  | pass |
| (2.5, 5) slowest data transition | B | independent | setup | 1420.83 | 1420.77 | +0.013 |  | pass |
| (2.5, 5) slowest data transition | B | independent | hold | -435.33 | -435.36 | -0.050 |  | pass |
| (3.0644, 5) slowest data transition | B | independent | setup | 1356.96 | 1356.90 | +0.019 |  | pass |
| (3.0644, 5) slowest data transition | B | independent | hold | -414.99 | -415.03 | -0.044 |  | pass |
| (3.7096, 5) slowest data transition | B | independent | setup | 1294.16 | 1294.09 | +0.012 |  | pass |
| (3.7096, 5) slowest data transition | B | independent | hold | -397.52 | -397.57 | -0.050 |  | pass |
| (4.3548, 5) slowest data transition | B | independent | setup | 1239.86 | 1239.80 | +0.013 |  | pass |
| (4.3548, 5) slowest data transition | B | independent | hold | -384.84 | -384.89 | -0.037 |  | pass |
| (5, 5) largest grid point | B | independent | setup | 1192.36 | 1192.35 | +0.025 | 0.006 | pass |
| (5, 5) largest grid point | B | independent | hold | -375.92 | -375.96 | -0.050 | 0.012 | pass |

The relaxation check moved 22 values toward the permissive side by 0.05 ps or more. Such a move passes, because it is the cell's memory of the data's last edge and not an unsettled search: pairing A independent hold at (2.5, 2.5) ns (study point) by 0.350 ps, pairing A independent hold at (0.01, 5) ns (slowest data transition) by 0.644 ps, pairing A independent hold at (0.0617, 5) ns (slowest data transition) by 0.669 ps, pairing A independent hold at (0.1275, 5) ns (slowest data transition) by 0.663 ps, pairing A independent hold at (0.2126, 5) ns (slowest data transition) by 0.719 ps, pairing A independent hold at (0.3183, 5) ns (slowest data transition) by 0.719 ps, pairing A independent hold at (0.4451, 5) ns (slowest data transition) by 0.613 ps, pairing A independent hold at (0.5997, 5) ns (slowest data transition) by 0.544 ps, pairing A independent hold at (0.7937, 5) ns (slowest data transition) by 0.525 ps, pairing A independent hold at (1.0213, 5) ns (slowest data transition) by 0.538 ps, pairing A independent hold at (1.2954, 5) ns (slowest data transition) by 0.519 ps, pairing A independent hold at (1.6153, 5) ns (slowest data transition) by 0.494 ps, pairing A independent hold at (2.0361, 5) ns (slowest data transition) by 0.556 ps, pairing A independent hold at (2.5, 5) ns (slowest data transition) by 0.550 ps, pairing A independent hold at (3.0644, 5) ns (slowest data transition) by 0.575 ps, pairing A independent hold at (3.7096, 5) ns (slowest data transition) by 0.581 ps, pairing A independent hold at (4.3548, 5) ns (slowest data transition) by 0.600 ps, pairing A independent hold at (5, 5) ns (largest grid point) by 0.644 ps, pairing B dependent setup at (2.5, 2.5) ns (study point) by 0.319 ps, pairing B independent hold at (2.5, 5) ns (slowest data transition) by 0.050 ps, pairing B independent hold at (3.7096, 5) ns (slowest data transition) by 0.050 ps, pairing B independent hold at (5, 5) ns (largest grid point) by 0.050 ps.

#### History band

The relaxation check of pin D saw a permissive move of 0.05 ps or more, so the cell remembers the data's last edge (pairing A independent hold at (2.5, 2.5) ns by -0.350 ps, pairing A independent hold at (0.01, 5) ns by -0.644 ps, pairing A independent hold at (0.0617, 5) ns by -0.669 ps, pairing A independent hold at (0.1275, 5) ns by -0.663 ps, pairing A independent hold at (0.2126, 5) ns by -0.719 ps, pairing A independent hold at (0.3183, 5) ns by -0.719 ps, pairing A independent hold at (0.4451, 5) ns by -0.613 ps, pairing A independent hold at (0.5997, 5) ns by -0.544 ps, pairing A independent hold at (0.7937, 5) ns by -0.525 ps, pairing A independent hold at (1.0213, 5) ns by -0.538 ps, pairing A independent hold at (1.2954, 5) ns by -0.519 ps, pairing A independent hold at (1.6153, 5) ns by -0.494 ps, pairing A independent hold at (2.0361, 5) ns by -0.556 ps, pairing A independent hold at (2.5, 5) ns by -0.550 ps, pairing A independent hold at (3.0644, 5) ns by -0.575 ps, pairing A independent hold at (3.7096, 5) ns by -0.581 ps, pairing A independent hold at (4.3548, 5) ns by -0.600 ps, pairing A independent hold at (5, 5) ns by -0.644 ps, pairing B dependent setup at (2.5, 2.5) ns by -0.319 ps, pairing B independent hold at (2.5, 5) ns by -0.050 ps, pairing B independent hold at (3.7096, 5) ns by -0.050 ps, pairing B independent hold at (5, 5) ns by -0.050 ps). The written setup and hold are searched with the other data edge at F, after a priming clock edge, and each written hold is the larger of the searches with that edge before and after the opposite clock edge. They were therefore also searched from the DC start at every grid point of the four tables, with the circuit started from its DC operating point instead of from the other data edge at F. The history band of an entry runs between the written value and the DC-start value, and its width is their difference. A direct run with the data settled for microseconds lands near the DC-start end of the band, not within B of the written value. A DC-start value more than 0.15 ps above the written one (the relaxation limit plus the tolerance of the two searches) would make the written value optimistic for settled data, and fails `itwin study`. Values are in ps, points in ns.

| Table | Constraint | Pairing | Points | Largest width | At | Written | DC start |
|---|---|---|---|---|---|---|---|
| hold_rising fall_constraint | hold_fall | A | 289 | 67.73 | (0.2126, 5) | -1361.18 | -1428.91 |
| hold_rising rise_constraint | hold_rise | B | 289 | 4.77 | (0.01, 5) | -706.13 | -710.89 |
| setup_rising fall_constraint | setup_fall | B | 289 | 60.00 | (0.3183, 5) | 1843.90 | 1783.90 |
| setup_rising rise_constraint | setup_rise | A | 289 | 0.78 | (0.01, 1.7162) | 565.24 | 564.46 |

Every point of hold_rising fall_constraint (hold_fall, pairing A). t0 is the reference delay of the DC-start search.

| Point | Written | DC start | Width | t0 from the DC start | Probes |
|---|---|---|---|---|---|
| (0.01, 0.01) | -46.39 | -55.68 | 9.30 | 642.05 | 11 |
| (0.01, 0.0438) | -60.92 | -70.29 | 9.38 | 642.04 | 11 |
| (0.01, 0.1163) | -96.15 | -105.45 | 9.30 | 642.04 | 11 |
| (0.01, 0.276) | -175.55 | -185.71 | 10.16 | 642.04 | 12 |
| (0.01, 0.4494) | -258.64 | -269.66 | 11.02 | 642.04 | 12 |
| (0.01, 0.6428) | -344.75 | -357.49 | 12.73 | 642.04 | 12 |
| (0.01, 0.8617) | -431.83 | -446.91 | 15.08 | 642.04 | 12 |
| (0.01, 1.1129) | -522.07 | -539.96 | 17.89 | 642.05 | 12 |
| (0.01, 1.395) | -613.17 | -634.96 | 21.80 | 642.05 | 12 |
| (0.01, 1.7162) | -705.80 | -733.14 | 27.34 | 642.04 | 12 |
| (0.01, 2.0906) | -801.82 | -836.36 | 34.53 | 642.04 | 14 |
| (0.01, 2.5) | -896.98 | -938.08 | 41.09 | 642.05 | 14 |
| (0.01, 2.95) | -994.07 | -1040.40 | 46.33 | 642.05 | 14 |
| (0.01, 3.4625) | -1097.78 | -1148.87 | 51.09 | 642.04 | 14 |
| (0.01, 3.975) | -1195.78 | -1251.09 | 55.31 | 642.05 | 14 |
| (0.01, 4.4875) | -1288.94 | -1348.23 | 59.30 | 642.04 | 14 |
| (0.01, 5) | -1378.26 | -1441.23 | 62.97 | 642.05 | 14 |
| (0.0617, 0.01) | -27.25 | -36.23 | 8.98 | 663.92 | 11 |
| (0.0617, 0.0438) | -41.23 | -50.37 | 9.14 | 663.92 | 11 |
| (0.0617, 0.1163) | -75.91 | -85.21 | 9.30 | 663.92 | 11 |
| (0.0617, 0.276) | -154.97 | -165.13 | 10.16 | 663.92 | 12 |
| (0.0617, 0.4494) | -237.99 | -249.09 | 11.09 | 663.92 | 12 |
| (0.0617, 0.6428) | -324.27 | -337.08 | 12.81 | 663.92 | 12 |
| (0.0617, 0.8617) | -411.84 | -426.92 | 15.08 | 663.92 | 12 |
| (0.0617, 1.1129) | -502.56 | -520.38 | 17.81 | 663.92 | 12 |
| (0.0617, 1.395) | -594.45 | -616.01 | 21.56 | 663.92 | 12 |
| (0.0617, 1.7162) | -688.37 | -715.17 | 26.80 | 663.92 | 12 |
| (0.0617, 2.0906) | -785.81 | -819.80 | 33.98 | 663.92 | 14 |
| (0.0617, 2.5) | -882.05 | -923.07 | 41.02 | 663.92 | 14 |
| (0.0617, 2.95) | -979.95 | -1026.67 | 46.72 | 663.92 | 14 |
| (0.0617, 3.4625) | -1084.48 | -1136.12 | 51.64 | 663.92 | 14 |
| (0.0617, 3.975) | -1183.08 | -1239.02 | 55.94 | 663.92 | 14 |
| (0.0617, 4.4875) | -1276.92 | -1336.92 | 60.00 | 663.92 | 14 |
| (0.0617, 5) | -1366.84 | -1430.52 | 63.67 | 663.92 | 14 |
| (0.1275, 0.01) | -4.04 | -13.73 | 9.69 | 691.92 | 11 |
| (0.1275, 0.0438) | -18.18 | -27.79 | 9.61 | 691.93 | 11 |
| (0.1275, 0.1163) | -52.03 | -61.72 | 9.69 | 691.92 | 11 |
| (0.1275, 0.276) | -130.18 | -140.65 | 10.47 | 691.92 | 12 |
| (0.1275, 0.4494) | -213.16 | -224.49 | 11.33 | 691.92 | 12 |
| (0.1275, 0.6428) | -299.93 | -312.82 | 12.89 | 691.92 | 12 |
| (0.1275, 0.8617) | -388.14 | -403.29 | 15.16 | 691.92 | 12 |
| (0.1275, 1.1129) | -479.99 | -497.72 | 17.73 | 691.92 | 12 |
| (0.1275, 1.395) | -573.53 | -594.62 | 21.09 | 691.92 | 12 |
| (0.1275, 1.7162) | -670.11 | -695.58 | 25.47 | 691.92 | 12 |
| (0.1275, 2.0906) | -771.13 | -802.92 | 31.80 | 691.92 | 14 |
| (0.1275, 2.5) | -870.18 | -909.79 | 39.61 | 691.92 | 14 |
| (0.1275, 2.95) | -969.92 | -1016.79 | 46.87 | 691.92 | 14 |
| (0.1275, 3.4625) | -1075.69 | -1128.74 | 53.05 | 691.92 | 14 |
| (0.1275, 3.975) | -1175.46 | -1233.27 | 57.81 | 691.92 | 14 |
| (0.1275, 4.4875) | -1270.29 | -1332.33 | 62.03 | 691.92 | 14 |
| (0.1275, 5) | -1361.23 | -1426.85 | 65.62 | 691.92 | 14 |
| (0.2126, 0.01) | 25.57 | 15.02 | 10.55 | 728.40 | 12 |
| (0.2126, 0.0438) | 10.88 | 0.49 | 10.39 | 728.39 | 12 |
| (0.2126, 0.1163) | -23.52 | -33.83 | 10.31 | 728.39 | 12 |
| (0.2126, 0.276) | -100.76 | -111.70 | 10.94 | 728.39 | 12 |
| (0.2126, 0.4494) | -183.23 | -194.95 | 11.72 | 728.40 | 12 |
| (0.2126, 0.6428) | -270.13 | -283.26 | 13.12 | 728.39 | 12 |
| (0.2126, 0.8617) | -359.20 | -374.28 | 15.08 | 728.39 | 12 |
| (0.2126, 1.1129) | -452.26 | -469.69 | 17.42 | 728.39 | 12 |
| (0.2126, 1.395) | -547.64 | -567.87 | 20.23 | 728.39 | 12 |
| (0.2126, 1.7162) | -647.01 | -670.76 | 23.75 | 728.40 | 12 |
| (0.2126, 2.0906) | -752.60 | -781.04 | 28.44 | 728.39 | 12 |
| (0.2126, 2.5) | -857.45 | -891.98 | 34.53 | 728.40 | 14 |
| (0.2126, 2.95) | -961.99 | -1004.17 | 42.19 | 728.39 | 14 |
| (0.2126, 3.4625) | -1070.96 | -1121.67 | 50.70 | 728.39 | 14 |
| (0.2126, 3.975) | -1172.68 | -1230.33 | 57.66 | 728.39 | 14 |
| (0.2126, 4.4875) | -1269.00 | -1332.20 | 63.20 | 728.39 | 14 |
| (0.2126, 5) | -1361.18 | -1428.91 | 67.73 | 728.39 | 14 |
| (0.3183, 0.01) | 60.33 | 48.85 | 11.48 | 771.71 | 12 |
| (0.3183, 0.0438) | 45.10 | 33.85 | 11.25 | 771.71 | 12 |
| (0.3183, 0.1163) | 9.92 | -1.10 | 11.02 | 771.71 | 12 |
| (0.3183, 0.276) | -67.10 | -78.66 | 11.56 | 771.71 | 12 |
| (0.3183, 0.4494) | -149.00 | -161.19 | 12.19 | 771.71 | 12 |
| (0.3183, 0.6428) | -235.67 | -249.03 | 13.36 | 771.71 | 12 |
| (0.3183, 0.8617) | -325.01 | -340.33 | 15.31 | 771.71 | 12 |
| (0.3183, 1.1129) | -418.95 | -436.29 | 17.34 | 771.71 | 12 |
| (0.3183, 1.395) | -515.76 | -535.61 | 19.84 | 771.71 | 12 |
| (0.3183, 1.7162) | -617.25 | -639.98 | 22.73 | 771.71 | 12 |
| (0.3183, 2.0906) | -726.09 | -752.49 | 26.41 | 771.71 | 12 |
| (0.3183, 2.5) | -835.65 | -866.35 | 30.70 | 771.71 | 14 |
| (0.3183, 2.95) | -946.47 | -982.56 | 36.09 | 771.71 | 14 |
| (0.3183, 3.4625) | -1062.28 | -1105.41 | 43.12 | 771.71 | 14 |
| (0.3183, 3.975) | -1169.04 | -1219.90 | 50.86 | 771.71 | 14 |
| (0.3183, 4.4875) | -1268.76 | -1327.12 | 58.36 | 771.71 | 14 |
| (0.3183, 5) | -1363.25 | -1428.49 | 65.23 | 771.71 | 14 |
| (0.4451, 0.01) | 96.97 | 84.63 | 12.34 | 817.81 | 12 |
| (0.4451, 0.0438) | 81.35 | 69.16 | 12.19 | 817.82 | 12 |
| (0.4451, 0.1163) | 45.33 | 33.46 | 11.87 | 817.82 | 12 |
| (0.4451, 0.276) | -31.89 | -44.08 | 12.19 | 817.81 | 12 |
| (0.4451, 0.4494) | -113.40 | -126.21 | 12.81 | 817.82 | 12 |
| (0.4451, 0.6428) | -199.85 | -213.68 | 13.83 | 817.81 | 12 |
| (0.4451, 0.8617) | -289.42 | -304.96 | 15.55 | 817.81 | 12 |
| (0.4451, 1.1129) | -383.69 | -401.19 | 17.50 | 817.82 | 12 |
| (0.4451, 1.395) | -481.35 | -501.04 | 19.69 | 817.81 | 12 |
| (0.4451, 1.7162) | -584.11 | -606.46 | 22.34 | 817.82 | 12 |
| (0.4451, 2.0906) | -695.07 | -720.54 | 25.47 | 817.82 | 12 |
| (0.4451, 2.5) | -807.41 | -836.39 | 28.98 | 817.81 | 12 |
| (0.4451, 2.95) | -922.06 | -955.19 | 33.12 | 817.82 | 14 |
| (0.4451, 3.4625) | -1043.19 | -1081.47 | 38.28 | 817.81 | 14 |
| (0.4451, 3.975) | -1155.80 | -1199.71 | 43.91 | 817.81 | 14 |
| (0.4451, 4.4875) | -1261.22 | -1311.30 | 50.08 | 817.81 | 14 |
| (0.4451, 5) | -1360.55 | -1417.12 | 56.56 | 817.81 | 14 |
| (0.5997, 0.01) | 135.80 | 122.68 | 13.12 | 867.19 | 12 |
| (0.5997, 0.0438) | 119.94 | 107.05 | 12.89 | 867.19 | 12 |
| (0.5997, 0.1163) | 83.35 | 70.69 | 12.66 | 867.20 | 12 |
| (0.5997, 0.276) | 5.62 | -7.27 | 12.89 | 867.19 | 12 |
| (0.5997, 0.4494) | -75.64 | -89.08 | 13.44 | 867.20 | 12 |
| (0.5997, 0.6428) | -161.90 | -176.12 | 14.22 | 867.20 | 12 |
| (0.5997, 0.8617) | -251.65 | -267.58 | 15.94 | 867.19 | 12 |
| (0.5997, 1.1129) | -346.20 | -363.93 | 17.73 | 867.19 | 12 |
| (0.5997, 1.395) | -444.33 | -464.17 | 19.84 | 867.19 | 12 |
| (0.5997, 1.7162) | -548.02 | -570.29 | 22.27 | 867.20 | 12 |
| (0.5997, 2.0906) | -660.29 | -685.37 | 25.08 | 867.20 | 12 |
| (0.5997, 2.5) | -774.46 | -802.74 | 28.28 | 867.19 | 12 |
| (0.5997, 2.95) | -891.51 | -923.31 | 31.80 | 867.20 | 14 |
| (0.5997, 3.4625) | -1015.92 | -1051.86 | 35.94 | 867.19 | 14 |
| (0.5997, 3.975) | -1132.43 | -1172.75 | 40.31 | 867.19 | 14 |
| (0.5997, 4.4875) | -1242.31 | -1287.15 | 44.84 | 867.19 | 14 |
| (0.5997, 5) | -1346.40 | -1396.01 | 49.61 | 867.19 | 14 |
| (0.7937, 0.01) | 178.30 | 164.55 | 13.75 | 921.36 | 12 |
| (0.7937, 0.0438) | 162.36 | 148.77 | 13.59 | 921.37 | 12 |
| (0.7937, 0.1163) | 125.60 | 112.16 | 13.44 | 921.36 | 12 |
| (0.7937, 0.276) | 47.20 | 33.60 | 13.59 | 921.36 | 12 |
| (0.7937, 0.4494) | -34.18 | -48.09 | 13.91 | 921.36 | 12 |
| (0.7937, 0.6428) | -120.10 | -134.79 | 14.69 | 921.37 | 12 |
| (0.7937, 0.8617) | -210.01 | -226.34 | 16.33 | 921.37 | 12 |
| (0.7937, 1.1129) | -304.67 | -322.79 | 18.13 | 921.37 | 12 |
| (0.7937, 1.395) | -403.24 | -423.31 | 20.08 | 921.37 | 12 |
| (0.7937, 1.7162) | -507.57 | -529.92 | 22.34 | 921.36 | 12 |
| (0.7937, 2.0906) | -620.75 | -645.68 | 24.92 | 921.36 | 12 |
| (0.7937, 2.5) | -736.16 | -764.05 | 27.89 | 921.36 | 12 |
| (0.7937, 2.95) | -854.88 | -885.97 | 31.09 | 921.36 | 14 |
| (0.7937, 3.4625) | -981.58 | -1016.34 | 34.77 | 921.37 | 14 |
| (0.7937, 3.975) | -1100.62 | -1139.05 | 38.44 | 921.37 | 14 |
| (0.7937, 4.4875) | -1213.33 | -1255.51 | 42.19 | 921.37 | 14 |
| (0.7937, 5) | -1320.49 | -1366.51 | 46.02 | 921.36 | 14 |
| (1.0213, 0.01) | 221.82 | 207.52 | 14.30 | 977.25 | 12 |
| (1.0213, 0.0438) | 205.96 | 191.82 | 14.14 | 977.25 | 12 |
| (1.0213, 0.1163) | 169.13 | 155.06 | 14.06 | 977.26 | 12 |
| (1.0213, 0.276) | 90.34 | 76.12 | 14.22 | 977.26 | 12 |
| (1.0213, 0.4494) | 8.78 | -5.75 | 14.53 | 977.25 | 12 |
| (1.0213, 0.6428) | -77.03 | -92.18 | 15.16 | 977.26 | 12 |
| (1.0213, 0.8617) | -167.04 | -183.76 | 16.72 | 977.25 | 12 |
| (1.0213, 1.1129) | -261.82 | -280.18 | 18.36 | 977.26 | 12 |
| (1.0213, 1.395) | -360.61 | -380.92 | 20.31 | 977.26 | 12 |
| (1.0213, 1.7162) | -465.35 | -487.85 | 22.50 | 977.26 | 12 |
| (1.0213, 2.0906) | -579.23 | -604.31 | 25.08 | 977.24 | 12 |
| (1.0213, 2.5) | -695.64 | -723.45 | 27.81 | 977.25 | 12 |
| (1.0213, 2.95) | -815.55 | -846.40 | 30.86 | 977.25 | 14 |
| (1.0213, 3.4625) | -943.82 | -978.04 | 34.22 | 977.26 | 14 |
| (1.0213, 3.975) | -1064.68 | -1102.18 | 37.50 | 977.26 | 14 |
| (1.0213, 4.4875) | -1179.28 | -1220.22 | 40.94 | 977.25 | 14 |
| (1.0213, 5) | -1288.57 | -1332.87 | 44.30 | 977.25 | 14 |
| (1.2954, 0.01) | 267.83 | 252.99 | 14.84 | 1036.87 | 12 |
| (1.2954, 0.0438) | 252.05 | 237.29 | 14.77 | 1036.86 | 12 |
| (1.2954, 0.1163) | 215.39 | 200.70 | 14.69 | 1036.87 | 12 |
| (1.2954, 0.276) | 136.35 | 121.43 | 14.92 | 1036.87 | 12 |
| (1.2954, 0.4494) | 54.35 | 39.28 | 15.08 | 1036.87 | 12 |
| (1.2954, 0.6428) | -31.39 | -47.02 | 15.62 | 1036.87 | 12 |
| (1.2954, 0.8617) | -121.49 | -138.60 | 17.11 | 1036.88 | 12 |
| (1.2954, 1.1129) | -216.37 | -235.12 | 18.75 | 1036.87 | 12 |
| (1.2954, 1.395) | -315.34 | -335.97 | 20.63 | 1036.88 | 12 |
| (1.2954, 1.7162) | -420.38 | -443.03 | 22.66 | 1036.88 | 12 |
| (1.2954, 2.0906) | -534.76 | -559.92 | 25.16 | 1036.87 | 12 |
| (1.2954, 2.5) | -651.87 | -679.76 | 27.89 | 1036.86 | 12 |
| (1.2954, 2.95) | -772.85 | -803.56 | 30.70 | 1036.86 | 14 |
| (1.2954, 3.4625) | -902.36 | -936.27 | 33.91 | 1036.86 | 14 |
| (1.2954, 3.975) | -1024.60 | -1061.71 | 37.11 | 1036.88 | 14 |
| (1.2954, 4.4875) | -1140.75 | -1180.99 | 40.23 | 1036.88 | 14 |
| (1.2954, 5) | -1251.59 | -1294.87 | 43.28 | 1036.86 | 14 |
| (1.6153, 0.01) | 314.94 | 299.55 | 15.39 | 1098.78 | 12 |
| (1.6153, 0.0438) | 299.24 | 283.93 | 15.31 | 1098.78 | 12 |
| (1.6153, 0.1163) | 262.66 | 247.43 | 15.23 | 1098.79 | 12 |
| (1.6153, 0.276) | 183.59 | 168.20 | 15.39 | 1098.79 | 12 |
| (1.6153, 0.4494) | 101.40 | 85.77 | 15.62 | 1098.78 | 12 |
| (1.6153, 0.6428) | 15.67 | -0.51 | 16.17 | 1098.79 | 12 |
| (1.6153, 0.8617) | -74.65 | -92.15 | 17.50 | 1098.78 | 12 |
| (1.6153, 1.1129) | -169.62 | -188.76 | 19.14 | 1098.79 | 12 |
| (1.6153, 1.395) | -268.70 | -289.64 | 20.94 | 1098.78 | 12 |
| (1.6153, 1.7162) | -373.93 | -396.90 | 22.97 | 1098.78 | 12 |
| (1.6153, 2.0906) | -488.70 | -514.01 | 25.31 | 1098.77 | 12 |
| (1.6153, 2.5) | -606.39 | -634.28 | 27.89 | 1098.78 | 12 |
| (1.6153, 2.95) | -728.01 | -758.79 | 30.78 | 1098.77 | 14 |
| (1.6153, 3.4625) | -858.55 | -892.46 | 33.91 | 1098.79 | 14 |
| (1.6153, 3.975) | -981.99 | -1018.94 | 36.95 | 1098.78 | 14 |
| (1.6153, 4.4875) | -1099.33 | -1139.26 | 39.92 | 1098.78 | 14 |
| (1.6153, 5) | -1211.52 | -1254.33 | 42.81 | 1098.78 | 14 |
| (2.0361, 0.01) | 368.93 | 352.99 | 15.94 | 1170.97 | 12 |
| (2.0361, 0.0438) | 353.30 | 337.44 | 15.86 | 1170.96 | 12 |
| (2.0361, 0.1163) | 316.82 | 301.11 | 15.70 | 1170.96 | 12 |
| (2.0361, 0.276) | 237.86 | 222.00 | 15.86 | 1170.96 | 12 |
| (2.0361, 0.4494) | 155.56 | 139.39 | 16.17 | 1170.97 | 12 |
| (2.0361, 0.6428) | 69.79 | 53.15 | 16.64 | 1170.97 | 12 |
| (2.0361, 0.8617) | -20.73 | -38.54 | 17.81 | 1170.96 | 12 |
| (2.0361, 1.1129) | -115.77 | -135.30 | 19.53 | 1170.97 | 12 |
| (2.0361, 1.395) | -215.09 | -236.34 | 21.25 | 1170.96 | 12 |
| (2.0361, 1.7162) | -320.51 | -343.80 | 23.28 | 1170.97 | 12 |
| (2.0361, 2.0906) | -435.51 | -461.14 | 25.63 | 1170.97 | 12 |
| (2.0361, 2.5) | -553.60 | -581.73 | 28.12 | 1170.97 | 12 |
| (2.0361, 2.95) | -675.90 | -706.76 | 30.86 | 1170.97 | 14 |
| (2.0361, 3.4625) | -807.30 | -841.20 | 33.91 | 1170.97 | 14 |
| (2.0361, 3.975) | -931.66 | -968.62 | 36.95 | 1170.96 | 14 |
| (2.0361, 4.4875) | -1050.17 | -1089.93 | 39.77 | 1170.97 | 14 |
| (2.0361, 5) | -1163.52 | -1206.17 | 42.66 | 1170.97 | 14 |
| (2.5, 0.01) | 420.49 | 404.24 | 16.25 | 1241.46 | 12 |
| (2.5, 0.0438) | 405.02 | 388.77 | 16.25 | 1241.45 | 12 |
| (2.5, 0.1163) | 368.48 | 352.31 | 16.17 | 1241.46 | 12 |
| (2.5, 0.276) | 289.63 | 273.31 | 16.33 | 1241.46 | 12 |
| (2.5, 0.4494) | 207.38 | 190.82 | 16.56 | 1241.45 | 12 |
| (2.5, 0.6428) | 121.66 | 104.63 | 17.03 | 1241.45 | 12 |
| (2.5, 0.8617) | 31.12 | 12.92 | 18.20 | 1241.46 | 12 |
| (2.5, 1.1129) | -64.11 | -84.03 | 19.92 | 1241.46 | 12 |
| (2.5, 1.395) | -163.48 | -185.04 | 21.56 | 1241.46 | 12 |
| (2.5, 1.7162) | -269.11 | -292.71 | 23.59 | 1241.46 | 12 |
| (2.5, 2.0906) | -384.43 | -410.21 | 25.78 | 1241.46 | 12 |
| (2.5, 2.5) | -502.88 | -531.08 | 28.20 | 1241.45 | 12 |
| (2.5, 2.95) | -625.57 | -656.51 | 30.94 | 1241.46 | 14 |
| (2.5, 3.4625) | -757.65 | -791.55 | 33.91 | 1241.46 | 14 |
| (2.5, 3.975) | -882.69 | -919.57 | 36.87 | 1241.46 | 14 |
| (2.5, 4.4875) | -1002.03 | -1041.64 | 39.61 | 1241.45 | 14 |
| (2.5, 5) | -1116.22 | -1158.72 | 42.50 | 1241.45 | 14 |
| (3.0644, 0.01) | 474.79 | 458.30 | 16.48 | 1317.54 | 12 |
| (3.0644, 0.0438) | 459.39 | 442.91 | 16.48 | 1317.54 | 12 |
| (3.0644, 0.1163) | 422.55 | 406.15 | 16.41 | 1317.54 | 12 |
| (3.0644, 0.276) | 343.75 | 327.18 | 16.56 | 1317.54 | 12 |
| (3.0644, 0.4494) | 261.77 | 244.90 | 16.88 | 1317.54 | 12 |
| (3.0644, 0.6428) | 176.20 | 158.78 | 17.42 | 1317.54 | 12 |
| (3.0644, 0.8617) | 85.76 | 67.24 | 18.52 | 1317.54 | 12 |
| (3.0644, 1.1129) | -9.60 | -29.75 | 20.16 | 1317.54 | 12 |
| (3.0644, 1.395) | -108.94 | -130.90 | 21.95 | 1317.54 | 12 |
| (3.0644, 1.7162) | -214.72 | -238.55 | 23.83 | 1317.54 | 12 |
| (3.0644, 2.0906) | -330.28 | -356.30 | 26.02 | 1317.54 | 12 |
| (3.0644, 2.5) | -448.99 | -477.42 | 28.44 | 1317.54 | 12 |
| (3.0644, 2.95) | -572.20 | -603.14 | 30.94 | 1317.54 | 14 |
| (3.0644, 3.4625) | -704.71 | -738.62 | 33.91 | 1317.54 | 14 |
| (3.0644, 3.975) | -830.43 | -867.31 | 36.87 | 1317.54 | 14 |
| (3.0644, 4.4875) | -950.45 | -989.98 | 39.53 | 1317.54 | 14 |
| (3.0644, 5) | -1065.46 | -1107.73 | 42.27 | 1317.54 | 14 |
| (3.7096, 0.01) | 527.91 | 511.43 | 16.48 | 1394.46 | 12 |
| (3.7096, 0.0438) | 512.68 | 496.04 | 16.64 | 1394.46 | 12 |
| (3.7096, 0.1163) | 475.47 | 458.90 | 16.56 | 1394.47 | 12 |
| (3.7096, 0.276) | 396.47 | 379.83 | 16.64 | 1394.46 | 12 |
| (3.7096, 0.4494) | 314.85 | 297.81 | 17.03 | 1394.47 | 12 |
| (3.7096, 0.6428) | 229.58 | 212.01 | 17.58 | 1394.46 | 12 |
| (3.7096, 0.8617) | 139.25 | 120.58 | 18.67 | 1394.46 | 12 |
| (3.7096, 1.1129) | 43.95 | 23.56 | 20.39 | 1394.46 | 12 |
| (3.7096, 1.395) | -55.34 | -77.45 | 22.11 | 1394.47 | 12 |
| (3.7096, 1.7162) | -161.13 | -185.19 | 24.06 | 1394.47 | 12 |
| (3.7096, 2.0906) | -276.78 | -302.95 | 26.17 | 1394.46 | 12 |
| (3.7096, 2.5) | -395.74 | -424.34 | 28.59 | 1394.46 | 12 |
| (3.7096, 2.95) | -519.24 | -550.33 | 31.09 | 1394.47 | 14 |
| (3.7096, 3.4625) | -652.31 | -686.22 | 33.91 | 1394.46 | 14 |
| (3.7096, 3.975) | -778.51 | -815.22 | 36.72 | 1394.47 | 14 |
| (3.7096, 4.4875) | -899.07 | -938.53 | 39.45 | 1394.46 | 14 |
| (3.7096, 5) | -1014.72 | -1056.83 | 42.11 | 1394.46 | 14 |
| (4.3548, 0.01) | 573.54 | 557.21 | 16.33 | 1462.89 | 12 |
| (4.3548, 0.0438) | 558.54 | 541.97 | 16.56 | 1462.88 | 12 |
| (4.3548, 0.1163) | 520.89 | 504.33 | 16.56 | 1462.89 | 12 |
| (4.3548, 0.276) | 441.57 | 424.93 | 16.64 | 1462.89 | 12 |
| (4.3548, 0.4494) | 360.36 | 343.25 | 17.11 | 1462.89 | 12 |
| (4.3548, 0.6428) | 275.33 | 257.67 | 17.66 | 1462.89 | 12 |
| (4.3548, 0.8617) | 185.26 | 166.51 | 18.75 | 1462.89 | 12 |
| (4.3548, 1.1129) | 90.03 | 69.56 | 20.47 | 1462.89 | 12 |
| (4.3548, 1.395) | -9.03 | -31.29 | 22.27 | 1462.89 | 12 |
| (4.3548, 1.7162) | -114.78 | -138.92 | 24.14 | 1462.89 | 12 |
| (4.3548, 2.0906) | -230.40 | -256.72 | 26.33 | 1462.89 | 12 |
| (4.3548, 2.5) | -349.55 | -378.15 | 28.59 | 1462.88 | 12 |
| (4.3548, 2.95) | -473.26 | -504.35 | 31.09 | 1462.89 | 14 |
| (4.3548, 3.4625) | -606.57 | -640.48 | 33.91 | 1462.88 | 14 |
| (4.3548, 3.975) | -733.24 | -769.88 | 36.64 | 1462.89 | 14 |
| (4.3548, 4.4875) | -854.29 | -893.58 | 39.30 | 1462.89 | 14 |
| (4.3548, 5) | -970.41 | -1012.29 | 41.87 | 1462.88 | 14 |
| (5, 0.01) | 613.14 | 597.13 | 16.02 | 1524.36 | 12 |
| (5, 0.0438) | 598.38 | 581.97 | 16.41 | 1524.35 | 12 |
| (5, 0.1163) | 560.30 | 543.89 | 16.41 | 1524.35 | 12 |
| (5, 0.276) | 480.64 | 464.08 | 16.56 | 1524.35 | 12 |
| (5, 0.4494) | 399.78 | 382.67 | 17.11 | 1524.36 | 12 |
| (5, 0.6428) | 315.13 | 297.39 | 17.73 | 1524.36 | 12 |
| (5, 0.8617) | 225.26 | 206.51 | 18.75 | 1524.35 | 12 |
| (5, 1.1129) | 130.17 | 109.63 | 20.55 | 1524.35 | 12 |
| (5, 1.395) | 31.29 | 9.02 | 22.27 | 1524.36 | 12 |
| (5, 1.7162) | -74.28 | -98.42 | 24.14 | 1524.36 | 12 |
| (5, 2.0906) | -189.83 | -216.16 | 26.33 | 1524.35 | 12 |
| (5, 2.5) | -308.99 | -337.59 | 28.59 | 1524.36 | 12 |
| (5, 2.95) | -432.79 | -463.88 | 31.09 | 1524.35 | 14 |
| (5, 3.4625) | -566.35 | -600.18 | 33.83 | 1524.36 | 14 |
| (5, 3.975) | -693.36 | -729.84 | 36.48 | 1524.36 | 14 |
| (5, 4.4875) | -814.66 | -853.80 | 39.14 | 1524.36 | 14 |
| (5, 5) | -931.19 | -972.83 | 41.64 | 1524.36 | 14 |

Every point of hold_rising rise_constraint (hold_rise, pairing B). t0 is the reference delay of the DC-start search.

| Point | Written | DC start | Width | t0 from the DC start | Probes |
|---|---|---|---|---|---|
| (0.01, 0.01) | -81.74 | -82.91 | 1.17 | 797.84 | 11 |
| (0.01, 0.0438) | -96.04 | -97.21 | 1.17 | 797.84 | 11 |
| (0.01, 0.1163) | -125.53 | -126.71 | 1.17 | 797.83 | 11 |
| (0.01, 0.276) | -182.61 | -183.78 | 1.17 | 797.84 | 11 |
| (0.01, 0.4494) | -232.87 | -234.20 | 1.33 | 797.84 | 11 |
| (0.01, 0.6428) | -279.86 | -281.42 | 1.56 | 797.83 | 11 |
| (0.01, 0.8617) | -325.62 | -327.34 | 1.72 | 797.84 | 11 |
| (0.01, 1.1129) | -371.11 | -373.06 | 1.95 | 797.84 | 11 |
| (0.01, 1.395) | -415.47 | -417.66 | 2.19 | 797.84 | 11 |
| (0.01, 1.7162) | -459.42 | -461.84 | 2.42 | 797.84 | 11 |
| (0.01, 2.0906) | -503.70 | -506.43 | 2.73 | 797.84 | 11 |
| (0.01, 2.5) | -545.47 | -548.44 | 2.97 | 797.85 | 11 |
| (0.01, 2.95) | -584.82 | -588.18 | 3.36 | 797.84 | 11 |
| (0.01, 3.4625) | -623.00 | -626.75 | 3.75 | 797.84 | 11 |
| (0.01, 3.975) | -655.32 | -659.38 | 4.06 | 797.84 | 11 |
| (0.01, 4.4875) | -682.79 | -687.25 | 4.45 | 797.84 | 11 |
| (0.01, 5) | -706.13 | -710.89 | 4.77 | 797.85 | 11 |
| (0.0617, 0.01) | -61.35 | -62.52 | 1.17 | 819.57 | 11 |
| (0.0617, 0.0438) | -75.88 | -77.05 | 1.17 | 819.57 | 11 |
| (0.0617, 0.1163) | -105.41 | -106.51 | 1.09 | 819.58 | 11 |
| (0.0617, 0.276) | -162.64 | -163.81 | 1.17 | 819.57 | 11 |
| (0.0617, 0.4494) | -212.75 | -214.08 | 1.33 | 819.58 | 11 |
| (0.0617, 0.6428) | -259.50 | -260.99 | 1.48 | 819.57 | 11 |
| (0.0617, 0.8617) | -304.99 | -306.71 | 1.72 | 819.57 | 11 |
| (0.0617, 1.1129) | -350.32 | -352.20 | 1.87 | 819.57 | 11 |
| (0.0617, 1.395) | -394.51 | -396.62 | 2.11 | 819.57 | 11 |
| (0.0617, 1.7162) | -438.33 | -440.76 | 2.42 | 819.57 | 11 |
| (0.0617, 2.0906) | -482.62 | -485.28 | 2.66 | 819.57 | 11 |
| (0.0617, 2.5) | -524.33 | -527.30 | 2.97 | 819.57 | 11 |
| (0.0617, 2.95) | -563.77 | -567.05 | 3.28 | 819.58 | 11 |
| (0.0617, 3.4625) | -601.97 | -605.64 | 3.67 | 819.57 | 11 |
| (0.0617, 3.975) | -634.38 | -638.45 | 4.06 | 819.57 | 11 |
| (0.0617, 4.4875) | -661.96 | -666.33 | 4.37 | 819.58 | 11 |
| (0.0617, 5) | -685.39 | -690.08 | 4.69 | 819.57 | 11 |
| (0.1275, 0.01) | -41.59 | -42.84 | 1.25 | 847.30 | 11 |
| (0.1275, 0.0438) | -56.43 | -57.68 | 1.25 | 847.32 | 11 |
| (0.1275, 0.1163) | -86.63 | -87.88 | 1.25 | 847.33 | 11 |
| (0.1275, 0.276) | -143.70 | -144.95 | 1.25 | 847.31 | 11 |
| (0.1275, 0.4494) | -193.08 | -194.57 | 1.48 | 847.31 | 11 |
| (0.1275, 0.6428) | -239.10 | -240.66 | 1.56 | 847.31 | 11 |
| (0.1275, 0.8617) | -283.84 | -285.56 | 1.72 | 847.32 | 11 |
| (0.1275, 1.1129) | -328.39 | -330.34 | 1.95 | 847.31 | 11 |
| (0.1275, 1.395) | -372.17 | -374.28 | 2.11 | 847.31 | 11 |
| (0.1275, 1.7162) | -415.68 | -418.03 | 2.34 | 847.32 | 11 |
| (0.1275, 2.0906) | -459.85 | -462.42 | 2.58 | 847.32 | 11 |
| (0.1275, 2.5) | -501.57 | -504.46 | 2.89 | 847.31 | 11 |
| (0.1275, 2.95) | -541.19 | -544.39 | 3.20 | 847.31 | 11 |
| (0.1275, 3.4625) | -579.67 | -583.26 | 3.59 | 847.30 | 11 |
| (0.1275, 3.975) | -612.44 | -616.27 | 3.83 | 847.31 | 11 |
| (0.1275, 4.4875) | -640.29 | -644.51 | 4.22 | 847.31 | 11 |
| (0.1275, 5) | -664.08 | -668.54 | 4.45 | 847.31 | 11 |
| (0.2126, 0.01) | -19.87 | -23.15 | 3.28 | 883.39 | 11 |
| (0.2126, 0.0438) | -34.32 | -37.84 | 3.52 | 883.40 | 11 |
| (0.2126, 0.1163) | -66.96 | -68.29 | 1.33 | 883.39 | 11 |
| (0.2126, 0.276) | -124.18 | -125.51 | 1.33 | 883.39 | 11 |
| (0.2126, 0.4494) | -173.33 | -174.82 | 1.48 | 883.40 | 11 |
| (0.2126, 0.6428) | -218.63 | -220.27 | 1.64 | 883.39 | 11 |
| (0.2126, 0.8617) | -262.63 | -264.42 | 1.80 | 883.40 | 11 |
| (0.2126, 1.1129) | -306.55 | -308.51 | 1.95 | 883.39 | 11 |
| (0.2126, 1.395) | -349.72 | -351.82 | 2.11 | 883.39 | 11 |
| (0.2126, 1.7162) | -392.77 | -395.11 | 2.34 | 883.40 | 11 |
| (0.2126, 2.0906) | -436.46 | -439.12 | 2.66 | 883.40 | 11 |
| (0.2126, 2.5) | -477.99 | -480.88 | 2.89 | 883.40 | 11 |
| (0.2126, 2.95) | -517.55 | -520.67 | 3.13 | 883.39 | 11 |
| (0.2126, 3.4625) | -556.11 | -559.55 | 3.44 | 883.40 | 11 |
| (0.2126, 3.975) | -589.05 | -592.72 | 3.67 | 883.40 | 11 |
| (0.2126, 4.4875) | -617.15 | -621.13 | 3.98 | 883.39 | 11 |
| (0.2126, 5) | -641.10 | -645.40 | 4.30 | 883.40 | 11 |
| (0.3183, 0.01) | -2.13 | -3.54 | 1.41 | 925.84 | 11 |
| (0.3183, 0.0438) | -16.74 | -18.15 | 1.41 | 925.84 | 11 |
| (0.3183, 0.1163) | -47.06 | -48.47 | 1.41 | 925.84 | 11 |
| (0.3183, 0.276) | -104.32 | -105.73 | 1.41 | 925.85 | 11 |
| (0.3183, 0.4494) | -153.45 | -155.01 | 1.56 | 925.85 | 11 |
| (0.3183, 0.6428) | -198.39 | -200.11 | 1.72 | 925.86 | 11 |
| (0.3183, 0.8617) | -241.92 | -243.72 | 1.80 | 925.85 | 11 |
| (0.3183, 1.1129) | -285.23 | -287.26 | 2.03 | 925.84 | 11 |
| (0.3183, 1.395) | -327.85 | -329.96 | 2.11 | 925.84 | 11 |
| (0.3183, 1.7162) | -370.45 | -372.79 | 2.34 | 925.84 | 11 |
| (0.3183, 2.0906) | -413.77 | -416.34 | 2.58 | 925.85 | 11 |
| (0.3183, 2.5) | -455.04 | -457.85 | 2.81 | 925.85 | 11 |
| (0.3183, 2.95) | -494.39 | -497.44 | 3.05 | 925.86 | 11 |
| (0.3183, 3.4625) | -532.96 | -536.24 | 3.28 | 925.85 | 11 |
| (0.3183, 3.975) | -565.91 | -569.42 | 3.52 | 925.84 | 11 |
| (0.3183, 4.4875) | -594.16 | -597.91 | 3.75 | 925.84 | 11 |
| (0.3183, 5) | -618.36 | -622.34 | 3.98 | 925.85 | 11 |
| (0.4451, 0.01) | 17.24 | 15.84 | 1.41 | 970.94 | 11 |
| (0.4451, 0.0438) | 2.87 | 1.38 | 1.48 | 970.94 | 11 |
| (0.4451, 0.1163) | -27.19 | -28.59 | 1.41 | 970.94 | 11 |
| (0.4451, 0.276) | -84.32 | -85.81 | 1.48 | 970.95 | 11 |
| (0.4451, 0.4494) | -133.55 | -135.19 | 1.64 | 970.94 | 11 |
| (0.4451, 0.6428) | -178.37 | -180.09 | 1.72 | 970.93 | 11 |
| (0.4451, 0.8617) | -221.53 | -223.40 | 1.88 | 970.94 | 11 |
| (0.4451, 1.1129) | -264.49 | -266.52 | 2.03 | 970.93 | 11 |
| (0.4451, 1.395) | -306.72 | -308.83 | 2.11 | 970.94 | 11 |
| (0.4451, 1.7162) | -348.87 | -351.14 | 2.27 | 970.93 | 11 |
| (0.4451, 2.0906) | -391.91 | -394.41 | 2.50 | 970.95 | 11 |
| (0.4451, 2.5) | -432.87 | -435.60 | 2.73 | 970.94 | 11 |
| (0.4451, 2.95) | -472.04 | -475.01 | 2.97 | 970.94 | 11 |
| (0.4451, 3.4625) | -510.55 | -513.68 | 3.13 | 970.94 | 11 |
| (0.4451, 3.975) | -543.52 | -546.88 | 3.36 | 970.94 | 11 |
| (0.4451, 4.4875) | -571.87 | -575.47 | 3.59 | 970.94 | 11 |
| (0.4451, 5) | -596.25 | -600.07 | 3.83 | 970.94 | 11 |
| (0.5997, 0.01) | 37.16 | 35.76 | 1.41 | 1019.04 | 11 |
| (0.5997, 0.0438) | 22.95 | 21.46 | 1.48 | 1019.02 | 11 |
| (0.5997, 0.1163) | -6.69 | -8.18 | 1.48 | 1019.04 | 11 |
| (0.5997, 0.276) | -63.47 | -65.03 | 1.56 | 1019.04 | 11 |
| (0.5997, 0.4494) | -112.92 | -114.64 | 1.72 | 1019.03 | 11 |
| (0.5997, 0.6428) | -157.77 | -159.49 | 1.72 | 1019.03 | 11 |
| (0.5997, 0.8617) | -200.72 | -202.59 | 1.88 | 1019.04 | 11 |
| (0.5997, 1.1129) | -243.44 | -245.39 | 1.95 | 1019.03 | 11 |
| (0.5997, 1.395) | -285.25 | -287.43 | 2.19 | 1019.04 | 11 |
| (0.5997, 1.7162) | -327.15 | -329.41 | 2.27 | 1019.04 | 11 |
| (0.5997, 2.0906) | -369.81 | -372.23 | 2.42 | 1019.04 | 11 |
| (0.5997, 2.5) | -410.60 | -413.18 | 2.58 | 1019.03 | 11 |
| (0.5997, 2.95) | -449.59 | -452.40 | 2.81 | 1019.02 | 11 |
| (0.5997, 3.4625) | -487.89 | -490.93 | 3.05 | 1019.05 | 11 |
| (0.5997, 3.975) | -520.87 | -524.16 | 3.28 | 1019.04 | 11 |
| (0.5997, 4.4875) | -549.33 | -552.77 | 3.44 | 1019.03 | 11 |
| (0.5997, 5) | -573.80 | -577.40 | 3.59 | 1019.04 | 11 |
| (0.7937, 0.01) | 58.57 | 57.01 | 1.56 | 1071.48 | 11 |
| (0.7937, 0.0438) | 44.43 | 42.87 | 1.56 | 1071.48 | 11 |
| (0.7937, 0.1163) | 15.19 | 13.63 | 1.56 | 1071.48 | 11 |
| (0.7937, 0.276) | -41.24 | -42.80 | 1.56 | 1071.48 | 11 |
| (0.7937, 0.4494) | -90.88 | -92.52 | 1.64 | 1071.46 | 11 |
| (0.7937, 0.6428) | -135.77 | -137.49 | 1.72 | 1071.48 | 11 |
| (0.7937, 0.8617) | -178.69 | -180.48 | 1.80 | 1071.48 | 11 |
| (0.7937, 1.1129) | -221.14 | -223.10 | 1.95 | 1071.48 | 11 |
| (0.7937, 1.395) | -262.73 | -264.84 | 2.11 | 1071.49 | 11 |
| (0.7937, 1.7162) | -304.29 | -306.48 | 2.19 | 1071.49 | 11 |
| (0.7937, 2.0906) | -346.65 | -349.00 | 2.34 | 1071.47 | 11 |
| (0.7937, 2.5) | -387.19 | -389.69 | 2.50 | 1071.48 | 11 |
| (0.7937, 2.95) | -425.96 | -428.70 | 2.73 | 1071.49 | 11 |
| (0.7937, 3.4625) | -464.19 | -467.08 | 2.89 | 1071.47 | 11 |
| (0.7937, 3.975) | -497.17 | -500.22 | 3.05 | 1071.48 | 11 |
| (0.7937, 4.4875) | -525.55 | -528.83 | 3.28 | 1071.47 | 11 |
| (0.7937, 5) | -550.10 | -553.54 | 3.44 | 1071.48 | 11 |
| (1.0213, 0.01) | 79.66 | 78.18 | 1.48 | 1125.63 | 11 |
| (1.0213, 0.0438) | 65.60 | 64.12 | 1.48 | 1125.62 | 11 |
| (1.0213, 0.1163) | 36.84 | 35.28 | 1.56 | 1125.63 | 11 |
| (1.0213, 0.276) | -19.00 | -20.64 | 1.64 | 1125.63 | 11 |
| (1.0213, 0.4494) | -68.86 | -70.50 | 1.64 | 1125.62 | 11 |
| (1.0213, 0.6428) | -113.92 | -115.63 | 1.72 | 1125.63 | 11 |
| (1.0213, 0.8617) | -156.79 | -158.66 | 1.88 | 1125.62 | 11 |
| (1.0213, 1.1129) | -199.19 | -201.07 | 1.88 | 1125.63 | 11 |
| (1.0213, 1.395) | -240.56 | -242.60 | 2.03 | 1125.63 | 11 |
| (1.0213, 1.7162) | -281.89 | -284.00 | 2.11 | 1125.62 | 11 |
| (1.0213, 2.0906) | -324.04 | -326.30 | 2.27 | 1125.62 | 11 |
| (1.0213, 2.5) | -364.27 | -366.69 | 2.42 | 1125.62 | 11 |
| (1.0213, 2.95) | -402.87 | -405.45 | 2.58 | 1125.62 | 11 |
| (1.0213, 3.4625) | -440.97 | -443.70 | 2.73 | 1125.62 | 11 |
| (1.0213, 3.975) | -473.83 | -476.72 | 2.89 | 1125.63 | 11 |
| (1.0213, 4.4875) | -502.32 | -505.37 | 3.05 | 1125.63 | 11 |
| (1.0213, 5) | -526.91 | -530.11 | 3.20 | 1125.62 | 11 |
| (1.2954, 0.01) | 101.15 | 99.66 | 1.48 | 1183.28 | 11 |
| (1.2954, 0.0438) | 87.16 | 85.68 | 1.48 | 1183.27 | 11 |
| (1.2954, 0.1163) | 58.73 | 57.25 | 1.48 | 1183.28 | 11 |
| (1.2954, 0.276) | 3.52 | 2.04 | 1.48 | 1183.27 | 11 |
| (1.2954, 0.4494) | -46.27 | -47.91 | 1.64 | 1183.27 | 11 |
| (1.2954, 0.6428) | -91.57 | -93.21 | 1.64 | 1183.27 | 11 |
| (1.2954, 0.8617) | -134.64 | -136.36 | 1.72 | 1183.27 | 11 |
| (1.2954, 1.1129) | -176.87 | -178.75 | 1.88 | 1183.27 | 11 |
| (1.2954, 1.395) | -218.21 | -220.09 | 1.88 | 1183.27 | 11 |
| (1.2954, 1.7162) | -259.34 | -261.29 | 1.95 | 1183.29 | 11 |
| (1.2954, 2.0906) | -301.27 | -303.38 | 2.11 | 1183.27 | 11 |
| (1.2954, 2.5) | -341.25 | -343.52 | 2.27 | 1183.28 | 11 |
| (1.2954, 2.95) | -379.74 | -382.08 | 2.34 | 1183.29 | 11 |
| (1.2954, 3.4625) | -417.63 | -420.13 | 2.50 | 1183.29 | 11 |
| (1.2954, 3.975) | -450.44 | -453.10 | 2.66 | 1183.27 | 11 |
| (1.2954, 4.4875) | -478.88 | -481.69 | 2.81 | 1183.28 | 11 |
| (1.2954, 5) | -503.49 | -506.46 | 2.97 | 1183.28 | 11 |
| (1.6153, 0.01) | 122.16 | 120.76 | 1.41 | 1242.95 | 11 |
| (1.6153, 0.0438) | 108.26 | 106.85 | 1.41 | 1242.95 | 11 |
| (1.6153, 0.1163) | 80.23 | 78.74 | 1.48 | 1242.95 | 11 |
| (1.6153, 0.276) | 25.67 | 24.18 | 1.48 | 1242.94 | 11 |
| (1.6153, 0.4494) | -24.04 | -25.60 | 1.56 | 1242.95 | 11 |
| (1.6153, 0.6428) | -69.56 | -71.20 | 1.64 | 1242.96 | 11 |
| (1.6153, 0.8617) | -112.80 | -114.44 | 1.64 | 1242.95 | 11 |
| (1.6153, 1.1129) | -155.16 | -156.88 | 1.72 | 1242.94 | 11 |
| (1.6153, 1.395) | -196.40 | -198.19 | 1.80 | 1242.94 | 11 |
| (1.6153, 1.7162) | -237.41 | -239.29 | 1.87 | 1242.96 | 11 |
| (1.6153, 2.0906) | -279.20 | -281.16 | 1.95 | 1242.97 | 11 |
| (1.6153, 2.5) | -319.05 | -321.08 | 2.03 | 1242.97 | 11 |
| (1.6153, 2.95) | -357.29 | -359.48 | 2.19 | 1242.96 | 11 |
| (1.6153, 3.4625) | -395.07 | -397.33 | 2.27 | 1242.94 | 11 |
| (1.6153, 3.975) | -427.76 | -430.19 | 2.42 | 1242.94 | 11 |
| (1.6153, 4.4875) | -456.17 | -458.67 | 2.50 | 1242.97 | 11 |
| (1.6153, 5) | -480.82 | -483.47 | 2.66 | 1242.97 | 11 |
| (2.0361, 0.01) | 144.98 | 143.49 | 1.48 | 1312.20 | 11 |
| (2.0361, 0.0438) | 131.07 | 129.66 | 1.41 | 1312.19 | 11 |
| (2.0361, 0.1163) | 103.43 | 102.02 | 1.41 | 1312.20 | 11 |
| (2.0361, 0.276) | 49.57 | 48.09 | 1.48 | 1312.20 | 11 |
| (2.0361, 0.4494) | 0.08 | -1.40 | 1.48 | 1312.20 | 11 |
| (2.0361, 0.6428) | -45.74 | -47.30 | 1.56 | 1312.19 | 11 |
| (2.0361, 0.8617) | -89.17 | -90.73 | 1.56 | 1312.19 | 11 |
| (2.0361, 1.1129) | -131.74 | -133.30 | 1.56 | 1312.20 | 11 |
| (2.0361, 1.395) | -172.99 | -174.63 | 1.64 | 1312.20 | 11 |
| (2.0361, 1.7162) | -213.93 | -215.65 | 1.72 | 1312.19 | 11 |
| (2.0361, 2.0906) | -255.57 | -257.29 | 1.72 | 1312.20 | 11 |
| (2.0361, 2.5) | -295.23 | -297.03 | 1.80 | 1312.19 | 11 |
| (2.0361, 2.95) | -333.29 | -335.24 | 1.95 | 1312.20 | 11 |
| (2.0361, 3.4625) | -370.92 | -372.96 | 2.03 | 1312.20 | 11 |
| (2.0361, 3.975) | -403.56 | -405.67 | 2.11 | 1312.20 | 11 |
| (2.0361, 4.4875) | -431.90 | -434.09 | 2.19 | 1312.18 | 11 |
| (2.0361, 5) | -456.49 | -458.83 | 2.34 | 1312.19 | 11 |
| (2.5, 0.01) | 165.05 | 163.73 | 1.33 | 1379.38 | 11 |
| (2.5, 0.0438) | 151.23 | 149.90 | 1.33 | 1379.39 | 11 |
| (2.5, 0.1163) | 123.91 | 122.58 | 1.33 | 1379.37 | 11 |
| (2.5, 0.276) | 70.69 | 69.36 | 1.33 | 1379.38 | 11 |
| (2.5, 0.4494) | 21.50 | 20.17 | 1.33 | 1379.39 | 11 |
| (2.5, 0.6428) | -24.46 | -25.95 | 1.48 | 1379.39 | 11 |
| (2.5, 0.8617) | -68.20 | -69.61 | 1.41 | 1379.39 | 11 |
| (2.5, 1.1129) | -110.89 | -112.38 | 1.48 | 1379.39 | 11 |
| (2.5, 1.395) | -152.27 | -153.76 | 1.48 | 1379.39 | 11 |
| (2.5, 1.7162) | -193.22 | -194.70 | 1.48 | 1379.39 | 11 |
| (2.5, 2.0906) | -234.69 | -236.25 | 1.56 | 1379.37 | 11 |
| (2.5, 2.5) | -274.34 | -275.90 | 1.56 | 1379.39 | 11 |
| (2.5, 2.95) | -312.22 | -313.94 | 1.72 | 1379.39 | 11 |
| (2.5, 3.4625) | -349.74 | -351.45 | 1.72 | 1379.39 | 11 |
| (2.5, 3.975) | -382.25 | -384.05 | 1.80 | 1379.39 | 11 |
| (2.5, 4.4875) | -410.55 | -412.42 | 1.87 | 1379.39 | 11 |
| (2.5, 5) | -435.17 | -437.12 | 1.95 | 1379.39 | 11 |
| (3.0644, 0.01) | 184.27 | 183.02 | 1.25 | 1451.28 | 11 |
| (3.0644, 0.0438) | 170.52 | 169.27 | 1.25 | 1451.26 | 11 |
| (3.0644, 0.1163) | 143.45 | 142.20 | 1.25 | 1451.27 | 11 |
| (3.0644, 0.276) | 90.93 | 89.76 | 1.17 | 1451.26 | 11 |
| (3.0644, 0.4494) | 42.10 | 40.85 | 1.25 | 1451.26 | 11 |
| (3.0644, 0.6428) | -3.99 | -5.24 | 1.25 | 1451.27 | 11 |
| (3.0644, 0.8617) | -47.97 | -49.22 | 1.25 | 1451.27 | 11 |
| (3.0644, 1.1129) | -90.93 | -92.18 | 1.25 | 1451.26 | 11 |
| (3.0644, 1.395) | -132.45 | -133.70 | 1.25 | 1451.26 | 11 |
| (3.0644, 1.7162) | -173.41 | -174.73 | 1.33 | 1451.27 | 11 |
| (3.0644, 2.0906) | -214.97 | -216.30 | 1.33 | 1451.27 | 11 |
| (3.0644, 2.5) | -254.41 | -255.81 | 1.41 | 1451.27 | 11 |
| (3.0644, 2.95) | -292.28 | -293.69 | 1.41 | 1451.27 | 11 |
| (3.0644, 3.4625) | -329.64 | -331.12 | 1.48 | 1451.27 | 11 |
| (3.0644, 3.975) | -362.07 | -363.56 | 1.48 | 1451.26 | 11 |
| (3.0644, 4.4875) | -390.29 | -391.77 | 1.48 | 1451.26 | 11 |
| (3.0644, 5) | -414.83 | -416.40 | 1.56 | 1451.27 | 11 |
| (3.7096, 0.01) | 200.84 | 199.74 | 1.09 | 1523.13 | 11 |
| (3.7096, 0.0438) | 187.09 | 186.07 | 1.02 | 1523.12 | 11 |
| (3.7096, 0.1163) | 160.33 | 159.23 | 1.09 | 1523.11 | 11 |
| (3.7096, 0.276) | 108.41 | 107.40 | 1.02 | 1523.13 | 11 |
| (3.7096, 0.4494) | 60.02 | 58.92 | 1.09 | 1523.12 | 11 |
| (3.7096, 0.6428) | 13.85 | 12.76 | 1.09 | 1523.13 | 11 |
| (3.7096, 0.8617) | -30.28 | -31.37 | 1.09 | 1523.11 | 11 |
| (3.7096, 1.1129) | -73.57 | -74.59 | 1.02 | 1523.13 | 11 |
| (3.7096, 1.395) | -115.24 | -116.34 | 1.09 | 1523.12 | 11 |
| (3.7096, 1.7162) | -156.36 | -157.45 | 1.09 | 1523.12 | 11 |
| (3.7096, 2.0906) | -197.96 | -199.05 | 1.09 | 1523.12 | 11 |
| (3.7096, 2.5) | -237.43 | -238.52 | 1.09 | 1523.11 | 11 |
| (3.7096, 2.95) | -275.19 | -276.28 | 1.09 | 1523.12 | 11 |
| (3.7096, 3.4625) | -312.41 | -313.59 | 1.17 | 1523.12 | 11 |
| (3.7096, 3.975) | -344.72 | -345.89 | 1.17 | 1523.12 | 11 |
| (3.7096, 4.4875) | -372.88 | -374.05 | 1.17 | 1523.11 | 11 |
| (3.7096, 5) | -397.45 | -398.62 | 1.17 | 1523.11 | 11 |
| (4.3548, 0.01) | 212.95 | 212.01 | 0.94 | 1586.16 | 11 |
| (4.3548, 0.0438) | 199.20 | 198.34 | 0.86 | 1586.18 | 11 |
| (4.3548, 0.1163) | 172.67 | 171.73 | 0.94 | 1586.16 | 11 |
| (4.3548, 0.276) | 121.27 | 120.34 | 0.94 | 1586.16 | 11 |
| (4.3548, 0.4494) | 73.20 | 72.34 | 0.86 | 1586.17 | 11 |
| (4.3548, 0.6428) | 27.09 | 26.15 | 0.94 | 1586.17 | 11 |
| (4.3548, 0.8617) | -17.22 | -18.15 | 0.94 | 1586.16 | 11 |
| (4.3548, 1.1129) | -60.71 | -61.57 | 0.86 | 1586.16 | 11 |
| (4.3548, 1.395) | -102.61 | -103.55 | 0.94 | 1586.17 | 11 |
| (4.3548, 1.7162) | -143.91 | -144.77 | 0.86 | 1586.17 | 11 |
| (4.3548, 2.0906) | -185.56 | -186.42 | 0.86 | 1586.16 | 11 |
| (4.3548, 2.5) | -225.01 | -225.95 | 0.94 | 1586.16 | 11 |
| (4.3548, 2.95) | -262.75 | -263.61 | 0.86 | 1586.16 | 11 |
| (4.3548, 3.4625) | -299.95 | -300.89 | 0.94 | 1586.17 | 11 |
| (4.3548, 3.975) | -332.15 | -333.09 | 0.94 | 1586.17 | 11 |
| (4.3548, 4.4875) | -360.21 | -361.15 | 0.94 | 1586.18 | 11 |
| (4.3548, 5) | -384.76 | -385.70 | 0.94 | 1586.16 | 11 |
| (5, 0.01) | 221.46 | 220.68 | 0.78 | 1642.01 | 11 |
| (5, 0.0438) | 207.79 | 207.01 | 0.78 | 1642.01 | 11 |
| (5, 0.1163) | 181.43 | 180.57 | 0.86 | 1641.99 | 11 |
| (5, 0.276) | 130.33 | 129.55 | 0.78 | 1642.00 | 11 |
| (5, 0.4494) | 82.73 | 81.95 | 0.78 | 1641.99 | 11 |
| (5, 0.6428) | 36.67 | 35.89 | 0.78 | 1642.00 | 11 |
| (5, 0.8617) | -7.72 | -8.58 | 0.86 | 1641.99 | 11 |
| (5, 1.1129) | -51.41 | -52.26 | 0.86 | 1642.00 | 11 |
| (5, 1.395) | -93.58 | -94.37 | 0.78 | 1642.01 | 11 |
| (5, 1.7162) | -135.05 | -135.83 | 0.78 | 1642.00 | 11 |
| (5, 2.0906) | -176.81 | -177.52 | 0.70 | 1642.00 | 11 |
| (5, 2.5) | -216.31 | -217.10 | 0.78 | 1641.99 | 11 |
| (5, 2.95) | -254.03 | -254.81 | 0.78 | 1642.01 | 11 |
| (5, 3.4625) | -291.20 | -291.98 | 0.78 | 1642.00 | 11 |
| (5, 3.975) | -323.37 | -324.15 | 0.78 | 1642.01 | 11 |
| (5, 4.4875) | -351.40 | -352.10 | 0.70 | 1641.99 | 11 |
| (5, 5) | -375.84 | -376.62 | 0.78 | 1641.99 | 11 |

Every point of setup_rising fall_constraint (setup_fall, pairing B). t0 is the reference delay of the DC-start search.

| Point | Written | DC start | Width | t0 from the DC start | Probes |
|---|---|---|---|---|---|
| (0.01, 0.01) | 206.04 | 168.61 | 37.42 | 798.14 | 14 |
| (0.01, 0.0438) | 220.80 | 183.38 | 37.42 | 798.15 | 14 |
| (0.01, 0.1163) | 256.07 | 218.72 | 37.34 | 798.14 | 14 |
| (0.01, 0.276) | 337.03 | 299.61 | 37.42 | 798.14 | 14 |
| (0.01, 0.4494) | 425.17 | 387.83 | 37.34 | 798.15 | 14 |
| (0.01, 0.6428) | 521.53 | 484.34 | 37.19 | 798.14 | 14 |
| (0.01, 0.8617) | 626.14 | 588.87 | 37.27 | 798.14 | 14 |
| (0.01, 1.1129) | 740.71 | 701.57 | 39.14 | 798.14 | 14 |
| (0.01, 1.395) | 859.46 | 818.21 | 41.25 | 798.13 | 14 |
| (0.01, 1.7162) | 984.82 | 941.69 | 43.12 | 798.13 | 14 |
| (0.01, 2.0906) | 1120.86 | 1075.71 | 45.16 | 798.11 | 14 |
| (0.01, 2.5) | 1260.02 | 1212.83 | 47.19 | 798.13 | 14 |
| (0.01, 2.95) | 1403.75 | 1354.30 | 49.45 | 798.13 | 14 |
| (0.01, 3.4625) | 1557.84 | 1505.97 | 51.87 | 798.11 | 14 |
| (0.01, 3.975) | 1703.42 | 1649.20 | 54.22 | 798.11 | 14 |
| (0.01, 4.4875) | 1841.88 | 1785.48 | 56.41 | 798.10 | 14 |
| (0.01, 5) | 1974.18 | 1915.74 | 58.44 | 798.11 | 14 |
| (0.0617, 0.01) | 179.86 | 144.08 | 35.78 | 819.88 | 14 |
| (0.0617, 0.0438) | 194.55 | 158.77 | 35.78 | 819.88 | 14 |
| (0.0617, 0.1163) | 229.88 | 194.10 | 35.78 | 819.89 | 14 |
| (0.0617, 0.276) | 310.84 | 275.13 | 35.70 | 819.88 | 14 |
| (0.0617, 0.4494) | 399.28 | 363.74 | 35.55 | 819.88 | 14 |
| (0.0617, 0.6428) | 496.21 | 460.35 | 35.86 | 819.87 | 14 |
| (0.0617, 0.8617) | 601.39 | 564.90 | 36.48 | 819.86 | 14 |
| (0.0617, 1.1129) | 716.22 | 677.63 | 38.59 | 819.87 | 14 |
| (0.0617, 1.395) | 835.34 | 794.33 | 41.02 | 819.87 | 14 |
| (0.0617, 1.7162) | 961.05 | 917.85 | 43.20 | 819.86 | 14 |
| (0.0617, 2.0906) | 1097.50 | 1052.03 | 45.47 | 819.86 | 14 |
| (0.0617, 2.5) | 1236.86 | 1189.21 | 47.66 | 819.86 | 14 |
| (0.0617, 2.95) | 1380.83 | 1330.90 | 49.92 | 819.85 | 14 |
| (0.0617, 3.4625) | 1535.02 | 1482.68 | 52.34 | 819.86 | 14 |
| (0.0617, 3.975) | 1680.70 | 1625.93 | 54.77 | 819.84 | 14 |
| (0.0617, 4.4875) | 1819.19 | 1762.23 | 56.95 | 819.85 | 14 |
| (0.0617, 5) | 1951.50 | 1892.52 | 58.98 | 819.83 | 14 |
| (0.1275, 0.01) | 151.51 | 118.77 | 32.73 | 847.60 | 14 |
| (0.1275, 0.0438) | 166.19 | 133.46 | 32.73 | 847.61 | 14 |
| (0.1275, 0.1163) | 201.53 | 168.79 | 32.73 | 847.60 | 14 |
| (0.1275, 0.276) | 282.71 | 249.98 | 32.73 | 847.60 | 14 |
| (0.1275, 0.4494) | 371.49 | 338.68 | 32.81 | 847.61 | 14 |
| (0.1275, 0.6428) | 468.40 | 434.81 | 33.59 | 847.62 | 14 |
| (0.1275, 0.8617) | 573.01 | 538.40 | 34.61 | 847.61 | 14 |
| (0.1275, 1.1129) | 687.27 | 650.16 | 37.11 | 847.60 | 14 |
| (0.1275, 1.395) | 805.98 | 766.21 | 39.77 | 847.60 | 14 |
| (0.1275, 1.7162) | 931.61 | 889.18 | 42.42 | 847.59 | 14 |
| (0.1275, 2.0906) | 1067.96 | 1023.04 | 44.92 | 847.59 | 14 |
| (0.1275, 2.5) | 1207.46 | 1160.12 | 47.34 | 847.60 | 14 |
| (0.1275, 2.95) | 1351.57 | 1301.73 | 49.84 | 847.59 | 14 |
| (0.1275, 3.4625) | 1506.01 | 1453.51 | 52.50 | 847.59 | 14 |
| (0.1275, 3.975) | 1651.86 | 1596.86 | 55.00 | 847.58 | 14 |
| (0.1275, 4.4875) | 1790.52 | 1733.18 | 57.34 | 847.57 | 14 |
| (0.1275, 5) | 1922.93 | 1863.56 | 59.38 | 847.57 | 14 |
| (0.2126, 0.01) | 119.94 | 89.32 | 30.62 | 883.69 | 14 |
| (0.2126, 0.0438) | 134.32 | 103.69 | 30.62 | 883.70 | 14 |
| (0.2126, 0.1163) | 169.29 | 138.43 | 30.86 | 883.70 | 14 |
| (0.2126, 0.276) | 250.40 | 219.30 | 31.09 | 883.69 | 14 |
| (0.2126, 0.4494) | 339.16 | 307.67 | 31.48 | 883.70 | 14 |
| (0.2126, 0.6428) | 435.50 | 403.08 | 32.42 | 883.69 | 14 |
| (0.2126, 0.8617) | 539.24 | 505.72 | 33.52 | 883.68 | 14 |
| (0.2126, 1.1129) | 652.42 | 616.64 | 35.78 | 883.68 | 14 |
| (0.2126, 1.395) | 770.31 | 731.80 | 38.52 | 883.68 | 14 |
| (0.2126, 1.7162) | 895.09 | 853.99 | 41.09 | 883.69 | 14 |
| (0.2126, 2.0906) | 1031.00 | 987.17 | 43.83 | 883.68 | 14 |
| (0.2126, 2.5) | 1170.16 | 1123.59 | 46.56 | 883.67 | 14 |
| (0.2126, 2.95) | 1314.13 | 1264.84 | 49.30 | 883.66 | 14 |
| (0.2126, 3.4625) | 1468.65 | 1416.39 | 52.27 | 883.66 | 14 |
| (0.2126, 3.975) | 1614.74 | 1559.66 | 55.08 | 883.66 | 14 |
| (0.2126, 4.4875) | 1753.63 | 1696.06 | 57.58 | 883.67 | 14 |
| (0.2126, 5) | 1886.28 | 1826.44 | 59.84 | 883.66 | 14 |
| (0.3183, 0.01) | 84.63 | 54.79 | 29.84 | 926.15 | 12 |
| (0.3183, 0.0438) | 99.01 | 69.16 | 29.84 | 926.16 | 12 |
| (0.3183, 0.1163) | 133.67 | 103.82 | 29.84 | 926.16 | 12 |
| (0.3183, 0.276) | 214.16 | 184.00 | 30.16 | 926.15 | 14 |
| (0.3183, 0.4494) | 302.26 | 271.56 | 30.70 | 926.15 | 14 |
| (0.3183, 0.6428) | 397.87 | 365.99 | 31.88 | 926.15 | 14 |
| (0.3183, 0.8617) | 500.69 | 467.72 | 32.97 | 926.16 | 14 |
| (0.3183, 1.1129) | 612.98 | 577.90 | 35.08 | 926.15 | 14 |
| (0.3183, 1.395) | 730.10 | 692.36 | 37.73 | 926.14 | 14 |
| (0.3183, 1.7162) | 854.15 | 813.92 | 40.23 | 926.14 | 14 |
| (0.3183, 2.0906) | 989.38 | 946.33 | 43.05 | 926.14 | 14 |
| (0.3183, 2.5) | 1128.11 | 1082.25 | 45.86 | 926.13 | 14 |
| (0.3183, 2.95) | 1271.69 | 1223.02 | 48.67 | 926.12 | 14 |
| (0.3183, 3.4625) | 1426.07 | 1374.19 | 51.87 | 926.13 | 14 |
| (0.3183, 3.975) | 1572.01 | 1517.32 | 54.69 | 926.13 | 14 |
| (0.3183, 4.4875) | 1711.00 | 1653.58 | 57.42 | 926.11 | 14 |
| (0.3183, 5) | 1843.90 | 1783.90 | 60.00 | 926.12 | 14 |
| (0.4451, 0.01) | 47.68 | 18.22 | 29.45 | 971.24 | 12 |
| (0.4451, 0.0438) | 62.13 | 32.76 | 29.38 | 971.25 | 12 |
| (0.4451, 0.1163) | 96.80 | 67.43 | 29.38 | 971.24 | 12 |
| (0.4451, 0.276) | 176.85 | 147.24 | 29.61 | 971.24 | 12 |
| (0.4451, 0.4494) | 264.24 | 233.92 | 30.31 | 971.24 | 14 |
| (0.4451, 0.6428) | 358.81 | 327.25 | 31.56 | 971.25 | 14 |
| (0.4451, 0.8617) | 460.54 | 427.96 | 32.58 | 971.24 | 14 |
| (0.4451, 1.1129) | 572.13 | 537.52 | 34.61 | 971.24 | 14 |
| (0.4451, 1.395) | 688.53 | 651.34 | 37.19 | 971.23 | 14 |
| (0.4451, 1.7162) | 812.08 | 772.32 | 39.77 | 971.23 | 14 |
| (0.4451, 2.0906) | 946.73 | 904.23 | 42.50 | 971.22 | 14 |
| (0.4451, 2.5) | 1084.97 | 1039.66 | 45.31 | 971.22 | 14 |
| (0.4451, 2.95) | 1228.26 | 1179.98 | 48.28 | 971.22 | 14 |
| (0.4451, 3.4625) | 1382.30 | 1330.90 | 51.41 | 971.22 | 14 |
| (0.4451, 3.975) | 1528.22 | 1473.77 | 54.45 | 971.21 | 14 |
| (0.4451, 4.4875) | 1667.11 | 1609.84 | 57.27 | 971.20 | 14 |
| (0.4451, 5) | 1800.06 | 1740.14 | 59.92 | 971.20 | 14 |
| (0.5997, 0.01) | 8.38 | -21.23 | 29.61 | 1019.33 | 12 |
| (0.5997, 0.0438) | 22.99 | -6.39 | 29.38 | 1019.33 | 12 |
| (0.5997, 0.1163) | 57.76 | 28.62 | 29.14 | 1019.32 | 12 |
| (0.5997, 0.276) | 137.41 | 108.03 | 29.37 | 1019.31 | 12 |
| (0.5997, 0.4494) | 224.04 | 193.97 | 30.08 | 1019.32 | 14 |
| (0.5997, 0.6428) | 317.70 | 286.37 | 31.33 | 1019.33 | 14 |
| (0.5997, 0.8617) | 418.40 | 386.13 | 32.27 | 1019.33 | 14 |
| (0.5997, 1.1129) | 529.11 | 494.81 | 34.30 | 1019.33 | 14 |
| (0.5997, 1.395) | 644.92 | 608.12 | 36.80 | 1019.31 | 14 |
| (0.5997, 1.7162) | 767.88 | 728.50 | 39.37 | 1019.32 | 14 |
| (0.5997, 2.0906) | 902.06 | 859.87 | 42.19 | 1019.32 | 14 |
| (0.5997, 2.5) | 1039.80 | 994.88 | 44.92 | 1019.32 | 14 |
| (0.5997, 2.95) | 1182.69 | 1134.87 | 47.81 | 1019.30 | 14 |
| (0.5997, 3.4625) | 1336.43 | 1285.42 | 51.02 | 1019.29 | 14 |
| (0.5997, 3.975) | 1482.21 | 1428.07 | 54.14 | 1019.30 | 14 |
| (0.5997, 4.4875) | 1621.12 | 1564.01 | 57.11 | 1019.30 | 14 |
| (0.5997, 5) | 1754.00 | 1694.16 | 59.84 | 1019.29 | 14 |
| (0.7937, 0.01) | -35.21 | -64.98 | 29.77 | 1071.76 | 12 |
| (0.7937, 0.0438) | -20.29 | -49.90 | 29.61 | 1071.77 | 12 |
| (0.7937, 0.1163) | 14.92 | -14.38 | 29.30 | 1071.75 | 12 |
| (0.7937, 0.276) | 94.43 | 65.06 | 29.38 | 1071.76 | 12 |
| (0.7937, 0.4494) | 180.22 | 150.30 | 29.92 | 1071.76 | 12 |
| (0.7937, 0.6428) | 272.77 | 241.68 | 31.09 | 1071.76 | 14 |
| (0.7937, 0.8617) | 372.61 | 340.50 | 32.11 | 1071.76 | 14 |
| (0.7937, 1.1129) | 482.49 | 448.51 | 33.98 | 1071.76 | 14 |
| (0.7937, 1.395) | 597.61 | 561.13 | 36.48 | 1071.75 | 14 |
| (0.7937, 1.7162) | 720.01 | 680.87 | 39.14 | 1071.76 | 14 |
| (0.7937, 2.0906) | 853.63 | 811.75 | 41.87 | 1071.76 | 14 |
| (0.7937, 2.5) | 990.98 | 946.29 | 44.69 | 1071.74 | 14 |
| (0.7937, 2.95) | 1133.51 | 1085.94 | 47.58 | 1071.74 | 14 |
| (0.7937, 3.4625) | 1287.02 | 1236.16 | 50.86 | 1071.73 | 14 |
| (0.7937, 3.975) | 1432.56 | 1378.65 | 53.91 | 1071.74 | 14 |
| (0.7937, 4.4875) | 1571.29 | 1514.42 | 56.87 | 1071.71 | 14 |
| (0.7937, 5) | 1704.25 | 1644.49 | 59.77 | 1071.71 | 14 |
| (1.0213, 0.01) | -80.45 | -110.45 | 30.00 | 1125.90 | 14 |
| (1.0213, 0.0438) | -65.37 | -95.14 | 29.77 | 1125.90 | 12 |
| (1.0213, 0.1163) | -29.67 | -59.12 | 29.45 | 1125.90 | 12 |
| (1.0213, 0.276) | 49.99 | 20.54 | 29.45 | 1125.89 | 12 |
| (1.0213, 0.4494) | 135.23 | 105.31 | 29.92 | 1125.90 | 12 |
| (1.0213, 0.6428) | 226.71 | 195.62 | 31.09 | 1125.89 | 14 |
| (1.0213, 0.8617) | 325.64 | 293.61 | 32.03 | 1125.89 | 14 |
| (1.0213, 1.1129) | 434.72 | 400.89 | 33.83 | 1125.90 | 14 |
| (1.0213, 1.395) | 549.32 | 512.99 | 36.33 | 1125.88 | 14 |
| (1.0213, 1.7162) | 671.06 | 632.23 | 38.83 | 1125.87 | 14 |
| (1.0213, 2.0906) | 804.13 | 762.56 | 41.56 | 1125.89 | 14 |
| (1.0213, 2.5) | 941.05 | 896.59 | 44.45 | 1125.89 | 14 |
| (1.0213, 2.95) | 1083.18 | 1035.84 | 47.34 | 1125.88 | 14 |
| (1.0213, 3.4625) | 1236.39 | 1185.76 | 50.62 | 1125.87 | 14 |
| (1.0213, 3.975) | 1381.70 | 1327.95 | 53.75 | 1125.87 | 14 |
| (1.0213, 4.4875) | 1520.38 | 1463.66 | 56.72 | 1125.86 | 14 |
| (1.0213, 5) | 1653.27 | 1593.66 | 59.61 | 1125.86 | 14 |
| (1.2954, 0.01) | -128.65 | -158.65 | 30.00 | 1183.53 | 14 |
| (1.2954, 0.0438) | -113.42 | -143.34 | 29.92 | 1183.53 | 12 |
| (1.2954, 0.1163) | -77.30 | -106.99 | 29.69 | 1183.53 | 12 |
| (1.2954, 0.276) | 2.56 | -27.05 | 29.61 | 1183.53 | 12 |
| (1.2954, 0.4494) | 87.48 | 57.48 | 30.00 | 1183.53 | 14 |
| (1.2954, 0.6428) | 178.05 | 147.04 | 31.02 | 1183.54 | 14 |
| (1.2954, 0.8617) | 276.04 | 244.16 | 31.88 | 1183.52 | 14 |
| (1.2954, 1.1129) | 384.26 | 350.75 | 33.52 | 1183.54 | 14 |
| (1.2954, 1.395) | 498.22 | 462.13 | 36.09 | 1183.53 | 14 |
| (1.2954, 1.7162) | 619.46 | 580.86 | 38.59 | 1183.53 | 14 |
| (1.2954, 2.0906) | 752.02 | 710.70 | 41.33 | 1183.51 | 14 |
| (1.2954, 2.5) | 888.47 | 844.33 | 44.14 | 1183.51 | 14 |
| (1.2954, 2.95) | 1030.24 | 983.13 | 47.11 | 1183.51 | 14 |
| (1.2954, 3.4625) | 1183.11 | 1132.72 | 50.39 | 1183.51 | 14 |
| (1.2954, 3.975) | 1328.24 | 1274.65 | 53.59 | 1183.51 | 14 |
| (1.2954, 4.4875) | 1466.74 | 1410.18 | 56.56 | 1183.51 | 14 |
| (1.2954, 5) | 1599.45 | 1540.08 | 59.37 | 1183.50 | 14 |
| (1.6153, 0.01) | -178.10 | -208.10 | 30.00 | 1243.18 | 14 |
| (1.6153, 0.0438) | -162.87 | -192.71 | 29.84 | 1243.18 | 12 |
| (1.6153, 0.1163) | -126.52 | -156.21 | 29.69 | 1243.17 | 12 |
| (1.6153, 0.276) | -46.37 | -76.14 | 29.77 | 1243.20 | 12 |
| (1.6153, 0.4494) | 38.30 | 8.23 | 30.08 | 1243.19 | 14 |
| (1.6153, 0.6428) | 128.14 | 97.12 | 31.02 | 1243.18 | 14 |
| (1.6153, 0.8617) | 225.29 | 193.57 | 31.72 | 1243.18 | 14 |
| (1.6153, 1.1129) | 332.79 | 299.43 | 33.36 | 1243.17 | 14 |
| (1.6153, 1.395) | 446.01 | 410.23 | 35.78 | 1243.17 | 14 |
| (1.6153, 1.7162) | 566.65 | 528.29 | 38.36 | 1243.18 | 14 |
| (1.6153, 2.0906) | 698.67 | 657.58 | 41.09 | 1243.20 | 14 |
| (1.6153, 2.5) | 834.67 | 790.77 | 43.91 | 1243.17 | 14 |
| (1.6153, 2.95) | 976.04 | 929.17 | 46.87 | 1243.16 | 14 |
| (1.6153, 3.4625) | 1128.61 | 1078.45 | 50.16 | 1243.16 | 14 |
| (1.6153, 3.975) | 1273.44 | 1220.15 | 53.28 | 1243.18 | 14 |
| (1.6153, 4.4875) | 1411.78 | 1355.53 | 56.25 | 1243.17 | 14 |
| (1.6153, 5) | 1544.42 | 1485.28 | 59.14 | 1243.16 | 14 |
| (2.0361, 0.01) | -234.67 | -264.51 | 29.84 | 1312.40 | 12 |
| (2.0361, 0.0438) | -219.43 | -249.20 | 29.77 | 1312.39 | 12 |
| (2.0361, 0.1163) | -183.08 | -212.77 | 29.69 | 1312.39 | 12 |
| (2.0361, 0.276) | -102.94 | -132.70 | 29.77 | 1312.40 | 12 |
| (2.0361, 0.4494) | -18.26 | -48.49 | 30.23 | 1312.41 | 14 |
| (2.0361, 0.6428) | 70.80 | 39.86 | 30.94 | 1312.41 | 14 |
| (2.0361, 0.8617) | 167.22 | 135.65 | 31.56 | 1312.40 | 14 |
| (2.0361, 1.1129) | 273.88 | 240.76 | 33.13 | 1312.40 | 14 |
| (2.0361, 1.395) | 386.40 | 350.85 | 35.55 | 1312.40 | 14 |
| (2.0361, 1.7162) | 506.31 | 468.34 | 37.97 | 1312.40 | 14 |
| (2.0361, 2.0906) | 637.65 | 596.95 | 40.70 | 1312.39 | 14 |
| (2.0361, 2.5) | 773.06 | 729.54 | 43.52 | 1312.39 | 14 |
| (2.0361, 2.95) | 913.93 | 867.44 | 46.48 | 1312.39 | 14 |
| (2.0361, 3.4625) | 1066.00 | 1016.32 | 49.69 | 1312.39 | 14 |
| (2.0361, 3.975) | 1210.66 | 1157.77 | 52.89 | 1312.38 | 14 |
| (2.0361, 4.4875) | 1348.83 | 1292.89 | 55.94 | 1312.39 | 14 |
| (2.0361, 5) | 1481.37 | 1422.54 | 58.83 | 1312.39 | 14 |
| (2.5, 0.01) | -288.42 | -318.10 | 29.69 | 1379.55 | 12 |
| (2.5, 0.0438) | -273.26 | -302.87 | 29.61 | 1379.54 | 12 |
| (2.5, 0.1163) | -237.08 | -266.69 | 29.61 | 1379.54 | 12 |
| (2.5, 0.276) | -157.07 | -186.83 | 29.77 | 1379.55 | 12 |
| (2.5, 0.4494) | -72.61 | -102.85 | 30.23 | 1379.55 | 14 |
| (2.5, 0.6428) | 15.96 | -14.90 | 30.86 | 1379.55 | 14 |
| (2.5, 0.8617) | 111.75 | 80.27 | 31.48 | 1379.55 | 14 |
| (2.5, 1.1129) | 217.62 | 184.73 | 32.89 | 1379.55 | 14 |
| (2.5, 1.395) | 329.55 | 294.32 | 35.23 | 1379.55 | 14 |
| (2.5, 1.7162) | 448.80 | 411.15 | 37.66 | 1379.56 | 14 |
| (2.5, 2.0906) | 579.44 | 539.13 | 40.31 | 1379.55 | 14 |
| (2.5, 2.5) | 714.25 | 671.20 | 43.05 | 1379.55 | 14 |
| (2.5, 2.95) | 854.61 | 808.60 | 46.02 | 1379.55 | 14 |
| (2.5, 3.4625) | 1006.26 | 956.97 | 49.30 | 1379.53 | 14 |
| (2.5, 3.975) | 1150.50 | 1098.07 | 52.42 | 1379.54 | 14 |
| (2.5, 4.4875) | 1288.40 | 1233.01 | 55.39 | 1379.53 | 14 |
| (2.5, 5) | 1420.83 | 1362.47 | 58.36 | 1379.53 | 14 |
| (3.0644, 0.01) | -344.67 | -374.43 | 29.77 | 1451.39 | 12 |
| (3.0644, 0.0438) | -329.59 | -359.28 | 29.69 | 1451.38 | 12 |
| (3.0644, 0.1163) | -293.57 | -323.18 | 29.61 | 1451.38 | 12 |
| (3.0644, 0.276) | -213.93 | -243.70 | 29.77 | 1451.39 | 12 |
| (3.0644, 0.4494) | -129.88 | -160.11 | 30.23 | 1451.39 | 14 |
| (3.0644, 0.6428) | -41.83 | -72.62 | 30.78 | 1451.39 | 14 |
| (3.0644, 0.8617) | 53.44 | 22.04 | 31.41 | 1451.39 | 14 |
| (3.0644, 1.1129) | 158.56 | 125.91 | 32.66 | 1451.39 | 14 |
| (3.0644, 1.395) | 269.89 | 234.97 | 34.92 | 1451.39 | 14 |
| (3.0644, 1.7162) | 388.37 | 351.19 | 37.19 | 1451.39 | 14 |
| (3.0644, 2.0906) | 518.35 | 478.59 | 39.77 | 1451.39 | 14 |
| (3.0644, 2.5) | 652.59 | 610.01 | 42.58 | 1451.38 | 14 |
| (3.0644, 2.95) | 792.33 | 746.86 | 45.47 | 1451.38 | 14 |
| (3.0644, 3.4625) | 943.43 | 894.76 | 48.67 | 1451.37 | 14 |
| (3.0644, 3.975) | 1087.26 | 1035.39 | 51.87 | 1451.39 | 14 |
| (3.0644, 4.4875) | 1224.85 | 1170.00 | 54.84 | 1451.38 | 14 |
| (3.0644, 5) | 1356.96 | 1299.23 | 57.73 | 1451.39 | 14 |
| (3.7096, 0.01) | -399.67 | -429.67 | 30.00 | 1523.17 | 14 |
| (3.7096, 0.0438) | -384.67 | -414.59 | 29.92 | 1523.19 | 12 |
| (3.7096, 0.1163) | -348.82 | -378.43 | 29.61 | 1523.19 | 12 |
| (3.7096, 0.276) | -269.55 | -299.31 | 29.77 | 1523.19 | 12 |
| (3.7096, 0.4494) | -185.97 | -216.29 | 30.31 | 1523.18 | 14 |
| (3.7096, 0.6428) | -98.46 | -129.09 | 30.63 | 1523.18 | 14 |
| (3.7096, 0.8617) | -3.71 | -34.96 | 31.25 | 1523.18 | 14 |
| (3.7096, 1.1129) | 100.65 | 68.23 | 32.42 | 1523.19 | 14 |
| (3.7096, 1.395) | 211.36 | 176.67 | 34.69 | 1523.20 | 14 |
| (3.7096, 1.7162) | 329.21 | 292.34 | 36.88 | 1523.19 | 14 |
| (3.7096, 2.0906) | 458.54 | 419.16 | 39.37 | 1523.18 | 14 |
| (3.7096, 2.5) | 592.06 | 550.03 | 42.03 | 1523.20 | 14 |
| (3.7096, 2.95) | 731.25 | 686.33 | 44.92 | 1523.18 | 14 |
| (3.7096, 3.4625) | 881.72 | 833.67 | 48.05 | 1523.19 | 14 |
| (3.7096, 3.975) | 1025.08 | 973.91 | 51.17 | 1523.20 | 14 |
| (3.7096, 4.4875) | 1162.28 | 1108.14 | 54.14 | 1523.18 | 14 |
| (3.7096, 5) | 1294.16 | 1237.12 | 57.03 | 1523.19 | 14 |
| (4.3548, 0.01) | -447.09 | -477.40 | 30.31 | 1586.19 | 14 |
| (4.3548, 0.0438) | -432.09 | -462.24 | 30.16 | 1586.17 | 14 |
| (4.3548, 0.1163) | -396.16 | -426.01 | 29.84 | 1586.18 | 12 |
| (4.3548, 0.276) | -317.19 | -347.03 | 29.84 | 1586.18 | 12 |
| (4.3548, 0.4494) | -234.25 | -264.48 | 30.23 | 1586.18 | 14 |
| (4.3548, 0.6428) | -147.13 | -177.68 | 30.55 | 1586.18 | 14 |
| (4.3548, 0.8617) | -52.91 | -84.00 | 31.09 | 1586.19 | 14 |
| (4.3548, 1.1129) | 50.85 | 18.50 | 32.34 | 1586.19 | 14 |
| (4.3548, 1.395) | 160.88 | 126.51 | 34.37 | 1586.19 | 14 |
| (4.3548, 1.7162) | 278.20 | 241.64 | 36.56 | 1586.18 | 14 |
| (4.3548, 2.0906) | 406.90 | 367.91 | 38.98 | 1586.19 | 14 |
| (4.3548, 2.5) | 539.89 | 498.25 | 41.64 | 1586.19 | 14 |
| (4.3548, 2.95) | 678.50 | 634.13 | 44.37 | 1586.19 | 14 |
| (4.3548, 3.4625) | 828.55 | 781.05 | 47.50 | 1586.19 | 14 |
| (4.3548, 3.975) | 971.41 | 920.86 | 50.55 | 1586.19 | 14 |
| (4.3548, 4.4875) | 1108.25 | 1054.81 | 53.44 | 1586.19 | 14 |
| (4.3548, 5) | 1239.86 | 1183.53 | 56.33 | 1586.20 | 14 |
| (5, 0.01) | -488.34 | -519.12 | 30.78 | 1641.96 | 14 |
| (5, 0.0438) | -473.42 | -503.96 | 30.55 | 1641.95 | 14 |
| (5, 0.1163) | -437.35 | -467.35 | 30.00 | 1641.96 | 14 |
| (5, 0.276) | -358.52 | -388.36 | 29.84 | 1641.96 | 12 |
| (5, 0.4494) | -276.13 | -306.29 | 30.16 | 1641.96 | 14 |
| (5, 0.6428) | -189.40 | -219.87 | 30.47 | 1641.96 | 14 |
| (5, 0.8617) | -95.61 | -126.62 | 31.02 | 1641.95 | 14 |
| (5, 1.1129) | 7.57 | -24.61 | 32.19 | 1641.96 | 14 |
| (5, 1.395) | 117.04 | 82.82 | 34.22 | 1641.95 | 14 |
| (5, 1.7162) | 233.71 | 197.46 | 36.25 | 1641.97 | 14 |
| (5, 2.0906) | 361.89 | 323.22 | 38.67 | 1641.96 | 14 |
| (5, 2.5) | 494.40 | 453.15 | 41.25 | 1641.97 | 14 |
| (5, 2.95) | 632.55 | 588.56 | 43.98 | 1641.97 | 14 |
| (5, 3.4625) | 782.07 | 735.04 | 47.03 | 1641.98 | 14 |
| (5, 3.975) | 924.56 | 874.64 | 49.92 | 1641.98 | 14 |
| (5, 4.4875) | 1061.12 | 1008.22 | 52.89 | 1641.97 | 14 |
| (5, 5) | 1192.36 | 1136.73 | 55.62 | 1641.99 | 14 |

Every point of setup_rising rise_constraint (setup_rise, pairing A). t0 is the reference delay of the DC-start search.

| Point | Written | DC start | Width | t0 from the DC start | Probes |
|---|---|---|---|---|---|
| (0.01, 0.01) | 145.05 | 144.35 | 0.70 | 646.01 | 11 |
| (0.01, 0.0438) | 159.35 | 158.64 | 0.70 | 646.01 | 11 |
| (0.01, 0.1163) | 188.84 | 188.14 | 0.70 | 646.01 | 11 |
| (0.01, 0.276) | 246.31 | 245.61 | 0.70 | 646.01 | 11 |
| (0.01, 0.4494) | 301.99 | 301.29 | 0.70 | 645.94 | 11 |
| (0.01, 0.6428) | 354.64 | 353.94 | 0.70 | 645.87 | 11 |
| (0.01, 0.8617) | 406.73 | 405.95 | 0.78 | 645.80 | 11 |
| (0.01, 1.1129) | 459.48 | 458.70 | 0.78 | 645.72 | 11 |
| (0.01, 1.395) | 512.07 | 511.29 | 0.78 | 645.63 | 11 |
| (0.01, 1.7162) | 565.24 | 564.46 | 0.78 | 645.55 | 11 |
| (0.01, 2.0906) | 620.26 | 619.48 | 0.78 | 645.46 | 11 |
| (0.01, 2.5) | 673.47 | 672.68 | 0.78 | 645.37 | 11 |
| (0.01, 2.95) | 725.31 | 724.53 | 0.78 | 645.28 | 11 |
| (0.01, 3.4625) | 777.48 | 776.70 | 0.78 | 645.19 | 11 |
| (0.01, 3.975) | 823.56 | 822.85 | 0.70 | 645.11 | 11 |
| (0.01, 4.4875) | 864.48 | 863.85 | 0.62 | 645.05 | 11 |
| (0.01, 5) | 901.02 | 900.40 | 0.62 | 644.98 | 11 |
| (0.0617, 0.01) | 120.44 | 119.74 | 0.70 | 667.90 | 11 |
| (0.0617, 0.0438) | 134.82 | 134.11 | 0.70 | 667.88 | 11 |
| (0.0617, 0.1163) | 164.32 | 163.54 | 0.78 | 667.89 | 11 |
| (0.0617, 0.276) | 221.89 | 221.11 | 0.78 | 667.89 | 11 |
| (0.0617, 0.4494) | 277.84 | 277.14 | 0.70 | 667.82 | 11 |
| (0.0617, 0.6428) | 330.71 | 330.01 | 0.70 | 667.75 | 11 |
| (0.0617, 0.8617) | 383.05 | 382.27 | 0.78 | 667.68 | 11 |
| (0.0617, 1.1129) | 436.01 | 435.31 | 0.70 | 667.60 | 11 |
| (0.0617, 1.395) | 488.68 | 487.90 | 0.78 | 667.52 | 11 |
| (0.0617, 1.7162) | 541.86 | 541.08 | 0.78 | 667.43 | 11 |
| (0.0617, 2.0906) | 596.73 | 595.95 | 0.78 | 667.33 | 11 |
| (0.0617, 2.5) | 649.86 | 649.08 | 0.78 | 667.24 | 11 |
| (0.0617, 2.95) | 701.54 | 700.84 | 0.70 | 667.16 | 11 |
| (0.0617, 3.4625) | 753.53 | 752.82 | 0.70 | 667.07 | 11 |
| (0.0617, 3.975) | 799.41 | 798.71 | 0.70 | 666.99 | 11 |
| (0.0617, 4.4875) | 840.23 | 839.52 | 0.70 | 666.93 | 11 |
| (0.0617, 5) | 876.58 | 875.96 | 0.62 | 666.86 | 11 |
| (0.1275, 0.01) | 94.97 | 94.35 | 0.62 | 695.94 | 11 |
| (0.1275, 0.0438) | 109.58 | 108.96 | 0.62 | 695.95 | 11 |
| (0.1275, 0.1163) | 139.20 | 138.57 | 0.63 | 695.95 | 11 |
| (0.1275, 0.276) | 196.78 | 196.16 | 0.63 | 695.94 | 11 |
| (0.1275, 0.4494) | 251.97 | 251.34 | 0.62 | 695.87 | 11 |
| (0.1275, 0.6428) | 304.21 | 303.51 | 0.70 | 695.81 | 11 |
| (0.1275, 0.8617) | 355.93 | 355.31 | 0.62 | 695.73 | 11 |
| (0.1275, 1.1129) | 408.40 | 407.70 | 0.70 | 695.65 | 11 |
| (0.1275, 1.395) | 460.61 | 459.91 | 0.70 | 695.57 | 11 |
| (0.1275, 1.7162) | 513.41 | 512.63 | 0.78 | 695.48 | 11 |
| (0.1275, 2.0906) | 567.85 | 567.07 | 0.78 | 695.38 | 11 |
| (0.1275, 2.5) | 620.59 | 619.88 | 0.70 | 695.29 | 11 |
| (0.1275, 2.95) | 671.98 | 671.20 | 0.78 | 695.21 | 11 |
| (0.1275, 3.4625) | 723.65 | 722.87 | 0.78 | 695.12 | 11 |
| (0.1275, 3.975) | 769.22 | 768.43 | 0.78 | 695.04 | 11 |
| (0.1275, 4.4875) | 809.71 | 809.00 | 0.70 | 694.97 | 11 |
| (0.1275, 5) | 845.74 | 845.12 | 0.62 | 694.90 | 11 |
| (0.2126, 0.01) | 70.21 | 69.66 | 0.55 | 732.50 | 11 |
| (0.2126, 0.0438) | 84.97 | 84.50 | 0.47 | 732.49 | 11 |
| (0.2126, 0.1163) | 115.16 | 114.69 | 0.47 | 732.49 | 11 |
| (0.2126, 0.276) | 172.91 | 172.44 | 0.47 | 732.49 | 11 |
| (0.2126, 0.4494) | 226.93 | 226.46 | 0.47 | 732.42 | 11 |
| (0.2126, 0.6428) | 277.89 | 277.35 | 0.55 | 732.35 | 11 |
| (0.2126, 0.8617) | 328.31 | 327.76 | 0.55 | 732.27 | 11 |
| (0.2126, 1.1129) | 379.53 | 378.90 | 0.62 | 732.19 | 11 |
| (0.2126, 1.395) | 430.56 | 429.93 | 0.62 | 732.11 | 11 |
| (0.2126, 1.7162) | 482.25 | 481.63 | 0.62 | 732.02 | 11 |
| (0.2126, 2.0906) | 535.79 | 535.17 | 0.62 | 731.92 | 11 |
| (0.2126, 2.5) | 587.78 | 587.15 | 0.62 | 731.83 | 11 |
| (0.2126, 2.95) | 638.43 | 637.81 | 0.62 | 731.74 | 11 |
| (0.2126, 3.4625) | 689.40 | 688.78 | 0.62 | 731.65 | 11 |
| (0.2126, 3.975) | 734.51 | 733.89 | 0.62 | 731.57 | 11 |
| (0.2126, 4.4875) | 774.54 | 773.92 | 0.62 | 731.50 | 11 |
| (0.2126, 5) | 810.28 | 809.73 | 0.55 | 731.44 | 11 |
| (0.3183, 0.01) | 46.93 | 46.61 | 0.31 | 775.93 | 11 |
| (0.3183, 0.0438) | 61.69 | 61.30 | 0.39 | 775.93 | 11 |
| (0.3183, 0.1163) | 92.11 | 91.72 | 0.39 | 775.92 | 11 |
| (0.3183, 0.276) | 150.22 | 149.83 | 0.39 | 775.92 | 11 |
| (0.3183, 0.4494) | 203.46 | 203.07 | 0.39 | 775.85 | 11 |
| (0.3183, 0.6428) | 253.32 | 252.93 | 0.39 | 775.79 | 11 |
| (0.3183, 0.8617) | 302.41 | 301.94 | 0.47 | 775.70 | 11 |
| (0.3183, 1.1129) | 352.25 | 351.79 | 0.47 | 775.63 | 11 |
| (0.3183, 1.395) | 401.98 | 401.51 | 0.47 | 775.53 | 11 |
| (0.3183, 1.7162) | 452.51 | 452.04 | 0.47 | 775.44 | 11 |
| (0.3183, 2.0906) | 504.84 | 504.37 | 0.47 | 775.35 | 11 |
| (0.3183, 2.5) | 555.73 | 555.19 | 0.55 | 775.25 | 11 |
| (0.3183, 2.95) | 605.35 | 604.80 | 0.55 | 775.15 | 11 |
| (0.3183, 3.4625) | 655.37 | 654.82 | 0.55 | 775.07 | 11 |
| (0.3183, 3.975) | 699.61 | 699.14 | 0.47 | 774.99 | 11 |
| (0.3183, 4.4875) | 739.00 | 738.54 | 0.47 | 774.91 | 11 |
| (0.3183, 5) | 774.18 | 773.79 | 0.39 | 774.85 | 11 |
| (0.4451, 0.01) | 25.44 | 25.13 | 0.31 | 822.10 | 11 |
| (0.4451, 0.0438) | 40.05 | 39.74 | 0.31 | 822.12 | 11 |
| (0.4451, 0.1163) | 70.37 | 70.06 | 0.31 | 822.12 | 11 |
| (0.4451, 0.276) | 128.57 | 128.25 | 0.31 | 822.10 | 11 |
| (0.4451, 0.4494) | 181.37 | 181.13 | 0.23 | 822.03 | 11 |
| (0.4451, 0.6428) | 230.57 | 230.33 | 0.23 | 821.95 | 11 |
| (0.4451, 0.8617) | 278.67 | 278.36 | 0.31 | 821.89 | 11 |
| (0.4451, 1.1129) | 327.40 | 327.09 | 0.31 | 821.80 | 11 |
| (0.4451, 1.395) | 376.02 | 375.63 | 0.39 | 821.71 | 11 |
| (0.4451, 1.7162) | 425.29 | 424.98 | 0.31 | 821.63 | 11 |
| (0.4451, 2.0906) | 476.47 | 476.16 | 0.31 | 821.53 | 11 |
| (0.4451, 2.5) | 526.26 | 525.87 | 0.39 | 821.43 | 11 |
| (0.4451, 2.95) | 574.82 | 574.43 | 0.39 | 821.34 | 11 |
| (0.4451, 3.4625) | 623.79 | 623.40 | 0.39 | 821.24 | 11 |
| (0.4451, 3.975) | 667.14 | 666.75 | 0.39 | 821.16 | 11 |
| (0.4451, 4.4875) | 705.65 | 705.33 | 0.31 | 821.09 | 11 |
| (0.4451, 5) | 740.09 | 739.78 | 0.31 | 821.02 | 11 |
| (0.5997, 0.01) | 4.11 | 3.88 | 0.23 | 871.53 | 11 |
| (0.5997, 0.0438) | 18.57 | 18.33 | 0.23 | 871.52 | 11 |
| (0.5997, 0.1163) | 48.71 | 48.47 | 0.23 | 871.52 | 11 |
| (0.5997, 0.276) | 106.74 | 106.51 | 0.23 | 871.51 | 11 |
| (0.5997, 0.4494) | 159.29 | 159.06 | 0.23 | 871.45 | 11 |
| (0.5997, 0.6428) | 208.13 | 207.90 | 0.23 | 871.37 | 11 |
| (0.5997, 0.8617) | 255.52 | 255.29 | 0.23 | 871.30 | 11 |
| (0.5997, 1.1129) | 303.34 | 303.11 | 0.23 | 871.22 | 11 |
| (0.5997, 1.395) | 351.03 | 350.72 | 0.31 | 871.13 | 11 |
| (0.5997, 1.7162) | 399.31 | 399.00 | 0.31 | 871.04 | 11 |
| (0.5997, 2.0906) | 449.42 | 449.11 | 0.31 | 870.95 | 11 |
| (0.5997, 2.5) | 498.12 | 497.81 | 0.31 | 870.85 | 11 |
| (0.5997, 2.95) | 545.63 | 545.32 | 0.31 | 870.76 | 11 |
| (0.5997, 3.4625) | 593.57 | 593.25 | 0.31 | 870.66 | 11 |
| (0.5997, 3.975) | 635.88 | 635.65 | 0.23 | 870.58 | 11 |
| (0.5997, 4.4875) | 673.58 | 673.35 | 0.23 | 870.51 | 11 |
| (0.5997, 5) | 707.30 | 707.07 | 0.23 | 870.45 | 11 |
| (0.7937, 0.01) | -18.15 | -18.31 | 0.16 | 925.70 | 11 |
| (0.7937, 0.0438) | -3.78 | -3.93 | 0.16 | 925.70 | 11 |
| (0.7937, 0.1163) | 26.04 | 25.88 | 0.16 | 925.70 | 11 |
| (0.7937, 0.276) | 83.75 | 83.60 | 0.16 | 925.69 | 11 |
| (0.7937, 0.4494) | 136.18 | 136.03 | 0.16 | 925.63 | 11 |
| (0.7937, 0.6428) | 184.74 | 184.58 | 0.16 | 925.56 | 11 |
| (0.7937, 0.8617) | 231.73 | 231.50 | 0.23 | 925.47 | 11 |
| (0.7937, 1.1129) | 278.78 | 278.62 | 0.16 | 925.40 | 11 |
| (0.7937, 1.395) | 325.60 | 325.44 | 0.16 | 925.31 | 11 |
| (0.7937, 1.7162) | 373.05 | 372.89 | 0.16 | 925.23 | 11 |
| (0.7937, 2.0906) | 422.26 | 422.03 | 0.23 | 925.13 | 11 |
| (0.7937, 2.5) | 469.98 | 469.75 | 0.23 | 925.04 | 11 |
| (0.7937, 2.95) | 516.66 | 516.42 | 0.23 | 924.95 | 11 |
| (0.7937, 3.4625) | 563.48 | 563.33 | 0.16 | 924.85 | 11 |
| (0.7937, 3.975) | 605.00 | 604.76 | 0.23 | 924.77 | 11 |
| (0.7937, 4.4875) | 641.83 | 641.67 | 0.16 | 924.70 | 11 |
| (0.7937, 5) | 674.67 | 674.59 | 0.08 | 924.64 | 11 |
| (1.0213, 0.01) | -40.11 | -40.26 | 0.16 | 981.55 | 11 |
| (1.0213, 0.0438) | -25.89 | -25.97 | 0.08 | 981.55 | 11 |
| (1.0213, 0.1163) | 3.60 | 3.52 | 0.08 | 981.55 | 11 |
| (1.0213, 0.276) | 60.88 | 60.73 | 0.16 | 981.54 | 11 |
| (1.0213, 0.4494) | 113.09 | 113.01 | 0.08 | 981.49 | 11 |
| (1.0213, 0.6428) | 161.62 | 161.47 | 0.16 | 981.42 | 11 |
| (1.0213, 0.8617) | 208.28 | 208.12 | 0.16 | 981.35 | 11 |
| (1.0213, 1.1129) | 254.78 | 254.63 | 0.16 | 981.27 | 11 |
| (1.0213, 1.395) | 301.00 | 300.84 | 0.16 | 981.18 | 11 |
| (1.0213, 1.7162) | 347.68 | 347.52 | 0.16 | 981.09 | 11 |
| (1.0213, 2.0906) | 396.07 | 395.92 | 0.16 | 981.01 | 11 |
| (1.0213, 2.5) | 442.98 | 442.82 | 0.16 | 980.91 | 11 |
| (1.0213, 2.95) | 488.83 | 488.67 | 0.16 | 980.83 | 11 |
| (1.0213, 3.4625) | 534.96 | 534.80 | 0.16 | 980.73 | 11 |
| (1.0213, 3.975) | 575.70 | 575.54 | 0.16 | 980.66 | 11 |
| (1.0213, 4.4875) | 611.82 | 611.67 | 0.16 | 980.59 | 11 |
| (1.0213, 5) | 643.97 | 643.89 | 0.08 | 980.52 | 11 |
| (1.2954, 0.01) | -62.45 | -62.61 | 0.16 | 1041.11 | 11 |
| (1.2954, 0.0438) | -48.31 | -48.47 | 0.16 | 1041.11 | 11 |
| (1.2954, 0.1163) | -19.23 | -19.31 | 0.08 | 1041.11 | 11 |
| (1.2954, 0.276) | 37.49 | 37.33 | 0.16 | 1041.11 | 11 |
| (1.2954, 0.4494) | 89.54 | 89.38 | 0.16 | 1041.03 | 11 |
| (1.2954, 0.6428) | 138.06 | 137.90 | 0.16 | 1040.97 | 11 |
| (1.2954, 0.8617) | 184.46 | 184.30 | 0.16 | 1040.91 | 11 |
| (1.2954, 1.1129) | 230.60 | 230.45 | 0.16 | 1040.84 | 11 |
| (1.2954, 1.395) | 276.17 | 276.09 | 0.08 | 1040.75 | 11 |
| (1.2954, 1.7162) | 322.27 | 322.11 | 0.16 | 1040.68 | 11 |
| (1.2954, 2.0906) | 369.91 | 369.76 | 0.16 | 1040.58 | 11 |
| (1.2954, 2.5) | 416.07 | 416.00 | 0.08 | 1040.50 | 11 |
| (1.2954, 2.95) | 461.19 | 461.11 | 0.08 | 1040.41 | 11 |
| (1.2954, 3.4625) | 506.55 | 506.47 | 0.08 | 1040.32 | 11 |
| (1.2954, 3.975) | 546.60 | 546.52 | 0.08 | 1040.24 | 11 |
| (1.2954, 4.4875) | 582.12 | 582.04 | 0.08 | 1040.18 | 11 |
| (1.2954, 5) | 613.73 | 613.73 | 0.00 | 1040.12 | 11 |
| (1.6153, 0.01) | -84.48 | -84.56 | 0.08 | 1102.90 | 11 |
| (1.6153, 0.0438) | -70.42 | -70.50 | 0.08 | 1102.92 | 11 |
| (1.6153, 0.1163) | -41.66 | -41.74 | 0.08 | 1102.91 | 11 |
| (1.6153, 0.276) | 14.34 | 14.26 | 0.08 | 1102.89 | 11 |
| (1.6153, 0.4494) | 66.16 | 66.08 | 0.08 | 1102.83 | 11 |
| (1.6153, 0.6428) | 114.74 | 114.66 | 0.08 | 1102.77 | 11 |
| (1.6153, 0.8617) | 161.06 | 160.98 | 0.08 | 1102.73 | 11 |
| (1.6153, 1.1129) | 206.86 | 206.78 | 0.08 | 1102.64 | 11 |
| (1.6153, 1.395) | 252.05 | 251.97 | 0.08 | 1102.58 | 11 |
| (1.6153, 1.7162) | 297.56 | 297.48 | 0.08 | 1102.50 | 11 |
| (1.6153, 2.0906) | 344.52 | 344.44 | 0.08 | 1102.42 | 11 |
| (1.6153, 2.5) | 390.09 | 390.01 | 0.08 | 1102.33 | 11 |
| (1.6153, 2.95) | 434.47 | 434.39 | 0.08 | 1102.25 | 11 |
| (1.6153, 3.4625) | 479.15 | 479.08 | 0.08 | 1102.17 | 11 |
| (1.6153, 3.975) | 518.61 | 518.53 | 0.08 | 1102.09 | 11 |
| (1.6153, 4.4875) | 553.53 | 553.53 | 0.00 | 1102.03 | 11 |
| (1.6153, 5) | 584.62 | 584.62 | 0.00 | 1101.97 | 11 |
| (2.0361, 0.01) | -108.39 | -108.47 | 0.08 | 1174.94 | 11 |
| (2.0361, 0.0438) | -94.40 | -94.48 | 0.08 | 1174.93 | 11 |
| (2.0361, 0.1163) | -66.13 | -66.13 | 0.00 | 1174.94 | 11 |
| (2.0361, 0.276) | -10.79 | -10.87 | 0.08 | 1174.91 | 11 |
| (2.0361, 0.4494) | 40.62 | 40.54 | 0.08 | 1174.88 | 11 |
| (2.0361, 0.6428) | 89.13 | 89.05 | 0.08 | 1174.81 | 11 |
| (2.0361, 0.8617) | 135.45 | 135.37 | 0.08 | 1174.76 | 11 |
| (2.0361, 1.1129) | 181.02 | 181.02 | 0.00 | 1174.69 | 11 |
| (2.0361, 1.395) | 225.86 | 225.78 | 0.08 | 1174.62 | 11 |
| (2.0361, 1.7162) | 270.83 | 270.83 | 0.00 | 1174.56 | 11 |
| (2.0361, 2.0906) | 317.23 | 317.16 | 0.08 | 1174.48 | 11 |
| (2.0361, 2.5) | 362.04 | 362.04 | 0.00 | 1174.41 | 11 |
| (2.0361, 2.95) | 405.81 | 405.74 | 0.08 | 1174.32 | 11 |
| (2.0361, 3.4625) | 449.73 | 449.73 | 0.00 | 1174.24 | 11 |
| (2.0361, 3.975) | 488.50 | 488.50 | 0.00 | 1174.18 | 11 |
| (2.0361, 4.4875) | 522.88 | 522.88 | 0.00 | 1174.13 | 11 |
| (2.0361, 5) | 553.44 | 553.52 | 0.08 | 1174.08 | 11 |
| (2.5, 0.01) | -129.95 | -129.95 | 0.00 | 1245.24 | 11 |
| (2.5, 0.0438) | -116.04 | -116.04 | 0.00 | 1245.24 | 11 |
| (2.5, 0.1163) | -88.09 | -88.09 | 0.00 | 1245.24 | 11 |
| (2.5, 0.276) | -33.47 | -33.47 | 0.00 | 1245.23 | 11 |
| (2.5, 0.4494) | 17.48 | 17.48 | 0.00 | 1245.18 | 11 |
| (2.5, 0.6428) | 66.02 | 65.94 | 0.08 | 1245.14 | 11 |
| (2.5, 0.8617) | 112.29 | 112.29 | 0.00 | 1245.08 | 11 |
| (2.5, 1.1129) | 157.82 | 157.82 | 0.00 | 1245.02 | 11 |
| (2.5, 1.395) | 202.37 | 202.30 | 0.08 | 1244.96 | 11 |
| (2.5, 1.7162) | 246.94 | 246.94 | 0.00 | 1244.90 | 11 |
| (2.5, 2.0906) | 292.79 | 292.79 | 0.00 | 1244.83 | 11 |
| (2.5, 2.5) | 337.06 | 337.06 | 0.00 | 1244.76 | 11 |
| (2.5, 2.95) | 380.18 | 380.18 | 0.00 | 1244.68 | 11 |
| (2.5, 3.4625) | 423.51 | 423.51 | 0.00 | 1244.62 | 11 |
| (2.5, 3.975) | 461.68 | 461.76 | 0.08 | 1244.55 | 11 |
| (2.5, 4.4875) | 495.56 | 495.64 | 0.08 | 1244.49 | 11 |
| (2.5, 5) | 525.68 | 525.76 | 0.08 | 1244.44 | 11 |
| (3.0644, 0.01) | -151.04 | -150.97 | 0.08 | 1321.10 | 11 |
| (3.0644, 0.0438) | -137.14 | -137.14 | 0.00 | 1321.09 | 11 |
| (3.0644, 0.1163) | -109.50 | -109.50 | 0.00 | 1321.09 | 11 |
| (3.0644, 0.276) | -55.72 | -55.72 | 0.00 | 1321.09 | 11 |
| (3.0644, 0.4494) | -5.22 | -5.22 | 0.00 | 1321.04 | 11 |
| (3.0644, 0.6428) | 43.06 | 43.14 | 0.08 | 1321.00 | 11 |
| (3.0644, 0.8617) | 89.50 | 89.50 | 0.00 | 1320.95 | 11 |
| (3.0644, 1.1129) | 134.98 | 134.98 | 0.00 | 1320.90 | 11 |
| (3.0644, 1.395) | 179.18 | 179.25 | 0.08 | 1320.85 | 11 |
| (3.0644, 1.7162) | 223.49 | 223.49 | 0.00 | 1320.80 | 11 |
| (3.0644, 2.0906) | 268.81 | 268.89 | 0.08 | 1320.73 | 11 |
| (3.0644, 2.5) | 312.58 | 312.58 | 0.00 | 1320.66 | 11 |
| (3.0644, 2.95) | 355.08 | 355.15 | 0.08 | 1320.60 | 11 |
| (3.0644, 3.4625) | 397.77 | 397.85 | 0.08 | 1320.53 | 11 |
| (3.0644, 3.975) | 435.46 | 435.54 | 0.08 | 1320.48 | 11 |
| (3.0644, 4.4875) | 468.77 | 468.93 | 0.16 | 1320.43 | 11 |
| (3.0644, 5) | 498.50 | 498.57 | 0.08 | 1320.38 | 11 |
| (3.7096, 0.01) | -169.95 | -169.95 | 0.00 | 1397.77 | 11 |
| (3.7096, 0.0438) | -156.12 | -156.12 | 0.00 | 1397.77 | 11 |
| (3.7096, 0.1163) | -128.80 | -128.80 | 0.00 | 1397.78 | 11 |
| (3.7096, 0.276) | -75.74 | -75.74 | 0.00 | 1397.76 | 11 |
| (3.7096, 0.4494) | -25.86 | -25.78 | 0.08 | 1397.73 | 11 |
| (3.7096, 0.6428) | 22.28 | 22.28 | 0.00 | 1397.69 | 11 |
| (3.7096, 0.8617) | 68.63 | 68.63 | 0.00 | 1397.65 | 11 |
| (3.7096, 1.1129) | 114.09 | 114.17 | 0.08 | 1397.61 | 11 |
| (3.7096, 1.395) | 158.20 | 158.20 | 0.00 | 1397.56 | 11 |
| (3.7096, 1.7162) | 202.16 | 202.16 | 0.00 | 1397.52 | 11 |
| (3.7096, 2.0906) | 247.08 | 247.16 | 0.08 | 1397.46 | 11 |
| (3.7096, 2.5) | 290.33 | 290.41 | 0.08 | 1397.40 | 11 |
| (3.7096, 2.95) | 332.26 | 332.33 | 0.08 | 1397.34 | 11 |
| (3.7096, 3.4625) | 374.38 | 374.45 | 0.08 | 1397.28 | 11 |
| (3.7096, 3.975) | 411.42 | 411.57 | 0.16 | 1397.23 | 11 |
| (3.7096, 4.4875) | 444.32 | 444.40 | 0.08 | 1397.19 | 11 |
| (3.7096, 5) | 473.55 | 473.70 | 0.16 | 1397.15 | 11 |
| (4.3548, 0.01) | -184.79 | -184.79 | 0.00 | 1465.98 | 11 |
| (4.3548, 0.0438) | -171.04 | -170.97 | 0.08 | 1465.97 | 11 |
| (4.3548, 0.1163) | -143.97 | -143.97 | 0.00 | 1465.97 | 11 |
| (4.3548, 0.276) | -91.45 | -91.45 | 0.00 | 1465.96 | 11 |
| (4.3548, 0.4494) | -42.08 | -42.08 | 0.00 | 1465.93 | 11 |
| (4.3548, 0.6428) | 5.72 | 5.80 | 0.08 | 1465.90 | 11 |
| (4.3548, 0.8617) | 52.01 | 52.09 | 0.08 | 1465.87 | 11 |
| (4.3548, 1.1129) | 97.56 | 97.56 | 0.00 | 1465.83 | 11 |
| (4.3548, 1.395) | 141.44 | 141.52 | 0.08 | 1465.79 | 11 |
| (4.3548, 1.7162) | 185.15 | 185.23 | 0.08 | 1465.74 | 11 |
| (4.3548, 2.0906) | 229.77 | 229.85 | 0.08 | 1465.70 | 11 |
| (4.3548, 2.5) | 272.55 | 272.63 | 0.08 | 1465.64 | 11 |
| (4.3548, 2.95) | 314.03 | 314.11 | 0.08 | 1465.59 | 11 |
| (4.3548, 3.4625) | 355.56 | 355.64 | 0.08 | 1465.54 | 11 |
| (4.3548, 3.975) | 392.09 | 392.25 | 0.16 | 1465.50 | 11 |
| (4.3548, 4.4875) | 424.49 | 424.64 | 0.16 | 1465.46 | 11 |
| (4.3548, 5) | 453.28 | 453.44 | 0.16 | 1465.42 | 11 |
| (5, 0.01) | -196.36 | -196.28 | 0.08 | 1527.23 | 11 |
| (5, 0.0438) | -182.61 | -182.61 | 0.00 | 1527.23 | 11 |
| (5, 0.1163) | -155.77 | -155.77 | 0.00 | 1527.23 | 11 |
| (5, 0.276) | -103.76 | -103.68 | 0.08 | 1527.23 | 11 |
| (5, 0.4494) | -54.87 | -54.80 | 0.08 | 1527.20 | 11 |
| (5, 0.6428) | -7.38 | -7.30 | 0.08 | 1527.17 | 11 |
| (5, 0.8617) | 38.88 | 38.96 | 0.08 | 1527.15 | 11 |
| (5, 1.1129) | 84.31 | 84.39 | 0.08 | 1527.12 | 11 |
| (5, 1.395) | 128.14 | 128.22 | 0.08 | 1527.08 | 11 |
| (5, 1.7162) | 171.64 | 171.72 | 0.08 | 1527.04 | 11 |
| (5, 2.0906) | 215.94 | 216.02 | 0.08 | 1527.00 | 11 |
| (5, 2.5) | 258.36 | 258.52 | 0.16 | 1526.95 | 11 |
| (5, 2.95) | 299.45 | 299.52 | 0.08 | 1526.91 | 11 |
| (5, 3.4625) | 340.45 | 340.61 | 0.16 | 1526.86 | 11 |
| (5, 3.975) | 376.54 | 376.70 | 0.16 | 1526.83 | 11 |
| (5, 4.4875) | 408.41 | 408.64 | 0.23 | 1526.79 | 11 |
| (5, 5) | 436.84 | 436.99 | 0.16 | 1526.75 | 11 |

The node whose voltage at the clock edge moved most between F and 8 F is a_1217_47 (pairing B at (2.5, 2.5) ns), at 0.9782 V with the other data edge at F and 1.0442 V with it at 8 F. The table gives the node that moved most at each point read, with F in ns, voltages in V and the move in mV.

| Pairing | Point | F | Node | At F | At 8 F | Move |
|---|---|---|---|---|---|---|
| A | (2.5, 2.5) | 12.8 | a_651_413 | 1.7847 | 1.7701 | -14.5 |
| B | (2.5, 2.5) | 12.8 | a_1217_47 | 0.9782 | 1.0442 | +66.0 |

The history band of this pin fails `itwin study`: the DC-start value of D setup_rising rise_constraint at (3.0644, 4.4875) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D setup_rising rise_constraint at (3.7096, 3.975) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D setup_rising rise_constraint at (3.7096, 5) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D setup_rising rise_constraint at (4.3548, 3.975) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D setup_rising rise_constraint at (4.3548, 4.4875) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D setup_rising rise_constraint at (4.3548, 5) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D setup_rising rise_constraint at (5, 2.5) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D setup_rising rise_constraint at (5, 3.4625) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D setup_rising rise_constraint at (5, 3.975) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D setup_rising rise_constraint at (5, 4.4875) ns lies 0.23 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps); the DC-start value of D setup_rising rise_constraint at (5, 5) ns lies 0.16 ps above the written value, so the written value is optimistic for settled data (limit 0.15 ps).

### Budget

The budget below was measured in the same run.

| Figure | Value |
|---|---|
| Probes per independent search, min, median, max of 1156 | 10, 10, 17 |
| Probes per relaxed-skew search, min, median, max of 578 | 3, 3, 6 |
| Time per probe of the independent searches at (5 ns, 5 ns) | 0.60 s |
| Probes per closed-phase hold search with its t0, min, median, max of 578 | 11, 11, 11 |
| Time per probe of the closed-phase hold searches, over every grid point | 0.56 s |
| Probes per contour search (sweeps, fill and pair), min, median, max of 74 | 9, 16, 20 |
| Time per probe of the contour searches at the study point (reltol 5e-06, chgtol 5e-19) | 1.21 s |
| Job wall time | 7357.8 s |

The time per probe below was measured in the same run on the same five skews around the independent setup of pairing A at the largest grid point. The old settings are those of the first landing: ngspice's default tolerances with TMAX at the fixed step. The new ones are reltol 0.0001, chgtol 1e-17, trtol 1.0 and an adaptive step with TMAX 100.00 ps.

| Pin | Point | Old settings | New settings | Old over new |
|---|---|---|---|---|
| D | (5 ns, 5 ns) | 6.52 s | 0.38 s | 17.2 |

## Kit comparison

itwin's own computation below interpolates the kit's table bilinearly at every written entry of every written table and gives the median of the relative errors `|itwin - kit| / |kit|` in percent. Delays cover cell_rise, cell_fall, rise_transition and fall_transition. The constraint entries are those of the written libraries `lib/ss_100C_1v60/sky130_fd_sc_hd__dfrtp_4.lib`, on their own grids, which signoff also reads.

| Cell | Constraint entries | Constraint median (%) | Delay entries | Delay median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 1156 | 21.7 | 196 | 14.0 |

At ss_100C_1v60 these medians are findings, not gates, because the locked specification marks the corner unlike the kit (the ss models here give dfrtp_4 clock-to-Q delays and transitions 12 to 23% shorter than the kit ss tables, while tt agrees to a median of 2.8%).
