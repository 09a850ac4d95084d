# Timed register-to-register path at tt_025C_1v80

Two flops of one cell form the path, the launch flop's Q driving the capture flop's D directly, with both clocks at one clock transition of the kit's constraint grid and the capture flop's Q at the load of the constraint tables. OpenSTA timed the path with the written library named below. Its least clock period is the arrival at D plus the library setup time, and its hold-breaking skew is the hold slack at zero skew, which is how far the capture clock may come after the launch clock. ngspice simulated the same path on the extracted netlists in one session. Its least period is the least capture edge time, with the launch edge at 0, at which the capture flop's clock-to-output stays within the kit's violation_delay_degrade_pct of its relaxed reference t0. Its breaking skew is the greatest capture edge time after the launch edge at which the capture flop still takes the old value by the same criterion. Each was found by bisection to 0.1 ps for both edges of the launched value, and the worse edge gives the figure. Each OpenSTA figure, and each edge, must lie within 10% of the ngspice figure. The report was written by `itwin paths --jobs 3`.

A whole path is mostly the launch flop's clock-to-Q, so 10% of it passes a library whose rise and fall constraint tables are swapped. The constraint part of each edge is therefore held on its own. It is the least period less the launch delay to D, or the launch delay less the breaking skew, in ngspice, and the setup or hold time that OpenSTA looked up must lie within 2B of it, twice the constraint bound B taken at the ngspice part (4 ps within 40 ps of zero, 10% between 40 and 60 ps, and 6 ps above). The part carries the table's own error (up to B), the error of the data slew that OpenSTA takes from the transition table, and the difference between the launch flop's real Q waveform and the straight ramp the tables were measured with, so a bound of B would fail a correct library near zero, where B is 2 ps. The largest difference in the runs of this report is 3.96 ps.

## sky130_fd_sc_hd__dfbbn_1, clock transition 0.01 ns

| Run | Value |
|---|---|
| Command | `itwin paths --jobs 3` |
| Commit | 48ea45f5f71e |
| Started | 2026-12-21T19:20:41Z |
| Finished | 2026-12-21T19:25:23Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_tt_025C_1v80.lib` (sha256 12068544ceb94044) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfbbn_1.spice` |
| Clock transition | 0.01 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 282 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 715.54 | fall | 713.96 | fall | -1.58 | -0.22% | 71.55 | pass |
| hold-breaking skew | 421.73 | rise | 419.61 | rise | -2.12 | -0.50% | 42.17 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 421.73 | 419.61 | -0.50% | pass | 469.63 | 471.47 | 37.78 | 38.08 | 549.07 |
| least clock period | rise | 557.58 | 554.63 | -0.53% | pass | 470.62 | 471.47 | 37.77 | 38.08 | 460.91 |
| hold-breaking skew | fall | 699.53 | 697.98 | -0.22% | pass | 556.00 | 555.79 | 24.39 | 24.35 | 460.86 |
| least clock period | fall | 715.54 | 713.96 | -0.22% | pass | 555.97 | 555.79 | 24.39 | 24.35 | 549.07 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 47.90 | 51.86 | +3.96 | 4.79 | pass |
| least clock period | rise | 86.95 | 83.16 | -3.79 | 6.00 | pass |
| hold-breaking skew | fall | -143.53 | -142.18 | +1.34 | 6.00 | pass |
| least clock period | fall | 159.58 | 158.16 | -1.41 | 6.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -300.00 | 2 | 15 | 18 | 79.7 | 4.43 |
| least clock period | rise | 770.20 | 2 | 14 | 17 | 70.1 | 4.12 |
| hold-breaking skew | fall | -300.00 | 2 | 15 | 18 | 66.3 | 3.69 |
| least clock period | fall | 1755.90 | 4 | 15 | 20 | 57.5 | 2.88 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.

## sky130_fd_sc_hd__dfbbn_1, clock transition 0.5 ns

| Run | Value |
|---|---|
| Command | `itwin paths --jobs 3` |
| Commit | 48ea45f5f71e |
| Started | 2026-12-21T19:20:47Z |
| Finished | 2026-12-21T19:25:29Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_tt_025C_1v80.lib` (sha256 12068544ceb94044) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfbbn_1.spice` |
| Clock transition | 0.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 282 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 771.48 | fall | 764.43 | fall | -7.05 | -0.91% | 77.15 | pass |
| hold-breaking skew | 428.76 | rise | 421.13 | rise | -7.63 | -1.78% | 42.88 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 428.76 | 421.13 | -1.78% | pass | 682.12 | 678.38 | 38.46 | 38.09 | 760.99 |
| least clock period | rise | 538.72 | 530.95 | -1.44% | pass | 682.50 | 678.38 | 37.78 | 38.09 | 672.96 |
| hold-breaking skew | fall | 752.71 | 745.98 | -0.89% | pass | 767.92 | 762.59 | 24.38 | 24.36 | 672.96 |
| least clock period | fall | 771.48 | 764.43 | -0.91% | pass | 767.89 | 762.59 | 24.39 | 24.36 | 760.97 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 253.35 | 257.25 | +3.89 | 6.00 | pass |
| least clock period | rise | -143.77 | -147.44 | -3.66 | 6.00 | pass |
| hold-breaking skew | fall | 15.22 | 16.61 | +1.39 | 4.00 | pass |
| least clock period | fall | 3.60 | 1.85 | -1.75 | 4.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -416.67 | 2 | 16 | 19 | 71.6 | 3.77 |
| least clock period | rise | 1515.68 | 3 | 16 | 20 | 77.1 | 3.85 |
| hold-breaking skew | fall | -416.67 | 2 | 16 | 19 | 69.4 | 3.65 |
| least clock period | fall | 1601.18 | 3 | 16 | 20 | 55.2 | 2.76 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.

## sky130_fd_sc_hd__dfbbn_1, clock transition 1.5 ns

| Run | Value |
|---|---|
| Command | `itwin paths --jobs 3` |
| Commit | 48ea45f5f71e |
| Started | 2026-12-21T19:20:55Z |
| Finished | 2026-12-21T19:26:09Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_tt_025C_1v80.lib` (sha256 12068544ceb94044) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfbbn_1.spice` |
| Clock transition | 1.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 313 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 851.95 | fall | 850.17 | fall | -1.78 | -0.21% | 85.19 | pass |
| hold-breaking skew | 449.92 | rise | 447.23 | rise | -2.69 | -0.60% | 44.99 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 449.92 | 447.23 | -0.60% | pass | 968.05 | 969.29 | 38.88 | 38.09 | 1048.74 |
| least clock period | rise | 532.24 | 529.78 | -0.46% | pass | 968.13 | 969.29 | 38.34 | 38.09 | 958.70 |
| hold-breaking skew | fall | 831.29 | 829.73 | -0.19% | pass | 1055.73 | 1055.54 | 24.36 | 24.35 | 958.70 |
| least clock period | fall | 851.95 | 850.17 | -0.21% | pass | 1055.69 | 1055.54 | 24.36 | 24.35 | 1048.73 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 518.13 | 522.07 | +3.94 | 6.00 | pass |
| least clock period | rise | -435.90 | -439.52 | -3.62 | 6.00 | pass |
| hold-breaking skew | fall | 224.43 | 225.81 | +1.38 | 6.00 | pass |
| least clock period | fall | -203.74 | -205.38 | -1.63 | 6.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -1250.00 | 2 | 17 | 20 | 82.7 | 4.13 |
| least clock period | rise | 2218.07 | 2 | 17 | 20 | 75.4 | 3.77 |
| hold-breaking skew | fall | -1250.00 | 2 | 17 | 20 | 79.0 | 3.95 |
| least clock period | fall | 2305.61 | 2 | 17 | 20 | 65.3 | 3.26 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.

## sky130_fd_sc_hd__dfrtp_4, clock transition 0.01 ns

| Run | Value |
|---|---|
| Command | `itwin paths --jobs 3` |
| Commit | 48ea45f5f71e |
| Started | 2026-12-21T19:17:44Z |
| Finished | 2026-12-21T19:20:47Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_tt_025C_1v80.lib` (sha256 12068544ceb94044) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 0.01 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 183 s |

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
| hold-breaking skew | fall | 521.39 | 521.28 | -0.02% | pass | 471.72 | 471.81 | 57.05 | 56.79 | 370.83 |
| least clock period | fall | 601.79 | 601.03 | -0.13% | pass | 471.90 | 471.81 | 57.26 | 56.79 | 465.40 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -52.59 | -50.57 | +2.03 | 5.26 | pass |
| least clock period | rise | 86.90 | 84.74 | -2.16 | 6.00 | pass |
| hold-breaking skew | fall | -49.68 | -49.47 | +0.20 | 4.97 | pass |
| least clock period | fall | 129.89 | 129.22 | -0.67 | 6.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -300.00 | 2 | 15 | 18 | 43.5 | 2.42 |
| least clock period | rise | 676.87 | 2 | 14 | 17 | 39.6 | 2.33 |
| hold-breaking skew | fall | -300.00 | 2 | 15 | 18 | 56.3 | 3.13 |
| least clock period | fall | 1071.66 | 3 | 15 | 19 | 35.7 | 1.88 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.

## sky130_fd_sc_hd__dfrtp_4, clock transition 0.5 ns

| Run | Value |
|---|---|
| Command | `itwin paths --jobs 3` |
| Commit | 48ea45f5f71e |
| Started | 2026-12-21T19:17:44Z |
| Finished | 2026-12-21T19:20:41Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_tt_025C_1v80.lib` (sha256 12068544ceb94044) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 0.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 177 s |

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
| hold-breaking skew | fall | 544.09 | 539.89 | -0.77% | pass | 596.85 | 593.01 | 56.92 | 56.81 | 499.94 |
| least clock period | fall | 625.28 | 620.80 | -0.72% | pass | 597.14 | 593.01 | 57.16 | 56.81 | 590.78 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 5.94 | 7.89 | +1.94 | 4.00 | pass |
| least clock period | rise | 15.34 | 13.36 | -1.99 | 4.00 | pass |
| hold-breaking skew | fall | 52.76 | 53.13 | +0.37 | 5.28 | pass |
| least clock period | fall | 28.13 | 27.79 | -0.35 | 4.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -416.67 | 2 | 16 | 19 | 43.7 | 2.30 |
| least clock period | rise | 1339.41 | 3 | 16 | 20 | 43.8 | 2.19 |
| hold-breaking skew | fall | -416.67 | 2 | 16 | 19 | 44.0 | 2.32 |
| least clock period | fall | 1430.34 | 3 | 16 | 20 | 35.0 | 1.75 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.

## sky130_fd_sc_hd__dfrtp_4, clock transition 1.5 ns

| Run | Value |
|---|---|
| Command | `itwin paths --jobs 3` |
| Commit | 48ea45f5f71e |
| Started | 2026-12-21T19:17:44Z |
| Finished | 2026-12-21T19:20:55Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_tt_025C_1v80.lib` (sha256 12068544ceb94044) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 1.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 191 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 648.39 | fall | 648.23 | fall | -0.16 | -0.03% | 64.84 | pass |
| hold-breaking skew | 570.31 | fall | 570.23 | fall | -0.08 | -0.01% | 57.03 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 589.99 | 588.87 | -0.19% | pass | 600.96 | 601.72 | 46.18 | 45.62 | 679.86 |
| least clock period | rise | 609.00 | 607.88 | -0.19% | pass | 600.97 | 601.72 | 46.15 | 45.62 | 594.49 |
| hold-breaking skew | fall | 570.31 | 570.23 | -0.01% | pass | 685.98 | 686.28 | 57.05 | 56.81 | 594.49 |
| least clock period | fall | 648.39 | 648.23 | -0.03% | pass | 686.14 | 686.28 | 57.21 | 56.81 | 679.86 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 10.96 | 12.85 | +1.89 | 4.00 | pass |
| least clock period | rise | 8.03 | 6.16 | -1.87 | 4.00 | pass |
| hold-breaking skew | fall | 115.67 | 116.05 | +0.38 | 6.00 | pass |
| least clock period | fall | -37.75 | -38.06 | -0.31 | 4.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -1250.00 | 2 | 17 | 20 | 49.7 | 2.49 |
| least clock period | rise | 1850.68 | 2 | 17 | 20 | 41.2 | 2.06 |
| hold-breaking skew | fall | -1250.00 | 2 | 17 | 20 | 51.8 | 2.59 |
| least clock period | fall | 1936.13 | 2 | 17 | 20 | 40.5 | 2.03 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.
