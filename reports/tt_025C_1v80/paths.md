# Timed register-to-register path at tt_025C_1v80

Two flops of one cell form the path, the launch flop's Q driving the capture flop's D directly, with both clocks at one clock transition of the kit's constraint grid and the capture flop's Q at the load of the constraint tables. OpenSTA timed the path with the written library named below. Its least clock period is the arrival at D plus the library setup time, and its hold-breaking skew is the hold slack at zero skew, which is how far the capture clock may come after the launch clock. ngspice simulated the same path on the extracted netlists in one session. Its least period is the least capture edge time, with the launch edge at 0, at which the capture flop's clock-to-output stays within the kit's violation_delay_degrade_pct of its relaxed reference t0. Its breaking skew is the greatest capture edge time after the launch edge at which the capture flop still takes the old value by the same criterion. Each was found by bisection to 0.1 ps for both edges of the launched value, and the worse edge gives the figure. Each OpenSTA figure, and each edge, must lie within 10% of the ngspice figure. The report was written by `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2`.

A whole path is mostly the launch flop's clock-to-Q, so 10% of it passes a library whose rise and fall constraint tables are swapped. The constraint part of each edge is therefore held on its own. It is the least period less the launch delay to D, or the launch delay less the breaking skew, in ngspice, and the setup or hold time that OpenSTA looked up must lie within 2B of it, twice the constraint bound B taken at the ngspice part (4 ps within 40 ps of zero, 10% between 40 and 60 ps, and 6 ps above). The part carries the table's own error (up to B), the error of the data slew that OpenSTA takes from the transition table, and the difference between the launch flop's real Q waveform and the straight ramp the tables were measured with. It measured up to 2.14 ps in the runs of the committed tt and ff libraries, so a bound of B would fail a correct library near zero, where B is 2 ps.

## sky130_fd_sc_hd__dfrtp_4, clock transition 0.01 ns

| Run | Value |
|---|---|
| Command | `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2` |
| Commit | 549cd148f7e8 |
| Started | 2026-12-20T21:59:00Z |
| Finished | 2026-12-20T22:01:52Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_tt_025C_1v80.lib` (sha256 f189103359508581) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 0.01 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 173 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 601.79 | fall | 601.03 | fall | -0.76 | -0.13% | 60.18 | pass |
| hold-breaking skew | 429.66 | rise | 428.54 | rise | -1.13 | -0.26% | 42.97 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 429.66 | 428.54 | -0.26% | pass | 377.07 | 377.97 | 46.07 | 45.57 | 465.44 |
| least clock period | rise | 464.06 | 462.71 | -0.29% | pass | 377.16 | 377.97 | 46.09 | 45.57 | 370.81 |
| hold-breaking skew | fall | 521.39 | 521.34 | -0.01% | pass | 471.72 | 471.81 | 57.05 | 56.79 | 370.83 |
| least clock period | fall | 601.79 | 601.03 | -0.13% | pass | 471.90 | 471.81 | 57.26 | 56.79 | 465.40 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -52.59 | -50.57 | +2.03 | 5.26 | pass |
| least clock period | rise | 86.90 | 84.74 | -2.16 | 6.00 | pass |
| hold-breaking skew | fall | -49.68 | -49.53 | +0.14 | 4.97 | pass |
| least clock period | fall | 129.89 | 129.22 | -0.67 | 6.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -300.00 | 2 | 15 | 18 | 39.9 | 2.21 |
| least clock period | rise | 676.87 | 2 | 14 | 17 | 33.5 | 1.97 |
| hold-breaking skew | fall | -300.00 | 2 | 15 | 18 | 47.2 | 2.62 |
| least clock period | fall | 1071.66 | 3 | 15 | 19 | 42.2 | 2.22 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.

## sky130_fd_sc_hd__dfrtp_4, clock transition 0.5 ns

| Run | Value |
|---|---|
| Command | `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2` |
| Commit | 549cd148f7e8 |
| Started | 2026-12-20T21:59:00Z |
| Finished | 2026-12-20T22:02:01Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_tt_025C_1v80.lib` (sha256 f189103359508581) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 0.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 181 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 625.28 | fall | 620.80 | fall | -4.48 | -0.72% | 62.53 | pass |
| hold-breaking skew | 500.40 | rise | 494.98 | rise | -5.43 | -1.08% | 50.04 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 500.40 | 494.98 | -1.08% | pass | 506.34 | 502.86 | 46.18 | 45.58 | 590.75 |
| least clock period | rise | 521.71 | 516.22 | -1.05% | pass | 506.37 | 502.86 | 46.15 | 45.58 | 499.94 |
| hold-breaking skew | fall | 544.09 | 539.98 | -0.75% | pass | 596.85 | 593.01 | 56.92 | 56.81 | 499.94 |
| least clock period | fall | 625.28 | 620.80 | -0.72% | pass | 597.14 | 593.01 | 57.16 | 56.81 | 590.78 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 5.94 | 7.89 | +1.94 | 4.00 | pass |
| least clock period | rise | 15.34 | 13.36 | -1.99 | 4.00 | pass |
| hold-breaking skew | fall | 52.76 | 53.03 | +0.27 | 5.28 | pass |
| least clock period | fall | 28.13 | 27.79 | -0.35 | 4.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -416.67 | 2 | 16 | 19 | 45.1 | 2.38 |
| least clock period | rise | 1339.41 | 3 | 16 | 20 | 39.1 | 1.95 |
| hold-breaking skew | fall | -416.67 | 2 | 16 | 19 | 51.4 | 2.71 |
| least clock period | fall | 1430.34 | 3 | 16 | 20 | 35.4 | 1.77 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.

## sky130_fd_sc_hd__dfrtp_4, clock transition 1.5 ns

| Run | Value |
|---|---|
| Command | `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2` |
| Commit | 549cd148f7e8 |
| Started | 2026-12-20T22:01:52Z |
| Finished | 2026-12-20T22:05:09Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_tt_025C_1v80.lib` (sha256 f189103359508581) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 1.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 196 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 648.39 | fall | 648.23 | fall | -0.16 | -0.03% | 64.84 | pass |
| hold-breaking skew | 570.31 | fall | 570.31 | fall | -0.00 | -0.00% | 57.03 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 589.99 | 588.87 | -0.19% | pass | 600.96 | 601.72 | 46.18 | 45.62 | 679.86 |
| least clock period | rise | 609.00 | 607.88 | -0.19% | pass | 600.97 | 601.72 | 46.15 | 45.62 | 594.49 |
| hold-breaking skew | fall | 570.31 | 570.31 | -0.00% | pass | 685.98 | 686.28 | 57.05 | 56.81 | 594.49 |
| least clock period | fall | 648.39 | 648.23 | -0.03% | pass | 686.14 | 686.28 | 57.21 | 56.81 | 679.86 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 10.96 | 12.85 | +1.89 | 4.00 | pass |
| least clock period | rise | 8.03 | 6.16 | -1.87 | 4.00 | pass |
| hold-breaking skew | fall | 115.67 | 115.97 | +0.31 | 6.00 | pass |
| least clock period | fall | -37.75 | -38.06 | -0.31 | 4.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -1250.00 | 2 | 17 | 20 | 53.5 | 2.68 |
| least clock period | rise | 1850.68 | 2 | 17 | 20 | 43.3 | 2.17 |
| hold-breaking skew | fall | -1250.00 | 2 | 17 | 20 | 51.9 | 2.59 |
| least clock period | fall | 1936.13 | 2 | 17 | 20 | 38.8 | 1.94 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.
