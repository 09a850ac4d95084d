# Timed register-to-register path at ff_n40C_1v95

Two flops of one cell form the path, the launch flop's Q driving the capture flop's D directly, with both clocks at one clock transition of the kit's constraint grid and the capture flop's Q at the load of the constraint tables. OpenSTA timed the path with the written library named below. Its least clock period is the arrival at D plus the library setup time, and its hold-breaking skew is the hold slack at zero skew, which is how far the capture clock may come after the launch clock. ngspice simulated the same path on the extracted netlists in one session. Its least period is the least capture edge time, with the launch edge at 0, at which the capture flop's clock-to-output stays within the kit's violation_delay_degrade_pct of its relaxed reference t0. Its breaking skew is the greatest capture edge time after the launch edge at which the capture flop still takes the old value by the same criterion. Each was found by bisection to 0.1 ps for both edges of the launched value, and the worse edge gives the figure. Each OpenSTA figure, and each edge, must lie within 10% of the ngspice figure. The report was written by `itwin paths --jobs 3`.

A whole path is mostly the launch flop's clock-to-Q, so 10% of it passes a library whose rise and fall constraint tables are swapped. The constraint part of each edge is therefore held on its own. It is the least period less the launch delay to D, or the launch delay less the breaking skew, in ngspice, and the setup or hold time that OpenSTA looked up must lie within 2B of it, twice the constraint bound B taken at the ngspice part (4 ps within 40 ps of zero, 10% between 40 and 60 ps, and 6 ps above). The part carries the table's own error (up to B), the error of the data slew that OpenSTA takes from the transition table, and the difference between the launch flop's real Q waveform and the straight ramp the tables were measured with, so a bound of B would fail a correct library near zero, where B is 2 ps. The largest difference in the runs of this report is 2.77 ps.

## sky130_fd_sc_hd__dfbbn_1, clock transition 0.01 ns

| Run | Value |
|---|---|
| Command | `itwin paths --jobs 3` |
| Commit | 48ea45f5f71e |
| Started | 2026-12-21T19:31:52Z |
| Finished | 2026-12-21T19:37:05Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_ff_n40C_1v95.lib` (sha256 41cc440c08e0a161) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfbbn_1.spice` |
| Clock transition | 0.01 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 313 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 476.80 | fall | 476.58 | fall | -0.22 | -0.05% | 47.68 | pass |
| hold-breaking skew | 291.51 | rise | 290.75 | rise | -0.76 | -0.26% | 29.15 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 291.51 | 290.75 | -0.26% | pass | 332.11 | 334.12 | 34.39 | 33.83 | 379.62 |
| least clock period | rise | 394.93 | 393.38 | -0.39% | pass | 333.06 | 334.12 | 34.12 | 33.83 | 324.13 |
| hold-breaking skew | fall | 463.84 | 463.47 | -0.08% | pass | 384.83 | 384.86 | 18.15 | 18.07 | 324.12 |
| least clock period | fall | 476.80 | 476.58 | -0.05% | pass | 384.75 | 384.86 | 18.16 | 18.07 | 379.61 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 40.60 | 43.38 | +2.77 | 4.06 | pass |
| least clock period | rise | 61.87 | 59.26 | -2.61 | 6.00 | pass |
| hold-breaking skew | fall | -79.01 | -78.61 | +0.40 | 6.00 | pass |
| least clock period | fall | 92.06 | 91.72 | -0.33 | 6.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -300.00 | 2 | 15 | 18 | 76.0 | 4.22 |
| least clock period | rise | 632.78 | 2 | 14 | 17 | 62.4 | 3.67 |
| hold-breaking skew | fall | -300.00 | 2 | 15 | 18 | 90.0 | 5.00 |
| least clock period | fall | 984.77 | 3 | 15 | 19 | 75.3 | 3.97 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.

## sky130_fd_sc_hd__dfbbn_1, clock transition 0.5 ns

| Run | Value |
|---|---|
| Command | `itwin paths --jobs 3` |
| Commit | 48ea45f5f71e |
| Started | 2026-12-21T19:32:19Z |
| Finished | 2026-12-21T19:37:46Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_ff_n40C_1v95.lib` (sha256 41cc440c08e0a161) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfbbn_1.spice` |
| Clock transition | 0.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 326 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 506.40 | fall | 501.81 | fall | -4.59 | -0.91% | 50.64 | pass |
| hold-breaking skew | 294.55 | rise | 288.91 | rise | -5.64 | -1.91% | 29.45 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 294.55 | 288.91 | -1.91% | pass | 508.51 | 505.53 | 35.15 | 33.83 | 560.11 |
| least clock period | rise | 384.80 | 378.97 | -1.52% | pass | 508.69 | 505.53 | 34.35 | 33.83 | 499.96 |
| hold-breaking skew | fall | 493.92 | 489.21 | -0.95% | pass | 565.33 | 560.92 | 18.16 | 18.06 | 499.98 |
| least clock period | fall | 506.40 | 501.81 | -0.91% | pass | 565.24 | 560.92 | 18.16 | 18.06 | 560.10 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 213.97 | 216.62 | +2.65 | 6.00 | pass |
| least clock period | rise | -123.89 | -126.56 | -2.67 | 6.00 | pass |
| hold-breaking skew | fall | 71.42 | 71.72 | +0.30 | 6.00 | pass |
| least clock period | fall | -58.84 | -59.11 | -0.27 | 5.88 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -416.67 | 2 | 16 | 19 | 76.9 | 4.05 |
| least clock period | rise | 925.31 | 2 | 15 | 18 | 65.5 | 3.64 |
| hold-breaking skew | fall | -416.67 | 2 | 16 | 19 | 99.8 | 5.25 |
| least clock period | fall | 1398.59 | 3 | 16 | 20 | 74.1 | 3.71 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.

## sky130_fd_sc_hd__dfbbn_1, clock transition 1.5 ns

| Run | Value |
|---|---|
| Command | `itwin paths --jobs 3` |
| Commit | 67441843dab3 |
| Started | 2026-12-21T19:33:51Z |
| Finished | 2026-12-21T19:39:24Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_ff_n40C_1v95.lib` (sha256 41cc440c08e0a161) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfbbn_1.spice` |
| Clock transition | 1.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 333 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 551.56 | fall | 551.32 | fall | -0.25 | -0.05% | 55.16 | pass |
| hold-breaking skew | 296.38 | rise | 294.87 | rise | -1.50 | -0.51% | 29.64 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 296.38 | 294.87 | -0.51% | pass | 720.50 | 721.73 | 35.63 | 33.84 | 784.45 |
| least clock period | rise | 384.03 | 382.67 | -0.35% | pass | 720.45 | 721.73 | 34.73 | 33.84 | 711.73 |
| hold-breaking skew | fall | 538.11 | 537.71 | -0.08% | pass | 789.69 | 789.69 | 18.14 | 18.06 | 711.73 |
| least clock period | fall | 551.56 | 551.32 | -0.05% | pass | 789.60 | 789.69 | 18.15 | 18.06 | 784.44 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 424.13 | 426.85 | +2.73 | 6.00 | pass |
| least clock period | rise | -336.43 | -339.06 | -2.63 | 6.00 | pass |
| hold-breaking skew | fall | 251.57 | 251.98 | +0.41 | 6.00 | pass |
| least clock period | fall | -238.04 | -238.37 | -0.33 | 6.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -1250.00 | 2 | 17 | 20 | 88.6 | 4.43 |
| least clock period | rise | 1970.41 | 2 | 17 | 20 | 94.6 | 4.73 |
| hold-breaking skew | fall | -1250.00 | 2 | 17 | 20 | 90.2 | 4.51 |
| least clock period | fall | 2039.59 | 2 | 17 | 20 | 46.1 | 2.31 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.

## sky130_fd_sc_hd__dfrtp_4, clock transition 0.01 ns

| Run | Value |
|---|---|
| Command | `itwin paths --jobs 3` |
| Commit | 48ea45f5f71e |
| Started | 2026-12-21T19:28:36Z |
| Finished | 2026-12-21T19:31:52Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_ff_n40C_1v95.lib` (sha256 41cc440c08e0a161) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 0.01 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 196 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 409.19 | fall | 408.98 | fall | -0.21 | -0.05% | 40.92 | pass |
| hold-breaking skew | 285.59 | rise | 284.57 | rise | -1.02 | -0.36% | 28.56 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 285.59 | 284.57 | -0.36% | pass | 254.27 | 255.00 | 35.04 | 34.43 | 317.50 |
| least clock period | rise | 310.99 | 309.93 | -0.34% | pass | 254.32 | 255.00 | 35.04 | 34.43 | 249.18 |
| hold-breaking skew | fall | 359.66 | 359.73 | +0.02% | pass | 321.81 | 321.93 | 42.63 | 42.47 | 249.18 |
| least clock period | fall | 409.19 | 408.98 | -0.05% | pass | 321.83 | 321.93 | 42.64 | 42.47 | 317.50 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -31.33 | -29.57 | +1.75 | 4.00 | pass |
| least clock period | rise | 56.67 | 54.93 | -1.73 | 5.67 | pass |
| hold-breaking skew | fall | -37.84 | -37.80 | +0.04 | 4.00 | pass |
| least clock period | fall | 87.36 | 87.06 | -0.30 | 6.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -300.00 | 2 | 15 | 18 | 46.0 | 2.56 |
| least clock period | rise | 554.16 | 2 | 14 | 17 | 40.7 | 2.40 |
| hold-breaking skew | fall | -300.00 | 2 | 15 | 18 | 52.3 | 2.91 |
| least clock period | fall | 921.79 | 3 | 15 | 19 | 49.0 | 2.58 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.

## sky130_fd_sc_hd__dfrtp_4, clock transition 0.5 ns

| Run | Value |
|---|---|
| Command | `itwin paths --jobs 3` |
| Commit | 48ea45f5f71e |
| Started | 2026-12-21T19:28:59Z |
| Finished | 2026-12-21T19:32:19Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_ff_n40C_1v95.lib` (sha256 41cc440c08e0a161) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 0.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 200 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 428.07 | fall | 424.83 | fall | -3.24 | -0.76% | 42.81 | pass |
| hold-breaking skew | 340.58 | rise | 336.29 | rise | -4.29 | -1.26% | 34.06 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 340.58 | 336.29 | -1.26% | pass | 329.92 | 327.29 | 35.18 | 34.45 | 388.47 |
| least clock period | rise | 355.49 | 351.19 | -1.21% | pass | 329.92 | 327.29 | 35.17 | 34.45 | 324.70 |
| hold-breaking skew | fall | 374.38 | 371.07 | -0.88% | pass | 392.63 | 389.72 | 42.56 | 42.46 | 324.71 |
| least clock period | fall | 428.07 | 424.83 | -0.76% | pass | 392.72 | 389.72 | 42.57 | 42.46 | 388.47 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -10.67 | -9.00 | +1.67 | 4.00 | pass |
| least clock period | rise | 25.57 | 23.89 | -1.68 | 4.00 | pass |
| hold-breaking skew | fall | 18.25 | 18.65 | +0.40 | 4.00 | pass |
| least clock period | fall | 35.35 | 35.11 | -0.24 | 4.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -416.67 | 2 | 15 | 18 | 46.1 | 2.56 |
| least clock period | rise | 746.38 | 2 | 15 | 18 | 40.1 | 2.23 |
| hold-breaking skew | fall | -416.67 | 2 | 16 | 19 | 53.7 | 2.83 |
| least clock period | fall | 1226.09 | 3 | 16 | 20 | 52.1 | 2.61 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.

## sky130_fd_sc_hd__dfrtp_4, clock transition 1.5 ns

| Run | Value |
|---|---|
| Command | `itwin paths --jobs 3` |
| Commit | 48ea45f5f71e |
| Started | 2026-12-21T19:29:57Z |
| Finished | 2026-12-21T19:33:51Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_ff_n40C_1v95.lib` (sha256 41cc440c08e0a161) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 1.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 235 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 444.89 | fall | 444.82 | fall | -0.07 | -0.02% | 44.49 | pass |
| hold-breaking skew | 392.69 | fall | 392.68 | fall | -0.01 | -0.00% | 39.27 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 401.22 | 400.18 | -0.26% | pass | 336.40 | 337.06 | 35.24 | 34.52 | 387.42 |
| least clock period | rise | 415.24 | 414.20 | -0.25% | pass | 336.42 | 337.06 | 35.23 | 34.52 | 331.21 |
| hold-breaking skew | fall | 392.69 | 392.68 | -0.00% | pass | 391.62 | 391.84 | 42.66 | 42.48 | 331.21 |
| least clock period | fall | 444.89 | 444.82 | -0.02% | pass | 391.64 | 391.84 | 42.65 | 42.48 | 387.43 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -64.82 | -63.11 | +1.71 | 6.00 | pass |
| least clock period | rise | 78.82 | 77.13 | -1.69 | 6.00 | pass |
| hold-breaking skew | fall | -1.06 | -0.84 | +0.23 | 4.00 | pass |
| least clock period | fall | 53.25 | 52.98 | -0.27 | 5.33 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -1250.00 | 2 | 17 | 20 | 54.9 | 2.75 |
| least clock period | rise | 1586.22 | 2 | 17 | 20 | 49.3 | 2.47 |
| hold-breaking skew | fall | -1250.00 | 2 | 17 | 20 | 64.7 | 3.24 |
| least clock period | fall | 1641.71 | 2 | 17 | 20 | 57.5 | 2.87 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.
