# Dependent setup and hold at tt_025C_1v80

This report gives the setup and hold of each cell at its study point, measured independently and dependently on the extracted netlist and on the plain kit netlist. It was written by `itwin study` from the result files of the runs named below.

## sky130_fd_sc_hd__dfrtp_4

The values of this cell were measured by the run below.

| Run | Value |
|---|---|
| Command | `itwin characterise --cells sky130_fd_sc_hd__dfrtp_4 --corners tt_025C_1v80 --jobs 1 --no-liberty --build build --netlists build/extracted --cells-file cells.toml --study --workers 2` |
| Commit | eb23d259d35d |
| Started | 2026-12-20T13:09:48Z |
| Finished | 2026-12-20T13:52:58Z |
| Cores | 8 |

### Pin D

The study point of pin D is the centre point of the kit's constraint grid, a clock transition of 0.5 ns and a data transition of 0.5 ns.

The table below follows Table 1 of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" (Section IV). Pairing A gives setup_rise and hold_fall, pairing B gives setup_fall and hold_rise. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|---|
| hold_fall | A | -128.95 | 418.65 | -166.58 | 419.86 |
| hold_rise | B | -75.49 | 502.92 | -67.59 | 452.03 |
| setup_fall | B | 222.62 | 980.35 | 217.16 | 761.84 |
| setup_rise | A | 104.07 | 584.75 | 78.53 | 588.43 |

The independent searches held the other edge at F, at least R and a full data ramp beyond every probe of the searched edge, and t0 was simulated with both edges at F. The dependent setup was searched with the hold edge at the independent hold, and the dependent hold with the setup edge at the independent setup. Each dependent search used its own reference delay, recomputed with that edge in place and the searched edge a full data ramp beyond it. Values are in ps.

| Pairing | Netlist | Relaxed skew R | Fixed edge F | t0 at F | t0 of dependent setup | t0 of dependent hold |
|---|---|---|---|---|---|---|
| A | extracted | 833.33 | 2800.00 | 499.66 | 549.48 | 549.34 |
| A | plain | 833.33 | 2800.00 | 308.96 | 339.82 | 339.77 |
| B | extracted | 1666.67 | 2800.00 | 590.76 | 649.38 | 649.61 |
| B | plain | 833.33 | 2800.00 | 368.62 | 405.08 | 405.31 |

The sums follow Table 2 of the same section. Values are in ps.

| Sum | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|
| hold_fall + setup_rise | -24.88 | 1003.40 | -88.06 | 1008.29 |
| hold_rise + setup_fall | 147.13 | 1483.27 | 149.57 | 1213.87 |

#### Margin sweeps and the least setup plus hold sum

The margin sweeps follow Section IV of "Methodology of calculating dependent timing constraints for libraries of standard digital cells". In the Dependent-Setup mode the hold edge is placed at the independent hold plus a margin and the setup is searched; in the Dependent-Hold mode the setup edge is placed at the independent setup plus a margin and the hold is searched. Every search is judged against t0 at F, as the independent ones are, so every result is a point of the same setup-hold contour. The plain dependent values above are judged against a reference recomputed with the restrained edge in place, so they do not lie on it.

The first margin is 1 ps per ns of full data ramp and at least 1 ps, 1.00 ps here. It doubles at most 10 times, until a doubling moves the result by less than 1 ps. Around the step with the least sum, 7 more contour points of each mode fill the contour between that step's two neighbours. A hyperbola is fitted there to the sum against the difference of hold and setup, and the least sum is taken where the contour's slope is -1. The least-sum pair is the contour point searched at the fitted value of the restrained edge. A direct run in that search's window must pass at the pair and fail with either edge 3 ps short.

The table below gives the values at the least-sum step of each mode and the least-sum pair, beside the independent and dependent values as in Table 1. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Dependent-Setup least step | Dependent-Hold least step | Least-sum pair |
|---|---|---|---|---|---|---|
| hold_fall | A | -128.95 | 418.65 | -0.95 | 73.18 | 14.45 |
| hold_rise | B | -75.49 | 502.92 | 52.51 | 122.46 | 64.79 |
| setup_fall | B | 222.62 | 980.35 | 544.27 | 478.62 | 531.24 |
| setup_rise | A | 104.07 | 584.75 | 432.07 | 360.07 | 416.19 |

The sums as in Table 2. Values are in ps.

| Sum | Independent | Dependent | Dependent-Setup least step | Dependent-Hold least step | Least-sum pair |
|---|---|---|---|---|---|
| hold_fall + setup_rise | -24.88 | 1003.40 | 431.12 | 433.25 | 430.64 |
| hold_rise + setup_fall | 147.13 | 1483.27 | 596.78 | 601.07 | 596.02 |

The contour searches run with the tighter settings of the dependent searches (reltol 5e-06, chgtol 5e-19), so t0 and the independent setup and hold are simulated again with those settings at the study point, and the margins are added to those values. Values are in ps.

| Pairing | t0 at F | t0 for the contour | Independent setup | Setup for the contour | Independent hold | Hold for the contour |
|---|---|---|---|---|---|---|
| A | 499.66 | 499.64 | 104.07 | 104.07 | -128.95 | -128.95 |
| B | 590.76 | 590.74 | 222.62 | 222.62 | -75.49 | -75.49 |

Each sweep stops where a doubling moves its result by less than 1 ps (settled) or after its last doubling (cap). A sweep that stopped at its cap is not converged, whatever its last result. The last result is also given as its distance from the independent value of its own edge. Values are in ps.

| Pairing | Mode | Margins | Stopped at | Last move | Last result from independent | Least-sum margin | Least sum |
|---|---|---|---|---|---|---|---|
| A | Dependent-Setup | 11 | cap of 10 doublings | 24.80 | -0.01 | 128.00 | 431.12 |
| A | Dependent-Hold | 11 | settled | 0.72 | -0.01 | 256.00 | 433.25 |
| B | Dependent-Setup | 11 | cap of 10 doublings | 26.81 | -0.01 | 128.00 | 596.78 |
| B | Dependent-Hold | 11 | cap of 10 doublings | 30.69 | 0.12 | 256.00 | 601.07 |

The steps of pairing A. Values are in ps.

| Mode | Margin | Setup | Hold | Sum | Probes |
|---|---|---|---|---|---|
| Dependent-Setup | 1.00 | 602.01 | -127.95 | 474.06 | 17 |
| Dependent-Setup | 2.00 | 598.23 | -126.95 | 471.27 | 16 |
| Dependent-Setup | 4.00 | 592.67 | -124.95 | 467.72 | 10 |
| Dependent-Setup | 8.00 | 584.44 | -120.95 | 463.49 | 10 |
| Dependent-Setup | 16.00 | 571.56 | -112.95 | 458.60 | 11 |
| Dependent-Setup | 32.00 | 548.96 | -96.95 | 452.01 | 12 |
| Dependent-Setup | 64.00 | 507.19 | -64.95 | 442.24 | 12 |
| Dependent-Setup | 128.00 | 432.07 | -0.95 | 431.12 | 13 |
| Dependent-Setup | 256.00 | 311.62 | 127.05 | 438.66 | 14 |
| Dependent-Setup | 512.00 | 128.86 | 383.05 | 511.90 | 15 |
| Dependent-Setup | 1024.00 | 104.06 | 895.05 | 999.10 | 12 |
| Dependent-Hold | 1.00 | 105.07 | 473.09 | 578.16 | 17 |
| Dependent-Hold | 2.00 | 106.07 | 461.28 | 567.35 | 16 |
| Dependent-Hold | 4.00 | 108.07 | 446.87 | 554.93 | 11 |
| Dependent-Hold | 8.00 | 112.07 | 428.62 | 540.69 | 12 |
| Dependent-Hold | 16.00 | 120.07 | 403.88 | 523.95 | 12 |
| Dependent-Hold | 32.00 | 136.07 | 368.08 | 504.15 | 12 |
| Dependent-Hold | 64.00 | 168.07 | 313.22 | 481.28 | 13 |
| Dependent-Hold | 128.00 | 232.07 | 224.05 | 456.12 | 14 |
| Dependent-Hold | 256.00 | 360.07 | 73.18 | 433.25 | 14 |
| Dependent-Hold | 512.00 | 616.07 | -129.68 | 486.39 | 15 |
| Dependent-Hold | 1024.00 | 1128.07 | -128.96 | 999.11 | 10 |

The steps of pairing B. Values are in ps.

| Mode | Margin | Setup | Hold | Sum | Probes |
|---|---|---|---|---|---|
| Dependent-Setup | 1.00 | 1048.57 | -74.49 | 974.09 | 17 |
| Dependent-Setup | 2.00 | 987.14 | -73.49 | 913.65 | 17 |
| Dependent-Setup | 4.00 | 924.73 | -71.49 | 853.24 | 14 |
| Dependent-Setup | 8.00 | 861.13 | -67.49 | 793.65 | 14 |
| Dependent-Setup | 16.00 | 796.92 | -59.49 | 737.43 | 14 |
| Dependent-Setup | 32.00 | 730.69 | -43.49 | 687.20 | 14 |
| Dependent-Setup | 64.00 | 648.51 | -11.49 | 637.02 | 14 |
| Dependent-Setup | 128.00 | 544.27 | 52.51 | 596.78 | 14 |
| Dependent-Setup | 256.00 | 427.93 | 180.51 | 608.44 | 15 |
| Dependent-Setup | 512.00 | 249.41 | 436.51 | 685.92 | 15 |
| Dependent-Setup | 1024.00 | 222.61 | 948.51 | 1171.12 | 12 |
| Dependent-Hold | 1.00 | 223.62 | 562.09 | 785.71 | 17 |
| Dependent-Hold | 2.00 | 224.62 | 546.76 | 771.37 | 16 |
| Dependent-Hold | 4.00 | 226.62 | 526.03 | 752.65 | 12 |
| Dependent-Hold | 8.00 | 230.62 | 499.59 | 730.20 | 12 |
| Dependent-Hold | 16.00 | 238.62 | 466.96 | 705.57 | 13 |
| Dependent-Hold | 32.00 | 254.62 | 424.32 | 678.93 | 13 |
| Dependent-Hold | 64.00 | 286.62 | 364.92 | 651.53 | 13 |
| Dependent-Hold | 128.00 | 350.62 | 274.18 | 624.80 | 14 |
| Dependent-Hold | 256.00 | 478.62 | 122.46 | 601.07 | 14 |
| Dependent-Hold | 512.00 | 734.62 | -44.67 | 689.95 | 15 |
| Dependent-Hold | 1024.00 | 1246.62 | -75.36 | 1171.25 | 12 |

The least-sum pair of each pairing, the fit it came from and the direct run. The searched edge is the one searched at the pair. The fit is made over the window and again over the 9 points nearest its least, and both counts of points and rms residuals are given. The least measured sum is the least of every sweep and contour point, each of which lies up to the 0.1 ps search tolerance beyond the contour. The hold span is where the fitted sum stays within 1 ps of its least, so a split between setup and hold anywhere in it gives nearly the same sum. Values are in ps.

| Pairing | Setup | Hold | Sum | Searched edge | Fitted setup | Fitted hold | Fitted sum | Least measured sum | Fit points, window and local | Fit rms, window and local | Hold span within 1 ps | Direct run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 416.19 | 14.45 | 430.64 | setup | 416.19 | 14.45 | 430.64 | 430.69 | 18, 9 | 0.09, 0.02 | -7.4 to 46.9 | pass |
| B | 531.24 | 64.79 | 596.02 | setup | 531.30 | 64.79 | 596.09 | 596.12 | 18, 9 | 0.21, 0.02 | 50.3 to 84.7 | pass |

Pairing A: the sums against margin (as Figures 9 and 10) and the contour with the kit's pair marked.

![sums of pairing A](dfrtp_4_D_A_sums.png)

![contour of pairing A](dfrtp_4_D_A_contour.png)

Pairing B: the sums against margin (as Figures 9 and 10) and the contour with the kit's pair marked.

![sums of pairing B](dfrtp_4_D_B_sums.png)

![contour of pairing B](dfrtp_4_D_B_contour.png)

Each checked value was searched again to 0.01 ps from 0.2 ps either side of it (baseline). The relaxation check doubled the distance of the relaxed edge (F, or the relaxed end of a dependent search) and simulated its reference again; the convergence check made every integrator knob twice as tight (TMAX, reltol, chgtol). Each must move the value by less than 0.05 ps. Values are in ps.

| Point (ns) | Pairing | Mode | Edge | Value | Baseline | Relaxation moved | Convergence moved | Result |
|---|---|---|---|---|---|---|---|---|
| (0.5, 0.5) study point | A | independent | setup | 104.07 | 104.01 | 0.006 | 0.006 | pass |
| (0.5, 0.5) study point | A | independent | hold | -128.95 | -129.01 | 0.025 | 0.000 | pass |
| (0.5, 0.5) study point | A | dependent | setup | 584.75 | 584.71 | 0.006 | 0.000 | pass |
| (0.5, 0.5) study point | A | dependent | hold | 418.65 | 418.57 | 0.012 | 0.000 | pass |
| (0.01, 1.5) slowest data transition | A | independent | setup | 262.37 | 262.35 | 0.006 |  | pass |
| (0.01, 1.5) slowest data transition | A | independent | hold | -483.58 | -483.60 | 0.025 |  | pass |
| (0.07125, 1.5) slowest data transition | A | independent | setup | 238.11 | 238.05 | 0.000 |  | pass |
| (0.07125, 1.5) slowest data transition | A | independent | hold | -469.43 | -469.48 | 0.006 |  | pass |
| (0.1325, 1.5) slowest data transition | A | independent | setup | 217.02 | 216.96 | 0.006 |  | pass |
| (0.1325, 1.5) slowest data transition | A | independent | hold | -459.39 | -459.39 | 0.025 |  | pass |
| (0.255, 1.5) slowest data transition | A | independent | setup | 190.81 | 190.75 | 0.000 |  | pass |
| (0.255, 1.5) slowest data transition | A | independent | hold | -438.62 | -438.64 | 0.006 |  | pass |
| (0.3775, 1.5) slowest data transition | A | independent | setup | 175.97 | 175.90 | 0.006 |  | pass |
| (0.3775, 1.5) slowest data transition | A | independent | hold | -420.97 | -421.04 | 0.025 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | setup | 166.39 | 166.37 | 0.000 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | hold | -406.35 | -406.40 | 0.031 |  | pass |
| (0.75, 1.5) slowest data transition | A | independent | setup | 155.10 | 155.06 | 0.006 |  | pass |
| (0.75, 1.5) slowest data transition | A | independent | hold | -383.08 | -383.09 | 0.019 |  | pass |
| (1, 1.5) slowest data transition | A | independent | setup | 150.00 | 149.99 | 0.006 |  | pass |
| (1, 1.5) slowest data transition | A | independent | hold | -365.96 | -366.03 | 0.019 |  | pass |
| (1.25, 1.5) slowest data transition | A | independent | setup | 148.82 | 148.75 | 0.000 |  | pass |
| (1.25, 1.5) slowest data transition | A | independent | hold | -353.29 | -353.32 | 0.031 |  | pass |
| (1.5, 1.5) largest grid point | A | independent | setup | 150.22 | 150.19 | 0.006 | 0.006 | pass |
| (1.5, 1.5) largest grid point | A | independent | hold | -343.80 | -343.85 | 0.038 | 0.031 | pass |
| (0.5, 0.5) study point | B | independent | setup | 222.62 | 222.58 | 0.000 | 0.000 | pass |
| (0.5, 0.5) study point | B | independent | hold | -75.49 | -75.53 | 0.000 | 0.006 | pass |
| (0.5, 0.5) study point | B | dependent | setup | 980.35 | 980.34 | 0.000 | 0.013 | pass |
| (0.5, 0.5) study point | B | dependent | hold | 502.92 | 502.84 | 0.000 | 0.000 | pass |
| (0.01, 1.5) slowest data transition | B | independent | setup | 664.21 | 664.16 | 0.000 |  | pass |
| (0.01, 1.5) slowest data transition | B | independent | hold | -190.57 | -190.61 | 0.006 |  | pass |
| (0.07125, 1.5) slowest data transition | B | independent | setup | 641.18 | 641.16 | 0.006 |  | pass |
| (0.07125, 1.5) slowest data transition | B | independent | hold | -170.18 | -170.23 | 0.006 |  | pass |
| (0.1325, 1.5) slowest data transition | B | independent | setup | 621.19 | 621.15 | 0.000 |  | pass |
| (0.1325, 1.5) slowest data transition | B | independent | hold | -156.04 | -156.06 | 0.000 |  | pass |
| (0.255, 1.5) slowest data transition | B | independent | setup | 590.21 | 590.16 | 0.000 |  | pass |
| (0.255, 1.5) slowest data transition | B | independent | hold | -139.27 | -139.32 | 0.000 |  | pass |
| (0.3775, 1.5) slowest data transition | B | independent | setup | 567.30 | 567.23 | 0.006 |  | pass |
| (0.3775, 1.5) slowest data transition | B | independent | hold | -129.02 | -129.09 | 0.000 |  | pass |
| (0.5, 1.5) slowest data transition | B | independent | setup | 548.94 | 548.92 | 0.006 |  | pass |
| (0.5, 1.5) slowest data transition | B | independent | hold | -122.22 | -122.22 | 0.000 |  | pass |
| (0.75, 1.5) slowest data transition | B | independent | setup | 520.70 | 520.66 | 0.000 |  | pass |
| (0.75, 1.5) slowest data transition | B | independent | hold | -114.33 | -114.40 | 0.006 |  | pass |
| (1, 1.5) slowest data transition | B | independent | setup | 500.23 | 500.18 | 0.006 |  | pass |
| (1, 1.5) slowest data transition | B | independent | hold | -111.69 | -111.70 | 0.006 |  | pass |
| (1.25, 1.5) slowest data transition | B | independent | setup | 485.10 | 485.05 | 0.006 |  | pass |
| (1.25, 1.5) slowest data transition | B | independent | hold | -112.32 | -112.33 | 0.006 |  | pass |
| (1.5, 1.5) largest grid point | B | independent | setup | 473.88 | 473.83 | 0.006 | 0.019 | pass |
| (1.5, 1.5) largest grid point | B | independent | hold | -115.30 | -115.32 | 0.006 | 0.000 | pass |

### Budget

The budget below was measured in the same run.

| Figure | Value |
|---|---|
| Probes per independent search, min, median, max of 320 | 10, 10, 18 |
| Probes per relaxed-skew search, min, median, max of 160 | 3, 3, 7 |
| Time per probe of the independent searches at (1.5 ns, 1.5 ns) | 0.41 s |
| Probes per contour search (sweeps, fill and pair), min, median, max of 74 | 9, 14, 17 |
| Time per probe of the contour searches at the study point (reltol 5e-06, chgtol 5e-19) | 1.83 s |
| Job wall time | 2590.3 s |

The time per probe below was measured in the same run on the same five skews around the independent setup of pairing A at the largest grid point. The old settings are those of the first landing: ngspice's default tolerances with TMAX at the fixed step. The new ones are reltol 0.0001, chgtol 1e-17, trtol 1.0 and an adaptive step with TMAX 100.00 ps.

| Pin | Point | Old settings | New settings | Old over new |
|---|---|---|---|---|
| D | (1.5 ns, 1.5 ns) | 2.61 s | 0.38 s | 6.9 |

## Kit comparison

itwin's own computation below interpolates the kit's table bilinearly at every written entry of every written table and gives the median of the relative errors `|itwin - kit| / |kit|` in percent. Delays cover cell_rise, cell_fall, rise_transition and fall_transition. The constraint entries are those of the written libraries `lib/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4.lib`, on their own grids, which signoff also reads.

| Cell | Constraint entries | Constraint median (%) | Delay entries | Delay median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 320 | 14.2 | 196 | 3.2 |

| Constraint median | Value (%) |
|---|---|
| Signoff (kit_median_error_tt_025C_1v80_constraints_pct) | 14.2 |
| itwin's own computation | 14.2 |
