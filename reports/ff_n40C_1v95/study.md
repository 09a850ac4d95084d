# Dependent setup and hold at ff_n40C_1v95

This report gives the setup and hold of each cell at its study point, measured independently and dependently on the extracted netlist and on the plain kit netlist. It was written by `itwin study` from the result files of the runs named below.

## sky130_fd_sc_hd__dfbbn_1

The values of this cell were measured by the run below.

| Run | Value |
|---|---|
| Command | `itwin characterise --cells sky130_fd_sc_hd__dfbbn_1 --corners ff_n40C_1v95 --jobs 1 --no-liberty --build build --netlists build/extracted --cells-file cells.toml --study --resume --workers 3` |
| Commit | 13e59f373358 |
| Started | 2026-12-21T17:23:00Z |
| Finished | 2026-12-21T18:26:46Z |
| Cores | 8 |

### Pin D

The study point of pin D is the centre point of the kit's constraint grid, a clock transition of 0.5 ns and a data transition of 0.5 ns.

The table below follows Table 1 of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" (Section IV). Pairing A gives setup_rise and hold_fall, pairing B gives setup_fall and hold_rise. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|---|
| hold_fall | A | -108.48 | 509.43 | -102.80 | 486.24 |
| hold_rise | B | 176.15 | 547.15 | error | error |
| setup_fall | B | 121.44 | 502.98 | error | error |
| setup_rise | A | -76.43 | 527.36 | -68.47 | 497.61 |

Every search of the study point runs in the open phase, with the setup edge after the opposite clock edge. The written hold is the larger of that and the hold of the closed phase, searched with the setup edge before the opposite clock edge, which then comes F before the capturing edge. Values are in ps.

| Constraint | Pairing | Open phase | Closed phase | Written |
|---|---|---|---|---|
| hold_fall | A | -108.48 | -108.48 | -108.48 |
| hold_rise | B | 176.15 | 176.23 | 176.23 |

The plain netlist comparison of pairing B ended in an error, so its columns read error: sky130_fd_sc_hd__dfbbn_1 D ff_n40C_1v95 plain netlist pairing B: output delay still moves after 8 doublings of the skews, to 426667 ps

The independent searches held the other edge at F, at least R and a full data ramp beyond every probe of the searched edge, and t0 was simulated with both edges at F. The dependent setup was searched with the hold edge at the independent hold, and the dependent hold with the setup edge at the independent setup. Each dependent search used its own reference delay, recomputed with that edge in place and the searched edge a full data ramp beyond it. Values are in ps.

| Pairing | Netlist | Relaxed skew R | Fixed edge F | t0 at F | t0 of dependent setup | t0 of dependent hold |
|---|---|---|---|---|---|---|
| A | extracted | 833.33 | 2800.00 | 499.92 | 549.89 | 549.86 |
| A | plain | 833.33 | 2800.00 | 348.11 | 382.78 | 382.87 |
| B | extracted | 833.33 | 2800.00 | 560.12 | 615.90 | 614.13 |
| B | plain | error | error | none (still) | none (still) | none (still) |

The sums follow Table 2 of the same section. Values are in ps.

| Sum | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|
| hold_fall + setup_rise | -184.91 | 1036.79 | -171.26 | 983.86 |
| hold_rise + setup_fall | 297.59 | 1050.12 | error | error |

#### Margin sweeps and the least setup plus hold sum

The margin sweeps follow Section IV of "Methodology of calculating dependent timing constraints for libraries of standard digital cells". In the Dependent-Setup mode the hold edge is placed at the independent hold plus a margin and the setup is searched; in the Dependent-Hold mode the setup edge is placed at the independent setup plus a margin and the hold is searched. Every search is judged against t0 at F, as the independent ones are, so every result is a point of the same setup-hold contour. The plain dependent values above are judged against a reference recomputed with the restrained edge in place, so they do not lie on it.

The first margin is 1 ps per ns of full data ramp and at least 1 ps, 1.00 ps here. It doubles at most 10 times, until a doubling moves the result by less than 1 ps. Around the step with the least sum, 7 more contour points of each mode fill the contour between that step's two neighbours. A hyperbola is fitted there to the sum against the difference of hold and setup, and the least sum is taken where the contour's slope is -1. The least-sum pair is the contour point searched at the fitted value of the restrained edge. A direct run in that search's window must pass at the pair and fail with either edge 3 ps short.

The margin sweeps of pairing A ended in an error, so their values read error: sky130_fd_sc_hd__dfbbn_1 D ff_n40C_1v95 pairing A study point margin sweeps: the contour fit did not converge

The table below gives the values at the least-sum step of each mode and the least-sum pair, beside the independent and dependent values as in Table 1. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Dependent-Setup least step | Dependent-Hold least step | Least-sum pair |
|---|---|---|---|---|---|---|
| hold_fall | A | -108.48 | 509.43 | error | error | error |
| hold_rise | B | 176.15 | 547.15 | 304.15 | 290.03 | 277.39 |
| setup_fall | B | 121.44 | 502.98 | 237.41 | 249.36 | 261.34 |
| setup_rise | A | -76.43 | 527.36 | error | error | error |

The sums as in Table 2. Values are in ps.

| Sum | Independent | Dependent | Dependent-Setup least step | Dependent-Hold least step | Least-sum pair |
|---|---|---|---|---|---|
| hold_fall + setup_rise | -184.91 | 1036.79 | error | error | error |
| hold_rise + setup_fall | 297.59 | 1050.12 | 541.56 | 539.40 | 538.73 |

The window of D is the least sum of the Dependent-Hold sweep, as equation 7 of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" gives it for a data input. Values are in ps.

| Pairing | Margin | Window |
|---|---|---|
| B | 128.00 | 539.40 |

The contour searches run with the tighter settings of the dependent searches (reltol 5e-06, chgtol 5e-19), so t0 and the independent setup and hold are simulated again with those settings at the study point, and the margins are added to those values. Values are in ps.

| Pairing | t0 at F | t0 for the contour | Independent setup | Setup for the contour | Independent hold | Hold for the contour |
|---|---|---|---|---|---|---|
| B | 560.12 | 560.10 | 121.44 | 121.36 | 176.15 | 176.15 |

Each sweep stops where a doubling moves its result by less than 1 ps (settled) or after its last doubling (cap). A sweep that stopped at its cap is not converged, whatever its last result. The last result is also given as its distance from the independent value of its own edge. Values are in ps.

| Pairing | Mode | Margins | Stopped at | Last move | Last result from independent | Least-sum margin | Least sum |
|---|---|---|---|---|---|---|---|
| B | Dependent-Setup | 11 | settled | 0.00 | -0.02 | 128.00 | 541.56 |
| B | Dependent-Hold | 11 | settled | 0.24 | 0.02 | 128.00 | 539.40 |

The steps of pairing B. Values are in ps.

| Mode | Margin | Setup | Hold | Sum | Probes |
|---|---|---|---|---|---|
| Dependent-Setup | 1.00 | 540.90 | 177.15 | 718.05 | 17 |
| Dependent-Setup | 2.00 | 501.73 | 178.15 | 679.88 | 16 |
| Dependent-Setup | 4.00 | 468.42 | 180.15 | 648.57 | 13 |
| Dependent-Setup | 8.00 | 438.76 | 184.15 | 622.91 | 13 |
| Dependent-Setup | 16.00 | 407.84 | 192.15 | 599.99 | 13 |
| Dependent-Setup | 32.00 | 366.05 | 208.15 | 574.20 | 13 |
| Dependent-Setup | 64.00 | 306.00 | 240.15 | 546.15 | 13 |
| Dependent-Setup | 128.00 | 237.41 | 304.15 | 541.56 | 14 |
| Dependent-Setup | 256.00 | 155.80 | 432.15 | 587.95 | 14 |
| Dependent-Setup | 512.00 | 121.34 | 688.15 | 809.50 | 12 |
| Dependent-Setup | 1024.00 | 121.34 | 1200.15 | 1321.50 | 10 |
| Dependent-Hold | 1.00 | 122.36 | 551.97 | 674.33 | 17 |
| Dependent-Hold | 2.00 | 123.36 | 539.16 | 662.52 | 15 |
| Dependent-Hold | 4.00 | 125.36 | 523.77 | 649.13 | 12 |
| Dependent-Hold | 8.00 | 129.36 | 503.84 | 633.21 | 12 |
| Dependent-Hold | 16.00 | 137.36 | 476.56 | 613.92 | 12 |
| Dependent-Hold | 32.00 | 153.36 | 437.21 | 590.58 | 13 |
| Dependent-Hold | 64.00 | 185.36 | 378.46 | 563.82 | 13 |
| Dependent-Hold | 128.00 | 249.36 | 290.03 | 539.40 | 14 |
| Dependent-Hold | 256.00 | 377.36 | 203.41 | 580.78 | 14 |
| Dependent-Hold | 512.00 | 633.36 | 176.41 | 809.78 | 12 |
| Dependent-Hold | 1024.00 | 1145.36 | 176.17 | 1321.54 | 10 |

The least-sum pair of each pairing, the fit it came from and the direct run. The searched edge is the one searched at the pair. The fit is made over the window and again over the 9 points nearest its least, and both counts of points and rms residuals are given. The least measured sum is the least of every sweep and contour point, each of which lies up to the 0.1 ps search tolerance beyond the contour. The hold span is where the fitted sum stays within 1 ps of its least, so a split between setup and hold anywhere in it gives nearly the same sum. Values are in ps.

| Pairing | Setup | Hold | Sum | Searched edge | Fitted setup | Fitted hold | Fitted sum | Least measured sum | Fit points, window and local | Fit rms, window and local | Hold span within 1 ps | Direct run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| B | 261.34 | 277.39 | 538.73 | hold | 261.34 | 277.39 | 538.73 | 538.79 | 20, 9 | 0.19, 0.01 | 263.0 to 292.8 | pass |

Pairing B: the sums against margin (as Figures 9 and 10) and the contour with the kit's pair marked.

![sums of pairing B](dfbbn_1_D_B_sums.png)

![contour of pairing B](dfbbn_1_D_B_contour.png)

#### Relaxation and convergence checks

Each checked value was searched again to 0.01 ps from 0.2 ps either side of it (baseline). The relaxation check doubled the distance of the relaxed edge (F, or the relaxed end of a dependent search) and simulated its reference again. The convergence check made every integrator knob twice as tight (TMAX, reltol, chgtol). The relaxation move is the value so found less the baseline, and the check fails on a move of 0.05 ps or more toward the restrictive side (a larger setup or hold), because the written value is the most restrictive over every relaxed distance from F outward. The convergence check fails on a move of 0.05 ps or more either way, and its size is given. Values are in ps.

| Point (ns) | Pairing | Mode | Edge | Value | Baseline | Relaxation move | Convergence moved | Result |
|---|---|---|---|---|---|---|---|---|
| (0.5, 0.5) study point | A | independent | setup | -76.43 | -76.47 | -0.012 | 0.006 | pass |
| (0.5, 0.5) study point | A | independent | hold | -108.48 | -108.50 | -0.006 | 0.019 | pass |
| (0.5, 0.5) study point | A | dependent | setup | 527.36 | 527.33 | -0.006 | 0.000 | pass |
| (0.5, 0.5) study point | A | dependent | hold | 509.43 | 509.41 | +0.000 | 0.000 | pass |
| (0.01, 1.5) slowest data transition | A | independent | setup | 91.99 | 91.94 | +0.000 |  | pass |
| (0.01, 1.5) slowest data transition | A | independent | hold | -493.26 | -493.27 | -0.006 |  | pass |
| (0.0548, 1.5) slowest data transition | A | independent | setup | 73.04 | 72.99 | -0.006 |  | pass |
| (0.0548, 1.5) slowest data transition | A | independent | hold | -476.78 | -476.81 | -0.006 |  | pass |
| (0.1587, 1.5) slowest data transition | A | independent | setup | 25.03 | 24.97 | -0.006 |  | pass |
| (0.1587, 1.5) slowest data transition | A | independent | hold | -434.19 | -434.19 | +0.000 |  | pass |
| (0.2613, 1.5) slowest data transition | A | independent | setup | -17.71 | -17.77 | +0.000 |  | pass |
| (0.2613, 1.5) slowest data transition | A | independent | hold | -399.69 | -399.69 | -0.006 |  | pass |
| (0.3672, 1.5) slowest data transition | A | independent | setup | -54.26 | -54.27 | -0.012 |  | pass |
| (0.3672, 1.5) slowest data transition | A | independent | hold | -370.24 | -370.29 | +0.000 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | setup | -93.28 | -93.31 | -0.006 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | hold | -338.41 | -338.41 | +0.000 |  | pass |
| (0.6581, 1.5) slowest data transition | A | independent | setup | -133.68 | -133.71 | +0.000 |  | pass |
| (0.6581, 1.5) slowest data transition | A | independent | hold | -304.82 | -304.83 | +0.000 |  | pass |
| (0.8822, 1.5) slowest data transition | A | independent | setup | -184.21 | -184.23 | -0.006 |  | pass |
| (0.8822, 1.5) slowest data transition | A | independent | hold | -262.14 | -262.20 | -0.012 |  | pass |
| (1.1729, 1.5) slowest data transition | A | independent | setup | -243.06 | -243.12 | -0.006 |  | pass |
| (1.1729, 1.5) slowest data transition | A | independent | hold | -212.09 | -212.12 | -0.006 |  | pass |
| (1.5, 1.5) largest grid point | A | independent | setup | -304.21 | -304.29 | -0.006 | 0.019 | pass |
| (1.5, 1.5) largest grid point | A | independent | hold | -159.98 | -160.00 | +0.000 | 0.037 | pass |
| (0.5, 0.5) study point | B | independent | setup | 121.44 | 121.37 | +0.000 | 0.019 | pass |
| (0.5, 0.5) study point | B | independent | hold | 176.15 | 176.13 | -0.006 | 0.000 | pass |
| (0.5, 0.5) study point | B | dependent | setup | 502.98 | 502.96 | +0.019 | 0.006 | pass |
| (0.5, 0.5) study point | B | dependent | hold | 547.15 | 547.12 | +0.000 | 0.012 | pass |
| (0.01, 1.5) slowest data transition | B | independent | setup | 513.26 | 513.26 | -0.006 |  | pass |
| (0.01, 1.5) slowest data transition | B | independent | hold | 15.65 | 15.61 | -0.013 |  | pass |
| (0.0548, 1.5) slowest data transition | B | independent | setup | 496.13 | 496.07 | +0.006 |  | pass |
| (0.0548, 1.5) slowest data transition | B | independent | hold | 33.10 | 33.03 | -0.012 |  | pass |
| (0.1587, 1.5) slowest data transition | B | independent | setup | 451.53 | 451.51 | +0.000 |  | pass |
| (0.1587, 1.5) slowest data transition | B | independent | hold | 77.46 | 77.46 | -0.013 |  | pass |
| (0.2613, 1.5) slowest data transition | B | independent | setup | 415.40 | 415.35 | +0.000 |  | pass |
| (0.2613, 1.5) slowest data transition | B | independent | hold | 119.27 | 119.20 | -0.013 |  | pass |
| (0.3672, 1.5) slowest data transition | B | independent | setup | 384.91 | 384.89 | -0.006 |  | pass |
| (0.3672, 1.5) slowest data transition | B | independent | hold | 156.74 | 156.73 | -0.013 |  | pass |
| (0.5, 1.5) slowest data transition | B | independent | setup | 352.30 | 352.28 | +0.000 |  | pass |
| (0.5, 1.5) slowest data transition | B | independent | hold | 197.84 | 197.77 | -0.013 |  | pass |
| (0.6581, 1.5) slowest data transition | B | independent | setup | 318.30 | 318.30 | +0.000 |  | pass |
| (0.6581, 1.5) slowest data transition | B | independent | hold | 240.78 | 240.72 | -0.019 |  | pass |
| (0.8822, 1.5) slowest data transition | B | independent | setup | 275.55 | 275.50 | +0.000 |  | pass |
| (0.8822, 1.5) slowest data transition | B | independent | hold | 294.48 | 294.44 | -0.019 |  | pass |
| (1.1729, 1.5) slowest data transition | B | independent | setup | 225.55 | 225.49 | -0.006 |  | pass |
| (1.1729, 1.5) slowest data transition | B | independent | hold | 356.28 | 356.25 | -0.012 |  | pass |
| (1.5, 1.5) largest grid point | B | independent | setup | 173.67 | 173.61 | +0.000 | 0.025 | pass |
| (1.5, 1.5) largest grid point | B | independent | hold | 419.26 | 419.20 | -0.019 | 0.000 | pass |

The relaxation check moved no value toward the permissive side by 0.05 ps or more.

#### History band

The relaxation check of pin D saw no permissive move of 0.05 ps or more, so no DC-start search was run.

### Budget

The budget below was measured in the same run.

| Figure | Value |
|---|---|
| Probes per independent search, min, median, max of 400 | 10, 10, 16 |
| Probes per relaxed-skew search, min, median, max of 200 | 3, 3, 5 |
| Time per probe of the independent searches at (1.5 ns, 1.5 ns) | 0.72 s |
| Probes per closed-phase hold search with its t0, min, median, max of 200 | 11, 11, 11 |
| Time per probe of the closed-phase hold searches, over every grid point | 0.80 s |
| Probes per contour search (sweeps, fill and pair), min, median, max of 37 | 9, 14, 17 |
| Time per probe of the contour searches at the study point (reltol 5e-06, chgtol 5e-19) | 1.83 s |
| Job wall time | 3825.5 s |

The time per probe below was measured in the same run on the same five skews around the independent setup of pairing A at the largest grid point. The old settings are those of the first landing: ngspice's default tolerances with TMAX at the fixed step. The new ones are reltol 0.0001, chgtol 1e-17, trtol 1.0 and an adaptive step with TMAX 100.00 ps.

| Pin | Point | Old settings | New settings | Old over new |
|---|---|---|---|---|
| D | (1.5 ns, 1.5 ns) | 3.68 s | 0.61 s | 6.1 |

## sky130_fd_sc_hd__dfrtp_4

The values of this cell were measured by the run below.

| Run | Value |
|---|---|
| Command | `itwin characterise --cells sky130_fd_sc_hd__dfrtp_4 --corners ff_n40C_1v95 --jobs 1 --no-liberty --build build --netlists build/extracted --cells-file cells.toml --study` |
| Commit | 13e59f373358 |
| Started | 2026-12-21T17:12:24Z |
| Finished | 2026-12-21T18:47:23Z |
| Cores | 8 |

### Pin D

The study point of pin D is the centre point of the kit's constraint grid, a clock transition of 0.5 ns and a data transition of 0.5 ns.

The table below follows Table 1 of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" (Section IV). Pairing A gives setup_rise and hold_fall, pairing B gives setup_fall and hold_rise. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|---|
| hold_fall | A | -142.30 | 394.41 | -172.91 | 401.60 |
| hold_rise | B | -48.31 | 455.12 | -46.36 | 412.70 |
| setup_fall | B | 211.24 | 793.27 | 208.65 | 662.51 |
| setup_rise | A | 69.77 | 544.46 | 52.49 | 557.92 |

Every search of the study point runs in the open phase, with the setup edge after the opposite clock edge. The written hold is the larger of that and the hold of the closed phase, searched with the setup edge before the opposite clock edge, which then comes F before the capturing edge. Values are in ps.

| Constraint | Pairing | Open phase | Closed phase | Written |
|---|---|---|---|---|
| hold_fall | A | -142.30 | -141.20 | -141.20 |
| hold_rise | B | -48.31 | -48.31 | -48.31 |

The independent searches held the other edge at F, at least R and a full data ramp beyond every probe of the searched edge, and t0 was simulated with both edges at F. The dependent setup was searched with the hold edge at the independent hold, and the dependent hold with the setup edge at the independent setup. Each dependent search used its own reference delay, recomputed with that edge in place and the searched edge a full data ramp beyond it. Values are in ps.

| Pairing | Netlist | Relaxed skew R | Fixed edge F | t0 at F | t0 of dependent setup | t0 of dependent hold |
|---|---|---|---|---|---|---|
| A | extracted | 833.33 | 2800.00 | 324.65 | 356.99 | 357.00 |
| A | plain | 833.33 | 2800.00 | 190.21 | 209.22 | 209.17 |
| B | extracted | 833.33 | 2800.00 | 388.46 | 426.79 | 426.99 |
| B | plain | 833.33 | 2800.00 | 232.70 | 255.89 | 255.80 |

The sums follow Table 2 of the same section. Values are in ps.

| Sum | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|
| hold_fall + setup_rise | -72.53 | 938.87 | -120.42 | 959.52 |
| hold_rise + setup_fall | 162.93 | 1248.39 | 162.29 | 1075.21 |

#### Margin sweeps and the least setup plus hold sum

The margin sweeps follow Section IV of "Methodology of calculating dependent timing constraints for libraries of standard digital cells". In the Dependent-Setup mode the hold edge is placed at the independent hold plus a margin and the setup is searched; in the Dependent-Hold mode the setup edge is placed at the independent setup plus a margin and the hold is searched. Every search is judged against t0 at F, as the independent ones are, so every result is a point of the same setup-hold contour. The plain dependent values above are judged against a reference recomputed with the restrained edge in place, so they do not lie on it.

The first margin is 1 ps per ns of full data ramp and at least 1 ps, 1.00 ps here. It doubles at most 10 times, until a doubling moves the result by less than 1 ps. Around the step with the least sum, 7 more contour points of each mode fill the contour between that step's two neighbours. A hyperbola is fitted there to the sum against the difference of hold and setup, and the least sum is taken where the contour's slope is -1. The least-sum pair is the contour point searched at the fitted value of the restrained edge. A direct run in that search's window must pass at the pair and fail with either edge 3 ps short.

The table below gives the values at the least-sum step of each mode and the least-sum pair, beside the independent and dependent values as in Table 1. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Dependent-Setup least step | Dependent-Hold least step | Least-sum pair |
|---|---|---|---|---|---|---|
| hold_fall | A | -142.30 | 394.41 | -14.30 | 62.29 | -28.50 |
| hold_rise | B | -48.31 | 455.12 | 79.69 | 65.93 | 56.40 |
| setup_fall | B | 211.24 | 793.27 | 455.14 | 467.16 | 476.46 |
| setup_rise | A | 69.77 | 544.46 | 397.37 | 325.77 | 411.17 |

The sums as in Table 2. Values are in ps.

| Sum | Independent | Dependent | Dependent-Setup least step | Dependent-Hold least step | Least-sum pair |
|---|---|---|---|---|---|
| hold_fall + setup_rise | -72.53 | 938.87 | 383.07 | 388.06 | 382.66 |
| hold_rise + setup_fall | 162.93 | 1248.39 | 534.83 | 533.09 | 532.86 |

The window of D is the least sum of the Dependent-Hold sweep, as equation 7 of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" gives it for a data input. Values are in ps.

| Pairing | Margin | Window |
|---|---|---|
| A | 256.00 | 388.06 |
| B | 256.00 | 533.09 |

The contour searches run with the tighter settings of the dependent searches (reltol 5e-06, chgtol 5e-19), so t0 and the independent setup and hold are simulated again with those settings at the study point, and the margins are added to those values. Values are in ps.

| Pairing | t0 at F | t0 for the contour | Independent setup | Setup for the contour | Independent hold | Hold for the contour |
|---|---|---|---|---|---|---|
| A | 324.65 | 324.62 | 69.77 | 69.77 | -142.30 | -142.30 |
| B | 388.46 | 388.46 | 211.24 | 211.16 | -48.31 | -48.31 |

Each sweep stops where a doubling moves its result by less than 1 ps (settled) or after its last doubling (cap). A sweep that stopped at its cap is not converged, whatever its last result. The last result is also given as its distance from the independent value of its own edge. Values are in ps.

| Pairing | Mode | Margins | Stopped at | Last move | Last result from independent | Least-sum margin | Least sum |
|---|---|---|---|---|---|---|---|
| A | Dependent-Setup | 11 | cap of 10 doublings | 19.40 | -0.01 | 128.00 | 383.07 |
| A | Dependent-Hold | 11 | cap of 10 doublings | 1.11 | -0.04 | 256.00 | 388.06 |
| B | Dependent-Setup | 11 | cap of 10 doublings | 4.16 | 0.04 | 128.00 | 534.83 |
| B | Dependent-Hold | 11 | cap of 10 doublings | 4.00 | 0.02 | 256.00 | 533.09 |

The steps of pairing A. Values are in ps.

| Mode | Margin | Setup | Hold | Sum | Probes |
|---|---|---|---|---|---|
| Dependent-Setup | 1.00 | 553.49 | -141.30 | 412.19 | 17 |
| Dependent-Setup | 2.00 | 551.02 | -140.30 | 410.72 | 16 |
| Dependent-Setup | 4.00 | 547.12 | -138.30 | 408.82 | 9 |
| Dependent-Setup | 8.00 | 540.52 | -134.30 | 406.22 | 10 |
| Dependent-Setup | 16.00 | 528.82 | -126.30 | 402.52 | 11 |
| Dependent-Setup | 32.00 | 507.08 | -110.30 | 396.78 | 11 |
| Dependent-Setup | 64.00 | 466.78 | -78.30 | 388.48 | 12 |
| Dependent-Setup | 128.00 | 397.37 | -14.30 | 383.07 | 13 |
| Dependent-Setup | 256.00 | 279.39 | 113.70 | 393.09 | 14 |
| Dependent-Setup | 512.00 | 89.15 | 369.70 | 458.85 | 15 |
| Dependent-Setup | 1024.00 | 69.75 | 881.70 | 951.45 | 12 |
| Dependent-Hold | 1.00 | 70.77 | 438.11 | 508.87 | 17 |
| Dependent-Hold | 2.00 | 71.77 | 428.52 | 500.29 | 16 |
| Dependent-Hold | 4.00 | 73.77 | 416.47 | 490.23 | 11 |
| Dependent-Hold | 8.00 | 77.77 | 400.28 | 478.05 | 11 |
| Dependent-Hold | 16.00 | 85.77 | 377.60 | 463.37 | 12 |
| Dependent-Hold | 32.00 | 101.77 | 344.19 | 445.96 | 12 |
| Dependent-Hold | 64.00 | 133.77 | 292.66 | 426.42 | 13 |
| Dependent-Hold | 128.00 | 197.77 | 208.67 | 406.43 | 14 |
| Dependent-Hold | 256.00 | 325.77 | 62.29 | 388.06 | 14 |
| Dependent-Hold | 512.00 | 581.77 | -143.44 | 438.32 | 15 |
| Dependent-Hold | 1024.00 | 1093.77 | -142.34 | 951.43 | 10 |

The steps of pairing B. Values are in ps.

| Mode | Margin | Setup | Hold | Sum | Probes |
|---|---|---|---|---|---|
| Dependent-Setup | 1.00 | 810.42 | -47.31 | 763.11 | 17 |
| Dependent-Setup | 2.00 | 765.35 | -46.31 | 719.04 | 16 |
| Dependent-Setup | 4.00 | 722.99 | -44.31 | 678.68 | 13 |
| Dependent-Setup | 8.00 | 683.97 | -40.31 | 643.66 | 13 |
| Dependent-Setup | 16.00 | 645.54 | -32.31 | 613.23 | 13 |
| Dependent-Setup | 32.00 | 599.84 | -16.31 | 583.53 | 13 |
| Dependent-Setup | 64.00 | 533.78 | 15.69 | 549.47 | 13 |
| Dependent-Setup | 128.00 | 455.14 | 79.69 | 534.83 | 14 |
| Dependent-Setup | 256.00 | 347.24 | 207.69 | 554.93 | 14 |
| Dependent-Setup | 512.00 | 215.36 | 463.69 | 679.04 | 14 |
| Dependent-Setup | 1024.00 | 211.20 | 975.69 | 1186.89 | 11 |
| Dependent-Hold | 1.00 | 212.16 | 495.68 | 707.84 | 17 |
| Dependent-Hold | 2.00 | 213.16 | 482.29 | 695.45 | 16 |
| Dependent-Hold | 4.00 | 215.16 | 465.03 | 680.20 | 12 |
| Dependent-Hold | 8.00 | 219.16 | 443.12 | 662.28 | 12 |
| Dependent-Hold | 16.00 | 227.16 | 414.14 | 641.30 | 12 |
| Dependent-Hold | 32.00 | 243.16 | 373.31 | 616.47 | 13 |
| Dependent-Hold | 64.00 | 275.16 | 312.21 | 587.37 | 13 |
| Dependent-Hold | 128.00 | 339.16 | 218.07 | 557.23 | 14 |
| Dependent-Hold | 256.00 | 467.16 | 65.93 | 533.09 | 14 |
| Dependent-Hold | 512.00 | 723.16 | -44.30 | 678.86 | 14 |
| Dependent-Hold | 1024.00 | 1235.16 | -48.29 | 1186.87 | 11 |

The least-sum pair of each pairing, the fit it came from and the direct run. The searched edge is the one searched at the pair. The fit is made over the window and again over the 9 points nearest its least, and both counts of points and rms residuals are given. The least measured sum is the least of every sweep and contour point, each of which lies up to the 0.1 ps search tolerance beyond the contour. The hold span is where the fitted sum stays within 1 ps of its least, so a split between setup and hold anywhere in it gives nearly the same sum. Values are in ps.

| Pairing | Setup | Hold | Sum | Searched edge | Fitted setup | Fitted hold | Fitted sum | Least measured sum | Fit points, window and local | Fit rms, window and local | Hold span within 1 ps | Direct run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 411.17 | -28.50 | 382.66 | setup | 411.23 | -28.50 | 382.72 | 382.74 | 18, 9 | 0.09, 0.02 | -48.3 to 0.6 | pass |
| B | 476.46 | 56.40 | 532.86 | hold | 476.46 | 56.53 | 532.98 | 533.04 | 23, 9 | 1.75, 0.15 | 45.3 to 72.5 | pass |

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
| (0.5, 0.5) study point | A | independent | setup | 69.77 | 69.73 | +0.000 | 0.006 | pass |
| (0.5, 0.5) study point | A | independent | hold | -142.30 | -142.37 | -0.019 | 0.013 | pass |
| (0.5, 0.5) study point | A | dependent | setup | 544.46 | 544.46 | -0.006 | 0.000 | pass |
| (0.5, 0.5) study point | A | dependent | hold | 394.41 | 394.41 | -0.006 | 0.000 | pass |
| (0.01, 1.5) slowest data transition | A | independent | setup | 100.10 | 100.07 | +0.000 |  | pass |
| (0.01, 1.5) slowest data transition | A | independent | hold | -400.84 | -400.86 | -0.019 |  | pass |
| (0.07125, 1.5) slowest data transition | A | independent | setup | 78.87 | 78.87 | +0.000 |  | pass |
| (0.07125, 1.5) slowest data transition | A | independent | hold | -391.70 | -391.78 | -0.006 |  | pass |
| (0.1325, 1.5) slowest data transition | A | independent | setup | 64.54 | 64.53 | +0.000 |  | pass |
| (0.1325, 1.5) slowest data transition | A | independent | hold | -386.04 | -386.04 | -0.013 |  | pass |
| (0.255, 1.5) slowest data transition | A | independent | setup | 51.69 | 51.64 | -0.006 |  | pass |
| (0.255, 1.5) slowest data transition | A | independent | hold | -376.15 | -376.22 | -0.013 |  | pass |
| (0.3775, 1.5) slowest data transition | A | independent | setup | 48.05 | 48.04 | +0.000 |  | pass |
| (0.3775, 1.5) slowest data transition | A | independent | hold | -370.06 | -370.09 | -0.013 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | setup | 48.97 | 48.92 | -0.006 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | hold | -366.40 | -366.44 | -0.013 |  | pass |
| (0.75, 1.5) slowest data transition | A | independent | setup | 56.98 | 56.97 | -0.006 |  | pass |
| (0.75, 1.5) slowest data transition | A | independent | hold | -364.21 | -364.26 | -0.019 |  | pass |
| (1, 1.5) slowest data transition | A | independent | setup | 69.31 | 69.30 | -0.006 |  | pass |
| (1, 1.5) slowest data transition | A | independent | hold | -366.75 | -366.79 | -0.019 |  | pass |
| (1.5, 1.5) largest grid point | A | independent | setup | 100.69 | 100.65 | -0.013 | 0.000 | pass |
| (1.5, 1.5) largest grid point | A | independent | hold | -379.80 | -379.82 | -0.019 | 0.025 | pass |
| (0.5, 0.5) study point | B | independent | setup | 211.24 | 211.17 | +0.000 | 0.006 | pass |
| (0.5, 0.5) study point | B | independent | hold | -48.31 | -48.36 | -0.006 | 0.006 | pass |
| (0.5, 0.5) study point | B | dependent | setup | 793.27 | 793.24 | -0.212 | 0.019 | pass |
| (0.5, 0.5) study point | B | dependent | hold | 455.12 | 455.04 | +0.013 | 0.000 | pass |
| (0.01, 1.5) slowest data transition | B | independent | setup | 523.57 | 523.57 | +0.006 |  | pass |
| (0.01, 1.5) slowest data transition | B | independent | hold | -41.30 | -41.35 | +0.000 |  | pass |
| (0.07125, 1.5) slowest data transition | B | independent | setup | 508.52 | 508.50 | +0.000 |  | pass |
| (0.07125, 1.5) slowest data transition | B | independent | hold | -25.30 | -25.32 | +0.000 |  | pass |
| (0.1325, 1.5) slowest data transition | B | independent | setup | 497.39 | 497.37 | +0.000 |  | pass |
| (0.1325, 1.5) slowest data transition | B | independent | hold | -17.77 | -17.83 | +0.000 |  | pass |
| (0.255, 1.5) slowest data transition | B | independent | setup | 483.19 | 483.17 | +0.000 |  | pass |
| (0.255, 1.5) slowest data transition | B | independent | hold | -13.39 | -13.41 | -0.006 |  | pass |
| (0.3775, 1.5) slowest data transition | B | independent | setup | 474.78 | 474.74 | +0.006 |  | pass |
| (0.3775, 1.5) slowest data transition | B | independent | hold | -14.10 | -14.17 | +0.000 |  | pass |
| (0.5, 1.5) slowest data transition | B | independent | setup | 469.82 | 469.80 | +0.000 |  | pass |
| (0.5, 1.5) slowest data transition | B | independent | hold | -17.31 | -17.36 | +0.000 |  | pass |
| (0.75, 1.5) slowest data transition | B | independent | setup | 466.11 | 466.11 | +0.006 |  | pass |
| (0.75, 1.5) slowest data transition | B | independent | hold | -27.95 | -27.98 | +0.000 |  | pass |
| (1, 1.5) slowest data transition | B | independent | setup | 468.18 | 468.16 | +0.000 |  | pass |
| (1, 1.5) slowest data transition | B | independent | hold | -41.71 | -41.75 | -0.006 |  | pass |
| (1.5, 1.5) largest grid point | B | independent | setup | 482.79 | 482.73 | +0.000 | 0.025 | pass |
| (1.5, 1.5) largest grid point | B | independent | hold | -74.70 | -74.73 | -0.006 | 0.006 | pass |

The relaxation check moved 1 value toward the permissive side by 0.05 ps or more. Such a move passes, because it is the cell's memory of the data's last edge and not an unsettled search: pairing B dependent setup at (0.5, 0.5) ns (study point) by 0.212 ps.

#### History band

The relaxation check of pin D saw a permissive move of 0.05 ps or more, so the cell remembers the data's last edge (pairing B dependent setup at (0.5, 0.5) ns by -0.212 ps). The written setup and hold are searched with the other data edge at F, after a priming clock edge, and each written hold is the larger of the searches with that edge before and after the opposite clock edge. They were therefore also searched from the DC start at every grid point of the four tables, with the circuit started from its DC operating point instead of from the other data edge at F. The history band of an entry runs between the written value and the DC-start value, and its width is their difference. A direct run with the data settled for microseconds lands near the DC-start end of the band, not within B of the written value. A DC-start value more than 0.15 ps above the written one (the relaxation limit plus the tolerance of the two searches) would make the written value optimistic for settled data, and fails `itwin study`. Values are in ps, points in ns.

| Table | Constraint | Pairing | Points | Largest width | At | Written | DC start |
|---|---|---|---|---|---|---|---|
| hold_rising fall_constraint | hold_fall | A | 72 | 19.84 | (0.01, 1.5) | -395.84 | -415.68 |
| hold_rising rise_constraint | hold_rise | B | 72 | 0.31 | (0.01, 1.5) | -41.30 | -41.62 |
| setup_rising fall_constraint | setup_fall | B | 72 | 19.30 | (0.5, 1.5) | 469.82 | 450.53 |
| setup_rising rise_constraint | setup_rise | A | 72 | 0.78 | (0.01, 0.07125) | 65.55 | 64.77 |

Every point of hold_rising fall_constraint (hold_fall, pairing A). t0 is the reference delay of the DC-start search.

| Point | Written | DC start | Width | t0 from the DC start | Probes |
|---|---|---|---|---|---|
| (0.01, 0.01) | -24.88 | -29.88 | 5.00 | 248.45 | 11 |
| (0.01, 0.07125) | -49.25 | -54.41 | 5.16 | 248.45 | 11 |
| (0.01, 0.1325) | -75.27 | -80.74 | 5.47 | 248.45 | 11 |
| (0.01, 0.255) | -121.99 | -128.63 | 6.64 | 248.45 | 11 |
| (0.01, 0.5) | -195.03 | -204.17 | 9.14 | 248.45 | 11 |
| (0.01, 0.75) | -254.88 | -266.60 | 11.72 | 248.45 | 12 |
| (0.01, 1) | -306.45 | -320.90 | 14.45 | 248.45 | 12 |
| (0.01, 1.5) | -395.84 | -415.68 | 19.84 | 248.45 | 12 |
| (0.07125, 0.01) | -8.70 | -14.02 | 5.31 | 267.62 | 11 |
| (0.07125, 0.07125) | -32.61 | -37.92 | 5.31 | 267.62 | 11 |
| (0.07125, 0.1325) | -58.24 | -63.86 | 5.62 | 267.62 | 11 |
| (0.07125, 0.255) | -105.11 | -111.91 | 6.80 | 267.62 | 11 |
| (0.07125, 0.5) | -179.17 | -188.39 | 9.22 | 267.62 | 11 |
| (0.07125, 0.75) | -240.53 | -252.09 | 11.56 | 267.62 | 12 |
| (0.07125, 1) | -293.91 | -307.82 | 13.91 | 267.62 | 12 |
| (0.07125, 1.5) | -386.86 | -405.84 | 18.98 | 267.62 | 12 |
| (0.1325, 0.01) | 3.87 | -2.06 | 5.94 | 283.67 | 11 |
| (0.1325, 0.07125) | -20.74 | -26.44 | 5.70 | 283.67 | 11 |
| (0.1325, 0.1325) | -46.28 | -52.22 | 5.94 | 283.67 | 11 |
| (0.1325, 0.255) | -93.00 | -99.95 | 6.95 | 283.67 | 11 |
| (0.1325, 0.5) | -167.53 | -176.91 | 9.37 | 283.67 | 11 |
| (0.1325, 0.75) | -230.07 | -241.55 | 11.48 | 283.67 | 12 |
| (0.1325, 1) | -284.87 | -298.39 | 13.52 | 283.67 | 12 |
| (0.1325, 1.5) | -381.66 | -399.01 | 17.34 | 283.67 | 12 |
| (0.255, 0.01) | 19.34 | 12.94 | 6.41 | 303.82 | 11 |
| (0.255, 0.07125) | -6.28 | -12.45 | 6.17 | 303.82 | 11 |
| (0.255, 0.1325) | -32.14 | -38.39 | 6.25 | 303.82 | 11 |
| (0.255, 0.255) | -78.78 | -86.05 | 7.27 | 303.82 | 11 |
| (0.255, 0.5) | -153.70 | -163.24 | 9.53 | 303.82 | 11 |
| (0.255, 0.75) | -216.95 | -228.51 | 11.56 | 303.82 | 12 |
| (0.255, 1) | -272.78 | -286.14 | 13.36 | 303.82 | 12 |
| (0.255, 1.5) | -372.16 | -388.80 | 16.64 | 303.82 | 12 |
| (0.3775, 0.01) | 27.86 | 21.37 | 6.48 | 316.11 | 11 |
| (0.3775, 0.07125) | 1.92 | -4.33 | 6.25 | 316.11 | 11 |
| (0.3775, 0.1325) | -24.02 | -30.58 | 6.56 | 316.11 | 11 |
| (0.3775, 0.255) | -70.74 | -78.24 | 7.50 | 316.11 | 11 |
| (0.3775, 0.5) | -145.74 | -155.42 | 9.69 | 316.11 | 11 |
| (0.3775, 0.75) | -209.30 | -220.94 | 11.64 | 316.11 | 12 |
| (0.3775, 1) | -265.59 | -279.11 | 13.52 | 316.11 | 12 |
| (0.3775, 1.5) | -366.08 | -382.64 | 16.56 | 316.11 | 12 |
| (0.5, 0.01) | 32.31 | 25.98 | 6.33 | 324.25 | 11 |
| (0.5, 0.07125) | 6.53 | 0.20 | 6.33 | 324.25 | 11 |
| (0.5, 0.1325) | -19.41 | -26.05 | 6.64 | 324.25 | 11 |
| (0.5, 0.255) | -66.13 | -73.70 | 7.58 | 324.25 | 11 |
| (0.5, 0.5) | -141.20 | -151.05 | 9.84 | 324.25 | 11 |
| (0.5, 0.75) | -204.85 | -216.64 | 11.80 | 324.25 | 12 |
| (0.5, 1) | -261.38 | -274.97 | 13.59 | 324.25 | 12 |
| (0.5, 1.5) | -362.41 | -379.05 | 16.64 | 324.25 | 12 |
| (0.75, 0.01) | 34.11 | 28.17 | 5.94 | 333.34 | 11 |
| (0.75, 0.07125) | 8.87 | 2.62 | 6.25 | 333.34 | 11 |
| (0.75, 0.1325) | -16.75 | -23.47 | 6.72 | 333.34 | 11 |
| (0.75, 0.255) | -63.00 | -70.81 | 7.81 | 333.34 | 11 |
| (0.75, 0.5) | -138.08 | -148.08 | 10.00 | 333.34 | 12 |
| (0.75, 0.75) | -201.88 | -213.91 | 12.03 | 333.34 | 12 |
| (0.75, 1) | -258.64 | -272.39 | 13.75 | 333.34 | 12 |
| (0.75, 1.5) | -360.15 | -377.02 | 16.88 | 333.34 | 12 |
| (1, 0.01) | 29.89 | 24.58 | 5.31 | 336.27 | 11 |
| (1, 0.07125) | 5.20 | -0.66 | 5.86 | 336.27 | 11 |
| (1, 0.1325) | -20.03 | -26.52 | 6.48 | 336.27 | 11 |
| (1, 0.255) | -65.66 | -73.39 | 7.73 | 336.27 | 11 |
| (1, 0.5) | -140.27 | -150.27 | 10.00 | 336.26 | 12 |
| (1, 0.75) | -204.21 | -216.09 | 11.87 | 336.27 | 12 |
| (1, 1) | -261.05 | -274.72 | 13.67 | 336.26 | 12 |
| (1, 1.5) | -363.08 | -379.72 | 16.64 | 336.26 | 12 |
| (1.5, 0.01) | 11.84 | 7.70 | 4.14 | 331.33 | 11 |
| (1.5, 0.07125) | -12.06 | -16.99 | 4.92 | 331.33 | 11 |
| (1.5, 0.1325) | -36.52 | -42.30 | 5.78 | 331.33 | 11 |
| (1.5, 0.255) | -80.97 | -88.16 | 7.19 | 331.33 | 11 |
| (1.5, 0.5) | -154.72 | -163.86 | 9.14 | 331.33 | 11 |
| (1.5, 0.75) | -218.33 | -229.19 | 10.86 | 331.33 | 12 |
| (1.5, 1) | -275.31 | -287.65 | 12.34 | 331.33 | 12 |
| (1.5, 1.5) | -378.01 | -392.93 | 14.92 | 331.33 | 12 |

Every point of hold_rising rise_constraint (hold_rise, pairing B). t0 is the reference delay of the DC-start search.

| Point | Written | DC start | Width | t0 from the DC start | Probes |
|---|---|---|---|---|---|
| (0.01, 0.01) | -22.53 | -22.69 | 0.16 | 317.62 | 11 |
| (0.01, 0.07125) | -40.19 | -40.34 | 0.16 | 317.62 | 11 |
| (0.01, 0.1325) | -51.67 | -51.91 | 0.23 | 317.62 | 11 |
| (0.01, 0.255) | -64.48 | -64.72 | 0.23 | 317.62 | 11 |
| (0.01, 0.5) | -73.39 | -73.70 | 0.31 | 317.62 | 11 |
| (0.01, 0.75) | -72.16 | -72.48 | 0.31 | 317.62 | 11 |
| (0.01, 1) | -65.24 | -65.55 | 0.31 | 317.62 | 11 |
| (0.01, 1.5) | -41.30 | -41.62 | 0.31 | 317.62 | 11 |
| (0.07125, 0.01) | -9.87 | -10.03 | 0.16 | 336.38 | 11 |
| (0.07125, 0.07125) | -27.14 | -27.30 | 0.16 | 336.38 | 11 |
| (0.07125, 0.1325) | -38.00 | -38.16 | 0.16 | 336.38 | 11 |
| (0.07125, 0.255) | -49.95 | -50.19 | 0.23 | 336.38 | 11 |
| (0.07125, 0.5) | -58.08 | -58.31 | 0.23 | 336.38 | 11 |
| (0.07125, 0.75) | -56.37 | -56.60 | 0.23 | 336.38 | 11 |
| (0.07125, 1) | -49.19 | -49.50 | 0.31 | 336.38 | 11 |
| (0.07125, 1.5) | -25.22 | -25.54 | 0.31 | 336.38 | 11 |
| (0.1325, 0.01) | -4.01 | -4.17 | 0.16 | 351.67 | 11 |
| (0.1325, 0.07125) | -20.97 | -21.12 | 0.16 | 351.66 | 11 |
| (0.1325, 0.1325) | -31.67 | -31.83 | 0.16 | 351.66 | 11 |
| (0.1325, 0.255) | -43.39 | -43.55 | 0.16 | 351.66 | 11 |
| (0.1325, 0.5) | -51.12 | -51.36 | 0.23 | 351.66 | 11 |
| (0.1325, 0.75) | -49.25 | -49.48 | 0.23 | 351.67 | 11 |
| (0.1325, 1) | -41.99 | -42.22 | 0.23 | 351.66 | 11 |
| (0.1325, 1.5) | -17.77 | -18.01 | 0.23 | 351.66 | 11 |
| (0.255, 0.01) | 0.13 | -0.03 | 0.16 | 370.34 | 11 |
| (0.255, 0.07125) | -16.20 | -16.36 | 0.16 | 370.34 | 11 |
| (0.255, 0.1325) | -26.83 | -26.98 | 0.16 | 370.34 | 11 |
| (0.255, 0.255) | -38.47 | -38.62 | 0.16 | 370.34 | 11 |
| (0.255, 0.5) | -46.12 | -46.28 | 0.16 | 370.34 | 11 |
| (0.255, 0.75) | -44.33 | -44.48 | 0.16 | 370.34 | 11 |
| (0.255, 1) | -37.22 | -37.37 | 0.16 | 370.34 | 11 |
| (0.255, 1.5) | -13.39 | -13.55 | 0.16 | 370.34 | 11 |
| (0.3775, 0.01) | -0.11 | -0.26 | 0.16 | 381.48 | 11 |
| (0.3775, 0.07125) | -16.05 | -16.20 | 0.16 | 381.48 | 11 |
| (0.3775, 0.1325) | -26.59 | -26.75 | 0.16 | 381.48 | 11 |
| (0.3775, 0.255) | -38.23 | -38.39 | 0.16 | 381.47 | 11 |
| (0.3775, 0.5) | -45.97 | -46.12 | 0.16 | 381.48 | 11 |
| (0.3775, 0.75) | -44.41 | -44.48 | 0.08 | 381.48 | 11 |
| (0.3775, 1) | -37.46 | -37.61 | 0.16 | 381.48 | 11 |
| (0.3775, 1.5) | -14.10 | -14.26 | 0.16 | 381.48 | 11 |
| (0.5, 0.01) | -2.76 | -2.84 | 0.08 | 388.59 | 11 |
| (0.5, 0.07125) | -18.39 | -18.47 | 0.08 | 388.59 | 11 |
| (0.5, 0.1325) | -28.78 | -28.94 | 0.16 | 388.59 | 11 |
| (0.5, 0.255) | -40.50 | -40.58 | 0.08 | 388.59 | 11 |
| (0.5, 0.5) | -48.31 | -48.47 | 0.16 | 388.59 | 11 |
| (0.5, 0.75) | -46.83 | -46.99 | 0.16 | 388.59 | 11 |
| (0.5, 1) | -40.19 | -40.27 | 0.08 | 388.59 | 11 |
| (0.5, 1.5) | -17.31 | -17.39 | 0.08 | 388.59 | 11 |
| (0.75, 0.01) | -12.30 | -12.37 | 0.08 | 395.73 | 11 |
| (0.75, 0.07125) | -27.45 | -27.53 | 0.08 | 395.73 | 11 |
| (0.75, 0.1325) | -37.61 | -37.69 | 0.08 | 395.73 | 11 |
| (0.75, 0.255) | -49.41 | -49.48 | 0.08 | 395.73 | 11 |
| (0.75, 0.5) | -57.37 | -57.45 | 0.08 | 395.73 | 11 |
| (0.75, 0.75) | -56.13 | -56.29 | 0.16 | 395.73 | 11 |
| (0.75, 1) | -49.89 | -49.96 | 0.08 | 395.73 | 11 |
| (0.75, 1.5) | -27.95 | -28.02 | 0.08 | 395.73 | 11 |
| (1, 0.01) | -25.26 | -25.34 | 0.08 | 396.71 | 11 |
| (1, 0.07125) | -40.19 | -40.26 | 0.08 | 396.71 | 11 |
| (1, 0.1325) | -50.11 | -50.19 | 0.08 | 396.72 | 11 |
| (1, 0.255) | -61.91 | -61.98 | 0.08 | 396.71 | 11 |
| (1, 0.5) | -70.03 | -70.11 | 0.08 | 396.71 | 11 |
| (1, 0.75) | -69.02 | -69.10 | 0.08 | 396.71 | 11 |
| (1, 1) | -62.94 | -63.02 | 0.08 | 396.71 | 11 |
| (1, 1.5) | -41.71 | -41.79 | 0.08 | 396.71 | 11 |
| (1.5, 0.01) | -57.30 | -57.37 | 0.08 | 387.63 | 11 |
| (1.5, 0.07125) | -71.83 | -71.91 | 0.08 | 387.63 | 11 |
| (1.5, 0.1325) | -81.51 | -81.59 | 0.08 | 387.63 | 11 |
| (1.5, 0.255) | -93.31 | -93.39 | 0.08 | 387.63 | 11 |
| (1.5, 0.5) | -101.67 | -101.75 | 0.08 | 387.63 | 11 |
| (1.5, 0.75) | -100.75 | -100.90 | 0.16 | 387.63 | 11 |
| (1.5, 1) | -94.98 | -95.14 | 0.16 | 387.63 | 11 |
| (1.5, 1.5) | -74.70 | -74.78 | 0.08 | 387.63 | 11 |

Every point of setup_rising fall_constraint (setup_fall, pairing B). t0 is the reference delay of the DC-start search.

| Point | Written | DC start | Width | t0 from the DC start | Probes |
|---|---|---|---|---|---|
| (0.01, 0.01) | 74.05 | 64.05 | 10.00 | 317.62 | 12 |
| (0.01, 0.07125) | 98.58 | 88.58 | 10.00 | 317.63 | 12 |
| (0.01, 0.1325) | 125.38 | 115.38 | 10.00 | 317.63 | 12 |
| (0.01, 0.255) | 178.43 | 167.88 | 10.55 | 317.63 | 12 |
| (0.01, 0.5) | 268.19 | 255.61 | 12.58 | 317.63 | 12 |
| (0.01, 0.75) | 343.62 | 329.32 | 14.30 | 317.63 | 12 |
| (0.01, 1) | 409.28 | 394.12 | 15.16 | 317.63 | 12 |
| (0.01, 1.5) | 523.57 | 508.18 | 15.39 | 317.63 | 12 |
| (0.07125, 0.01) | 58.51 | 47.88 | 10.63 | 336.39 | 12 |
| (0.07125, 0.07125) | 83.04 | 72.26 | 10.78 | 336.39 | 12 |
| (0.07125, 0.1325) | 109.91 | 99.13 | 10.78 | 336.39 | 12 |
| (0.07125, 0.255) | 162.65 | 151.32 | 11.33 | 336.39 | 12 |
| (0.07125, 0.5) | 251.86 | 238.82 | 13.05 | 336.39 | 12 |
| (0.07125, 0.75) | 327.20 | 312.51 | 14.69 | 336.39 | 12 |
| (0.07125, 1) | 393.24 | 377.46 | 15.78 | 336.39 | 12 |
| (0.07125, 1.5) | 508.52 | 491.96 | 16.56 | 336.39 | 12 |
| (0.1325, 0.01) | 47.41 | 36.47 | 10.94 | 351.67 | 12 |
| (0.1325, 0.07125) | 71.71 | 60.69 | 11.02 | 351.67 | 12 |
| (0.1325, 0.1325) | 98.43 | 87.33 | 11.09 | 351.67 | 12 |
| (0.1325, 0.255) | 150.77 | 138.90 | 11.87 | 351.68 | 12 |
| (0.1325, 0.5) | 239.52 | 226.01 | 13.52 | 351.67 | 12 |
| (0.1325, 0.75) | 314.69 | 299.69 | 15.00 | 351.68 | 12 |
| (0.1325, 1) | 380.96 | 364.71 | 16.25 | 351.68 | 12 |
| (0.1325, 1.5) | 497.39 | 479.58 | 17.81 | 351.68 | 12 |
| (0.255, 0.01) | 34.05 | 22.65 | 11.41 | 370.34 | 12 |
| (0.255, 0.07125) | 58.43 | 47.18 | 11.25 | 370.34 | 12 |
| (0.255, 0.1325) | 84.99 | 73.74 | 11.25 | 370.34 | 12 |
| (0.255, 0.255) | 136.63 | 124.60 | 12.03 | 370.34 | 12 |
| (0.255, 0.5) | 224.60 | 210.77 | 13.83 | 370.34 | 12 |
| (0.255, 0.75) | 299.52 | 284.13 | 15.39 | 370.34 | 12 |
| (0.255, 1) | 365.92 | 349.20 | 16.72 | 370.34 | 12 |
| (0.255, 1.5) | 483.19 | 464.44 | 18.75 | 370.35 | 12 |
| (0.3775, 0.01) | 26.32 | 14.60 | 11.72 | 381.47 | 12 |
| (0.3775, 0.07125) | 51.01 | 39.60 | 11.41 | 381.47 | 12 |
| (0.3775, 0.1325) | 77.65 | 66.16 | 11.48 | 381.47 | 12 |
| (0.3775, 0.255) | 128.66 | 116.63 | 12.03 | 381.47 | 12 |
| (0.3775, 0.5) | 216.08 | 202.26 | 13.83 | 381.47 | 12 |
| (0.3775, 0.75) | 290.91 | 275.37 | 15.55 | 381.47 | 12 |
| (0.3775, 1) | 357.31 | 340.35 | 16.95 | 381.47 | 12 |
| (0.3775, 1.5) | 474.78 | 455.64 | 19.14 | 381.47 | 12 |
| (0.5, 0.01) | 21.86 | 9.99 | 11.88 | 388.57 | 12 |
| (0.5, 0.07125) | 46.86 | 35.30 | 11.56 | 388.57 | 12 |
| (0.5, 0.1325) | 73.51 | 61.94 | 11.56 | 388.57 | 12 |
| (0.5, 0.255) | 124.29 | 112.18 | 12.11 | 388.57 | 12 |
| (0.5, 0.5) | 211.24 | 197.33 | 13.91 | 388.57 | 12 |
| (0.5, 0.75) | 285.83 | 270.28 | 15.55 | 388.57 | 12 |
| (0.5, 1) | 352.13 | 335.18 | 16.95 | 388.58 | 12 |
| (0.5, 1.5) | 469.82 | 450.53 | 19.30 | 388.58 | 12 |
| (0.75, 0.01) | 19.29 | 7.41 | 11.88 | 395.68 | 12 |
| (0.75, 0.07125) | 44.68 | 32.96 | 11.72 | 395.68 | 12 |
| (0.75, 0.1325) | 71.40 | 59.68 | 11.72 | 395.68 | 12 |
| (0.75, 0.255) | 121.71 | 109.60 | 12.11 | 395.68 | 12 |
| (0.75, 0.5) | 208.11 | 194.36 | 13.75 | 395.69 | 12 |
| (0.75, 0.75) | 282.30 | 266.91 | 15.39 | 395.69 | 12 |
| (0.75, 1) | 348.44 | 331.56 | 16.88 | 395.69 | 12 |
| (0.75, 1.5) | 466.11 | 446.81 | 19.30 | 395.69 | 12 |
| (1, 0.01) | 22.49 | 10.77 | 11.72 | 396.64 | 12 |
| (1, 0.07125) | 47.96 | 36.32 | 11.64 | 396.64 | 12 |
| (1, 0.1325) | 74.68 | 62.96 | 11.72 | 396.64 | 12 |
| (1, 0.255) | 124.68 | 112.49 | 12.19 | 396.64 | 12 |
| (1, 0.5) | 210.61 | 196.94 | 13.67 | 396.65 | 12 |
| (1, 0.75) | 284.63 | 269.40 | 15.23 | 396.65 | 12 |
| (1, 1) | 350.61 | 333.89 | 16.72 | 396.66 | 12 |
| (1, 1.5) | 468.18 | 449.04 | 19.14 | 396.66 | 12 |
| (1.5, 0.01) | 39.60 | 28.27 | 11.33 | 387.51 | 12 |
| (1.5, 0.07125) | 64.83 | 53.51 | 11.33 | 387.51 | 12 |
| (1.5, 0.1325) | 91.40 | 79.91 | 11.48 | 387.51 | 12 |
| (1.5, 0.255) | 140.61 | 128.58 | 12.03 | 387.51 | 12 |
| (1.5, 0.5) | 225.69 | 212.26 | 13.44 | 387.52 | 12 |
| (1.5, 0.75) | 299.38 | 284.46 | 14.92 | 387.52 | 12 |
| (1.5, 1) | 365.26 | 348.93 | 16.33 | 387.53 | 12 |
| (1.5, 1.5) | 482.79 | 464.04 | 18.75 | 387.53 | 12 |

Every point of setup_rising rise_constraint (setup_rise, pairing A). t0 is the reference delay of the DC-start search.

| Point | Written | DC start | Width | t0 from the DC start | Probes |
|---|---|---|---|---|---|
| (0.01, 0.01) | 47.89 | 47.11 | 0.78 | 249.32 | 11 |
| (0.01, 0.07125) | 65.55 | 64.77 | 0.78 | 249.32 | 11 |
| (0.01, 0.1325) | 79.22 | 78.44 | 0.78 | 249.30 | 11 |
| (0.01, 0.255) | 96.17 | 95.39 | 0.78 | 249.28 | 11 |
| (0.01, 0.5) | 111.72 | 111.09 | 0.62 | 249.23 | 11 |
| (0.01, 0.75) | 116.18 | 115.47 | 0.70 | 249.19 | 11 |
| (0.01, 1) | 114.46 | 113.76 | 0.70 | 249.17 | 11 |
| (0.01, 1.5) | 100.10 | 99.47 | 0.62 | 249.12 | 11 |
| (0.07125, 0.01) | 29.53 | 28.98 | 0.55 | 268.50 | 11 |
| (0.07125, 0.07125) | 47.34 | 46.80 | 0.55 | 268.50 | 11 |
| (0.07125, 0.1325) | 60.39 | 59.84 | 0.55 | 268.49 | 11 |
| (0.07125, 0.255) | 76.48 | 75.86 | 0.62 | 268.46 | 11 |
| (0.07125, 0.5) | 91.41 | 90.78 | 0.62 | 268.42 | 11 |
| (0.07125, 0.75) | 95.54 | 94.84 | 0.70 | 268.38 | 11 |
| (0.07125, 1) | 93.58 | 92.95 | 0.62 | 268.35 | 11 |
| (0.07125, 1.5) | 78.87 | 78.33 | 0.55 | 268.31 | 11 |
| (0.1325, 0.01) | 20.94 | 20.63 | 0.31 | 284.53 | 11 |
| (0.1325, 0.07125) | 38.52 | 38.13 | 0.39 | 284.54 | 11 |
| (0.1325, 0.1325) | 50.78 | 50.39 | 0.39 | 284.52 | 11 |
| (0.1325, 0.255) | 65.63 | 65.23 | 0.39 | 284.50 | 11 |
| (0.1325, 0.5) | 79.06 | 78.59 | 0.47 | 284.46 | 11 |
| (0.1325, 0.75) | 82.31 | 81.76 | 0.55 | 284.42 | 11 |
| (0.1325, 1) | 79.77 | 79.30 | 0.47 | 284.40 | 11 |
| (0.1325, 1.5) | 64.54 | 64.07 | 0.47 | 284.36 | 11 |
| (0.255, 0.01) | 15.31 | 15.08 | 0.23 | 304.58 | 11 |
| (0.255, 0.07125) | 32.42 | 32.11 | 0.31 | 304.58 | 11 |
| (0.255, 0.1325) | 44.14 | 43.83 | 0.31 | 304.57 | 11 |
| (0.255, 0.255) | 58.13 | 57.81 | 0.31 | 304.56 | 11 |
| (0.255, 0.5) | 70.16 | 69.77 | 0.39 | 304.53 | 11 |
| (0.255, 0.75) | 72.04 | 71.73 | 0.31 | 304.50 | 11 |
| (0.255, 1) | 68.46 | 68.15 | 0.31 | 304.48 | 11 |
| (0.255, 1.5) | 51.69 | 51.30 | 0.39 | 304.45 | 11 |
| (0.3775, 0.01) | 15.08 | 14.84 | 0.23 | 316.75 | 11 |
| (0.3775, 0.07125) | 31.72 | 31.48 | 0.23 | 316.75 | 11 |
| (0.3775, 0.1325) | 43.20 | 42.97 | 0.23 | 316.75 | 11 |
| (0.3775, 0.255) | 56.95 | 56.64 | 0.31 | 316.74 | 11 |
| (0.3775, 0.5) | 68.44 | 68.13 | 0.31 | 316.72 | 11 |
| (0.3775, 0.75) | 70.00 | 69.69 | 0.31 | 316.70 | 11 |
| (0.3775, 1) | 66.02 | 65.70 | 0.31 | 316.68 | 11 |
| (0.3775, 1.5) | 48.05 | 47.73 | 0.31 | 316.66 | 11 |
| (0.5, 0.01) | 17.34 | 17.11 | 0.23 | 324.79 | 11 |
| (0.5, 0.07125) | 33.75 | 33.44 | 0.31 | 324.79 | 11 |
| (0.5, 0.1325) | 45.00 | 44.69 | 0.31 | 324.78 | 11 |
| (0.5, 0.255) | 58.52 | 58.28 | 0.23 | 324.78 | 11 |
| (0.5, 0.5) | 69.77 | 69.45 | 0.31 | 324.77 | 11 |
| (0.5, 0.75) | 71.25 | 70.93 | 0.31 | 324.75 | 11 |
| (0.5, 1) | 67.18 | 66.87 | 0.31 | 324.74 | 11 |
| (0.5, 1.5) | 48.97 | 48.65 | 0.31 | 324.73 | 11 |
| (0.75, 0.01) | 26.48 | 26.25 | 0.23 | 333.69 | 11 |
| (0.75, 0.07125) | 42.34 | 42.03 | 0.31 | 333.69 | 11 |
| (0.75, 0.1325) | 53.20 | 52.97 | 0.23 | 333.69 | 11 |
| (0.75, 0.255) | 66.64 | 66.33 | 0.31 | 333.69 | 11 |
| (0.75, 0.5) | 77.50 | 77.19 | 0.31 | 333.69 | 11 |
| (0.75, 0.75) | 78.97 | 78.66 | 0.31 | 333.68 | 11 |
| (0.75, 1) | 74.98 | 74.66 | 0.31 | 333.68 | 11 |
| (0.75, 1.5) | 56.98 | 56.67 | 0.31 | 333.68 | 11 |
| (1, 0.01) | 39.22 | 38.91 | 0.31 | 336.46 | 11 |
| (1, 0.07125) | 54.77 | 54.45 | 0.31 | 336.45 | 11 |
| (1, 0.1325) | 65.39 | 65.08 | 0.31 | 336.46 | 11 |
| (1, 0.255) | 78.59 | 78.20 | 0.39 | 336.46 | 11 |
| (1, 0.5) | 89.30 | 88.91 | 0.39 | 336.47 | 11 |
| (1, 0.75) | 90.69 | 90.30 | 0.39 | 336.47 | 11 |
| (1, 1) | 86.84 | 86.45 | 0.39 | 336.47 | 11 |
| (1, 1.5) | 69.31 | 69.00 | 0.31 | 336.47 | 11 |
| (1.5, 0.01) | 71.09 | 70.70 | 0.39 | 331.26 | 11 |
| (1.5, 0.07125) | 86.17 | 85.78 | 0.39 | 331.26 | 11 |
| (1.5, 0.1325) | 96.41 | 96.02 | 0.39 | 331.26 | 11 |
| (1.5, 0.255) | 109.38 | 108.91 | 0.47 | 331.27 | 11 |
| (1.5, 0.5) | 119.69 | 119.22 | 0.47 | 331.29 | 11 |
| (1.5, 0.75) | 121.07 | 120.52 | 0.55 | 331.31 | 11 |
| (1.5, 1) | 117.37 | 116.83 | 0.55 | 331.32 | 11 |
| (1.5, 1.5) | 100.69 | 100.22 | 0.47 | 331.33 | 11 |

The node whose voltage at the clock edge moved most between F and 8 F is a_1270_413 (pairing A at (0.5, 0.5) ns), at 0.7707 V with the other data edge at F and 0.6957 V with it at 8 F. The table gives the node that moved most at each point read, with F in ns, voltages in V and the move in mV.

| Pairing | Point | F | Node | At F | At 8 F | Move |
|---|---|---|---|---|---|---|
| A | (0.5, 0.5) | 2.8 | a_1270_413 | 0.7707 | 0.6957 | -75.1 |
| B | (0.5, 0.5) | 2.8 | a_1217_47 | 1.3210 | 1.3672 | +46.3 |

### Budget

The budget below was measured in the same run.

| Figure | Value |
|---|---|
| Probes per independent search, min, median, max of 288 | 10, 10, 17 |
| Probes per relaxed-skew search, min, median, max of 144 | 3, 3, 6 |
| Time per probe of the independent searches at (1.5 ns, 1.5 ns) | 0.56 s |
| Probes per closed-phase hold search with its t0, min, median, max of 144 | 11, 11, 11 |
| Time per probe of the closed-phase hold searches, over every grid point | 0.57 s |
| Probes per contour search (sweeps, fill and pair), min, median, max of 74 | 9, 14, 17 |
| Time per probe of the contour searches at the study point (reltol 5e-06, chgtol 5e-19) | 1.52 s |
| Job wall time | 5698.6 s |

The time per probe below was measured in the same run on the same five skews around the independent setup of pairing A at the largest grid point. The old settings are those of the first landing: ngspice's default tolerances with TMAX at the fixed step. The new ones are reltol 0.0001, chgtol 1e-17, trtol 1.0 and an adaptive step with TMAX 100.00 ps.

| Pin | Point | Old settings | New settings | Old over new |
|---|---|---|---|---|
| D | (1.5 ns, 1.5 ns) | 3.78 s | 0.50 s | 7.6 |

## Kit comparison

itwin's own computation below interpolates the kit's table bilinearly at every written entry of every written table and gives the median of the relative errors `|itwin - kit| / |kit|` in percent. Delays cover cell_rise, cell_fall, rise_transition and fall_transition. The constraint entries are those of the written libraries `lib/ff_n40C_1v95/sky130_fd_sc_hd__dfbbn_1.lib`, `lib/ff_n40C_1v95/sky130_fd_sc_hd__dfrtp_4.lib`, on their own grids, which signoff also reads.

| Cell | Constraint entries | Constraint median (%) | Delay entries | Delay median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfbbn_1 | 400 | 19.3 | 392 | 18.3 |
| sky130_fd_sc_hd__dfrtp_4 | 288 | 15.4 | 196 | 15.3 |
| All cells | 688 | 18.3 | 588 | 16.7 |

At ff_n40C_1v95 these medians are findings, not gates, because the locked specification marks the corner unlike the kit (the ff models here give dfrtp_4 clock-to-Q delays and transitions a median 14% off the kit ff tables, while tt agrees to a median of 2.8%).
