# Dependent setup and hold at ss_100C_1v60

This report gives the setup and hold of each cell at its study point, measured independently and dependently on the extracted netlist and on the plain kit netlist. It was written by `itwin study` from the result files of the runs named below.

## sky130_fd_sc_hd__dfrtp_4

The values of this cell were measured by the run below.

| Run | Value |
|---|---|
| Command | `itwin characterise --cells sky130_fd_sc_hd__dfrtp_4 --corners ss_100C_1v60 --jobs 1 --no-liberty --build build --netlists build/extracted --cells-file cells.toml --study` |
| Commit | 6af846c8e8ea |
| Started | 2026-12-20T05:51:17Z |
| Finished | 2026-12-20T06:06:23Z |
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

Each checked value was searched again to 0.01 ps from 0.2 ps either side of it (baseline). The relaxation check doubled the distance of the relaxed edge (F, or the relaxed end of a dependent search) and simulated its reference again; the convergence check made every integrator knob twice as tight (TMAX, reltol, chgtol). Each must move the value by less than 0.05 ps. Values are in ps.

| Point (ns) | Pairing | Mode | Edge | Value | Baseline | Relaxation moved | Convergence moved | Result |
|---|---|---|---|---|---|---|---|---|
| (2.5, 2.5) study point | A | independent | setup | 337.10 | 337.03 | 0.019 | 0.000 | pass |
| (2.5, 2.5) study point | A | independent | hold | -506.47 | -506.54 | 0.350 | 0.013 | FAIL |
| (2.5, 2.5) study point | A | dependent | setup | 2692.41 | 2692.35 | 0.056 | 0.000 | FAIL |
| (2.5, 2.5) study point | A | dependent | hold | 2189.25 | 2189.20 | 0.000 | 0.006 | pass |
| (0.01, 5) slowest data transition | A | independent | setup | 901.02 | 900.97 | 0.050 |  | FAIL |
| (0.01, 5) slowest data transition | A | independent | hold | -1392.41 | -1392.45 | 0.656 |  | FAIL |
| (2.5, 5) slowest data transition | A | independent | setup | 525.69 | 525.66 | 0.025 |  | pass |
| (2.5, 5) slowest data transition | A | independent | hold | -1125.20 | -1125.25 | 0.550 |  | FAIL |
| (5, 5) largest grid point | A | independent | setup | 436.82 | 436.78 | 0.031 | 0.006 | pass |
| (5, 5) largest grid point | A | independent | hold | -939.09 | -939.14 | 0.644 | 0.025 | FAIL |
| (2.5, 2.5) study point | B | independent | setup | 714.31 | 714.24 | 0.025 | 0.000 | pass |
| (2.5, 2.5) study point | B | independent | hold | -274.41 | -274.46 | 0.044 | 0.006 | pass |
| (2.5, 2.5) study point | B | dependent | setup | 3285.46 | 3285.46 | 0.312 | 0.044 | FAIL |
| (2.5, 2.5) study point | B | dependent | hold | 2544.97 | 2544.88 | 0.069 | 0.000 | FAIL |
| (0.01, 5) slowest data transition | B | independent | setup | 1974.17 | 1974.14 | 0.006 |  | pass |
| (0.01, 5) slowest data transition | B | independent | hold | -706.82 | -706.83 | 0.025 |  | pass |
| (2.5, 5) slowest data transition | B | independent | setup | 1420.83 | 1420.77 | 0.013 |  | pass |
| (2.5, 5) slowest data transition | B | independent | hold | -435.31 | -435.37 | 0.050 |  | FAIL |
| (5, 5) largest grid point | B | independent | setup | 1192.39 | 1192.35 | 0.025 | 0.006 | pass |
| (5, 5) largest grid point | B | independent | hold | -375.93 | -375.96 | 0.050 | 0.013 | FAIL |

### Budget

The budget below was measured in the same run.

| Figure | Value |
|---|---|
| Probes per independent search, min, median, max of 36 | 12, 17, 21 |
| Probes per relaxed-skew search, min, median, max of 18 | 3, 3, 5 |
| Time per probe of the independent searches at (5 ns, 5 ns) | 0.56 s |
| Job wall time | 906.8 s |

The time per probe below was measured in the same run on the same five skews around the independent setup of pairing A at the largest grid point. The old settings are those of the first landing: ngspice's default tolerances with TMAX at the fixed step. The new ones are reltol 0.0001, chgtol 1e-17, trtol 1.0 and an adaptive step with TMAX 100.00 ps.

| Pin | Point | Old settings | New settings | Old over new |
|---|---|---|---|---|
| D | (5 ns, 5 ns) | 8.39 s | 0.53 s | 15.8 |

## Kit comparison

itwin's own computation below interpolates the kit's table bilinearly at every written entry of every written table and gives the median of the relative errors `|itwin - kit| / |kit|` in percent. Delays cover cell_rise, cell_fall, rise_transition and fall_transition.

| Cell | Constraint entries | Constraint median (%) | Delay entries | Delay median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 36 | 25.8 | 196 | 14.0 |

At ss_100C_1v60 these medians are findings, not gates, because the locked specification marks the corner unlike the kit (the ss models here give dfrtp_4 clock-to-Q delays and transitions 12 to 23% shorter than the kit ss tables, while tt agrees to a median of 2.8%).
