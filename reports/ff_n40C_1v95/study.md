# Dependent setup and hold at ff_n40C_1v95

This report gives the setup and hold of each cell at its study point, measured independently and dependently on the extracted netlist and on the plain kit netlist. It was written by `itwin study` from the result files of the runs named below.

## sky130_fd_sc_hd__dfrtp_4

The values of this cell were measured by the run below.

| Run | Value |
|---|---|
| Command | `itwin characterise --cells sky130_fd_sc_hd__dfrtp_4 --corners ff_n40C_1v95 --jobs 1 --no-liberty --build build --netlists build/extracted --cells-file cells.toml --study --workers 2` |
| Commit | eb23d259d35d |
| Started | 2026-12-20T13:09:48Z |
| Finished | 2026-12-20T13:54:46Z |
| Cores | 8 |

### Pin D

The study point of pin D is the centre point of the kit's constraint grid, a clock transition of 0.5 ns and a data transition of 0.5 ns.

The table below follows Table 1 of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" (Section IV). Pairing A gives setup_rise and hold_fall, pairing B gives setup_fall and hold_rise. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|---|
| hold_fall | A | -142.37 | 394.45 | -172.91 | 401.60 |
| hold_rise | B | -48.33 | 455.19 | -46.36 | 412.70 |
| setup_fall | B | 211.22 | 793.97 | 208.65 | 662.51 |
| setup_rise | A | 69.75 | 544.61 | 52.49 | 557.92 |

The independent searches held the other edge at F, at least R and a full data ramp beyond every probe of the searched edge, and t0 was simulated with both edges at F. The dependent setup was searched with the hold edge at the independent hold, and the dependent hold with the setup edge at the independent setup. Each dependent search used its own reference delay, recomputed with that edge in place and the searched edge a full data ramp beyond it. Values are in ps.

| Pairing | Netlist | Relaxed skew R | Fixed edge F | t0 at F | t0 of dependent setup | t0 of dependent hold |
|---|---|---|---|---|---|---|
| A | extracted | 833.33 | 2800.00 | 324.65 | 357.10 | 357.05 |
| A | plain | 833.33 | 2800.00 | 190.21 | 209.22 | 209.17 |
| B | extracted | 833.33 | 2800.00 | 388.46 | 427.04 | 427.06 |
| B | plain | 833.33 | 2800.00 | 232.70 | 255.89 | 255.80 |

The sums follow Table 2 of the same section. Values are in ps.

| Sum | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|
| hold_fall + setup_rise | -72.62 | 939.06 | -120.42 | 959.52 |
| hold_rise + setup_fall | 162.89 | 1249.16 | 162.29 | 1075.21 |

#### Margin sweeps and the least setup plus hold sum

The margin sweeps follow Section IV of "Methodology of calculating dependent timing constraints for libraries of standard digital cells". In the Dependent-Setup mode the hold edge is placed at the independent hold plus a margin and the setup is searched; in the Dependent-Hold mode the setup edge is placed at the independent setup plus a margin and the hold is searched. Every search is judged against t0 at F, as the independent ones are, so every result is a point of the same setup-hold contour. The plain dependent values above are judged against a reference recomputed with the restrained edge in place, so they do not lie on it.

The first margin is 1 ps per ns of full data ramp and at least 1 ps, 1.00 ps here. It doubles at most 10 times, until a doubling moves the result by less than 1 ps. Around the step with the least sum, 7 more contour points of each mode fill the contour between that step's two neighbours. A hyperbola is fitted there to the sum against the difference of hold and setup, and the least sum is taken where the contour's slope is -1. The least-sum pair is the contour point searched at the fitted value of the restrained edge. A direct run in that search's window must pass at the pair and fail with either edge 3 ps short.

The table below gives the values at the least-sum step of each mode and the least-sum pair, beside the independent and dependent values as in Table 1. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Dependent-Setup least step | Dependent-Hold least step | Least-sum pair |
|---|---|---|---|---|---|---|
| hold_fall | A | -142.37 | 394.45 | -14.29 | 62.37 | -28.94 |
| hold_rise | B | -48.33 | 455.19 | 79.67 | 65.95 | 56.30 |
| setup_fall | B | 211.22 | 793.97 | 455.15 | 467.22 | 476.57 |
| setup_rise | A | 69.75 | 544.61 | 397.35 | 325.75 | 411.60 |

The sums as in Table 2. Values are in ps.

| Sum | Independent | Dependent | Dependent-Setup least step | Dependent-Hold least step | Least-sum pair |
|---|---|---|---|---|---|
| hold_fall + setup_rise | -72.62 | 939.06 | 383.06 | 388.12 | 382.65 |
| hold_rise + setup_fall | 162.89 | 1249.16 | 534.82 | 533.17 | 532.86 |

The contour searches run with the tighter settings of the dependent searches (reltol 5e-06, chgtol 5e-19), so t0 and the independent setup and hold are simulated again with those settings at the study point, and the margins are added to those values. Values are in ps.

| Pairing | t0 at F | t0 for the contour | Independent setup | Setup for the contour | Independent hold | Hold for the contour |
|---|---|---|---|---|---|---|
| A | 324.65 | 324.62 | 69.75 | 69.75 | -142.37 | -142.29 |
| B | 388.46 | 388.46 | 211.22 | 211.22 | -48.33 | -48.33 |

Each sweep stops where a doubling moves its result by less than 1 ps (settled) or after its last doubling (cap). A sweep that stopped at its cap is not converged, whatever its last result. The last result is also given as its distance from the independent value of its own edge. Values are in ps.

| Pairing | Mode | Margins | Stopped at | Last move | Last result from independent | Least-sum margin | Least sum |
|---|---|---|---|---|---|---|---|
| A | Dependent-Setup | 11 | cap of 10 doublings | 19.40 | -0.01 | 128.00 | 383.06 |
| A | Dependent-Hold | 11 | cap of 10 doublings | 1.11 | -0.04 | 256.00 | 388.12 |
| B | Dependent-Setup | 11 | cap of 10 doublings | 4.21 | -0.02 | 128.00 | 534.82 |
| B | Dependent-Hold | 11 | cap of 10 doublings | 4.00 | 0.02 | 256.00 | 533.17 |

The steps of pairing A. Values are in ps.

| Mode | Margin | Setup | Hold | Sum | Probes |
|---|---|---|---|---|---|
| Dependent-Setup | 1.00 | 553.47 | -141.29 | 412.19 | 17 |
| Dependent-Setup | 2.00 | 551.00 | -140.29 | 410.72 | 16 |
| Dependent-Setup | 4.00 | 547.10 | -138.29 | 408.82 | 9 |
| Dependent-Setup | 8.00 | 540.50 | -134.29 | 406.22 | 10 |
| Dependent-Setup | 16.00 | 528.80 | -126.29 | 402.51 | 11 |
| Dependent-Setup | 32.00 | 507.07 | -110.29 | 396.78 | 11 |
| Dependent-Setup | 64.00 | 466.76 | -78.29 | 388.48 | 12 |
| Dependent-Setup | 128.00 | 397.35 | -14.29 | 383.06 | 13 |
| Dependent-Setup | 256.00 | 279.37 | 113.71 | 393.09 | 14 |
| Dependent-Setup | 512.00 | 89.13 | 369.71 | 458.84 | 15 |
| Dependent-Setup | 1024.00 | 69.73 | 881.71 | 951.45 | 12 |
| Dependent-Hold | 1.00 | 70.75 | 438.30 | 509.04 | 17 |
| Dependent-Hold | 2.00 | 71.75 | 428.71 | 500.45 | 16 |
| Dependent-Hold | 4.00 | 73.75 | 416.57 | 490.32 | 11 |
| Dependent-Hold | 8.00 | 77.75 | 400.38 | 478.13 | 11 |
| Dependent-Hold | 16.00 | 85.75 | 377.62 | 463.37 | 12 |
| Dependent-Hold | 32.00 | 101.75 | 344.19 | 445.94 | 12 |
| Dependent-Hold | 64.00 | 133.75 | 292.70 | 426.45 | 13 |
| Dependent-Hold | 128.00 | 197.75 | 208.72 | 406.47 | 14 |
| Dependent-Hold | 256.00 | 325.75 | 62.37 | 388.12 | 14 |
| Dependent-Hold | 512.00 | 581.75 | -143.43 | 438.32 | 15 |
| Dependent-Hold | 1024.00 | 1093.75 | -142.32 | 951.42 | 10 |

The steps of pairing B. Values are in ps.

| Mode | Margin | Setup | Hold | Sum | Probes |
|---|---|---|---|---|---|
| Dependent-Setup | 1.00 | 811.58 | -47.33 | 764.25 | 17 |
| Dependent-Setup | 2.00 | 765.90 | -46.33 | 719.58 | 16 |
| Dependent-Setup | 4.00 | 723.25 | -44.33 | 678.92 | 13 |
| Dependent-Setup | 8.00 | 684.14 | -40.33 | 643.81 | 13 |
| Dependent-Setup | 16.00 | 645.61 | -32.33 | 613.28 | 13 |
| Dependent-Setup | 32.00 | 599.88 | -16.33 | 583.55 | 13 |
| Dependent-Setup | 64.00 | 533.78 | 15.67 | 549.45 | 13 |
| Dependent-Setup | 128.00 | 455.15 | 79.67 | 534.82 | 14 |
| Dependent-Setup | 256.00 | 347.26 | 207.67 | 554.94 | 14 |
| Dependent-Setup | 512.00 | 215.41 | 463.67 | 679.08 | 14 |
| Dependent-Setup | 1024.00 | 211.20 | 975.67 | 1186.87 | 11 |
| Dependent-Hold | 1.00 | 212.22 | 494.71 | 706.92 | 17 |
| Dependent-Hold | 2.00 | 213.22 | 481.68 | 694.89 | 16 |
| Dependent-Hold | 4.00 | 215.22 | 464.61 | 679.82 | 12 |
| Dependent-Hold | 8.00 | 219.22 | 442.85 | 662.07 | 12 |
| Dependent-Hold | 16.00 | 227.22 | 413.98 | 641.20 | 12 |
| Dependent-Hold | 32.00 | 243.22 | 373.15 | 616.37 | 13 |
| Dependent-Hold | 64.00 | 275.22 | 312.12 | 587.34 | 13 |
| Dependent-Hold | 128.00 | 339.22 | 218.02 | 557.23 | 14 |
| Dependent-Hold | 256.00 | 467.22 | 65.95 | 533.17 | 14 |
| Dependent-Hold | 512.00 | 723.22 | -44.31 | 678.91 | 14 |
| Dependent-Hold | 1024.00 | 1235.22 | -48.31 | 1186.91 | 11 |

The least-sum pair of each pairing, the fit it came from and the direct run. The searched edge is the one searched at the pair. The fit is made over the window and again over the 9 points nearest its least, and both counts of points and rms residuals are given. The least measured sum is the least of every sweep and contour point, each of which lies up to the 0.1 ps search tolerance beyond the contour. The hold span is where the fitted sum stays within 1 ps of its least, so a split between setup and hold anywhere in it gives nearly the same sum. Values are in ps.

| Pairing | Setup | Hold | Sum | Searched edge | Fitted setup | Fitted hold | Fitted sum | Least measured sum | Fit points, window and local | Fit rms, window and local | Hold span within 1 ps | Direct run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 411.60 | -28.94 | 382.65 | setup | 411.66 | -28.94 | 382.71 | 382.73 | 18, 9 | 0.10, 0.02 | -48.1 to 0.0 | pass |
| B | 476.57 | 56.30 | 532.86 | hold | 476.57 | 56.42 | 532.99 | 532.98 | 23, 9 | 1.75, 0.13 | 45.2 to 72.4 | pass |

Pairing A: the sums against margin (as Figures 9 and 10) and the contour with the kit's pair marked.

![sums of pairing A](dfrtp_4_D_A_sums.png)

![contour of pairing A](dfrtp_4_D_A_contour.png)

Pairing B: the sums against margin (as Figures 9 and 10) and the contour with the kit's pair marked.

![sums of pairing B](dfrtp_4_D_B_sums.png)

![contour of pairing B](dfrtp_4_D_B_contour.png)

Each checked value was searched again to 0.01 ps from 0.2 ps either side of it (baseline). The relaxation check doubled the distance of the relaxed edge (F, or the relaxed end of a dependent search) and simulated its reference again; the convergence check made every integrator knob twice as tight (TMAX, reltol, chgtol). Each must move the value by less than 0.05 ps. Values are in ps.

| Point (ns) | Pairing | Mode | Edge | Value | Baseline | Relaxation moved | Convergence moved | Result |
|---|---|---|---|---|---|---|---|---|
| (0.5, 0.5) study point | A | independent | setup | 69.75 | 69.73 | 0.000 | 0.006 | pass |
| (0.5, 0.5) study point | A | independent | hold | -142.37 | -142.37 | 0.025 | 0.013 | pass |
| (0.5, 0.5) study point | A | dependent | setup | 544.61 | 544.53 | 0.006 | 0.000 | pass |
| (0.5, 0.5) study point | A | dependent | hold | 394.45 | 394.45 | 0.006 | 0.000 | pass |
| (0.01, 1.5) slowest data transition | A | independent | setup | 100.08 | 100.07 | 0.006 |  | pass |
| (0.01, 1.5) slowest data transition | A | independent | hold | -400.81 | -400.86 | 0.019 |  | pass |
| (0.07125, 1.5) slowest data transition | A | independent | setup | 78.93 | 78.87 | 0.000 |  | pass |
| (0.07125, 1.5) slowest data transition | A | independent | hold | -391.75 | -391.78 | 0.013 |  | pass |
| (0.1325, 1.5) slowest data transition | A | independent | setup | 64.59 | 64.53 | 0.000 |  | pass |
| (0.1325, 1.5) slowest data transition | A | independent | hold | -386.01 | -386.04 | 0.013 |  | pass |
| (0.255, 1.5) slowest data transition | A | independent | setup | 51.66 | 51.64 | 0.006 |  | pass |
| (0.255, 1.5) slowest data transition | A | independent | hold | -376.20 | -376.22 | 0.019 |  | pass |
| (0.3775, 1.5) slowest data transition | A | independent | setup | 48.11 | 48.04 | 0.000 |  | pass |
| (0.3775, 1.5) slowest data transition | A | independent | hold | -370.02 | -370.09 | 0.013 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | setup | 48.94 | 48.92 | 0.006 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | hold | -366.36 | -366.44 | 0.013 |  | pass |
| (0.75, 1.5) slowest data transition | A | independent | setup | 57.05 | 56.98 | 0.006 |  | pass |
| (0.75, 1.5) slowest data transition | A | independent | hold | -364.25 | -364.25 | 0.019 |  | pass |
| (1, 1.5) slowest data transition | A | independent | setup | 69.37 | 69.30 | 0.006 |  | pass |
| (1, 1.5) slowest data transition | A | independent | hold | -366.79 | -366.79 | 0.025 |  | pass |
| (1.5, 1.5) largest grid point | A | independent | setup | 100.67 | 100.65 | 0.013 | 0.000 | pass |
| (1.5, 1.5) largest grid point | A | independent | hold | -379.79 | -379.82 | 0.025 | 0.019 | pass |
| (0.5, 0.5) study point | B | independent | setup | 211.22 | 211.17 | 0.006 | 0.006 | pass |
| (0.5, 0.5) study point | B | independent | hold | -48.33 | -48.35 | 0.006 | 0.000 | pass |
| (0.5, 0.5) study point | B | dependent | setup | 793.97 | 793.93 | 0.206 | 0.025 | FAIL |
| (0.5, 0.5) study point | B | dependent | hold | 455.19 | 455.12 | 0.012 | 0.000 | pass |
| (0.01, 1.5) slowest data transition | B | independent | setup | 523.63 | 523.57 | 0.006 |  | pass |
| (0.01, 1.5) slowest data transition | B | independent | hold | -41.32 | -41.35 | 0.006 |  | pass |
| (0.07125, 1.5) slowest data transition | B | independent | setup | 508.50 | 508.50 | 0.006 |  | pass |
| (0.07125, 1.5) slowest data transition | B | independent | hold | -25.32 | -25.32 | 0.000 |  | pass |
| (0.1325, 1.5) slowest data transition | B | independent | setup | 497.45 | 497.37 | 0.000 |  | pass |
| (0.1325, 1.5) slowest data transition | B | independent | hold | -17.79 | -17.83 | 0.006 |  | pass |
| (0.255, 1.5) slowest data transition | B | independent | setup | 483.17 | 483.17 | 0.006 |  | pass |
| (0.255, 1.5) slowest data transition | B | independent | hold | -13.41 | -13.41 | 0.006 |  | pass |
| (0.3775, 1.5) slowest data transition | B | independent | setup | 474.76 | 474.74 | 0.006 |  | pass |
| (0.3775, 1.5) slowest data transition | B | independent | hold | -14.12 | -14.17 | 0.006 |  | pass |
| (0.5, 1.5) slowest data transition | B | independent | setup | 469.80 | 469.80 | 0.006 |  | pass |
| (0.5, 1.5) slowest data transition | B | independent | hold | -17.33 | -17.36 | 0.006 |  | pass |
| (0.75, 1.5) slowest data transition | B | independent | setup | 466.16 | 466.11 | 0.000 |  | pass |
| (0.75, 1.5) slowest data transition | B | independent | hold | -27.96 | -27.98 | 0.000 |  | pass |
| (1, 1.5) slowest data transition | B | independent | setup | 468.16 | 468.16 | 0.006 |  | pass |
| (1, 1.5) slowest data transition | B | independent | hold | -41.73 | -41.75 | 0.006 |  | pass |
| (1.5, 1.5) largest grid point | B | independent | setup | 482.77 | 482.73 | 0.006 | 0.019 | pass |
| (1.5, 1.5) largest grid point | B | independent | hold | -74.71 | -74.73 | 0.006 | 0.006 | pass |

### Budget

The budget below was measured in the same run.

| Figure | Value |
|---|---|
| Probes per independent search, min, median, max of 288 | 10, 10, 16 |
| Probes per relaxed-skew search, min, median, max of 144 | 3, 3, 5 |
| Time per probe of the independent searches at (1.5 ns, 1.5 ns) | 0.72 s |
| Probes per contour search (sweeps, fill and pair), min, median, max of 74 | 9, 14, 17 |
| Time per probe of the contour searches at the study point (reltol 5e-06, chgtol 5e-19) | 1.99 s |
| Job wall time | 2698.3 s |

The time per probe below was measured in the same run on the same five skews around the independent setup of pairing A at the largest grid point. The old settings are those of the first landing: ngspice's default tolerances with TMAX at the fixed step. The new ones are reltol 0.0001, chgtol 1e-17, trtol 1.0 and an adaptive step with TMAX 100.00 ps.

| Pin | Point | Old settings | New settings | Old over new |
|---|---|---|---|---|
| D | (1.5 ns, 1.5 ns) | 3.81 s | 0.52 s | 7.3 |

## Kit comparison

itwin's own computation below interpolates the kit's table bilinearly at every written entry of every written table and gives the median of the relative errors `|itwin - kit| / |kit|` in percent. Delays cover cell_rise, cell_fall, rise_transition and fall_transition. The constraint entries are those of the written libraries `lib/ff_n40C_1v95/sky130_fd_sc_hd__dfrtp_4.lib`, on their own grids, which signoff also reads.

| Cell | Constraint entries | Constraint median (%) | Delay entries | Delay median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 288 | 15.4 | 196 | 15.3 |

At ff_n40C_1v95 these medians are findings, not gates, because the locked specification marks the corner unlike the kit (the ff models here give dfrtp_4 clock-to-Q delays and transitions a median 14% off the kit ff tables, while tt agrees to a median of 2.8%).
