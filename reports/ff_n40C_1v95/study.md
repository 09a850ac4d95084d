# Dependent setup and hold at ff_n40C_1v95

This report gives the setup and hold of each cell at its study point, measured independently and dependently on the extracted netlist and on the plain kit netlist. It was written by `itwin study` from the result files of the runs named below.

## sky130_fd_sc_hd__dfrtp_4

The values of this cell were measured by the run below.

| Run | Value |
|---|---|
| Command | `itwin characterise --cells sky130_fd_sc_hd__dfrtp_4 --corners ff_n40C_1v95 --jobs 1 --no-liberty --build build --netlists build/extracted --cells-file cells.toml --study` |
| Commit | 6af846c8e8ea |
| Started | 2026-12-20T05:51:17Z |
| Finished | 2026-12-20T06:04:33Z |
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

Each checked value was searched again to 0.01 ps from 0.2 ps either side of it (baseline). The relaxation check doubled the distance of the relaxed edge (F, or the relaxed end of a dependent search) and simulated its reference again; the convergence check made every integrator knob twice as tight (TMAX, reltol, chgtol). Each must move the value by less than 0.05 ps. Values are in ps.

| Point (ns) | Pairing | Mode | Edge | Value | Baseline | Relaxation moved | Convergence moved | Result |
|---|---|---|---|---|---|---|---|---|
| (0.5, 0.5) study point | A | independent | setup | 69.75 | 69.73 | 0.000 | 0.006 | pass |
| (0.5, 0.5) study point | A | independent | hold | -142.37 | -142.37 | 0.025 | 0.013 | pass |
| (0.5, 0.5) study point | A | dependent | setup | 544.61 | 544.53 | 0.006 | 0.000 | pass |
| (0.5, 0.5) study point | A | dependent | hold | 394.45 | 394.45 | 0.006 | 0.000 | pass |
| (0.01, 1.5) slowest data transition | A | independent | setup | 100.09 | 100.07 | 0.006 |  | pass |
| (0.01, 1.5) slowest data transition | A | independent | hold | -400.84 | -400.86 | 0.019 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | setup | 48.92 | 48.91 | 0.006 |  | pass |
| (0.5, 1.5) slowest data transition | A | independent | hold | -366.36 | -366.44 | 0.013 |  | pass |
| (1.5, 1.5) largest grid point | A | independent | setup | 100.72 | 100.66 | 0.012 | 0.000 | pass |
| (1.5, 1.5) largest grid point | A | independent | hold | -379.79 | -379.82 | 0.019 | 0.025 | pass |
| (0.5, 0.5) study point | B | independent | setup | 211.22 | 211.17 | 0.006 | 0.006 | pass |
| (0.5, 0.5) study point | B | independent | hold | -48.33 | -48.35 | 0.006 | 0.000 | pass |
| (0.5, 0.5) study point | B | dependent | setup | 793.97 | 793.93 | 0.206 | 0.025 | FAIL |
| (0.5, 0.5) study point | B | dependent | hold | 455.19 | 455.12 | 0.012 | 0.000 | pass |
| (0.01, 1.5) slowest data transition | B | independent | setup | 523.60 | 523.57 | 0.006 |  | pass |
| (0.01, 1.5) slowest data transition | B | independent | hold | -41.35 | -41.35 | 0.006 |  | pass |
| (0.5, 1.5) slowest data transition | B | independent | setup | 469.81 | 469.80 | 0.006 |  | pass |
| (0.5, 1.5) slowest data transition | B | independent | hold | -17.30 | -17.37 | 0.000 |  | pass |
| (1.5, 1.5) largest grid point | B | independent | setup | 482.80 | 482.73 | 0.006 | 0.019 | pass |
| (1.5, 1.5) largest grid point | B | independent | hold | -74.67 | -74.73 | 0.006 | 0.006 | pass |

### Budget

The budget below was measured in the same run.

| Figure | Value |
|---|---|
| Probes per independent search, min, median, max of 36 | 10, 14, 17 |
| Probes per relaxed-skew search, min, median, max of 18 | 3, 3, 5 |
| Time per probe of the independent searches at (1.5 ns, 1.5 ns) | 0.41 s |
| Job wall time | 796.9 s |

The time per probe below was measured in the same run on the same five skews around the independent setup of pairing A at the largest grid point. The old settings are those of the first landing: ngspice's default tolerances with TMAX at the fixed step. The new ones are reltol 0.0001, chgtol 1e-17, trtol 1.0 and an adaptive step with TMAX 100.00 ps.

| Pin | Point | Old settings | New settings | Old over new |
|---|---|---|---|---|
| D | (1.5 ns, 1.5 ns) | 2.13 s | 0.30 s | 7.1 |

## Kit comparison

itwin's own computation below interpolates the kit's table bilinearly at every written entry of every written table and gives the median of the relative errors `|itwin - kit| / |kit|` in percent. Delays cover cell_rise, cell_fall, rise_transition and fall_transition.

| Cell | Constraint entries | Constraint median (%) | Delay entries | Delay median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 36 | 11.7 | 196 | 15.3 |

At ff_n40C_1v95 these medians are findings, not gates, because the locked specification marks the corner unlike the kit (the ff models here give dfrtp_4 clock-to-Q delays and transitions a median 14% off the kit ff tables, while tt agrees to a median of 2.8%).
