# Dependent setup and hold at ff_n40C_1v95

This report gives the setup and hold of each cell at its study point, measured independently and dependently on the extracted netlist and on the plain kit netlist. It was written by `itwin study` from the result files of the runs named below.

## sky130_fd_sc_hd__dfrtp_4

The values of this cell were measured by the run below.

| Run | Value |
|---|---|
| Command | `itwin characterise --cells sky130_fd_sc_hd__dfrtp_4 --corners ff_n40C_1v95 --jobs 1 --no-liberty --build build --netlists build/extracted --cells-file cells.toml --study` |
| Commit | 522ec03d293b |
| Started | 2026-12-19T23:22:33Z |
| Finished | 2026-12-19T23:59:44Z |
| Cores | 8 |

### Pin D

The study point of pin D is the centre point of the kit's constraint grid, a clock transition of 0.5 ns and a data transition of 0.5 ns.

The table below follows Table 1 of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" (Section IV). Pairing A gives setup_rise and hold_fall, pairing B gives setup_fall and hold_rise. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|---|
| hold_fall | A | -142.36 | 394.45 | -172.49 | 401.56 |
| hold_rise | B | -47.55 | 455.15 | -46.20 | 412.51 |
| setup_fall | B | 211.22 | 763.81 | 208.70 | 656.08 |
| setup_rise | A | 69.75 | 544.56 | 52.50 | 557.24 |

The dependent setup was searched with the hold edge at the independent hold, and the dependent hold with the setup edge at the independent setup. Each search used its own reference delay t0, recomputed with that edge in place. Values are in ps.

| Pairing | Netlist | Relaxed skew R | t0 at R | t0 of dependent setup | t0 of dependent hold |
|---|---|---|---|---|---|
| A | extracted | 833.33 | 324.63 | 357.06 | 357.05 |
| A | plain | 833.33 | 190.20 | 209.21 | 209.14 |
| B | extracted | 833.33 | 388.50 | 426.37 | 427.10 |
| B | plain | 833.33 | 232.70 | 255.37 | 255.69 |

The sums follow Table 2 of the same section. Values are in ps.

| Sum | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|
| hold_fall + setup_rise | -72.61 | 939.01 | -119.99 | 958.80 |
| hold_rise + setup_fall | 163.67 | 1218.97 | 162.50 | 1068.59 |

The independent setup and hold were searched again to 0.01 ps from a bracket around the found values, with the time step and with half of it, each with the reference delay of its own step. Each must move by less than the limit.

| Pairing | Edge | Step (ps) | At step (ps) | At half step (ps) | Moved (ps) | Limit (ps) | Result |
|---|---|---|---|---|---|---|---|
| A | setup | 2.50 | 69.73 | 69.74 | 0.0063 | 0.05 | pass |
| A | hold | 2.50 | -142.38 | -142.34 | 0.0375 | 0.05 | pass |
| B | setup | 2.50 | 211.15 | 211.15 | 0.0000 | 0.05 | pass |
| B | hold | 2.50 | -47.61 | -47.60 | 0.0063 | 0.05 | pass |

### Budget

The budget below was measured in the same run.

| Figure | Value |
|---|---|
| Probes per independent search, min, median, max of 36 | 10, 14, 18 |
| Probes per relaxed-skew search, min, median, max of 18 | 2, 2, 5 |
| Time per probe at (1.5 ns, 1.5 ns) | 4.92 s |
| Job wall time | 2231.3 s |

## Kit comparison

itwin's own computation below interpolates the kit's table bilinearly at every written entry of every written table and gives the median of the relative errors `|itwin - kit| / |kit|` in percent. Delays cover cell_rise, cell_fall, rise_transition and fall_transition.

| Cell | Constraint entries | Constraint median (%) | Delay entries | Delay median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 36 | 12.3 | 196 | 15.3 |

At ff_n40C_1v95 these medians are findings, not gates, because the locked specification marks the corner unlike the kit (the ff models here give dfrtp_4 clock-to-Q delays and transitions a median 14% off the kit ff tables, while tt agrees to a median of 2.8%).
