# Timed register-to-register path at tt_025C_1v80

Two flops of one cell form the path, the launch flop's Q driving the capture flop's D directly, with both clocks at the clock transition of the study point and the capture flop's Q at the load of the constraint tables. OpenSTA timed the path with the written library named below. Its least clock period is the arrival at D plus the library setup time, and its hold-breaking skew is the hold slack at zero skew, which is how far the capture clock may come after the launch clock. ngspice simulated the same path on the extracted netlists in one session. Its least period is the least capture edge time, with the launch edge at 0, at which the capture flop's clock-to-output stays within the kit's violation_delay_degrade_pct of its relaxed reference t0. Its breaking skew is the greatest capture edge time after the launch edge at which the capture flop still takes the old value by the same criterion. Each was found by bisection to 0.1 ps for both edges of the launched value, and the worse edge gives the figure. Each OpenSTA figure, and each edge, must lie within 10% of the ngspice figure. The report was written by `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2`.

## sky130_fd_sc_hd__dfrtp_4

| Run | Value |
|---|---|
| Command | `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2` |
| Commit | 446d5e9faa8b |
| Started | 2026-12-20T13:19:56Z |
| Finished | 2026-12-20T13:23:00Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_tt_025C_1v80.lib` (sha256 323515369d0c9d19) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 0.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 184 s |

The figures, in ps.

| Figure | ngspice | Launched edge | OpenSTA | Launched edge | Difference | Share | Bound | Result |
|---|---|---|---|---|---|---|---|---|
| least clock period | 625.28 | fall | 620.78 | fall | -4.49 | -0.72% | 62.53 | pass |
| hold-breaking skew | 500.40 | rise | 495.00 | rise | -5.41 | -1.08% | 50.04 | pass |

Each edge of the launched value, in ps, each held to the same bound. The launch delay and transition are those of the launch flop's Q at D, from the ngspice probe at the found value and from OpenSTA's arrival and slew.

| Figure | Launched edge | ngspice | OpenSTA | Share | Result | ngspice launch delay | OpenSTA arrival | ngspice launch transition | OpenSTA slew at D | ngspice t0 |
|---|---|---|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | 500.40 | 495.00 | -1.08% | pass | 506.34 | 502.86 | 46.18 | 45.58 | 590.75 |
| least clock period | rise | 521.71 | 516.24 | -1.05% | pass | 506.37 | 502.86 | 46.15 | 45.58 | 499.94 |
| hold-breaking skew | fall | 544.09 | 540.02 | -0.75% | pass | 596.85 | 593.01 | 56.92 | 56.81 | 499.94 |
| least clock period | fall | 625.28 | 620.78 | -0.72% | pass | 597.14 | 593.01 | 57.16 | 56.81 | 590.78 |

The constraint part of each edge, in ps: the least period less the launch delay, or the launch delay less the breaking skew, from ngspice, against the setup or hold time that OpenSTA looked up in the written library. The difference is given beside B for reference and is not a check, because the data edge at the capture flop is the launch flop's own waveform and not the ramp that the tables were measured with.

| Figure | Launched edge | ngspice | Library | Difference | B |
|---|---|---|---|---|---|
| hold-breaking skew | rise | 5.94 | 7.87 | +1.92 | 2.00 |
| least clock period | rise | 15.34 | 13.38 | -1.96 | 2.00 |
| hold-breaking skew | fall | 52.76 | 53.00 | +0.24 | 2.64 |
| least clock period | fall | 28.13 | 27.77 | -0.36 | 2.00 |

The ngspice searches. Each relaxed its reference by doubling the margin at D until the capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, and then bisected from there.

| Figure | Launched edge | Relaxed skew (ps) | Relaxation probes | Search probes | All probes | Time (s) | Time per probe (s) |
|---|---|---|---|---|---|---|---|
| hold-breaking skew | rise | -416.67 | 2 | 16 | 19 | 60.8 | 3.20 |
| least clock period | rise | 1339.41 | 3 | 16 | 20 | 38.0 | 1.90 |
| hold-breaking skew | fall | -416.67 | 2 | 16 | 19 | 36.9 | 1.94 |
| least clock period | fall | 1430.34 | 3 | 16 | 20 | 32.0 | 1.60 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice.
