# Dependent setup and hold at tt_025C_1v80

This report gives the setup and hold of each cell at its study point, measured independently and dependently on the extracted netlist and on the plain kit netlist. It was written by `itwin study --corners tt_025C_1v80 ff_n40C_1v95` from the result files of the runs named below.

## sky130_fd_sc_hd__dfrtp_4

The values of this cell were measured by the run below.

| Run | Value |
|---|---|
| Command | `itwin characterise --cells sky130_fd_sc_hd__dfrtp_4 --corners tt_025C_1v80 --jobs 1 --no-liberty --build build --netlists build/extracted --cells-file cells.toml --study --workers 2` |
| Commit | 2dda2d697b83 |
| Started | 2026-12-20T20:50:08Z |
| Finished | 2026-12-20T21:36:13Z |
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
| (0.01, 1.5) slowest data transition | A | independent | hold | -483.53 | -483.60 | -0.025 |  | pass |
| (0.07125, 1.5) slowest data transition | A | independent | setup | 238.09 | 238.05 | -0.006 |  | pass |
| (0.07125, 1.5) slowest data transition | A | independent | hold | -469.46 | -469.48 | -0.013 |  | pass |
| (0.1325, 1.5) slowest data transition | A | independent | setup | 216.99 | 216.96 | -0.006 |  | pass |
| (0.1325, 1.5) slowest data transition | A | independent | hold | -459.34 | -459.40 | -0.019 |  | pass |
| (0.255, 1.5) slowest data transition | A | independent | setup | 190.78 | 190.75 | +0.000 |  | pass |
| (0.255, 1.5) slowest data transition | A | independent | hold | -438.64 | -438.65 | +0.000 |  | pass |
| (0.3775, 1.5) slowest data transition | A | independent | setup | 175.94 | 175.90 | -0.006 |  | pass |
| (0.3775, 1.5) slowest data transition | A | independent | hold | -420.99 | -421.04 | -0.025 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | setup | 166.45 | 166.37 | +0.000 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | hold | -406.39 | -406.40 | -0.025 |  | pass |
| (0.75, 1.5) slowest data transition | A | independent | setup | 155.08 | 155.06 | +0.000 |  | pass |
| (0.75, 1.5) slowest data transition | A | independent | hold | -383.03 | -383.09 | -0.031 |  | pass |
| (1, 1.5) slowest data transition | A | independent | setup | 150.05 | 150.00 | -0.013 |  | pass |
| (1, 1.5) slowest data transition | A | independent | hold | -365.99 | -366.02 | -0.031 |  | pass |
| (1.25, 1.5) slowest data transition | A | independent | setup | 148.80 | 148.75 | -0.006 |  | pass |
| (1.25, 1.5) slowest data transition | A | independent | hold | -353.32 | -353.33 | -0.031 |  | pass |
| (1.5, 1.5) largest grid point | A | independent | setup | 150.19 | 150.19 | -0.006 | 0.006 | pass |
| (1.5, 1.5) largest grid point | A | independent | hold | -343.83 | -343.85 | -0.031 | 0.031 | pass |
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
| Time per probe of the independent searches at (1.5 ns, 1.5 ns) | 0.55 s |
| Probes per contour search (sweeps, fill and pair), min, median, max of 74 | 9, 14, 18 |
| Time per probe of the contour searches at the study point (reltol 5e-06, chgtol 5e-19) | 1.79 s |
| Job wall time | 2764.9 s |

The time per probe below was measured in the same run on the same five skews around the independent setup of pairing A at the largest grid point. The old settings are those of the first landing: ngspice's default tolerances with TMAX at the fixed step. The new ones are reltol 0.0001, chgtol 1e-17, trtol 1.0 and an adaptive step with TMAX 100.00 ps.

| Pin | Point | Old settings | New settings | Old over new |
|---|---|---|---|---|
| D | (1.5 ns, 1.5 ns) | 3.05 s | 0.43 s | 7.2 |

## Kit comparison

itwin's own computation below interpolates the kit's table bilinearly at every written entry of every written table and gives the median of the relative errors `|itwin - kit| / |kit|` in percent. Delays cover cell_rise, cell_fall, rise_transition and fall_transition. The constraint entries are those of the written libraries `lib/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4.lib`, on their own grids, which signoff also reads.

| Cell | Constraint entries | Constraint median (%) | Delay entries | Delay median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 320 | 14.3 | 196 | 3.2 |

| Constraint median | Value (%) |
|---|---|
| Signoff (kit_median_error_tt_025C_1v80_constraints_pct) | 14.3 |
| itwin's own computation | 14.3 |
