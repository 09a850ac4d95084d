# Dependent setup and hold at ss_100C_1v60

This report gives the setup and hold of each cell at its study point, measured independently and dependently on the extracted netlist and on the plain kit netlist. It was written by `itwin study` from the result files of the runs named below.

## sky130_fd_sc_hd__dfrtp_4

The values of this cell were measured by the run below.

| Run | Value |
|---|---|
| Command | `itwin characterise --cells sky130_fd_sc_hd__dfrtp_4 --corners ss_100C_1v60 --jobs 1 --no-liberty --build build/study --netlists build/extracted --cells-file cells.toml --study --resume --workers 4` |
| Commit | 74959d4ff42d |
| Started | 2026-12-20T13:58:18Z |
| Finished | 2026-12-20T14:17:42Z |
| Cores | 8 |

### Pin D

The study point of pin D is the centre point of the kit's constraint grid, a clock transition of 2.5 ns and a data transition of 2.5 ns.

The table below follows Table 1 of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" (Section IV). Pairing A gives setup_rise and hold_fall, pairing B gives setup_fall and hold_rise. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|---|
| hold_fall | A | -506.47 | 2189.25 | -605.24 | 2179.74 |
| hold_rise | B | -274.41 | 2544.97 | -245.32 | 2326.92 |
| setup_fall | B | 714.31 | 3285.46 | 705.89 | 2966.71 |
| setup_rise | A | 337.10 | 2692.41 | 260.78 | 2695.20 |

The independent searches held the other edge at F, at least R and a full data ramp beyond every probe of the searched edge, and t0 was simulated with both edges at F. The dependent setup was searched with the hold edge at the independent hold, and the dependent hold with the setup edge at the independent setup. Each dependent search used its own reference delay, recomputed with that edge in place and the searched edge a full data ramp beyond it. Values are in ps.

| Pairing | Netlist | Relaxed skew R | Fixed edge F | t0 at F | t0 of dependent setup | t0 of dependent hold |
|---|---|---|---|---|---|---|
| A | extracted | 4166.67 | 12800.00 | 1244.76 | 1369.12 | 1368.96 |
| A | plain | 4166.67 | 12800.00 | 781.83 | 860.03 | 859.67 |
| B | extracted | 4166.67 | 12800.00 | 1379.45 | 1517.17 | 1516.89 |
| B | plain | 4166.67 | 12800.00 | 853.66 | 939.08 | 938.52 |

The sums follow Table 2 of the same section. Values are in ps.

| Sum | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|
| hold_fall + setup_rise | -169.37 | 4881.66 | -344.45 | 4874.94 |
| hold_rise + setup_fall | 439.90 | 5830.42 | 460.57 | 5293.62 |

#### Margin sweeps and the least setup plus hold sum

The margin sweeps follow Section IV of "Methodology of calculating dependent timing constraints for libraries of standard digital cells". In the Dependent-Setup mode the hold edge is placed at the independent hold plus a margin and the setup is searched; in the Dependent-Hold mode the setup edge is placed at the independent setup plus a margin and the hold is searched. Every search is judged against t0 at F, as the independent ones are, so every result is a point of the same setup-hold contour. The plain dependent values above are judged against a reference recomputed with the restrained edge in place, so they do not lie on it.

The first margin is 1 ps per ns of full data ramp and at least 1 ps, 4.17 ps here. It doubles at most 10 times, until a doubling moves the result by less than 1 ps. Around the step with the least sum, 7 more contour points of each mode fill the contour between that step's two neighbours. A hyperbola is fitted there to the sum against the difference of hold and setup, and the least sum is taken where the contour's slope is -1. The least-sum pair is the contour point searched at the fitted value of the restrained edge. A direct run in that search's window must pass at the pair and fail with either edge 3 ps short.

The table below gives the values at the least-sum step of each mode and the least-sum pair, beside the independent and dependent values as in Table 1. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Dependent-Setup least step | Dependent-Hold least step | Least-sum pair |
|---|---|---|---|---|---|---|
| hold_fall | A | -506.47 | 2189.25 | 26.86 | -329.11 | -17.80 |
| hold_rise | B | -274.41 | 2544.97 | 258.93 | 876.42 | 175.54 |
| setup_fall | B | 714.31 | 3285.46 | 2354.44 | 1780.90 | 2435.72 |
| setup_rise | A | 337.10 | 2692.41 | 2059.40 | 2470.36 | 2103.36 |

The sums as in Table 2. Values are in ps.

| Sum | Independent | Dependent | Dependent-Setup least step | Dependent-Hold least step | Least-sum pair |
|---|---|---|---|---|---|
| hold_fall + setup_rise | -169.37 | 4881.66 | 2086.26 | 2141.25 | 2085.55 |
| hold_rise + setup_fall | 439.90 | 5830.42 | 2613.37 | 2657.32 | 2611.27 |

The contour searches run with the tighter settings of the dependent searches (reltol 5e-06, chgtol 5e-19), so t0 and the independent setup and hold are simulated again with those settings at the study point, and the margins are added to those values. Values are in ps.

| Pairing | t0 at F | t0 for the contour | Independent setup | Setup for the contour | Independent hold | Hold for the contour |
|---|---|---|---|---|---|---|
| A | 1244.76 | 1244.75 | 337.10 | 337.02 | -506.47 | -506.47 |
| B | 1379.45 | 1379.43 | 714.31 | 714.23 | -274.41 | -274.41 |

Each sweep stops where a doubling moves its result by less than 1 ps (settled) or after its last doubling (cap). A sweep that stopped at its cap is not converged, whatever its last result. The last result is also given as its distance from the independent value of its own edge. Values are in ps.

| Pairing | Mode | Margins | Stopped at | Last move | Last result from independent | Least-sum margin | Least sum |
|---|---|---|---|---|---|---|---|
| A | Dependent-Setup | 11 | cap of 10 doublings | 337.86 | 0.02 | 533.33 | 2086.26 |
| A | Dependent-Hold | 11 | cap of 10 doublings | 177.12 | 0.25 | 2133.33 | 2141.25 |
| B | Dependent-Setup | 11 | cap of 10 doublings | 314.44 | 0.06 | 533.33 | 2613.37 |
| B | Dependent-Hold | 11 | cap of 10 doublings | 159.60 | 0.02 | 1066.67 | 2657.32 |

The steps of pairing A. Values are in ps.

| Mode | Margin | Setup | Hold | Sum | Probes |
|---|---|---|---|---|---|
| Dependent-Setup | 4.17 | 2730.80 | -502.31 | 2228.49 | 19 |
| Dependent-Setup | 8.33 | 2720.23 | -498.14 | 2222.09 | 18 |
| Dependent-Setup | 16.67 | 2703.21 | -489.81 | 2213.40 | 11 |
| Dependent-Setup | 33.33 | 2675.00 | -473.14 | 2201.86 | 12 |
| Dependent-Setup | 66.67 | 2624.48 | -439.81 | 2184.67 | 13 |
| Dependent-Setup | 133.33 | 2529.91 | -373.14 | 2156.77 | 13 |
| Dependent-Setup | 266.67 | 2355.47 | -239.81 | 2115.66 | 14 |
| Dependent-Setup | 533.33 | 2059.40 | 26.86 | 2086.26 | 15 |
| Dependent-Setup | 1066.67 | 1562.28 | 560.19 | 2122.47 | 16 |
| Dependent-Setup | 2133.33 | 674.90 | 1626.86 | 2301.76 | 17 |
| Dependent-Setup | 4266.67 | 337.04 | 3760.19 | 4097.24 | 15 |
| Dependent-Hold | 4.17 | 341.19 | 2317.56 | 2658.75 | 20 |
| Dependent-Hold | 8.33 | 345.36 | 2278.82 | 2624.17 | 18 |
| Dependent-Hold | 16.67 | 353.69 | 2230.76 | 2584.45 | 13 |
| Dependent-Hold | 33.33 | 370.36 | 2167.49 | 2537.85 | 13 |
| Dependent-Hold | 66.67 | 403.69 | 2078.14 | 2481.83 | 14 |
| Dependent-Hold | 133.33 | 470.36 | 1943.62 | 2413.97 | 14 |
| Dependent-Hold | 266.67 | 603.69 | 1728.83 | 2332.51 | 15 |
| Dependent-Hold | 533.33 | 870.36 | 1369.15 | 2239.50 | 16 |
| Dependent-Hold | 1066.67 | 1403.69 | 738.04 | 2141.73 | 16 |
| Dependent-Hold | 2133.33 | 2470.36 | -329.11 | 2141.25 | 17 |
| Dependent-Hold | 4266.67 | 4603.69 | -506.23 | 4097.46 | 14 |

The steps of pairing B. Values are in ps.

| Mode | Margin | Setup | Hold | Sum | Probes |
|---|---|---|---|---|---|
| Dependent-Setup | 4.17 | 3312.62 | -270.24 | 3042.38 | 19 |
| Dependent-Setup | 8.33 | 3250.13 | -266.07 | 2984.06 | 18 |
| Dependent-Setup | 16.67 | 3188.07 | -257.74 | 2930.33 | 14 |
| Dependent-Setup | 33.33 | 3121.35 | -241.07 | 2880.28 | 14 |
| Dependent-Setup | 66.67 | 3036.41 | -207.74 | 2828.67 | 14 |
| Dependent-Setup | 133.33 | 2897.73 | -141.07 | 2756.65 | 14 |
| Dependent-Setup | 266.67 | 2665.24 | -7.74 | 2657.50 | 15 |
| Dependent-Setup | 533.33 | 2354.44 | 258.93 | 2613.37 | 16 |
| Dependent-Setup | 1066.67 | 1856.26 | 792.26 | 2648.52 | 16 |
| Dependent-Setup | 2133.33 | 1028.73 | 1858.93 | 2887.66 | 17 |
| Dependent-Setup | 4266.67 | 714.29 | 3992.26 | 4706.55 | 15 |
| Dependent-Hold | 4.17 | 718.40 | 2639.70 | 3358.10 | 19 |
| Dependent-Hold | 8.33 | 722.56 | 2594.64 | 3317.20 | 18 |
| Dependent-Hold | 16.67 | 730.90 | 2534.57 | 3265.46 | 13 |
| Dependent-Hold | 33.33 | 747.56 | 2453.47 | 3201.03 | 14 |
| Dependent-Hold | 66.67 | 780.90 | 2342.23 | 3123.13 | 14 |
| Dependent-Hold | 133.33 | 847.56 | 2181.94 | 3029.50 | 15 |
| Dependent-Hold | 266.67 | 980.90 | 1936.27 | 2917.16 | 15 |
| Dependent-Hold | 533.33 | 1247.56 | 1539.19 | 2786.75 | 16 |
| Dependent-Hold | 1066.67 | 1780.90 | 876.42 | 2657.32 | 16 |
| Dependent-Hold | 2133.33 | 2847.56 | -114.79 | 2732.78 | 17 |
| Dependent-Hold | 4266.67 | 4980.90 | -274.38 | 4706.51 | 14 |

The least-sum pair of each pairing, the fit it came from and the direct run. The searched edge is the one searched at the pair. The fit is made over the window and again over the 9 points nearest its least, and both counts of points and rms residuals are given. The least measured sum is the least of every sweep and contour point, each of which lies up to the 0.1 ps search tolerance beyond the contour. The hold span is where the fitted sum stays within 1 ps of its least, so a split between setup and hold anywhere in it gives nearly the same sum. Values are in ps.

| Pairing | Setup | Hold | Sum | Searched edge | Fitted setup | Fitted hold | Fitted sum | Least measured sum | Fit points, window and local | Fit rms, window and local | Hold span within 1 ps | Direct run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 2103.36 | -17.80 | 2085.55 | setup | 2103.42 | -17.80 | 2085.62 | 2085.83 | 17, 9 | 0.49, 0.04 | -61.4 to 40.3 | pass |
| B | 2435.72 | 175.54 | 2611.27 | setup | 2435.72 | 175.54 | 2611.27 | 2611.41 | 17, 9 | 0.63, 0.03 | 140.0 to 227.2 | pass |

Pairing A: the sums against margin (as Figures 9 and 10) and the contour with the kit's pair marked.

![sums of pairing A](dfrtp_4_D_A_sums.png)

![contour of pairing A](dfrtp_4_D_A_contour.png)

Pairing B: the sums against margin (as Figures 9 and 10) and the contour with the kit's pair marked.

![sums of pairing B](dfrtp_4_D_B_sums.png)

![contour of pairing B](dfrtp_4_D_B_contour.png)

Each checked value was searched again to 0.01 ps from 0.2 ps either side of it (baseline). The relaxation check doubled the distance of the relaxed edge (F, or the relaxed end of a dependent search) and simulated its reference again; the convergence check made every integrator knob twice as tight (TMAX, reltol, chgtol). Each must move the value by less than 0.05 ps. Values are in ps.

| Point (ns) | Pairing | Mode | Edge | Value | Baseline | Relaxation moved | Convergence moved | Result |
|---|---|---|---|---|---|---|---|---|
| (2.5, 2.5) study point | A | independent | setup | 337.10 | 337.03 | 0.019 | 0.000 | pass |
| (2.5, 2.5) study point | A | independent | hold | -506.47 | -506.54 | 0.350 | 0.013 | FAIL |
| (2.5, 2.5) study point | A | dependent | setup | 2692.41 | 2692.35 | 0.056 | 0.000 | FAIL |
| (2.5, 2.5) study point | A | dependent | hold | 2189.25 | 2189.20 | 0.000 | 0.006 | pass |
| (0.01, 5) slowest data transition | A | independent | setup | 901.02 | 900.97 | 0.050 |  | FAIL |
| (0.01, 5) slowest data transition | A | independent | hold | -1392.41 | -1392.45 | 0.650 |  | FAIL |
| (0.32125, 5) slowest data transition | A | independent | setup | 773.30 | 773.28 | 0.044 |  | pass |
| (0.32125, 5) slowest data transition | A | independent | hold | -1378.77 | -1378.79 | 0.681 |  | FAIL |
| (0.6325, 5) slowest data transition | A | independent | setup | 701.21 | 701.15 | 0.031 |  | pass |
| (0.6325, 5) slowest data transition | A | independent | hold | -1353.88 | -1353.88 | 0.531 |  | FAIL |
| (0.94375, 5) slowest data transition | A | independent | setup | 653.76 | 653.73 | 0.019 |  | pass |
| (0.94375, 5) slowest data transition | A | independent | hold | -1309.62 | -1309.64 | 0.519 |  | FAIL |
| (1.255, 5) slowest data transition | A | independent | setup | 617.88 | 617.82 | 0.031 |  | pass |
| (1.255, 5) slowest data transition | A | independent | hold | -1266.59 | -1266.64 | 0.494 |  | FAIL |
| (1.56625, 5) slowest data transition | A | independent | setup | 588.80 | 588.72 | 0.025 |  | pass |
| (1.56625, 5) slowest data transition | A | independent | hold | -1226.84 | -1226.89 | 0.525 |  | FAIL |
| (1.8775, 5) slowest data transition | A | independent | setup | 564.41 | 564.41 | 0.019 |  | pass |
| (1.8775, 5) slowest data transition | A | independent | hold | -1190.28 | -1190.29 | 0.531 |  | FAIL |
| (2.5, 5) slowest data transition | A | independent | setup | 525.72 | 525.66 | 0.025 |  | pass |
| (2.5, 5) slowest data transition | A | independent | hold | -1125.22 | -1125.25 | 0.544 |  | FAIL |
| (3.125, 5) slowest data transition | A | independent | setup | 495.86 | 495.85 | 0.025 |  | pass |
| (3.125, 5) slowest data transition | A | independent | hold | -1069.05 | -1069.11 | 0.556 |  | FAIL |
| (3.75, 5) slowest data transition | A | independent | setup | 472.18 | 472.12 | 0.019 |  | pass |
| (3.75, 5) slowest data transition | A | independent | hold | -1020.23 | -1020.28 | 0.600 |  | FAIL |
| (4.375, 5) slowest data transition | A | independent | setup | 452.72 | 452.70 | 0.044 |  | pass |
| (4.375, 5) slowest data transition | A | independent | hold | -977.26 | -977.30 | 0.619 |  | FAIL |
| (5, 5) largest grid point | A | independent | setup | 436.85 | 436.78 | 0.031 | 0.006 | pass |
| (5, 5) largest grid point | A | independent | hold | -939.14 | -939.14 | 0.644 | 0.019 | FAIL |
| (2.5, 2.5) study point | B | independent | setup | 714.31 | 714.24 | 0.025 | 0.000 | pass |
| (2.5, 2.5) study point | B | independent | hold | -274.41 | -274.46 | 0.044 | 0.006 | pass |
| (2.5, 2.5) study point | B | dependent | setup | 3285.46 | 3285.46 | 0.312 | 0.044 | FAIL |
| (2.5, 2.5) study point | B | dependent | hold | 2544.97 | 2544.88 | 0.069 | 0.000 | FAIL |
| (0.01, 5) slowest data transition | B | independent | setup | 1974.17 | 1974.14 | 0.006 |  | pass |
| (0.01, 5) slowest data transition | B | independent | hold | -706.80 | -706.83 | 0.025 |  | pass |
| (0.32125, 5) slowest data transition | B | independent | setup | 1842.83 | 1842.76 | 0.006 |  | pass |
| (0.32125, 5) slowest data transition | B | independent | hold | -618.27 | -618.31 | 0.044 |  | pass |
| (0.6325, 5) slowest data transition | B | independent | setup | 1745.07 | 1745.06 | 0.013 |  | pass |
| (0.6325, 5) slowest data transition | B | independent | hold | -569.89 | -569.94 | 0.044 |  | pass |
| (0.94375, 5) slowest data transition | B | independent | setup | 1669.90 | 1669.85 | 0.025 |  | pass |
| (0.94375, 5) slowest data transition | B | independent | hold | -534.73 | -534.80 | 0.044 |  | pass |
| (1.255, 5) slowest data transition | B | independent | setup | 1606.99 | 1606.96 | 0.006 |  | pass |
| (1.255, 5) slowest data transition | B | independent | hold | -507.06 | -507.06 | 0.037 |  | pass |
| (1.56625, 5) slowest data transition | B | independent | setup | 1552.45 | 1552.41 | 0.006 |  | pass |
| (1.56625, 5) slowest data transition | B | independent | hold | -484.32 | -484.34 | 0.038 |  | pass |
| (1.8775, 5) slowest data transition | B | independent | setup | 1504.08 | 1504.03 | 0.019 |  | pass |
| (1.8775, 5) slowest data transition | B | independent | hold | -465.34 | -465.34 | 0.031 |  | pass |
| (2.5, 5) slowest data transition | B | independent | setup | 1420.78 | 1420.77 | 0.012 |  | pass |
| (2.5, 5) slowest data transition | B | independent | hold | -435.33 | -435.37 | 0.044 |  | pass |
| (3.125, 5) slowest data transition | B | independent | setup | 1350.60 | 1350.58 | 0.044 |  | pass |
| (3.125, 5) slowest data transition | B | independent | hold | -413.14 | -413.15 | 0.044 |  | pass |
| (3.75, 5) slowest data transition | B | independent | setup | 1290.51 | 1290.46 | 0.031 |  | pass |
| (3.75, 5) slowest data transition | B | independent | hold | -396.66 | -396.66 | 0.038 |  | pass |
| (4.375, 5) slowest data transition | B | independent | setup | 1238.23 | 1238.21 | 0.006 |  | pass |
| (4.375, 5) slowest data transition | B | independent | hold | -384.55 | -384.56 | 0.038 |  | pass |
| (5, 5) largest grid point | B | independent | setup | 1192.36 | 1192.35 | 0.025 | 0.000 | pass |
| (5, 5) largest grid point | B | independent | hold | -375.96 | -375.96 | 0.044 | 0.013 | pass |

### Budget

The budget below was measured in the same run.

| Figure | Value |
|---|---|
| Probes per independent search, min, median, max of 576 | 10, 10, 17 |
| Probes per relaxed-skew search, min, median, max of 288 | 3, 3, 5 |
| Time per probe of the independent searches at (5 ns, 5 ns) | 0.46 s |
| Probes per contour search (sweeps, fill and pair), min, median, max of 74 | 9, 16, 20 |
| Time per probe of the contour searches at the study point (reltol 5e-06, chgtol 5e-19) | 1.23 s |
| Job wall time | 1164.5 s |

The time per probe below was measured in the same run on the same five skews around the independent setup of pairing A at the largest grid point. The old settings are those of the first landing: ngspice's default tolerances with TMAX at the fixed step. The new ones are reltol 0.0001, chgtol 1e-17, trtol 1.0 and an adaptive step with TMAX 100.00 ps.

| Pin | Point | Old settings | New settings | Old over new |
|---|---|---|---|---|
| D | (5 ns, 5 ns) | 6.91 s | 0.39 s | 17.7 |

## Kit comparison

itwin's own computation below interpolates the kit's table bilinearly at every written entry of every written table and gives the median of the relative errors `|itwin - kit| / |kit|` in percent. Delays cover cell_rise, cell_fall, rise_transition and fall_transition. The constraint entries are those of the written libraries `lib/ss_100C_1v60/sky130_fd_sc_hd__dfrtp_4.lib`, on their own grids, which signoff also reads.

| Cell | Constraint entries | Constraint median (%) | Delay entries | Delay median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 0 | none written | 196 | 14.0 |

These arcs are left out of the written libraries and stand in `signoff/pending` with their errors, so they are not compared: rise_constraint of D (setup_rising) at ss_100C_1v60, fall_constraint of D (setup_rising) at ss_100C_1v60, rise_constraint of D (hold_rising) at ss_100C_1v60, fall_constraint of D (hold_rising) at ss_100C_1v60.

At ss_100C_1v60 these medians are findings, not gates, because the locked specification marks the corner unlike the kit (the ss models here give dfrtp_4 clock-to-Q delays and transitions 12 to 23% shorter than the kit ss tables, while tt agrees to a median of 2.8%).
