# Audit of the kit's constraint tables at ff_n40C_1v95

Each shipped setup and hold entry of the kit is judged against its own independent value, the entry of the written library at the same index point, which is the limit of the measured contour with the partner edge relaxed. The signed error is the kit's entry minus the independent value. An entry is optimistic when its error lies below minus the larger of 3 ps and 5% of the independent value, pessimistic when it lies above that, and it agrees otherwise, a value exactly at the threshold included.

Where the relaxation check of a pin saw a permissive move, the cell remembers the data's last edge, and `history.csv` of the corner gives the DC-start value at every grid point of its tables. The history band of an entry runs from its written value to its DC-start value. The entry is then optimistic only when it lies below the band's lower end by more than the larger of 3 ps and 5% of that end, and pessimistic only when it lies above the upper end by more than the larger of 3 ps and 5% of that end. An entry that would be flagged against the written value alone but not against the band is history-dependent, because a direct run with the data settled for microseconds lands near the DC-start end of the band.

The two entries of each shipped pair (pairing A: setup rise with hold fall, pairing B: setup fall with hold rise) are judged once more as a pair at every grid point of the kit. A direct run places both data edges at the kit's pair and judges it against t0 at F, simulated again with the contour's integrator settings, as the direct run at a least-sum pair is. The pair is optimistic when that run fails. Two contour placements are searched at the same point, one with the hold edge at the kit's hold and the setup searched, and one with the setup edge at the kit's setup and the hold searched. The least measured sum is the least of the sums of those contour points, of the kit pair itself when its direct run passes, and at the study point also of the least-sum pair of `pairs.csv`. The shortfall is the least measured sum minus the kit's sum, so a positive shortfall is a kit sum below every measured one. A pair that passes is pessimistic when its sum lies above the least measured sum by more than the larger of 3 ps and 5% of it. A slow data ramp makes most shipped pairs fail, because a pulse narrower than the ramp never reaches the rail, so pair flags are reported once per pair and apart from the entry flags.

This report was written by `itwin audit --jobs 3` at commit 8d03d13f7fb0 from the results of the runs named below.

## Summary at ff_n40C_1v95

| Cell | Arc | Judged | Optimistic | Pessimistic | History-dependent | Agree | Not judged | Errors |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfbbn_1 | D hold_falling fall_constraint | entries | 3 | 4 | 0 | 2 |  |  |
| sky130_fd_sc_hd__dfbbn_1 | D hold_falling rise_constraint | entries | 8 | 0 | 0 | 1 |  |  |
| sky130_fd_sc_hd__dfbbn_1 | D setup_falling fall_constraint | entries | 4 | 3 | 0 | 2 |  |  |
| sky130_fd_sc_hd__dfbbn_1 | D setup_falling rise_constraint | entries | 3 | 5 | 0 | 1 |  |  |
| sky130_fd_sc_hd__dfbbn_1 | D pairing A (setup_falling rise_constraint with hold_falling fall_constraint) | pairs | 8 | 0 |  | 0 |  | 1 |
| sky130_fd_sc_hd__dfbbn_1 | D pairing B (setup_falling fall_constraint with hold_falling rise_constraint) | pairs | 9 | 0 |  | 0 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising fall_constraint | entries | 1 | 3 | 1 | 4 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising rise_constraint | entries | 2 | 7 | 0 | 0 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising fall_constraint | entries | 3 | 1 | 4 | 1 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising rise_constraint | entries | 7 | 0 | 0 | 2 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D pairing A (setup_rising rise_constraint with hold_rising fall_constraint) | pairs | 9 | 0 |  | 0 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D pairing B (setup_rising fall_constraint with hold_rising rise_constraint) | pairs | 9 | 0 |  | 0 |  |  |

## Runs

| Run | Value |
|---|---|
| Cell | sky130_fd_sc_hd__dfbbn_1 |
| Command | `itwin audit --jobs 3` |
| Commit | 67441843dab3 |
| Started | 2026-12-21T19:33:02Z |
| Finished | 2026-12-21T20:21:12Z |
| Cores | 8 |
| Kit library | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib` |
| Written library | `lib/ff_n40C_1v95/sky130_fd_sc_hd__dfbbn_1.lib` |
| Least-sum pairs | `reports/ff_n40C_1v95/pairs.csv` |
| History bands | `reports/ff_n40C_1v95/history.csv` |
| Wall time | 2890 s |
| Probes per contour search that found a value (least, median, most) | 12, 20, 24 over 15 searches |
| Probes per contour placement whose relaxed end failed | 1 |
| Time per probe of the direct runs and contour searches | 7.29 s over 361 probes |

| Run | Value |
|---|---|
| Cell | sky130_fd_sc_hd__dfrtp_4 |
| Command | `itwin audit --jobs 3` |
| Commit | 48ea45f5f71e |
| Started | 2026-12-21T19:30:25Z |
| Finished | 2026-12-21T20:11:36Z |
| Cores | 8 |
| Kit library | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib` |
| Written library | `lib/ff_n40C_1v95/sky130_fd_sc_hd__dfrtp_4.lib` |
| Least-sum pairs | `reports/ff_n40C_1v95/pairs.csv` |
| History bands | `reports/ff_n40C_1v95/history.csv` |
| Wall time | 2471 s |
| Probes per contour search that found a value (least, median, most) | 14, 20, 24 over 17 searches |
| Probes per contour placement whose relaxed end failed | 1 |
| Time per probe of the direct runs and contour searches | 5.50 s over 411 probes |

## Kit medians

The relative error of an entry is its signed error over its independent value, and that of a pair sum is the kit's sum minus the least measured sum, over the least measured sum. A denominator below 1 fs is taken as 1 fs. Entries near zero give large relative errors, so the medians of the signed errors in ps are given beside them.

| Cell | Entries | Count | Median relative error (%) | Median of its size (%) | Median signed error (ps) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfbbn_1 | D hold_falling fall_constraint | 9 | +0.6 | 9.6 | 0.61 |
| sky130_fd_sc_hd__dfbbn_1 | D hold_falling rise_constraint | 9 | -18.4 | 18.4 | -35.07 |
| sky130_fd_sc_hd__dfbbn_1 | D setup_falling fall_constraint | 9 | +1.2 | 9.3 | 1.41 |
| sky130_fd_sc_hd__dfbbn_1 | D setup_falling rise_constraint | 9 | +12.8 | 15.9 | 14.96 |
| sky130_fd_sc_hd__dfbbn_1 | every entry | 36 | -3.9 | 14.1 | -2.88 |
| sky130_fd_sc_hd__dfbbn_1 | pair sums against the least measured sum | 14 | -120.8 | 120.8 | -413.69 |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising fall_constraint | 9 | +4.6 | 5.5 | 7.71 |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising rise_constraint | 9 | +18.2 | 23.7 | 8.81 |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising fall_constraint | 9 | -9.5 | 9.8 | -20.03 |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising rise_constraint | 9 | -23.4 | 23.4 | -14.06 |
| sky130_fd_sc_hd__dfrtp_4 | every entry | 36 | -4.7 | 10.5 | -2.06 |
| sky130_fd_sc_hd__dfrtp_4 | pair sums against the least measured sum | 17 | -82.8 | 82.8 | -460.45 |

At ff_n40C_1v95 these medians are findings, not a gate, because the locked specification marks the corner unlike the kit (the ff models here give dfrtp_4 clock-to-Q delays and transitions a median 14% off the kit ff tables, while tt agrees to a median of 2.8%).

## History bands

`reports/ff_n40C_1v95/history.csv` gives no band of sky130_fd_sc_hd__dfbbn_1, so every entry of it is judged against its written value alone.

The history band of each table of sky130_fd_sc_hd__dfrtp_4, over every grid point of `reports/ff_n40C_1v95/history.csv`, with its largest width and where it lies. Values are in ps, points in ns.

| Arc | Points | Largest width | At | Written | DC start |
|---|---|---|---|---|---|
| D hold_rising fall_constraint | 72 | 19.84 | (0.01, 1.5) | -395.84 | -415.68 |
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
| D hold_rising fall_constraint | (0.5, 0.01) | 24.57 | 32.31 | 25.98 | -7.74 | 3.00 | optimistic |

## Entry flags

Every optimistic and pessimistic entry of sky130_fd_sc_hd__dfbbn_1, with the DC-start end of its history band where it has one. Values are in ps, points in ns.

| Arc | Point | Kit | Independent | DC start | Error | Threshold | Flag |
|---|---|---|---|---|---|---|---|
| D setup_falling rise_constraint | (0.01, 0.01) | 48.39 | 52.54 |  | -4.16 | 3.00 | optimistic |
| D setup_falling rise_constraint | (0.01, 0.5) | 97.82 | 108.56 |  | -10.74 | 5.43 | optimistic |
| D setup_falling rise_constraint | (0.01, 1.5) | 68.93 | 91.99 |  | -23.06 | 4.60 | optimistic |
| D setup_falling rise_constraint | (0.5, 0.01) | -112.13 | -133.32 |  | +21.19 | 6.67 | pessimistic |
| D setup_falling rise_constraint | (0.5, 0.5) | -61.48 | -76.43 |  | +14.96 | 3.82 | pessimistic |
| D setup_falling rise_constraint | (1.5, 0.01) | -287.10 | -345.82 |  | +58.72 | 17.29 | pessimistic |
| D setup_falling rise_constraint | (1.5, 0.5) | -236.44 | -288.15 |  | +51.70 | 14.41 | pessimistic |
| D setup_falling rise_constraint | (1.5, 1.5) | -265.33 | -304.21 |  | +38.88 | 15.21 | pessimistic |
| D setup_falling fall_constraint | (0.01, 0.01) | 82.57 | 88.56 |  | -5.99 | 4.43 | optimistic |
| D setup_falling fall_constraint | (0.01, 0.5) | 250.40 | 276.20 |  | -25.79 | 13.81 | optimistic |
| D setup_falling fall_constraint | (0.01, 1.5) | 457.11 | 513.26 |  | -56.15 | 25.66 | optimistic |
| D setup_falling fall_constraint | (0.5, 0.01) | -37.66 | -62.38 |  | +24.71 | 3.12 | pessimistic |
| D setup_falling fall_constraint | (0.5, 1.5) | 322.23 | 352.30 |  | -30.06 | 17.61 | optimistic |
| D setup_falling fall_constraint | (1.5, 0.01) | -180.89 | -241.52 |  | +60.63 | 12.08 | pessimistic |
| D setup_falling fall_constraint | (1.5, 0.5) | -19.16 | -56.64 |  | +37.48 | 3.00 | pessimistic |
| D hold_falling rise_constraint | (0.01, 0.01) | 33.74 | 50.09 |  | -16.36 | 3.00 | optimistic |
| D hold_falling rise_constraint | (0.01, 0.5) | -15.69 | -3.10 |  | -12.60 | 3.00 | optimistic |
| D hold_falling rise_constraint | (0.5, 0.01) | 182.05 | 222.98 |  | -40.94 | 11.15 | optimistic |
| D hold_falling rise_constraint | (0.5, 0.5) | 141.16 | 176.23 |  | -35.07 | 8.81 | optimistic |
| D hold_falling rise_constraint | (0.5, 1.5) | 173.71 | 198.00 |  | -24.28 | 9.90 | optimistic |
| D hold_falling rise_constraint | (1.5, 0.01) | 353.35 | 433.06 |  | -79.71 | 21.65 | optimistic |
| D hold_falling rise_constraint | (1.5, 0.5) | 318.57 | 392.83 |  | -74.26 | 19.64 | optimistic |
| D hold_falling rise_constraint | (1.5, 1.5) | 354.78 | 419.34 |  | -64.56 | 20.97 | optimistic |
| D hold_falling fall_constraint | (0.01, 0.01) | -70.02 | -75.50 |  | +5.48 | 3.77 | pessimistic |
| D hold_falling fall_constraint | (0.01, 0.5) | -235.42 | -259.79 |  | +24.37 | 12.99 | pessimistic |
| D hold_falling fall_constraint | (0.01, 1.5) | -437.24 | -493.26 |  | +56.02 | 24.66 | pessimistic |
| D hold_falling fall_constraint | (0.5, 0.01) | 52.65 | 74.97 |  | -22.32 | 3.75 | optimistic |
| D hold_falling fall_constraint | (0.5, 1.5) | -306.02 | -338.41 |  | +32.38 | 16.92 | pessimistic |
| D hold_falling fall_constraint | (1.5, 0.01) | 197.10 | 255.13 |  | -58.03 | 12.76 | optimistic |
| D hold_falling fall_constraint | (1.5, 0.5) | 35.37 | 70.14 |  | -34.77 | 3.51 | optimistic |

### sky130_fd_sc_hd__dfbbn_1 D hold_falling fall_constraint

7 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | +5.48 p | +24.37 p | +56.02 p |
| 0.5 | -22.32 o | +0.61 | +32.38 p |
| 1.5 | -58.03 o | -34.77 o | -1.60 |

The worst entry, the largest share of its own threshold, is at (1.5, 0.5) ns: kit 35.37 ps against 70.14 ps, error -34.77 ps, threshold 3.51 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -60 | -40 | 1 | 0 | 0 | 0 | `-` |
| -40 | -20 | 2 | 0 | 0 | 0 | `--` |
| -20 | 0 | 0 | 1 | 0 | 0 | `=` |
| 0 | 20 | 0 | 1 | 0 | 1 | `=+` |
| 20 | 40 | 0 | 0 | 0 | 2 | `++` |
| 40 | 60 | 0 | 0 | 0 | 1 | `+` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D hold_falling fall_constraint errors](dfbbn_1_D_hold_falling_fall_errors.png)

### sky130_fd_sc_hd__dfbbn_1 D hold_falling rise_constraint

8 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -16.36 o | -12.60 o | +0.98 |
| 0.5 | -40.94 o | -35.07 o | -24.28 o |
| 1.5 | -79.71 o | -74.26 o | -64.56 o |

The worst entry, the largest share of its own threshold, is at (0.01, 0.01) ns: kit 33.74 ps against 50.09 ps, error -16.36 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -80 | -70 | 2 | 0 | 0 | 0 | `--` |
| -70 | -60 | 1 | 0 | 0 | 0 | `-` |
| -60 | -50 | 0 | 0 | 0 | 0 | `` |
| -50 | -40 | 1 | 0 | 0 | 0 | `-` |
| -40 | -30 | 1 | 0 | 0 | 0 | `-` |
| -30 | -20 | 1 | 0 | 0 | 0 | `-` |
| -20 | -10 | 2 | 0 | 0 | 0 | `--` |
| -10 | 0 | 0 | 0 | 0 | 0 | `` |
| 0 | 10 | 0 | 1 | 0 | 0 | `=` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D hold_falling rise_constraint errors](dfbbn_1_D_hold_falling_rise_errors.png)

### sky130_fd_sc_hd__dfbbn_1 D setup_falling fall_constraint

7 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -5.99 o | -25.79 o | -56.15 o |
| 0.5 | +24.71 p | +1.41 | -30.06 o |
| 1.5 | +60.63 p | +37.48 p | +4.11 |

The worst entry, the largest share of its own threshold, is at (1.5, 0.5) ns: kit -19.16 ps against -56.64 ps, error +37.48 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -60 | -40 | 1 | 0 | 0 | 0 | `-` |
| -40 | -20 | 2 | 0 | 0 | 0 | `--` |
| -20 | 0 | 1 | 0 | 0 | 0 | `-` |
| 0 | 20 | 0 | 2 | 0 | 0 | `==` |
| 20 | 40 | 0 | 0 | 0 | 2 | `++` |
| 40 | 60 | 0 | 0 | 0 | 0 | `` |
| 60 | 80 | 0 | 0 | 0 | 1 | `+` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D setup_falling fall_constraint errors](dfbbn_1_D_setup_falling_fall_errors.png)

### sky130_fd_sc_hd__dfbbn_1 D setup_falling rise_constraint

8 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -4.16 o | -10.74 o | -23.06 o |
| 0.5 | +21.19 p | +14.96 p | +1.69 |
| 1.5 | +58.72 p | +51.70 p | +38.88 p |

The worst entry, the largest share of its own threshold, is at (0.01, 1.5) ns: kit 68.93 ps against 91.99 ps, error -23.06 ps, threshold 4.60 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -30 | -20 | 1 | 0 | 0 | 0 | `-` |
| -20 | -10 | 1 | 0 | 0 | 0 | `-` |
| -10 | 0 | 1 | 0 | 0 | 0 | `-` |
| 0 | 10 | 0 | 1 | 0 | 0 | `=` |
| 10 | 20 | 0 | 0 | 0 | 1 | `+` |
| 20 | 30 | 0 | 0 | 0 | 1 | `+` |
| 30 | 40 | 0 | 0 | 0 | 1 | `+` |
| 40 | 50 | 0 | 0 | 0 | 0 | `` |
| 50 | 60 | 0 | 0 | 0 | 2 | `++` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D setup_falling rise_constraint errors](dfbbn_1_D_setup_falling_rise_errors.png)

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
| D hold_rising fall_constraint | (0.01, 0.5) | -181.71 | -195.03 | -204.17 | +13.32 | 9.75 | pessimistic |
| D hold_rising fall_constraint | (0.5, 0.5) | -133.50 | -141.20 | -151.05 | +7.71 | 7.06 | pessimistic |
| D hold_rising fall_constraint | (0.5, 1.5) | -340.20 | -362.41 | -379.05 | +22.21 | 18.12 | pessimistic |
| D hold_rising fall_constraint | (1.5, 0.01) | -3.09 | 11.84 | 7.70 | -14.94 | 3.00 | optimistic |

### sky130_fd_sc_hd__dfrtp_4 D hold_rising fall_constraint

5 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | +1.24 | +13.32 p | +17.19 |
| 0.5 | -7.74 h | +7.71 p | +22.21 p |
| 1.5 | -14.94 o | +3.32 | +17.46 |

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
| 15 | 20 | 0 | 2 | 0 | 0 | `==` |
| 20 | 25 | 0 | 0 | 0 | 1 | `+` |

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

Every shipped pair of sky130_fd_sc_hd__dfbbn_1, once each. The contour columns give the searched edge's value at the kit's partner entry, or none where no skew of the searched edge passes. Values are in ps, points in ns.

| Pin | Pairing | Point | Kit setup | Kit hold | Kit sum | Direct run | Setup at the kit's hold | Hold at the kit's setup | Least measured sum | Least from | Shortfall | Flag |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | A | (0.01, 0.01) | 48.39 | -70.02 | -21.63 | fails (no transition) | 328.18 | none (pushout) | 258.16 | contour, setup searched, hold at the kit's hold | 279.80 | optimistic |
| D | B | (0.01, 0.01) | 82.57 | 33.74 | 116.30 | fails (no transition) | none (no transition) | none (no transition) | none |  |  | optimistic |
| D | A | (0.01, 0.5) | 97.82 | -235.42 | -137.60 | fails (no transition) | 638.96 | none (pushout) | 403.54 | contour, setup searched, hold at the kit's hold | 541.15 | optimistic |
| D | B | (0.01, 0.5) | 250.40 | -15.69 | 234.71 | fails (no transition) | none (no transition) | none (no transition) | none |  |  | optimistic |
| D | A | (0.01, 1.5) | 68.93 | -437.24 | -368.31 | fails (no transition) | 1544.90 | none (pushout) | 1107.65 | contour, setup searched, hold at the kit's hold | 1475.97 | optimistic |
| D | B | (0.01, 1.5) | 457.11 | 16.86 | 473.97 | fails (no transition) | 1605.85 | none (no transition) | 1622.71 | contour, setup searched, hold at the kit's hold | 1148.74 | optimistic |
| D | A | (0.5, 0.01) | -112.13 | 52.65 | -59.48 | fails (no transition) | none (no transition) | 212.56 | 100.44 | contour, hold searched, setup at the kit's setup | 159.91 | optimistic |
| D | B | (0.5, 0.01) | -37.66 | 182.05 | 144.38 | fails (no transition) | none (no transition) | 245.42 | 207.76 | contour, hold searched, setup at the kit's setup | 63.38 | optimistic |
| D | A | (0.5, 0.5) study point | -61.48 | -107.86 | -169.34 | error |  |  |  |  |  | error |
| D | B | (0.5, 0.5) study point | 122.85 | 141.16 | 264.01 | fails (no transition) | none (no transition) | 544.92 | 538.73 | least-sum pair of pairs.csv | 274.72 | optimistic |
| D | A | (0.5, 1.5) | -91.59 | -306.02 | -397.61 | fails (no transition) | 1426.43 | 1434.51 | 1120.40 | contour, setup searched, hold at the kit's hold | 1518.01 | optimistic |
| D | B | (0.5, 1.5) | 322.23 | 173.71 | 495.94 | fails (no transition) | none (no transition) | none (no transition) | none |  |  | optimistic |
| D | A | (1.5, 0.01) | -287.10 | 197.10 | -89.99 | fails (no transition) | none (no transition) | 387.88 | 100.78 | contour, hold searched, setup at the kit's setup | 190.78 | optimistic |
| D | B | (1.5, 0.01) | -180.89 | 353.35 | 172.46 | fails (no transition) | none (no transition) | 443.16 | 262.26 | contour, hold searched, setup at the kit's setup | 89.81 | optimistic |
| D | A | (1.5, 0.5) | -236.44 | 35.37 | -201.08 | fails (no transition) | none (no transition) | 673.44 | 436.99 | contour, hold searched, setup at the kit's setup | 638.07 | optimistic |
| D | B | (1.5, 0.5) | -19.16 | 318.57 | 299.41 | fails (no transition) | none (no transition) | 604.80 | 585.64 | contour, hold searched, setup at the kit's setup | 286.23 | optimistic |
| D | A | (1.5, 1.5) | -265.33 | -161.57 | -426.91 | fails (no transition) | none (pushout) | 1500.82 | 1235.49 | contour, hold searched, setup at the kit's setup | 1662.39 | optimistic |
| D | B | (1.5, 1.5) | 177.78 | 354.78 | 532.56 | fails (no transition) | none (no transition) | 1536.16 | 1713.94 | contour, hold searched, setup at the kit's setup | 1181.37 | optimistic |

The judgement of D pairing A at (0.5, 0.5) ns ended in an error: sky130_fd_sc_hd__dfbbn_1 D ff_n40C_1v95 pairing A at (0.5 ns, 0.5 ns): reports/ff_n40C_1v95/pairs.csv holds 0 rows of sky130_fd_sc_hd__dfbbn_1 D pairing A, expected one

17 of the 18 pairs of sky130_fd_sc_hd__dfbbn_1 are flagged: 17 optimistic and 0 pessimistic.

The optimistic pair with the largest shortfall is D pairing A at (1.5, 1.5) ns, 1662.39 ps below the least measured sum.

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
