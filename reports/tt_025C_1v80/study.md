# Dependent setup and hold at tt_025C_1v80

This report gives the setup and hold of each cell at its study point, measured independently and dependently on the extracted netlist and on the plain kit netlist. It was written by `itwin study` from the result files of the runs named below.

## sky130_fd_sc_hd__dfrtp_4

The values of this cell were measured by the run below.

| Run | Value |
|---|---|
| Command | `itwin characterise --cells sky130_fd_sc_hd__dfrtp_4 --corners tt_025C_1v80 --jobs 1 --no-liberty --build build --netlists build/extracted --cells-file cells.toml --study` |
| Commit | 6af846c8e8ea |
| Started | 2026-12-20T05:51:17Z |
| Finished | 2026-12-20T06:03:40Z |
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

Each checked value was searched again to 0.01 ps from 0.2 ps either side of it (baseline). The relaxation check doubled the distance of the relaxed edge (F, or the relaxed end of a dependent search) and simulated its reference again; the convergence check made every integrator knob twice as tight (TMAX, reltol, chgtol). Each must move the value by less than 0.05 ps. Values are in ps.

| Point (ns) | Pairing | Mode | Edge | Value | Baseline | Relaxation moved | Convergence moved | Result |
|---|---|---|---|---|---|---|---|---|
| (0.5, 0.5) study point | A | independent | setup | 104.07 | 104.01 | 0.006 | 0.006 | pass |
| (0.5, 0.5) study point | A | independent | hold | -128.95 | -129.01 | 0.025 | 0.000 | pass |
| (0.5, 0.5) study point | A | dependent | setup | 584.75 | 584.71 | 0.006 | 0.000 | pass |
| (0.5, 0.5) study point | A | dependent | hold | 418.65 | 418.57 | 0.012 | 0.000 | pass |
| (0.01, 1.5) slowest data transition | A | independent | setup | 262.38 | 262.34 | 0.000 |  | pass |
| (0.01, 1.5) slowest data transition | A | independent | hold | -483.54 | -483.61 | 0.019 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | setup | 166.40 | 166.37 | 0.000 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | hold | -406.39 | -406.39 | 0.031 |  | pass |
| (1.5, 1.5) largest grid point | A | independent | setup | 150.20 | 150.19 | 0.006 | 0.000 | pass |
| (1.5, 1.5) largest grid point | A | independent | hold | -343.84 | -343.85 | 0.031 | 0.031 | pass |
| (0.5, 0.5) study point | B | independent | setup | 222.62 | 222.58 | 0.000 | 0.000 | pass |
| (0.5, 0.5) study point | B | independent | hold | -75.49 | -75.53 | 0.000 | 0.006 | pass |
| (0.5, 0.5) study point | B | dependent | setup | 980.35 | 980.34 | 0.000 | 0.013 | pass |
| (0.5, 0.5) study point | B | dependent | hold | 502.92 | 502.84 | 0.000 | 0.000 | pass |
| (0.01, 1.5) slowest data transition | B | independent | setup | 664.16 | 664.16 | 0.000 |  | pass |
| (0.01, 1.5) slowest data transition | B | independent | hold | -190.57 | -190.61 | 0.000 |  | pass |
| (0.5, 1.5) slowest data transition | B | independent | setup | 548.96 | 548.93 | 0.006 |  | pass |
| (0.5, 1.5) slowest data transition | B | independent | hold | -122.20 | -122.22 | 0.006 |  | pass |
| (1.5, 1.5) largest grid point | B | independent | setup | 473.84 | 473.83 | 0.000 | 0.019 | pass |
| (1.5, 1.5) largest grid point | B | independent | hold | -115.30 | -115.32 | 0.006 | 0.000 | pass |

### Budget

The budget below was measured in the same run.

| Figure | Value |
|---|---|
| Probes per independent search, min, median, max of 36 | 10, 15, 18 |
| Probes per relaxed-skew search, min, median, max of 18 | 3, 3.5, 7 |
| Time per probe of the independent searches at (1.5 ns, 1.5 ns) | 0.34 s |
| Job wall time | 743.8 s |

The time per probe below was measured in the same run on the same five skews around the independent setup of pairing A at the largest grid point. The old settings are those of the first landing: ngspice's default tolerances with TMAX at the fixed step. The new ones are reltol 0.0001, chgtol 1e-17, trtol 1.0 and an adaptive step with TMAX 100.00 ps.

| Pin | Point | Old settings | New settings | Old over new |
|---|---|---|---|---|
| D | (1.5 ns, 1.5 ns) | 2.08 s | 0.30 s | 6.9 |

## Kit comparison

itwin's own computation below interpolates the kit's table bilinearly at every written entry of every written table and gives the median of the relative errors `|itwin - kit| / |kit|` in percent. Delays cover cell_rise, cell_fall, rise_transition and fall_transition.

| Cell | Constraint entries | Constraint median (%) | Delay entries | Delay median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 36 | 15.1 | 196 | 3.2 |

| Constraint median | Value (%) |
|---|---|
| Signoff (kit_median_error_tt_025C_1v80_constraints_pct) | 15.1 |
| itwin's own computation | 15.1 |
