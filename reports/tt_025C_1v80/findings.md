# Audit of the kit's constraint tables at tt_025C_1v80

Each shipped setup and hold entry of the kit is judged against its own independent value, the entry of the written library at the same index point, which is the limit of the measured contour with the partner edge relaxed. The signed error is the kit's entry minus the independent value. An entry is optimistic when its error lies below minus the larger of 3 ps and 5% of the independent value, pessimistic when it lies above that, and it agrees otherwise, a value exactly at the threshold included.

Where the relaxation check of a pin saw a permissive move, the cell remembers the data's last edge, and `history.csv` of the corner gives the DC-start value at every grid point of its tables. The history band of an entry runs from its written value to its DC-start value. The entry is then optimistic only when it lies below the band's lower end by more than the larger of 3 ps and 5% of that end, and pessimistic only when it lies above the upper end by more than the larger of 3 ps and 5% of that end. An entry that would be flagged against the written value alone but not against the band is history-dependent, because a direct run with the data settled for microseconds lands near the DC-start end of the band.

The two entries of each shipped pair (pairing A: setup rise with hold fall, pairing B: setup fall with hold rise) are judged once more as a pair at every grid point of the kit. A direct run places both data edges at the kit's pair and judges it against t0 at F, simulated again with the contour's integrator settings, as the direct run at a least-sum pair is. The pair is optimistic when that run fails. Two contour placements are searched at the same point, one with the hold edge at the kit's hold and the setup searched, and one with the setup edge at the kit's setup and the hold searched. The least measured sum is the least of the sums of those contour points, of the kit pair itself when its direct run passes, and at the study point also of the least-sum pair of `pairs.csv`. The shortfall is the least measured sum minus the kit's sum, so a positive shortfall is a kit sum below every measured one. A pair that passes is pessimistic when its sum lies above the least measured sum by more than the larger of 3 ps and 5% of it. A slow data ramp makes most shipped pairs fail, because a pulse narrower than the ramp never reaches the rail, so pair flags are reported once per pair and apart from the entry flags.

This report was written by `itwin audit --jobs 3` at commit 8d03d13f7fb0 from the results of the runs named below.

## Summary at tt_025C_1v80

| Cell | Arc | Judged | Optimistic | Pessimistic | History-dependent | Agree | Not judged | Errors |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfbbn_1 | D hold_falling fall_constraint | entries | 4 | 2 | 0 | 3 |  |  |
| sky130_fd_sc_hd__dfbbn_1 | D hold_falling rise_constraint | entries | 9 | 0 | 0 | 0 |  |  |
| sky130_fd_sc_hd__dfbbn_1 | D setup_falling fall_constraint | entries | 1 | 5 | 0 | 3 |  |  |
| sky130_fd_sc_hd__dfbbn_1 | D setup_falling rise_constraint | entries | 0 | 9 | 0 | 0 |  |  |
| sky130_fd_sc_hd__dfbbn_1 | D pairing A (setup_falling rise_constraint with hold_falling fall_constraint) | pairs | 9 | 0 |  | 0 |  |  |
| sky130_fd_sc_hd__dfbbn_1 | D pairing B (setup_falling fall_constraint with hold_falling rise_constraint) | pairs | 9 | 0 |  | 0 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising fall_constraint | entries | 1 | 3 | 0 | 5 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising rise_constraint | entries | 0 | 7 | 0 | 2 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising fall_constraint | entries | 7 | 0 | 0 | 2 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising rise_constraint | entries | 8 | 0 | 0 | 1 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D pairing A (setup_rising rise_constraint with hold_rising fall_constraint) | pairs | 9 | 0 |  | 0 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D pairing B (setup_rising fall_constraint with hold_rising rise_constraint) | pairs | 9 | 0 |  | 0 |  |  |

## Runs

| Run | Value |
|---|---|
| Cell | sky130_fd_sc_hd__dfbbn_1 |
| Command | `itwin audit --jobs 3` |
| Commit | 6874f1f32b1c |
| Started | 2026-12-21T19:17:21Z |
| Finished | 2026-12-21T19:51:56Z |
| Cores | 8 |
| Kit library | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` |
| Written library | `lib/tt_025C_1v80/sky130_fd_sc_hd__dfbbn_1.lib` |
| Least-sum pairs | `reports/tt_025C_1v80/pairs.csv` |
| History bands | `reports/tt_025C_1v80/history.csv` |
| Wall time | 2075 s |
| Probes per contour search that found a value (least, median, most) | 12, 21, 25 over 18 searches |
| Probes per contour placement whose relaxed end failed | 1 |
| Time per probe of the direct runs and contour searches | 4.44 s over 430 probes |

| Run | Value |
|---|---|
| Cell | sky130_fd_sc_hd__dfrtp_4 |
| Command | `itwin audit --jobs 3` |
| Commit | 6874f1f32b1c |
| Started | 2026-12-21T19:17:21Z |
| Finished | 2026-12-21T19:30:25Z |
| Cores | 8 |
| Kit library | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` |
| Written library | `lib/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4.lib` |
| Least-sum pairs | `reports/tt_025C_1v80/pairs.csv` |
| History bands | `reports/tt_025C_1v80/history.csv` |
| Wall time | 784 s |
| Probes per contour search that found a value (least, median, most) | 12, 20, 24 over 15 searches |
| Probes per contour placement whose relaxed end failed | 1 |
| Time per probe of the direct runs and contour searches | 1.89 s over 369 probes |

## Kit medians

The relative error of an entry is its signed error over its independent value, and that of a pair sum is the kit's sum minus the least measured sum, over the least measured sum. A denominator below 1 fs is taken as 1 fs. Entries near zero give large relative errors, so the medians of the signed errors in ps are given beside them.

| Cell | Entries | Count | Median relative error (%) | Median of its size (%) | Median signed error (ps) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfbbn_1 | D hold_falling fall_constraint | 9 | -4.9 | 6.5 | -9.57 |
| sky130_fd_sc_hd__dfbbn_1 | D hold_falling rise_constraint | 9 | -26.7 | 26.7 | -46.22 |
| sky130_fd_sc_hd__dfbbn_1 | D setup_falling fall_constraint | 9 | +5.7 | 5.8 | 12.11 |
| sky130_fd_sc_hd__dfbbn_1 | D setup_falling rise_constraint | 9 | +17.5 | 17.5 | 34.42 |
| sky130_fd_sc_hd__dfbbn_1 | every entry | 36 | +0.1 | 16.9 | 0.98 |
| sky130_fd_sc_hd__dfbbn_1 | pair sums against the least measured sum | 14 | -129.8 | 129.8 | -481.62 |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising fall_constraint | 9 | +4.4 | 4.7 | 5.69 |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising rise_constraint | 9 | +16.9 | 16.9 | 12.77 |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising fall_constraint | 9 | -8.6 | 8.6 | -31.79 |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising rise_constraint | 9 | -16.0 | 16.0 | -14.15 |
| sky130_fd_sc_hd__dfrtp_4 | every entry | 36 | -2.6 | 13.4 | -5.91 |
| sky130_fd_sc_hd__dfrtp_4 | pair sums against the least measured sum | 15 | -80.0 | 80.0 | -463.29 |

At tt_025C_1v80 the kit is gated by signoff's own constraint median, which interpolates the kit at the written entries and divides by the kit's value. The medians here are findings.

## History bands

The history band of each table of sky130_fd_sc_hd__dfbbn_1, over every grid point of `reports/tt_025C_1v80/history.csv`, with its largest width and where it lies. Values are in ps, points in ns.

| Arc | Points | Largest width | At | Written | DC start |
|---|---|---|---|---|---|
| D hold_falling fall_constraint | 132 | 0.31 | (1.2637, 1.2671) | -274.24 | -273.93 |
| D hold_falling rise_constraint | 132 | 4.07 | (0.0637, 1.5) | -82.40 | -86.47 |
| D setup_falling fall_constraint | 132 | 1.56 | (0.2862, 1.5) | 587.81 | 586.25 |
| D setup_falling rise_constraint | 132 | 16.72 | (1.5, 1.5) | -269.94 | -286.66 |

No entry of sky130_fd_sc_hd__dfbbn_1 is history-dependent at tt_025C_1v80.

`reports/tt_025C_1v80/history.csv` gives no band of sky130_fd_sc_hd__dfrtp_4, so every entry of it is judged against its written value alone.

## Entry flags

Every optimistic and pessimistic entry of sky130_fd_sc_hd__dfbbn_1, with the DC-start end of its history band where it has one. Values are in ps, points in ns.

| Arc | Point | Kit | Independent | DC start | Error | Threshold | Flag |
|---|---|---|---|---|---|---|---|
| D setup_falling rise_constraint | (0.01, 0.01) | 81.35 | 73.21 | 61.73 | +8.13 | 3.66 | pessimistic |
| D setup_falling rise_constraint | (0.01, 0.5) | 195.47 | 179.40 | 167.68 | +16.08 | 8.97 | pessimistic |
| D setup_falling rise_constraint | (0.01, 1.5) | 281.33 | 248.85 | 237.44 | +32.48 | 12.44 | pessimistic |
| D setup_falling rise_constraint | (0.5, 0.01) | -131.66 | -157.49 | -170.30 | +25.83 | 7.87 | pessimistic |
| D setup_falling rise_constraint | (0.5, 0.5) | -16.31 | -50.73 | -63.31 | +34.42 | 3.00 | pessimistic |
| D setup_falling rise_constraint | (0.5, 1.5) | 70.77 | 19.17 | 6.44 | +51.59 | 3.00 | pessimistic |
| D setup_falling rise_constraint | (1.5, 0.01) | -371.32 | -449.83 | -465.77 | +78.51 | 22.49 | pessimistic |
| D setup_falling rise_constraint | (1.5, 0.5) | -254.75 | -342.07 | -358.48 | +87.32 | 17.10 | pessimistic |
| D setup_falling rise_constraint | (1.5, 1.5) | -166.46 | -269.94 | -286.66 | +103.48 | 13.50 | pessimistic |
| D setup_falling fall_constraint | (0.01, 1.5) | 652.42 | 692.43 | 690.95 | -40.01 | 34.62 | optimistic |
| D setup_falling fall_constraint | (0.5, 0.01) | 17.27 | -4.34 | -5.20 | +21.60 | 3.00 | pessimistic |
| D setup_falling fall_constraint | (0.5, 0.5) | 225.39 | 213.28 | 212.27 | +12.11 | 10.66 | pessimistic |
| D setup_falling fall_constraint | (1.5, 0.01) | -135.73 | -211.29 | -211.76 | +75.56 | 10.56 | pessimistic |
| D setup_falling fall_constraint | (1.5, 0.5) | 76.06 | 9.42 | 8.95 | +66.64 | 3.00 | pessimistic |
| D setup_falling fall_constraint | (1.5, 1.5) | 353.56 | 315.62 | 314.92 | +37.94 | 15.78 | pessimistic |
| D hold_falling rise_constraint | (0.01, 0.01) | 44.72 | 62.54 | 61.60 | -17.81 | 3.13 | optimistic |
| D hold_falling rise_constraint | (0.01, 0.5) | -68.18 | -40.13 | -42.23 | -28.06 | 3.00 | optimistic |
| D hold_falling rise_constraint | (0.01, 1.5) | -151.60 | -105.38 | -109.44 | -46.22 | 5.27 | optimistic |
| D hold_falling rise_constraint | (0.5, 0.01) | 236.98 | 267.62 | 266.76 | -30.64 | 13.38 | optimistic |
| D hold_falling rise_constraint | (0.5, 0.5) | 128.95 | 168.38 | 166.51 | -39.43 | 8.42 | optimistic |
| D hold_falling rise_constraint | (0.5, 1.5) | 47.98 | 106.77 | 103.10 | -58.79 | 5.34 | optimistic |
| D hold_falling rise_constraint | (1.5, 0.01) | 457.11 | 532.54 | 532.30 | -75.43 | 26.63 | optimistic |
| D hold_falling rise_constraint | (1.5, 0.5) | 356.41 | 440.47 | 439.30 | -84.06 | 22.02 | optimistic |
| D hold_falling rise_constraint | (1.5, 1.5) | 282.76 | 385.62 | 382.65 | -102.86 | 19.28 | optimistic |
| D hold_falling fall_constraint | (0.01, 0.01) | -127.39 | -136.24 | -136.24 | +8.85 | 6.81 | pessimistic |
| D hold_falling fall_constraint | (0.01, 1.5) | -626.45 | -667.67 | -667.67 | +41.22 | 33.38 | pessimistic |
| D hold_falling fall_constraint | (0.5, 0.01) | 3.82 | 22.82 | 22.82 | -19.00 | 3.00 | optimistic |
| D hold_falling fall_constraint | (1.5, 0.01) | 160.48 | 231.72 | 231.88 | -71.24 | 11.59 | optimistic |
| D hold_falling fall_constraint | (1.5, 0.5) | -50.08 | 11.41 | 11.57 | -61.49 | 3.00 | optimistic |
| D hold_falling fall_constraint | (1.5, 1.5) | -326.37 | -291.96 | -291.65 | -34.41 | 14.60 | optimistic |

### sky130_fd_sc_hd__dfbbn_1 D hold_falling fall_constraint

6 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | +8.85 p | +15.11 | +41.22 p |
| 0.5 | -19.00 o | -9.57 | +16.58 |
| 1.5 | -71.24 o | -61.49 o | -34.41 o |

The worst entry, the largest share of its own threshold, is at (1.5, 0.5) ns: kit -50.08 ps against 11.41 ps, error -61.49 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -80 | -60 | 2 | 0 | 0 | 0 | `--` |
| -60 | -40 | 0 | 0 | 0 | 0 | `` |
| -40 | -20 | 1 | 0 | 0 | 0 | `-` |
| -20 | 0 | 1 | 1 | 0 | 0 | `-=` |
| 0 | 20 | 0 | 2 | 0 | 1 | `==+` |
| 20 | 40 | 0 | 0 | 0 | 0 | `` |
| 40 | 60 | 0 | 0 | 0 | 1 | `+` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D hold_falling fall_constraint errors](dfbbn_1_D_hold_falling_fall_errors.png)

### sky130_fd_sc_hd__dfbbn_1 D hold_falling rise_constraint

9 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -17.81 o | -28.06 o | -46.22 o |
| 0.5 | -30.64 o | -39.43 o | -58.79 o |
| 1.5 | -75.43 o | -84.06 o | -102.86 o |

The worst entry, the largest share of its own threshold, is at (0.5, 1.5) ns: kit 47.98 ps against 106.77 ps, error -58.79 ps, threshold 5.34 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -120 | -100 | 1 | 0 | 0 | 0 | `-` |
| -100 | -80 | 1 | 0 | 0 | 0 | `-` |
| -80 | -60 | 1 | 0 | 0 | 0 | `-` |
| -60 | -40 | 2 | 0 | 0 | 0 | `--` |
| -40 | -20 | 3 | 0 | 0 | 0 | `---` |
| -20 | 0 | 1 | 0 | 0 | 0 | `-` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D hold_falling rise_constraint errors](dfbbn_1_D_hold_falling_rise_errors.png)

### sky130_fd_sc_hd__dfbbn_1 D setup_falling fall_constraint

6 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -6.18 | -12.34 | -40.01 o |
| 0.5 | +21.60 p | +12.11 p | -15.98 |
| 1.5 | +75.56 p | +66.64 p | +37.94 p |

The worst entry, the largest share of its own threshold, is at (1.5, 0.5) ns: kit 76.06 ps against 9.42 ps, error +66.64 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -60 | -40 | 1 | 0 | 0 | 0 | `-` |
| -40 | -20 | 0 | 0 | 0 | 0 | `` |
| -20 | 0 | 0 | 3 | 0 | 0 | `===` |
| 0 | 20 | 0 | 0 | 0 | 1 | `+` |
| 20 | 40 | 0 | 0 | 0 | 2 | `++` |
| 40 | 60 | 0 | 0 | 0 | 0 | `` |
| 60 | 80 | 0 | 0 | 0 | 2 | `++` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D setup_falling fall_constraint errors](dfbbn_1_D_setup_falling_fall_errors.png)

### sky130_fd_sc_hd__dfbbn_1 D setup_falling rise_constraint

9 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | +8.13 p | +16.08 p | +32.48 p |
| 0.5 | +25.83 p | +34.42 p | +51.59 p |
| 1.5 | +78.51 p | +87.32 p | +103.48 p |

The worst entry, the largest share of its own threshold, is at (0.5, 1.5) ns: kit 70.77 ps against 19.17 ps, error +51.59 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| 0 | 20 | 0 | 0 | 0 | 2 | `++` |
| 20 | 40 | 0 | 0 | 0 | 3 | `+++` |
| 40 | 60 | 0 | 0 | 0 | 1 | `+` |
| 60 | 80 | 0 | 0 | 0 | 1 | `+` |
| 80 | 100 | 0 | 0 | 0 | 1 | `+` |
| 100 | 120 | 0 | 0 | 0 | 1 | `+` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D setup_falling rise_constraint errors](dfbbn_1_D_setup_falling_rise_errors.png)

Every optimistic and pessimistic entry of sky130_fd_sc_hd__dfrtp_4, with the DC-start end of its history band where it has one. Values are in ps, points in ns.

| Arc | Point | Kit | Independent | DC start | Error | Threshold | Flag |
|---|---|---|---|---|---|---|---|
| D setup_rising rise_constraint | (0.01, 0.01) | 60.59 | 72.17 |  | -11.58 | 3.61 | optimistic |
| D setup_rising rise_constraint | (0.01, 0.5) | 175.94 | 185.92 |  | -9.98 | 9.30 | optimistic |
| D setup_rising rise_constraint | (0.5, 0.01) | -13.25 | 0.92 |  | -14.17 | 3.00 | optimistic |
| D setup_rising rise_constraint | (0.5, 0.5) | 89.89 | 104.05 |  | -14.15 | 5.20 | optimistic |
| D setup_rising rise_constraint | (0.5, 1.5) | 153.77 | 166.45 |  | -12.67 | 8.32 | optimistic |
| D setup_rising rise_constraint | (1.5, 0.01) | -46.62 | -5.56 |  | -41.05 | 3.00 | optimistic |
| D setup_rising rise_constraint | (1.5, 0.5) | 50.42 | 92.87 |  | -42.45 | 4.64 | optimistic |
| D setup_rising rise_constraint | (1.5, 1.5) | 108.20 | 150.19 |  | -41.99 | 7.51 | optimistic |
| D setup_rising fall_constraint | (0.01, 1.5) | 628.01 | 664.23 |  | -36.22 | 33.21 | optimistic |
| D setup_rising fall_constraint | (0.5, 0.01) | -4.71 | 7.79 |  | -12.49 | 3.00 | optimistic |
| D setup_rising fall_constraint | (0.5, 0.5) | 203.42 | 222.63 |  | -19.21 | 11.13 | optimistic |
| D setup_rising fall_constraint | (0.5, 1.5) | 502.90 | 548.96 |  | -46.06 | 27.45 | optimistic |
| D setup_rising fall_constraint | (1.5, 0.01) | -90.56 | -58.78 |  | -31.79 | 3.00 | optimistic |
| D setup_rising fall_constraint | (1.5, 0.5) | 112.68 | 153.18 |  | -40.50 | 7.66 | optimistic |
| D setup_rising fall_constraint | (1.5, 1.5) | 408.49 | 473.90 |  | -65.40 | 23.69 | optimistic |
| D hold_rising rise_constraint | (0.01, 0.01) | -32.18 | -38.05 |  | +5.87 | 3.00 | pessimistic |
| D hold_rising rise_constraint | (0.5, 0.01) | 34.34 | 20.00 |  | +14.34 | 3.00 | pessimistic |
| D hold_rising rise_constraint | (0.5, 0.5) | -62.70 | -75.47 |  | +12.77 | 3.77 | pessimistic |
| D hold_rising rise_constraint | (0.5, 1.5) | -113.15 | -122.12 |  | +8.97 | 6.11 | pessimistic |
| D hold_rising rise_constraint | (1.5, 0.01) | 60.38 | 24.30 |  | +36.08 | 3.00 | pessimistic |
| D hold_rising rise_constraint | (1.5, 0.5) | -32.99 | -68.83 |  | +35.83 | 3.44 | pessimistic |
| D hold_rising rise_constraint | (1.5, 1.5) | -83.45 | -115.28 |  | +31.83 | 5.76 | pessimistic |
| D hold_rising fall_constraint | (0.01, 0.01) | -35.84 | -29.84 |  | -6.00 | 3.00 | optimistic |
| D hold_rising fall_constraint | (1.5, 0.01) | 154.38 | 136.41 |  | +17.97 | 6.82 | pessimistic |
| D hold_rising fall_constraint | (1.5, 0.5) | -39.10 | -62.96 |  | +23.87 | 3.15 | pessimistic |
| D hold_rising fall_constraint | (1.5, 1.5) | -300.73 | -340.51 |  | +39.77 | 17.03 | pessimistic |

### sky130_fd_sc_hd__dfrtp_4 D hold_rising fall_constraint

4 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -6.00 o | -4.67 | -5.82 |
| 0.5 | +1.46 | +5.69 | +18.76 |
| 1.5 | +17.97 p | +23.87 p | +39.77 p |

The worst entry, the largest share of its own threshold, is at (1.5, 0.5) ns: kit -39.10 ps against -62.96 ps, error +23.87 ps, threshold 3.15 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -10 | -5 | 1 | 1 | 0 | 0 | `-=` |
| -5 | 0 | 0 | 1 | 0 | 0 | `=` |
| 0 | 5 | 0 | 1 | 0 | 0 | `=` |
| 5 | 10 | 0 | 1 | 0 | 0 | `=` |
| 10 | 15 | 0 | 0 | 0 | 0 | `` |
| 15 | 20 | 0 | 1 | 0 | 1 | `=+` |
| 20 | 25 | 0 | 0 | 0 | 1 | `+` |
| 25 | 30 | 0 | 0 | 0 | 0 | `` |
| 30 | 35 | 0 | 0 | 0 | 0 | `` |
| 35 | 40 | 0 | 0 | 0 | 1 | `+` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D hold_rising fall_constraint errors](dfrtp_4_D_hold_rising_fall_errors.png)

### sky130_fd_sc_hd__dfrtp_4 D hold_rising rise_constraint

7 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | +5.87 p | +4.36 | +2.26 |
| 0.5 | +14.34 p | +12.77 p | +8.97 p |
| 1.5 | +36.08 p | +35.83 p | +31.83 p |

The worst entry, the largest share of its own threshold, is at (1.5, 0.01) ns: kit 60.38 ps against 24.30 ps, error +36.08 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| 0 | 5 | 0 | 2 | 0 | 0 | `==` |
| 5 | 10 | 0 | 0 | 0 | 2 | `++` |
| 10 | 15 | 0 | 0 | 0 | 2 | `++` |
| 15 | 20 | 0 | 0 | 0 | 0 | `` |
| 20 | 25 | 0 | 0 | 0 | 0 | `` |
| 25 | 30 | 0 | 0 | 0 | 0 | `` |
| 30 | 35 | 0 | 0 | 0 | 1 | `+` |
| 35 | 40 | 0 | 0 | 0 | 2 | `++` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D hold_rising rise_constraint errors](dfrtp_4_D_hold_rising_rise_errors.png)

### sky130_fd_sc_hd__dfrtp_4 D setup_rising fall_constraint

7 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -2.37 | -9.78 | -36.22 o |
| 0.5 | -12.49 o | -19.21 o | -46.06 o |
| 1.5 | -31.79 o | -40.50 o | -65.40 o |

The worst entry, the largest share of its own threshold, is at (1.5, 0.01) ns: kit -90.56 ps against -58.78 ps, error -31.79 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -70 | -60 | 1 | 0 | 0 | 0 | `-` |
| -60 | -50 | 0 | 0 | 0 | 0 | `` |
| -50 | -40 | 2 | 0 | 0 | 0 | `--` |
| -40 | -30 | 2 | 0 | 0 | 0 | `--` |
| -30 | -20 | 0 | 0 | 0 | 0 | `` |
| -20 | -10 | 2 | 0 | 0 | 0 | `--` |
| -10 | 0 | 0 | 2 | 0 | 0 | `==` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D setup_rising fall_constraint errors](dfrtp_4_D_setup_rising_fall_errors.png)

### sky130_fd_sc_hd__dfrtp_4 D setup_rising rise_constraint

8 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -11.58 o | -9.98 o | -9.10 |
| 0.5 | -14.17 o | -14.15 o | -12.67 o |
| 1.5 | -41.05 o | -42.45 o | -41.99 o |

The worst entry, the largest share of its own threshold, is at (1.5, 0.01) ns: kit -46.62 ps against -5.56 ps, error -41.05 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -45 | -40 | 3 | 0 | 0 | 0 | `---` |
| -40 | -35 | 0 | 0 | 0 | 0 | `` |
| -35 | -30 | 0 | 0 | 0 | 0 | `` |
| -30 | -25 | 0 | 0 | 0 | 0 | `` |
| -25 | -20 | 0 | 0 | 0 | 0 | `` |
| -20 | -15 | 0 | 0 | 0 | 0 | `` |
| -15 | -10 | 4 | 0 | 0 | 0 | `----` |
| -10 | -5 | 1 | 1 | 0 | 0 | `-=` |
| -5 | 0 | 0 | 0 | 0 | 0 | `` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D setup_rising rise_constraint errors](dfrtp_4_D_setup_rising_rise_errors.png)

## Pairs

Every shipped pair of sky130_fd_sc_hd__dfbbn_1, once each. The contour columns give the searched edge's value at the kit's partner entry, or none where no skew of the searched edge passes. Values are in ps, points in ns.

| Pin | Pairing | Point | Kit setup | Kit hold | Kit sum | Direct run | Setup at the kit's hold | Hold at the kit's setup | Least measured sum | Least from | Shortfall | Flag |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | A | (0.01, 0.01) | 81.35 | -127.39 | -46.05 | fails (no transition) | 448.15 | 81.35 | 162.69 | contour, hold searched, setup at the kit's setup | 208.74 | optimistic |
| D | B | (0.01, 0.01) | 146.04 | 44.72 | 190.77 | fails (no transition) | none (no transition) | none (no transition) | none |  |  | optimistic |
| D | A | (0.01, 0.5) | 195.47 | -340.40 | -144.93 | fails (no transition) | 812.05 | 338.38 | 471.66 | contour, setup searched, hold at the kit's hold | 616.58 | optimistic |
| D | B | (0.01, 0.5) | 360.27 | -68.18 | 292.09 | fails (no transition) | none (no transition) | none (no transition) | none |  |  | optimistic |
| D | A | (0.01, 1.5) | 281.33 | -626.45 | -345.12 | fails (no transition) | 1824.98 | 1109.35 | 1198.53 | contour, setup searched, hold at the kit's hold | 1543.65 | optimistic |
| D | B | (0.01, 1.5) | 652.42 | -151.60 | 500.83 | fails (no transition) | none (no transition) | none (no transition) | none |  |  | optimistic |
| D | A | (0.5, 0.01) | -131.66 | 3.82 | -127.84 | fails (no transition) | none (no transition) | 279.08 | 147.42 | contour, hold searched, setup at the kit's setup | 275.26 | optimistic |
| D | B | (0.5, 0.01) | 17.27 | 236.98 | 254.24 | fails (no transition) | none (no transition) | 303.57 | 320.84 | contour, hold searched, setup at the kit's setup | 66.59 | optimistic |
| D | A | (0.5, 0.5) study point | -16.31 | -204.30 | -220.61 | fails (no transition) | none (no transition) | 526.61 | 431.89 | least-sum pair of pairs.csv | 652.50 | optimistic |
| D | B | (0.5, 0.5) study point | 225.39 | 128.95 | 354.34 | fails (no transition) | none (no transition) | 475.74 | 615.13 | least-sum pair of pairs.csv | 260.79 | optimistic |
| D | A | (0.5, 1.5) | 70.77 | -484.25 | -413.48 | fails (no transition) | 1695.11 | 1292.45 | 1210.86 | contour, setup searched, hold at the kit's hold | 1624.34 | optimistic |
| D | B | (0.5, 1.5) | 509.00 | 47.98 | 556.98 | fails (no transition) | none (no transition) | none (no transition) | none |  |  | optimistic |
| D | A | (1.5, 0.01) | -371.32 | 160.48 | -210.84 | fails (no transition) | none (no transition) | 507.13 | 135.81 | contour, hold searched, setup at the kit's setup | 346.65 | optimistic |
| D | B | (1.5, 0.01) | -135.73 | 457.11 | 321.38 | fails (no transition) | none (no transition) | 548.49 | 412.76 | contour, hold searched, setup at the kit's setup | 91.38 | optimistic |
| D | A | (1.5, 0.5) | -254.75 | -50.08 | -304.84 | fails (no transition) | none (no transition) | 731.74 | 476.99 | contour, hold searched, setup at the kit's setup | 781.82 | optimistic |
| D | B | (1.5, 0.5) | 76.06 | 356.41 | 432.47 | fails (no transition) | none (no transition) | 558.85 | 634.90 | contour, hold searched, setup at the kit's setup | 202.44 | optimistic |
| D | A | (1.5, 1.5) | -166.46 | -326.37 | -492.83 | fails (no transition) | none (no transition) | 1482.51 | 1316.05 | contour, hold searched, setup at the kit's setup | 1808.88 | optimistic |
| D | B | (1.5, 1.5) | 353.56 | 282.76 | 636.32 | fails (no transition) | none (no transition) | 1394.08 | 1747.64 | contour, hold searched, setup at the kit's setup | 1111.31 | optimistic |

18 of the 18 pairs of sky130_fd_sc_hd__dfbbn_1 are flagged: 18 optimistic and 0 pessimistic.

The optimistic pair with the largest shortfall is D pairing A at (1.5, 1.5) ns, 1808.88 ps below the least measured sum.

Every shipped pair of sky130_fd_sc_hd__dfrtp_4, once each. The contour columns give the searched edge's value at the kit's partner entry, or none where no skew of the searched edge passes. Values are in ps, points in ns.

| Pin | Pairing | Point | Kit setup | Kit hold | Kit sum | Direct run | Setup at the kit's hold | Hold at the kit's setup | Least measured sum | Least from | Shortfall | Flag |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | A | (0.01, 0.01) | 60.59 | -35.84 | 24.75 | fails (no transition) | none (pushout) | none (pushout) | none |  |  | optimistic |
| D | B | (0.01, 0.01) | 106.98 | -32.18 | 74.80 | fails (no transition) | 402.18 | none (pushout) | 370.00 | contour, setup searched, hold at the kit's hold | 295.20 | optimistic |
| D | A | (0.01, 0.5) | 175.94 | -234.20 | -58.26 | fails (no transition) | none (pushout) | none (pushout) | none |  |  | optimistic |
| D | B | (0.01, 0.5) | 321.21 | -135.32 | 185.88 | fails (no transition) | 966.32 | none (pushout) | 831.00 | contour, setup searched, hold at the kit's hold | 645.11 | optimistic |
| D | A | (0.01, 1.5) | 253.25 | -484.85 | -231.60 | fails (no transition) | none (pushout) | none (pushout) | none |  |  | optimistic |
| D | B | (0.01, 1.5) | 628.01 | -188.22 | 439.79 | fails (no transition) | 1930.18 | none (no transition) | 1741.96 | contour, setup searched, hold at the kit's hold | 1302.17 | optimistic |
| D | A | (0.5, 0.01) | -13.25 | 75.84 | 62.59 | fails (no transition) | 76.25 | none (pushout) | 152.09 | contour, setup searched, hold at the kit's hold | 89.50 | optimistic |
| D | B | (0.5, 0.01) | -4.71 | 34.34 | 29.63 | fails (no transition) | 294.52 | none (no transition) | 328.86 | contour, setup searched, hold at the kit's hold | 299.23 | optimistic |
| D | A | (0.5, 0.5) study point | 89.89 | -122.51 | -32.62 | fails (no transition) | 587.34 | none (pushout) | 430.67 | least-sum pair of pairs.csv | 463.29 | optimistic |
| D | B | (0.5, 0.5) study point | 203.42 | -62.70 | 140.72 | fails (no transition) | 817.65 | none (no transition) | 596.03 | least-sum pair of pairs.csv | 455.31 | optimistic |
| D | A | (0.5, 1.5) | 153.77 | -384.15 | -230.38 | fails (no transition) | 1587.55 | none (pushout) | 1203.41 | contour, setup searched, hold at the kit's hold | 1433.78 | optimistic |
| D | B | (0.5, 1.5) | 502.90 | -113.15 | 389.74 | fails (no transition) | 1790.77 | none (no transition) | 1677.62 | contour, setup searched, hold at the kit's hold | 1287.87 | optimistic |
| D | A | (1.5, 0.01) | -46.62 | 154.38 | 107.76 | fails (no transition) | 19.37 | none (no transition) | 173.75 | contour, setup searched, hold at the kit's hold | 65.99 | optimistic |
| D | B | (1.5, 0.01) | -90.56 | 60.38 | -30.18 | fails (no transition) | 230.69 | none (no transition) | 291.07 | contour, setup searched, hold at the kit's hold | 321.25 | optimistic |
| D | A | (1.5, 0.5) | 50.42 | -39.10 | 11.32 | fails (no transition) | 490.86 | none (no transition) | 451.76 | contour, setup searched, hold at the kit's hold | 440.44 | optimistic |
| D | B | (1.5, 0.5) | 112.68 | -32.99 | 79.68 | fails (no transition) | 724.91 | none (no transition) | 691.92 | contour, setup searched, hold at the kit's hold | 612.23 | optimistic |
| D | A | (1.5, 1.5) | 108.20 | -300.73 | -192.53 | fails (no transition) | 1493.57 | none (no transition) | 1192.83 | contour, setup searched, hold at the kit's hold | 1385.36 | optimistic |
| D | B | (1.5, 1.5) | 408.49 | -83.45 | 325.04 | fails (no transition) | 1707.58 | none (no transition) | 1624.14 | contour, setup searched, hold at the kit's hold | 1299.09 | optimistic |

18 of the 18 pairs of sky130_fd_sc_hd__dfrtp_4 are flagged: 18 optimistic and 0 pessimistic.

The optimistic pair with the largest shortfall is D pairing A at (0.5, 1.5) ns, 1433.78 ps below the least measured sum.
