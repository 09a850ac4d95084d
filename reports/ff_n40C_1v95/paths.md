# Timed register-to-register path at ff_n40C_1v95

Two flops of one cell form the path, the launch flop's Q driving the capture flop's D directly, with both clocks at one clock transition of the kit's constraint grid and the capture flop's Q at the load of the constraint tables. OpenSTA timed the path with the written library named below. Its least clock period is the arrival at D plus the library setup time, and its hold-breaking skew is the hold slack at zero skew, which is how far the capture clock may come after the launch clock. ngspice simulated the same path on the extracted netlists in one session. Its least period is the least capture edge time, with the launch edge at 0, at which the capture flop's clock-to-output stays within the kit's violation_delay_degrade_pct of its relaxed reference t0. Its breaking skew is the greatest capture edge time after the launch edge at which the capture flop still takes the old value by the same criterion. Each was found by bisection to 0.1 ps for both edges of the launched value, and the worse edge gives the figure. Each OpenSTA figure, and each edge, must lie within 10% of the ngspice figure. The report was written by `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2`.

A whole path is mostly the launch flop's clock-to-Q, so 10% of it passes a library whose rise and fall constraint tables are swapped. The constraint part of each edge is therefore held on its own. It is the least period less the launch delay to D, or the launch delay less the breaking skew, in ngspice, and the setup or hold time that OpenSTA looked up must lie within 2B of it, twice the constraint bound B taken at the ngspice part (4 ps within 40 ps of zero, 10% between 40 and 60 ps, and 6 ps above). The part carries the table's own error (up to B), the error of the data slew that OpenSTA takes from the transition table, and the difference between the launch flop's real Q waveform and the straight ramp the tables were measured with. It measured up to 2.14 ps in the runs of the committed tt and ff libraries, so a bound of B would fail a correct library near zero, where B is 2 ps.

## sky130_fd_sc_hd__dfrtp_4, clock transition 0.01 ns

| Run | Value |
|---|---|
| Command | `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2` |
| Commit | 549cd148f7e8 |
| Started | 2026-12-20T22:02:01Z |
| Finished | 2026-12-20T22:05:12Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_ff_n40C_1v95.lib` (sha256 73b374e7d29c5763) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 0.01 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 191 s |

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
| hold-breaking skew | fall | 359.66 | 359.77 | +0.03% | pass | 321.81 | 321.93 | 42.63 | 42.47 | 249.18 |
| least clock period | fall | 409.19 | 408.98 | -0.05% | pass | 321.83 | 321.93 | 42.64 | 42.47 | 317.50 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -31.33 | -29.57 | +1.75 | 4.00 | pass |
| least clock period | rise | 56.67 | 54.93 | -1.73 | 5.67 | pass |
| hold-breaking skew | fall | -37.84 | -37.84 | +0.00 | 4.00 | pass |
| least clock period | fall | 87.36 | 87.06 | -0.30 | 6.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -300.00 | 2 | 15 | 18 | 53.8 | 2.99 |
| least clock period | rise | 554.16 | 2 | 14 | 17 | 40.2 | 2.36 |
| hold-breaking skew | fall | -300.00 | 2 | 15 | 18 | 50.2 | 2.79 |
| least clock period | fall | 921.79 | 3 | 15 | 19 | 38.1 | 2.00 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.

## sky130_fd_sc_hd__dfrtp_4, clock transition 0.5 ns

| Run | Value |
|---|---|
| Command | `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2` |
| Commit | 549cd148f7e8 |
| Started | 2026-12-20T22:05:09Z |
| Finished | 2026-12-20T22:08:24Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_ff_n40C_1v95.lib` (sha256 73b374e7d29c5763) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 0.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 195 s |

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
| hold-breaking skew | fall | 374.38 | 371.22 | -0.84% | pass | 392.63 | 389.72 | 42.56 | 42.46 | 324.71 |
| least clock period | fall | 428.07 | 424.83 | -0.76% | pass | 392.72 | 389.72 | 42.57 | 42.46 | 388.47 |

The constraint part of each edge, in ps, from ngspice against the setup or hold time that OpenSTA looked up, each held to 2B.

| Figure | Launched edge | ngspice | Library | Difference | Bound | Result |
|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -10.67 | -9.00 | +1.67 | 4.00 | pass |
| least clock period | rise | 25.57 | 23.89 | -1.68 | 4.00 | pass |
| hold-breaking skew | fall | 18.25 | 18.50 | +0.24 | 4.00 | pass |
| least clock period | fall | 35.35 | 35.11 | -0.24 | 4.00 | pass |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -416.67 | 2 | 15 | 18 | 37.1 | 2.06 |
| least clock period | rise | 746.38 | 2 | 15 | 18 | 34.8 | 1.93 |
| hold-breaking skew | fall | -416.67 | 2 | 16 | 19 | 48.4 | 2.55 |
| least clock period | fall | 1226.09 | 3 | 16 | 20 | 68.0 | 3.40 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.

## sky130_fd_sc_hd__dfrtp_4, clock transition 1.5 ns

| Run | Value |
|---|---|
| Command | `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2` |
| Commit | 549cd148f7e8 |
| Started | 2026-12-20T22:05:12Z |
| Finished | 2026-12-20T22:09:02Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_ff_n40C_1v95.lib` (sha256 73b374e7d29c5763) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 1.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 230 s |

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
| hold-breaking skew | rise | -1250.00 | 2 | 17 | 20 | 45.8 | 2.29 |
| least clock period | rise | 1586.22 | 2 | 17 | 20 | 39.5 | 1.97 |
| hold-breaking skew | fall | -1250.00 | 2 | 17 | 20 | 72.0 | 3.60 |
| least clock period | fall | 1641.71 | 2 | 17 | 20 | 65.5 | 3.28 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice, and every constraint part within 2B.
