# Dependent setup and hold at tt_025C_1v80

This report gives the setup and hold of each cell at its study point, measured independently and dependently on the extracted netlist and on the plain kit netlist. It was written by `itwin study` from the result files of the runs named below.

## sky130_fd_sc_hd__dfrtp_4

The values of this cell were measured by the run below.

| Run | Value |
|---|---|
| Command | `itwin characterise --cells sky130_fd_sc_hd__dfrtp_4 --corners tt_025C_1v80 --jobs 1 --no-liberty --build build --netlists build/extracted --cells-file cells.toml --study` |
| Commit | 522ec03d293b |
| Started | 2026-12-19T23:22:33Z |
| Finished | 2026-12-20T00:02:33Z |
| Cores | 8 |

### Pin D

The study point of pin D is the centre point of the kit's constraint grid, a clock transition of 0.5 ns and a data transition of 0.5 ns.

The table below follows Table 1 of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" (Section IV). Pairing A gives setup_rise and hold_fall, pairing B gives setup_fall and hold_rise. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|---|
| hold_fall | A | -129.03 | 418.61 | -166.00 | 419.78 |
| hold_rise | B | -75.49 | 502.86 | -67.05 | 451.99 |
| setup_fall | B | 222.62 | 980.29 | 217.16 | 747.65 |
| setup_rise | A | 104.07 | 584.81 | 78.56 | 587.53 |

The dependent setup was searched with the hold edge at the independent hold, and the dependent hold with the setup edge at the independent setup. Each search used its own reference delay t0, recomputed with that edge in place. Values are in ps.

| Pairing | Netlist | Relaxed skew R | t0 at R | t0 of dependent setup | t0 of dependent hold |
|---|---|---|---|---|---|
| A | extracted | 833.33 | 499.64 | 549.60 | 549.35 |
| A | plain | 833.33 | 308.94 | 339.77 | 339.68 |
| B | extracted | 1666.67 | 590.76 | 649.33 | 649.64 |
| B | plain | 833.33 | 368.62 | 404.75 | 405.36 |

The sums follow Table 2 of the same section. Values are in ps.

| Sum | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|
| hold_fall + setup_rise | -24.96 | 1003.41 | -87.43 | 1007.31 |
| hold_rise + setup_fall | 147.13 | 1483.15 | 150.11 | 1199.64 |

The independent setup and hold were searched again to 0.01 ps from a bracket around the found values, with the time step and with half of it, each with the reference delay of its own step. Each must move by less than the limit.

| Pairing | Edge | Step (ps) | At step (ps) | At half step (ps) | Moved (ps) | Limit (ps) | Result |
|---|---|---|---|---|---|---|---|
| A | setup | 2.50 | 104.01 | 104.01 | 0.0000 | 0.05 | pass |
| A | hold | 2.50 | -129.03 | -129.01 | 0.0250 | 0.05 | pass |
| B | setup | 2.50 | 222.57 | 222.57 | 0.0063 | 0.05 | pass |
| B | hold | 2.50 | -75.52 | -75.48 | 0.0375 | 0.05 | pass |

### Budget

The budget below was measured in the same run.

| Figure | Value |
|---|---|
| Probes per independent search, min, median, max of 36 | 10, 15, 18 |
| Probes per relaxed-skew search, min, median, max of 18 | 2, 2.5, 7 |
| Time per probe at (1.5 ns, 1.5 ns) | 4.67 s |
| Job wall time | 2399.8 s |

## Kit comparison

itwin's own computation below interpolates the kit's table bilinearly at every written entry of every written table and gives the median of the relative errors `|itwin - kit| / |kit|` in percent. Delays cover cell_rise, cell_fall, rise_transition and fall_transition.

| Cell | Constraint entries | Constraint median (%) | Delay entries | Delay median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 36 | 15.9 | 196 | 3.2 |

| Constraint median | Value (%) |
|---|---|
| Signoff (kit_median_error_tt_025C_1v80_constraints_pct) | 15.9 |
| itwin's own computation | 15.9 |
