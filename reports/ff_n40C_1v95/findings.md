# Audit of the kit's constraint tables at ff_n40C_1v95

Each shipped setup and hold entry of the kit is judged against its own independent value, the entry of the written library at the same index point, which is the limit of the measured contour with the partner edge relaxed. The signed error is the kit's entry minus the independent value. An entry is optimistic when its error lies below minus the larger of 3 ps and 5% of the independent value, pessimistic when it lies above that, and it agrees otherwise, a value exactly at the threshold included.

Where the relaxation check of a pin saw a permissive move, the cell remembers the data's last edge, and `history.csv` of the corner gives the DC-start value at every grid point of its tables. The history band of an entry runs from its written value to its DC-start value. The entry is then optimistic only when it lies below the band's lower end by more than the larger of 3 ps and 5% of that end, and pessimistic only when it lies above the upper end by more than the larger of 3 ps and 5% of that end. An entry that would be flagged against the written value alone but not against the band is history-dependent, because a direct run with the data settled for microseconds lands inside the band.

The two entries of each shipped pair (pairing A: setup rise with hold fall, pairing B: setup fall with hold rise) are judged once more as a pair at every grid point of the kit. A direct run places both data edges at the kit's pair and judges it against t0 at F, simulated again with the contour's integrator settings, as the direct run at a least-sum pair is. The pair is optimistic when that run fails. Two contour placements are searched at the same point, one with the hold edge at the kit's hold and the setup searched, and one with the setup edge at the kit's setup and the hold searched. The least measured sum is the least of the sums of those contour points, of the kit pair itself when its direct run passes, and at the study point also of the least-sum pair of `pairs.csv`. The shortfall is the least measured sum minus the kit's sum, so a positive shortfall is a kit sum below every measured one. A pair that passes is pessimistic when its sum lies above the least measured sum by more than the larger of 3 ps and 5% of it. A slow data ramp makes most shipped pairs fail, because a pulse narrower than the ramp never reaches the rail, so pair flags are reported once per pair and apart from the entry flags.

This report was written by `itwin audit --jobs 3` at commit f5dca5ccd602 from the results of the runs named below.

## Summary at ff_n40C_1v95

| Cell | Arc | Judged | Optimistic | Pessimistic | History-dependent | Agree | Not judged | Errors |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising fall_constraint | entries | 1 | 5 | 1 | 2 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising rise_constraint | entries | 2 | 7 | 0 | 0 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising fall_constraint | entries | 3 | 1 | 4 | 1 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising rise_constraint | entries | 7 | 0 | 0 | 2 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D pairing A (setup_rising rise_constraint with hold_rising fall_constraint) | pairs | 9 | 0 |  | 0 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D pairing B (setup_rising fall_constraint with hold_rising rise_constraint) | pairs | 9 | 0 |  | 0 |  |  |

## Runs

| Run | Value |
|---|---|
| Cell | sky130_fd_sc_hd__dfrtp_4 |
| Command | `itwin audit --jobs 3` |
| Commit | f5dca5ccd602 |
| Started | 2026-12-21T00:54:47Z |
| Finished | 2026-12-21T01:11:49Z |
| Cores | 8 |
| Kit library | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib` |
| Written library | `lib/ff_n40C_1v95/sky130_fd_sc_hd__dfrtp_4.lib` |
| Least-sum pairs | `reports/ff_n40C_1v95/pairs.csv` |
| History bands | `reports/ff_n40C_1v95/history.csv` |
| Wall time | 1021 s |
| Probes per contour search that found a value (least, median, most) | 14, 20, 24 over 17 searches |
| Probes per contour placement whose relaxed end failed | 1 |
| Time per probe of the direct runs and contour searches | 2.24 s over 411 probes |

## Kit medians

The relative error of an entry is its signed error over its independent value, and that of a pair sum is the kit's sum minus the least measured sum, over the least measured sum. A denominator below 1 fs is taken as 1 fs. Entries near zero give large relative errors, so the medians of the signed errors in ps are given beside them.

| Cell | Entries | Count | Median relative error (%) | Median of its size (%) | Median signed error (ps) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising fall_constraint | 9 | +5.1 | 6.2 | 8.80 |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising rise_constraint | 9 | +18.2 | 23.7 | 8.81 |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising fall_constraint | 9 | -9.5 | 9.8 | -20.03 |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising rise_constraint | 9 | -23.4 | 23.4 | -14.06 |
| sky130_fd_sc_hd__dfrtp_4 | every entry | 36 | -4.7 | 10.5 | -2.06 |
| sky130_fd_sc_hd__dfrtp_4 | pair sums against the least measured sum | 17 | -82.8 | 82.8 | -460.45 |

At ff_n40C_1v95 these medians are findings, not a gate, because the locked specification marks the corner unlike the kit (the ff models here give dfrtp_4 clock-to-Q delays and transitions a median 14% off the kit ff tables, while tt agrees to a median of 2.8%).

## History bands

The history band of each table of sky130_fd_sc_hd__dfrtp_4, over every grid point of `reports/ff_n40C_1v95/history.csv`, with its largest width and where it lies. Values are in ps, points in ns.

| Arc | Points | Largest width | At | Written | DC start |
|---|---|---|---|---|---|
| D hold_rising fall_constraint | 72 | 14.84 | (0.01, 1.5) | -400.82 | -415.66 |
| D hold_rising rise_constraint | 72 | 0.32 | (0.01, 0.75) | -72.16 | -72.48 |
| D setup_rising fall_constraint | 72 | 19.30 | (0.75, 1.5) | 466.11 | 446.81 |
| D setup_rising rise_constraint | 72 | 0.78 | (0.01, 0.1325) | 79.22 | 78.44 |

Every history-dependent entry of sky130_fd_sc_hd__dfrtp_4, which is flagged against its written value alone but lies within the threshold of its history band. Values are in ps, points in ns.

| Arc | Point | Kit | Written | DC start | Error against written | Threshold | Flag against written |
|---|---|---|---|---|---|---|---|
| D setup_rising fall_constraint | (0.01, 0.01) | 66.70 | 74.05 | 64.05 | -7.35 | 3.70 | optimistic |
| D setup_rising fall_constraint | (0.5, 0.5) | 191.21 | 211.24 | 197.33 | -20.03 | 10.56 | optimistic |
| D setup_rising fall_constraint | (1.5, 0.5) | 214.00 | 225.69 | 212.26 | -11.70 | 11.28 | optimistic |
| D setup_rising fall_constraint | (1.5, 1.5) | 443.89 | 482.79 | 464.04 | -38.90 | 24.14 | optimistic |
| D hold_rising fall_constraint | (0.5, 0.01) | 24.57 | 32.16 | 25.98 | -7.58 | 3.00 | optimistic |

## Entry flags

Every optimistic and pessimistic entry of sky130_fd_sc_hd__dfrtp_4, with the DC-start end of its history band where it has one. Values are in ps, points in ns.

| Arc | Point | Kit | Independent | DC start | Error | Threshold | Flag |
|---|---|---|---|---|---|---|---|
| D setup_rising rise_constraint | (0.01, 0.01) | 36.18 | 47.89 | 47.11 | -11.71 | 3.00 | optimistic |
| D setup_rising rise_constraint | (0.01, 0.5) | 85.61 | 111.72 | 111.09 | -26.11 | 5.59 | optimistic |
| D setup_rising rise_constraint | (0.01, 1.5) | 49.40 | 100.10 | 99.47 | -50.70 | 5.00 | optimistic |
| D setup_rising rise_constraint | (0.5, 0.5) | 55.71 | 69.77 | 69.45 | -14.06 | 3.49 | optimistic |
| D setup_rising rise_constraint | (0.5, 1.5) | 12.17 | 48.97 | 48.65 | -36.79 | 3.00 | optimistic |
| D setup_rising rise_constraint | (1.5, 0.5) | 106.57 | 119.69 | 119.22 | -13.11 | 5.98 | optimistic |
| D setup_rising rise_constraint | (1.5, 1.5) | 65.48 | 100.69 | 100.22 | -35.21 | 5.03 | optimistic |
| D setup_rising fall_constraint | (0.01, 0.5) | 241.86 | 268.19 | 255.61 | -26.33 | 13.41 | optimistic |
| D setup_rising fall_constraint | (0.01, 1.5) | 466.88 | 523.57 | 508.18 | -56.69 | 26.18 | optimistic |
| D setup_rising fall_constraint | (0.5, 1.5) | 422.33 | 469.82 | 450.53 | -47.49 | 23.49 | optimistic |
| D setup_rising fall_constraint | (1.5, 0.01) | 46.16 | 39.60 | 28.27 | +6.56 | 3.00 | pessimistic |
| D hold_rising rise_constraint | (0.01, 0.01) | -18.75 | -22.53 | -22.69 | +3.78 | 3.00 | pessimistic |
| D hold_rising rise_constraint | (0.01, 0.5) | -55.98 | -73.39 | -73.70 | +17.41 | 3.67 | pessimistic |
| D hold_rising rise_constraint | (0.01, 1.5) | -1.45 | -41.30 | -41.62 | +39.85 | 3.00 | pessimistic |
| D hold_rising rise_constraint | (0.5, 0.01) | -5.94 | -2.76 | -2.84 | -3.18 | 3.00 | optimistic |
| D hold_rising rise_constraint | (0.5, 0.5) | -39.50 | -48.31 | -48.47 | +8.81 | 3.00 | pessimistic |
| D hold_rising rise_constraint | (0.5, 1.5) | 11.36 | -17.31 | -17.39 | +28.67 | 3.00 | pessimistic |
| D hold_rising rise_constraint | (1.5, 0.01) | -62.91 | -57.30 | -57.37 | -5.61 | 3.00 | optimistic |
| D hold_rising rise_constraint | (1.5, 0.5) | -96.47 | -101.67 | -101.75 | +5.20 | 5.08 | pessimistic |
| D hold_rising rise_constraint | (1.5, 1.5) | -51.71 | -74.70 | -74.78 | +22.99 | 3.73 | pessimistic |
| D hold_rising fall_constraint | (0.01, 0.5) | -181.71 | -196.13 | -204.17 | +14.42 | 9.81 | pessimistic |
| D hold_rising fall_constraint | (0.01, 1.5) | -378.65 | -400.82 | -415.66 | +22.17 | 20.04 | pessimistic |
| D hold_rising fall_constraint | (0.5, 0.5) | -133.50 | -142.30 | -151.05 | +8.80 | 7.11 | pessimistic |
| D hold_rising fall_constraint | (0.5, 1.5) | -340.20 | -366.37 | -379.10 | +26.16 | 18.32 | pessimistic |
| D hold_rising fall_constraint | (1.5, 0.01) | -3.09 | 11.84 | 7.70 | -14.94 | 3.00 | optimistic |
| D hold_rising fall_constraint | (1.5, 1.5) | -360.55 | -379.80 | -392.93 | +19.25 | 18.99 | pessimistic |

### sky130_fd_sc_hd__dfrtp_4 D hold_rising fall_constraint

7 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | +1.24 | +14.42 p | +22.17 p |
| 0.5 | -7.58 h | +8.80 p | +26.16 p |
| 1.5 | -14.94 o | +3.32 | +19.25 p |

The worst entry, the largest share of its own threshold, is at (1.5, 0.01) ns: kit -3.09 ps against 11.84 ps, error -14.94 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -15 | -10 | 1 | 0 | 0 | 0 | `-` |
| -10 | -5 | 0 | 0 | 1 | 0 | `~` |
| -5 | 0 | 0 | 0 | 0 | 0 | `` |
| 0 | 5 | 0 | 2 | 0 | 0 | `==` |
| 5 | 10 | 0 | 0 | 0 | 1 | `+` |
| 10 | 15 | 0 | 0 | 0 | 1 | `+` |
| 15 | 20 | 0 | 0 | 0 | 1 | `+` |
| 20 | 25 | 0 | 0 | 0 | 1 | `+` |
| 25 | 30 | 0 | 0 | 0 | 1 | `+` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D hold_rising fall_constraint errors](dfrtp_4_D_hold_rising_fall_errors.png)

### sky130_fd_sc_hd__dfrtp_4 D hold_rising rise_constraint

9 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | +3.78 p | +17.41 p | +39.85 p |
| 0.5 | -3.18 o | +8.81 p | +28.67 p |
| 1.5 | -5.61 o | +5.20 p | +22.99 p |

The worst entry, the largest share of its own threshold, is at (0.01, 1.5) ns: kit -1.45 ps against -41.30 ps, error +39.85 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -10 | -5 | 1 | 0 | 0 | 0 | `-` |
| -5 | 0 | 1 | 0 | 0 | 0 | `-` |
| 0 | 5 | 0 | 0 | 0 | 1 | `+` |
| 5 | 10 | 0 | 0 | 0 | 2 | `++` |
| 10 | 15 | 0 | 0 | 0 | 0 | `` |
| 15 | 20 | 0 | 0 | 0 | 1 | `+` |
| 20 | 25 | 0 | 0 | 0 | 1 | `+` |
| 25 | 30 | 0 | 0 | 0 | 1 | `+` |
| 30 | 35 | 0 | 0 | 0 | 0 | `` |
| 35 | 40 | 0 | 0 | 0 | 1 | `+` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D hold_rising rise_constraint errors](dfrtp_4_D_hold_rising_rise_errors.png)

### sky130_fd_sc_hd__dfrtp_4 D setup_rising fall_constraint

8 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -7.35 h | -26.33 o | -56.69 o |
| 0.5 | -0.94 | -20.03 h | -47.49 o |
| 1.5 | +6.56 p | -11.70 h | -38.90 h |

The worst entry, the largest share of its own threshold, is at (1.5, 0.01) ns: kit 46.16 ps against 39.60 ps, error +6.56 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -60 | -50 | 1 | 0 | 0 | 0 | `-` |
| -50 | -40 | 1 | 0 | 0 | 0 | `-` |
| -40 | -30 | 0 | 0 | 1 | 0 | `~` |
| -30 | -20 | 1 | 0 | 1 | 0 | `-~` |
| -20 | -10 | 0 | 0 | 1 | 0 | `~` |
| -10 | 0 | 0 | 1 | 1 | 0 | `=~` |
| 0 | 10 | 0 | 0 | 0 | 1 | `+` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D setup_rising fall_constraint errors](dfrtp_4_D_setup_rising_fall_errors.png)

### sky130_fd_sc_hd__dfrtp_4 D setup_rising rise_constraint

7 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -11.71 o | -26.11 o | -50.70 o |
| 0.5 | +1.14 | -14.06 o | -36.79 o |
| 1.5 | +0.70 | -13.11 o | -35.21 o |

The worst entry, the largest share of its own threshold, is at (0.5, 1.5) ns: kit 12.17 ps against 48.97 ps, error -36.79 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -60 | -50 | 1 | 0 | 0 | 0 | `-` |
| -50 | -40 | 0 | 0 | 0 | 0 | `` |
| -40 | -30 | 2 | 0 | 0 | 0 | `--` |
| -30 | -20 | 1 | 0 | 0 | 0 | `-` |
| -20 | -10 | 3 | 0 | 0 | 0 | `---` |
| -10 | 0 | 0 | 0 | 0 | 0 | `` |
| 0 | 10 | 0 | 2 | 0 | 0 | `==` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D setup_rising rise_constraint errors](dfrtp_4_D_setup_rising_rise_errors.png)

## Pairs

Every shipped pair of sky130_fd_sc_hd__dfrtp_4, once each. The contour columns give the searched edge's value at the kit's partner entry, or none where no skew of the searched edge passes. Values are in ps, points in ns.

| Pin | Pairing | Point | Kit setup | Kit hold | Kit sum | Direct run | Setup at the kit's hold | Hold at the kit's setup | Least measured sum | Least from | Shortfall | Flag |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | A | (0.01, 0.01) | 36.18 | -23.63 | 12.54 | fails (no transition) | 164.70 | none (pushout) | 141.07 | contour, setup searched, hold at the kit's hold | 128.52 | optimistic |
| D | B | (0.01, 0.01) | 66.70 | -18.75 | 47.95 | fails (no transition) | 281.33 | none (no transition) | 262.58 | contour, setup searched, hold at the kit's hold | 214.64 | optimistic |
| D | A | (0.01, 0.5) | 85.61 | -181.71 | -96.10 | fails (no transition) | 586.03 | none (pushout) | 404.32 | contour, setup searched, hold at the kit's hold | 500.42 | optimistic |
| D | B | (0.01, 0.5) | 241.86 | -55.98 | 185.88 | fails (no transition) | 661.26 | none (no transition) | 605.28 | contour, setup searched, hold at the kit's hold | 419.40 | optimistic |
| D | A | (0.01, 1.5) | 49.40 | -378.65 | -329.25 | fails (no transition) | 1504.10 | none (no transition) | 1125.45 | contour, setup searched, hold at the kit's hold | 1454.70 | optimistic |
| D | B | (0.01, 1.5) | 466.88 | -1.45 | 465.43 | fails (no transition) | 1525.69 | none (no transition) | 1524.24 | contour, setup searched, hold at the kit's hold | 1058.82 | optimistic |
| D | A | (0.5, 0.01) | 18.49 | 24.57 | 43.06 | fails (no transition) | none (pushout) | 77.72 | 96.21 | contour, hold searched, setup at the kit's setup | 53.14 | optimistic |
| D | B | (0.5, 0.01) | 20.93 | -5.94 | 14.99 | fails (no transition) | none (no transition) | none (pushout) | none |  |  | optimistic |
| D | A | (0.5, 0.5) study point | 55.71 | -133.50 | -77.79 | fails (no transition) | 539.31 | none (pushout) | 382.66 | least-sum pair of pairs.csv | 460.45 | optimistic |
| D | B | (0.5, 0.5) study point | 191.21 | -39.50 | 151.71 | fails (no transition) | 678.76 | none (no transition) | 532.86 | least-sum pair of pairs.csv | 381.15 | optimistic |
| D | A | (0.5, 1.5) | 12.17 | -340.20 | -328.03 | fails (no transition) | 1460.23 | none (no transition) | 1120.03 | contour, setup searched, hold at the kit's hold | 1448.06 | optimistic |
| D | B | (0.5, 1.5) | 422.33 | 11.36 | 433.69 | fails (no transition) | 1523.90 | none (no transition) | 1535.26 | contour, setup searched, hold at the kit's hold | 1101.57 | optimistic |
| D | A | (1.5, 0.01) | 71.79 | -3.09 | 68.70 | fails (no transition) | none (pushout) | 72.25 | 144.04 | contour, hold searched, setup at the kit's setup | 75.34 | optimistic |
| D | B | (1.5, 0.01) | 46.16 | -62.91 | -16.75 | fails (no transition) | none (no transition) | 119.99 | 166.14 | contour, hold searched, setup at the kit's setup | 182.89 | optimistic |
| D | A | (1.5, 0.5) | 106.57 | -151.40 | -44.83 | fails (no transition) | 557.05 | none (pushout) | 405.65 | contour, setup searched, hold at the kit's hold | 450.47 | optimistic |
| D | B | (1.5, 0.5) | 214.00 | -96.47 | 117.53 | fails (no transition) | 777.90 | none (no transition) | 681.43 | contour, setup searched, hold at the kit's hold | 563.90 | optimistic |
| D | A | (1.5, 1.5) | 65.48 | -360.55 | -295.07 | fails (no transition) | 1483.05 | none (no transition) | 1122.50 | contour, setup searched, hold at the kit's hold | 1417.57 | optimistic |
| D | B | (1.5, 1.5) | 443.89 | -51.71 | 392.18 | fails (no transition) | 1593.67 | none (no transition) | 1541.96 | contour, setup searched, hold at the kit's hold | 1149.77 | optimistic |

18 of the 18 pairs of sky130_fd_sc_hd__dfrtp_4 are flagged: 18 optimistic and 0 pessimistic.

The optimistic pair with the largest shortfall is D pairing A at (0.01, 1.5) ns, 1454.70 ps below the least measured sum.
