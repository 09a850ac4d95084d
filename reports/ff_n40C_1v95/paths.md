# Timed register-to-register path at ff_n40C_1v95

Two flops of one cell form the path, the launch flop's Q driving the capture flop's D directly, with both clocks at one clock transition of the kit's constraint grid and the capture flop's Q at the load of the constraint tables. OpenSTA timed the path with the written library named below. Its least clock period is the arrival at D plus the library setup time, and its hold-breaking skew is the hold slack at zero skew, which is how far the capture clock may come after the launch clock. ngspice simulated the same path on the extracted netlists in one session. Its least period is the least capture edge time, with the launch edge at 0, at which the capture flop's clock-to-output stays within the kit's violation_delay_degrade_pct of its relaxed reference t0. Its breaking skew is the greatest capture edge time after the launch edge at which the capture flop still takes the old value by the same criterion. Each was found by bisection to 0.1 ps for both edges of the launched value, and the worse edge gives the figure. Each OpenSTA figure, and each edge, must lie within 10% of the ngspice figure. The report was written by `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2`.

## sky130_fd_sc_hd__dfrtp_4, clock transition 0.01 ns

| Run | Value |
|---|---|
| Command | `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2` |
| Commit | 0e2343bc781e-modified-ae811639 |
| Started | 2026-12-20T13:34:50Z |
| Finished | 2026-12-20T13:38:44Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_ff_n40C_1v95.lib` (sha256 fd56efc6cbf8dbe4) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 0.01 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 234 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 409.19 | fall | 408.96 | fall | -0.23 | -0.06% | 40.92 | pass |
| hold-breaking skew | 285.59 | rise | 284.48 | rise | -1.12 | -0.39% | 28.56 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 285.59 | 284.48 | -0.39% | pass | 254.27 | 255.00 | 35.04 | 34.43 | 317.50 |
| least clock period | rise | 310.99 | 309.91 | -0.35% | pass | 254.32 | 255.00 | 35.04 | 34.43 | 249.18 |
| hold-breaking skew | fall | 359.66 | 359.76 | +0.03% | pass | 321.81 | 321.93 | 42.63 | 42.47 | 249.18 |
| least clock period | fall | 409.19 | 408.96 | -0.06% | pass | 321.83 | 321.93 | 42.64 | 42.47 | 317.50 |

The constraint part of each edge, in ps: the least period less the launch delay, or the launch delay less the breaking skew, from ngspice, against the setup or hold time that OpenSTA looked up in the written library. The difference is given beside B for reference and is not a check, because the data edge at the capture flop is the launch flop's own waveform and not the ramp that the tables were measured with.

| Figure | Launched edge | ngspice | Library | Difference | B |
|---|---|---|---|---|---|
| hold-breaking skew | rise | -31.33 | -29.48 | +1.85 | 2.00 |
| least clock period | rise | 56.67 | 54.91 | -1.75 | 2.83 |
| hold-breaking skew | fall | -37.84 | -37.83 | +0.01 | 2.00 |
| least clock period | fall | 87.36 | 87.04 | -0.32 | 3.00 |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -300.00 | 2 | 15 | 18 | 38.0 | 2.11 |
| least clock period | rise | 554.16 | 2 | 14 | 17 | 42.4 | 2.49 |
| hold-breaking skew | fall | -300.00 | 2 | 15 | 18 | 87.1 | 4.84 |
| least clock period | fall | 921.79 | 3 | 15 | 19 | 59.9 | 3.15 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice.

## sky130_fd_sc_hd__dfrtp_4, clock transition 0.5 ns

| Run | Value |
|---|---|
| Command | `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2` |
| Commit | bde888ab5652 |
| Started | 2026-12-20T13:38:26Z |
| Finished | 2026-12-20T13:42:33Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_ff_n40C_1v95.lib` (sha256 fd56efc6cbf8dbe4) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 0.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 248 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 428.07 | fall | 424.81 | fall | -3.26 | -0.76% | 42.81 | pass |
| hold-breaking skew | 340.58 | rise | 336.31 | rise | -4.27 | -1.25% | 34.06 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 340.58 | 336.31 | -1.25% | pass | 329.92 | 327.29 | 35.18 | 34.45 | 388.47 |
| least clock period | rise | 355.49 | 351.17 | -1.22% | pass | 329.92 | 327.29 | 35.17 | 34.45 | 324.70 |
| hold-breaking skew | fall | 374.38 | 371.21 | -0.84% | pass | 392.63 | 389.72 | 42.56 | 42.46 | 324.71 |
| least clock period | fall | 428.07 | 424.81 | -0.76% | pass | 392.72 | 389.72 | 42.57 | 42.46 | 388.47 |

The constraint part of each edge, in ps: the least period less the launch delay, or the launch delay less the breaking skew, from ngspice, against the setup or hold time that OpenSTA looked up in the written library. The difference is given beside B for reference and is not a check, because the data edge at the capture flop is the launch flop's own waveform and not the ramp that the tables were measured with.

| Figure | Launched edge | ngspice | Library | Difference | B |
|---|---|---|---|---|---|
| hold-breaking skew | rise | -10.67 | -9.02 | +1.65 | 2.00 |
| least clock period | rise | 25.57 | 23.87 | -1.70 | 2.00 |
| hold-breaking skew | fall | 18.25 | 18.51 | +0.25 | 2.00 |
| least clock period | fall | 35.35 | 35.09 | -0.26 | 2.00 |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -416.67 | 2 | 15 | 18 | 59.6 | 3.31 |
| least clock period | rise | 746.38 | 2 | 15 | 18 | 54.3 | 3.02 |
| hold-breaking skew | fall | -416.67 | 2 | 16 | 19 | 62.9 | 3.31 |
| least clock period | fall | 1226.09 | 3 | 16 | 20 | 58.3 | 2.92 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice.

## sky130_fd_sc_hd__dfrtp_4, clock transition 1.5 ns

| Run | Value |
|---|---|
| Command | `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2` |
| Commit | bde888ab5652 |
| Started | 2026-12-20T13:38:44Z |
| Finished | 2026-12-20T13:43:14Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_ff_n40C_1v95.lib` (sha256 fd56efc6cbf8dbe4) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 1.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 270 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 444.89 | fall | 444.88 | fall | -0.01 | -0.00% | 44.49 | pass |
| hold-breaking skew | 392.69 | fall | 392.67 | fall | -0.02 | -0.01% | 39.27 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 401.22 | 400.20 | -0.26% | pass | 336.40 | 337.06 | 35.24 | 34.52 | 387.42 |
| least clock period | rise | 415.24 | 414.21 | -0.25% | pass | 336.42 | 337.06 | 35.23 | 34.52 | 331.21 |
| hold-breaking skew | fall | 392.69 | 392.67 | -0.01% | pass | 391.62 | 391.84 | 42.66 | 42.48 | 331.21 |
| least clock period | fall | 444.89 | 444.88 | -0.00% | pass | 391.64 | 391.84 | 42.65 | 42.48 | 387.43 |

The constraint part of each edge, in ps: the least period less the launch delay, or the launch delay less the breaking skew, from ngspice, against the setup or hold time that OpenSTA looked up in the written library. The difference is given beside B for reference and is not a check, because the data edge at the capture flop is the launch flop's own waveform and not the ramp that the tables were measured with.

| Figure | Launched edge | ngspice | Library | Difference | B |
|---|---|---|---|---|---|
| hold-breaking skew | rise | -64.82 | -63.13 | +1.69 | 3.00 |
| least clock period | rise | 78.82 | 77.14 | -1.68 | 3.00 |
| hold-breaking skew | fall | -1.06 | -0.83 | +0.24 | 2.00 |
| least clock period | fall | 53.25 | 53.04 | -0.21 | 2.66 |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -1250.00 | 2 | 17 | 20 | 75.8 | 3.79 |
| least clock period | rise | 1586.22 | 2 | 17 | 20 | 67.8 | 3.39 |
| hold-breaking skew | fall | -1250.00 | 2 | 17 | 20 | 67.8 | 3.39 |
| least clock period | fall | 1641.71 | 2 | 17 | 20 | 45.5 | 2.27 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice.
