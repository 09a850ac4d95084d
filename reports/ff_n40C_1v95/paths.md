# Timed register-to-register path at ff_n40C_1v95

Two flops of one cell form the path, the launch flop's Q driving the capture flop's D directly, with both clocks at the clock transition of the study point and the capture flop's Q at the load of the constraint tables. OpenSTA timed the path with the written library named below. Its least clock period is the arrival at D plus the library setup time, and its hold-breaking skew is the hold slack at zero skew, which is how far the capture clock may come after the launch clock. ngspice simulated the same path on the extracted netlists in one session. Its least period is the least capture edge time, with the launch edge at 0, at which the capture flop's clock-to-output stays within the kit's violation_delay_degrade_pct of its relaxed reference t0. Its breaking skew is the greatest capture edge time after the launch edge at which the capture flop still takes the old value by the same criterion. Each was found by bisection to 0.1 ps for both edges of the launched value, and the worse edge gives the figure. Each OpenSTA figure, and each edge, must lie within 10% of the ngspice figure. The report was written by `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2`.

## sky130_fd_sc_hd__dfrtp_4

| Run | Value |
|---|---|
| Command | `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2` |
| Commit | 446d5e9faa8b |
| Started | 2026-12-20T13:19:56Z |
| Finished | 2026-12-20T13:23:11Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/itwin_ff_n40C_1v95.lib` (sha256 fd56efc6cbf8dbe4) |
| Netlist | `build/extracted/sky130_fd_sc_hd__dfrtp_4.spice` |
| Clock transition | 0.5 ns |
| Capture load | 0.0005 pF |
| Criterion | 10% pushout |
| Wall time | 195 s |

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
| hold-breaking skew | rise | -416.67 | 2 | 15 | 18 | 59.5 | 3.30 |
| least clock period | rise | 746.38 | 2 | 15 | 18 | 36.1 | 2.00 |
| hold-breaking skew | fall | -416.67 | 2 | 16 | 19 | 42.8 | 2.25 |
| least clock period | fall | 1226.09 | 3 | 16 | 20 | 42.1 | 2.10 |

Both OpenSTA figures, and each edge, lie within 10% of ngspice.
