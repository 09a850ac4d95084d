# Timed register-to-register path at ss_100C_1v60

Two flops of one cell form the path, the launch flop's Q driving the capture flop's D directly, with both clocks at one clock transition of the kit's constraint grid and the capture flop's Q at the load of the constraint tables. OpenSTA timed the path with the written library named below. Its least clock period is the arrival at D plus the library setup time, and its hold-breaking skew is the hold slack at zero skew, which is how far the capture clock may come after the launch clock. ngspice simulated the same path on the extracted netlists in one session. Its least period is the least capture edge time, with the launch edge at 0, at which the capture flop's clock-to-output stays within the kit's violation_delay_degrade_pct of its relaxed reference t0. Its breaking skew is the greatest capture edge time after the launch edge at which the capture flop still takes the old value by the same criterion. Each was found by bisection to 0.1 ps for both edges of the launched value, and the worse edge gives the figure. Each OpenSTA figure, and each edge, must lie within 10% of the ngspice figure. The report was written by `itwin paths --jobs 3`.

A whole path is mostly the launch flop's clock-to-Q, so 10% of it passes a library whose rise and fall constraint tables are swapped. The constraint part of each edge is therefore held on its own. It is the least period less the launch delay to D, or the launch delay less the breaking skew, in ngspice, and the setup or hold time that OpenSTA looked up must lie within 2B of it, twice the constraint bound B taken at the ngspice part (4 ps within 40 ps of zero, 10% between 40 and 60 ps, and 6 ps above). The part carries the table's own error (up to B), the error of the data slew that OpenSTA takes from the transition table, and the difference between the launch flop's real Q waveform and the straight ramp the tables were measured with, so a bound of B would fail a correct library near zero, where B is 2 ps. The largest difference in the runs of this report is 3.28 ps.

## sky130_fd_sc_hd__dfrtp_4, clock transition 0.01 ns

| Run | Value |
|---|---|
| Command | `itwin paths --jobs 3` |
| Commit | 48ea45f5f71e |
| Started | 2026-12-21T19:25:23Z |
| Finished | 2026-12-21T19:28:36Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_ss_100C_1v60.lib` (sha256 a79b96a9ef74e05a) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 0.01 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 193 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 1052.46 | fall | 1051.28 | fall | -1.18 | -0.11% | 105.25 | pass |
| hold-breaking skew | 766.81 | rise | 766.22 | rise | -0.60 | -0.08% | 76.68 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 766.81 | 766.22 | -0.08% | pass | 655.38 | 657.80 | 74.24 | 74.21 | 798.13 |
| least clock period | rise | 830.96 | 829.52 | -0.17% | pass | 655.96 | 657.80 | 74.27 | 74.21 | 646.00 |
| hold-breaking skew | fall | 891.32 | 891.38 | +0.01% | pass | 807.84 | 808.31 | 89.35 | 89.38 | 645.94 |
| least clock period | fall | 1052.46 | 1051.28 | -0.11% | pass | 807.87 | 808.31 | 89.41 | 89.38 | 798.13 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -111.43 | -108.41 | +3.02 | 6.00 | pass |
| least clock period | rise | 175.00 | 171.72 | -3.28 | 6.00 | pass |
| hold-breaking skew | fall | -83.48 | -83.07 | +0.41 | 6.00 | pass |
| least clock period | fall | 244.60 | 242.97 | -1.62 | 6.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -300.00 | 2 | 15 | 18 | 50.8 | 2.82 |
| least clock period | rise | 1255.04 | 3 | 15 | 19 | 45.9 | 2.41 |
| hold-breaking skew | fall | -300.00 | 2 | 15 | 18 | 46.1 | 2.56 |
| least clock period | fall | 2007.72 | 4 | 15 | 20 | 42.3 | 2.12 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.

## sky130_fd_sc_hd__dfrtp_4, clock transition 2.5 ns

| Run | Value |
|---|---|
| Command | `itwin paths --jobs 3` |
| Commit | 48ea45f5f71e |
| Started | 2026-12-21T19:25:29Z |
| Finished | 2026-12-21T19:28:59Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_ss_100C_1v60.lib` (sha256 a79b96a9ef74e05a) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 2.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 210 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 1153.74 | rise | 1127.77 | rise | -25.97 | -2.25% | 115.37 | pass |
| hold-breaking skew | 1008.60 | fall | 982.40 | fall | -26.21 | -2.60% | 100.86 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 1118.30 | 1092.32 | -2.32% | pass | 1254.97 | 1232.06 | 74.26 | 74.28 | 1379.57 |
| least clock period | rise | 1153.74 | 1127.77 | -2.25% | pass | 1255.23 | 1232.06 | 74.28 | 74.28 | 1245.27 |
| hold-breaking skew | fall | 1008.60 | 982.40 | -2.60% | pass | 1389.08 | 1364.40 | 89.51 | 89.47 | 1245.17 |
| least clock period | fall | 1139.71 | 1113.93 | -2.26% | pass | 1389.17 | 1364.40 | 89.46 | 89.47 | 1379.55 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 136.67 | 139.74 | +3.07 | 6.00 | pass |
| least clock period | rise | -101.50 | -104.29 | -2.79 | 6.00 | pass |
| hold-breaking skew | fall | 380.47 | 382.00 | +1.53 | 6.00 | pass |
| least clock period | fall | -249.46 | -250.47 | -1.00 | 6.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -2083.33 | 2 | 18 | 21 | 66.7 | 3.18 |
| least clock period | rise | 3337.92 | 2 | 17 | 20 | 46.9 | 2.35 |
| hold-breaking skew | fall | -2083.33 | 2 | 18 | 21 | 49.2 | 2.34 |
| least clock period | fall | 3472.65 | 2 | 17 | 20 | 39.4 | 1.97 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.

## sky130_fd_sc_hd__dfrtp_4, clock transition 5 ns

| Run | Value |
|---|---|
| Command | `itwin paths --jobs 3` |
| Commit | 48ea45f5f71e |
| Started | 2026-12-21T19:26:09Z |
| Finished | 2026-12-21T19:29:57Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_ss_100C_1v60.lib` (sha256 a79b96a9ef74e05a) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 228 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 1368.37 | rise | 1367.68 | rise | -0.69 | -0.05% | 136.84 | pass |
| hold-breaking skew | 1079.35 | fall | 1078.00 | fall | -1.36 | -0.13% | 107.94 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 1343.19 | 1342.29 | -0.07% | pass | 1536.98 | 1538.95 | 74.52 | 74.41 | 1641.97 |
| least clock period | rise | 1368.37 | 1367.68 | -0.05% | pass | 1537.23 | 1538.95 | 74.53 | 74.41 | 1527.26 |
| hold-breaking skew | fall | 1079.35 | 1078.00 | -0.13% | pass | 1651.56 | 1652.39 | 89.51 | 89.46 | 1527.18 |
| least clock period | fall | 1202.11 | 1201.69 | -0.03% | pass | 1651.60 | 1652.39 | 89.52 | 89.46 | 1641.96 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 193.79 | 196.66 | +2.87 | 6.00 | pass |
| least clock period | rise | -168.86 | -171.28 | -2.41 | 6.00 | pass |
| hold-breaking skew | fall | 572.21 | 574.40 | +2.19 | 6.00 | pass |
| least clock period | fall | -449.49 | -450.70 | -1.21 | 6.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -4166.67 | 2 | 19 | 22 | 74.1 | 3.37 |
| least clock period | rise | 5703.28 | 2 | 18 | 21 | 44.2 | 2.10 |
| hold-breaking skew | fall | -4166.67 | 2 | 19 | 22 | 50.6 | 2.30 |
| least clock period | fall | 5818.42 | 2 | 18 | 21 | 49.5 | 2.36 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.
