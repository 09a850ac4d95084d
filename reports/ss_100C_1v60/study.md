# Dependent setup and hold at ss_100C_1v60

This report gives the setup and hold of each cell at its study point, measured independently and dependently on the extracted netlist and on the plain kit netlist. It was written by `itwin study` from the result files of the runs named below.

## sky130_fd_sc_hd__dfrtp_4

The values of this cell were measured by the run below.

| Run | Value |
|---|---|
| Command | `itwin characterise --cells sky130_fd_sc_hd__dfrtp_4 --corners ss_100C_1v60 --jobs 1 --no-liberty --build build --netlists build/extracted --cells-file cells.toml --study` |
| Commit | 522ec03d293b |
| Started | 2026-12-19T23:22:33Z |
| Finished | 2026-12-20T01:08:53Z |
| Cores | 8 |

### Pin D

The study point of pin D is the centre point of the kit's constraint grid, a clock transition of 2.5 ns and a data transition of 2.5 ns.

The table below follows Table 1 of "Methodology of calculating dependent timing constraints for libraries of standard digital cells" (Section IV). Pairing A gives setup_rise and hold_fall, pairing B gives setup_fall and hold_rise. Values are in ps.

| Constraint | Pairing | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|---|
| hold_fall | A | -505.93 | 2189.48 | error | error |
| hold_rise | B | -274.41 | 2544.99 | error | error |
| setup_fall | B | 714.23 | 3285.52 | error | error |
| setup_rise | A | 337.04 | 2691.65 | error | error |

The plain netlist comparison of pairing A ended in an error, so its columns read error: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.95362e-08, timestep = 3.125e-24: trouble with node "vh_reset_b#branch" | tran simulation(s) aborted | Error: measure  qend  find(AT) : out of interval | meas tran qend find v(q) at=4.704083e-08 failed!

The plain netlist comparison of pairing B ended in an error, so its columns read error: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.90862e-08, timestep = 3.125e-24: trouble with node "vh_reset_b#branch" | tran simulation(s) aborted | Error: measure  qend  find(AT) : out of interval | meas tran qend find v(q) at=4.704083e-08 failed!

The dependent setup was searched with the hold edge at the independent hold, and the dependent hold with the setup edge at the independent setup. Each search used its own reference delay t0, recomputed with that edge in place. Values are in ps.

| Pairing | Netlist | Relaxed skew R | t0 at R | t0 of dependent setup | t0 of dependent hold |
|---|---|---|---|---|---|
| A | extracted | 4166.67 | 1244.76 | 1369.14 | 1369.17 |
| A | plain | 4166.67 | 781.78 | error | error |
| B | extracted | 4166.67 | 1379.41 | 1517.20 | 1517.02 |
| B | plain | 4166.67 | 853.65 | error | error |

The sums follow Table 2 of the same section. Values are in ps.

| Sum | Independent | Dependent | Plain independent | Plain dependent |
|---|---|---|---|---|
| hold_fall + setup_rise | -168.89 | 4881.14 | error | error |
| hold_rise + setup_fall | 439.82 | 5830.51 | error | error |

The independent setup and hold were searched again to 0.01 ps from a bracket around the found values, with the time step and with half of it, each with the reference delay of its own step. Each must move by less than the limit.

| Pairing | Edge | Step (ps) | At step (ps) | At half step (ps) | Moved (ps) | Limit (ps) | Result |
|---|---|---|---|---|---|---|---|
| A | setup | 2.50 | 337.02 | 336.96 | 0.0563 | 0.05 | FAIL |
| A | hold | 2.50 | -505.99 | -506.12 | 0.1250 | 0.05 | FAIL |
| B | setup | 2.50 | 714.17 | 714.19 | 0.0188 | 0.05 | pass |
| B | hold | 2.50 | -274.42 | -274.34 | 0.0813 | 0.05 | FAIL |

### Budget

The budget below was measured in the same run.

| Figure | Value |
|---|---|
| Probes per independent search, min, median, max of 36 | 12, 17, 21 |
| Probes per relaxed-skew search, min, median, max of 18 | 2, 2, 5 |
| Time per probe at (5 ns, 5 ns) | 12.54 s |
| Job wall time | 6379.7 s |

## Kit comparison

itwin's own computation below interpolates the kit's table bilinearly at every written entry of every written table and gives the median of the relative errors `|itwin - kit| / |kit|` in percent. Delays cover cell_rise, cell_fall, rise_transition and fall_transition.

| Cell | Constraint entries | Constraint median (%) | Delay entries | Delay median (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 36 | 25.7 | 196 | 14.0 |

At ss_100C_1v60 these medians are findings, not gates, because the locked specification marks the corner unlike the kit (the ss models here give dfrtp_4 clock-to-Q delays and transitions 12 to 23% shorter than the kit ss tables, while tt agrees to a median of 2.8%).
