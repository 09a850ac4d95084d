# Audit of the kit's constraint tables at ff_n40C_1v95

Each shipped setup and hold entry of the kit is judged against its own independent value, the entry of the written library at the same index point, which is the limit of the measured contour with the partner edge relaxed. The signed error is the kit's entry minus the independent value. An entry is optimistic when its error lies below minus the larger of 3 ps and 5% of the independent value, pessimistic when it lies above that, and it agrees otherwise, a value exactly at the threshold included.

The two entries of each shipped pair (pairing A: setup rise with hold fall, pairing B: setup fall with hold rise) are judged once more as a pair at every grid point of the kit. A direct run places both data edges at the kit's pair and judges it against t0 at F, simulated again with the contour's integrator settings, as the direct run at a least-sum pair is. The pair is optimistic when that run fails. Two contour placements are searched at the same point, one with the hold edge at the kit's hold and the setup searched, and one with the setup edge at the kit's setup and the hold searched. The least measured sum is the least of the sums of those contour points, of the kit pair itself when its direct run passes, and at the study point also of the least-sum pair of `pairs.csv`. The shortfall is the least measured sum minus the kit's sum, so a positive shortfall is a kit sum below every measured one. A pair that passes is pessimistic when its sum lies above the least measured sum by more than the larger of 3 ps and 5% of it. A slow data ramp makes most shipped pairs fail, because a pulse narrower than the ramp never reaches the rail, so pair flags are reported once per pair and apart from the entry flags.

This report was written by `itwin audit --report-only --corners tt_025C_1v80 ff_n40C_1v95` at commit ac39286bfbc1 from the results of the runs named below.

## Summary at ff_n40C_1v95

| Cell | Arc | Judged | Optimistic | Pessimistic | Agree | Not judged | Errors |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising fall_constraint | entries | 2 | 5 | 2 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising rise_constraint | entries | 2 | 7 | 0 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising fall_constraint | entries | 7 | 1 | 1 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising rise_constraint | entries | 7 | 0 | 2 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D pairing A (setup_rising rise_constraint with hold_rising fall_constraint) | pairs | 9 | 0 | 0 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D pairing B (setup_rising fall_constraint with hold_rising rise_constraint) | pairs | 9 | 0 | 0 |  |  |

## Runs

| Run | Value |
|---|---|
| Cell | sky130_fd_sc_hd__dfrtp_4 |
| Command | `itwin audit --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2` |
| Commit | aa1e88c916e3 |
| Started | 2026-12-20T13:04:44Z |
| Finished | 2026-12-20T13:15:40Z |
| Cores | 8 |
| Kit library | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib` |
| Written library | `lib/ff_n40C_1v95/sky130_fd_sc_hd__dfrtp_4.lib` |
| Least-sum pairs | `reports/ff_n40C_1v95/pairs.csv` |
| Wall time | 656 s |
| Probes per contour search that found a value (least, median, most) | 14, 20, 24 over 17 searches |
| Probes per contour placement whose relaxed end failed | 1 |
| Time per probe of the direct runs and contour searches | 1.44 s over 411 probes |

## Kit medians

The relative error of an entry is its signed error over its independent value, and that of a pair sum is the kit's sum minus the least measured sum, over the least measured sum. A denominator below 1 fs is taken as 1 fs. Entries near zero give large relative errors, so the medians of the signed errors in ps are given beside them.

| Cell | Entries | Count | Median relative error (%) | Median of its size (%) | Median signed error (ps) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising fall_constraint | 9 | +5.1 | 6.2 | 8.87 |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising rise_constraint | 9 | +18.3 | 23.7 | 8.82 |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising fall_constraint | 9 | -9.5 | 9.8 | -20.01 |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising rise_constraint | 9 | -23.4 | 23.4 | -14.04 |
| sky130_fd_sc_hd__dfrtp_4 | every entry | 36 | -4.7 | 10.5 | -2.04 |
| sky130_fd_sc_hd__dfrtp_4 | pair sums against the least measured sum | 17 | -82.8 | 82.8 | -460.44 |

At ff_n40C_1v95 these medians are findings, not a gate, because the locked specification marks the corner unlike the kit (the ff models here give dfrtp_4 clock-to-Q delays and transitions a median 14% off the kit ff tables, while tt agrees to a median of 2.8%).

## Entry flags

Every flagged entry of sky130_fd_sc_hd__dfrtp_4. Values are in ps, points in ns.

| Arc | Point | Kit | Independent | Error | Threshold | Flag |
|---|---|---|---|---|---|---|
| D setup_rising rise_constraint | (0.01, 0.01) | 36.18 | 47.87 | -11.69 | 3.00 | optimistic |
| D setup_rising rise_constraint | (0.01, 0.5) | 85.61 | 111.78 | -26.17 | 5.59 | optimistic |
| D setup_rising rise_constraint | (0.01, 1.5) | 49.40 | 100.08 | -50.69 | 5.00 | optimistic |
| D setup_rising rise_constraint | (0.5, 0.5) | 55.71 | 69.75 | -14.04 | 3.49 | optimistic |
| D setup_rising rise_constraint | (0.5, 1.5) | 12.17 | 48.94 | -36.77 | 3.00 | optimistic |
| D setup_rising rise_constraint | (1.5, 0.5) | 106.57 | 119.75 | -13.17 | 5.99 | optimistic |
| D setup_rising rise_constraint | (1.5, 1.5) | 65.48 | 100.67 | -35.20 | 5.03 | optimistic |
| D setup_rising fall_constraint | (0.01, 0.01) | 66.70 | 74.03 | -7.33 | 3.70 | optimistic |
| D setup_rising fall_constraint | (0.01, 0.5) | 241.86 | 268.17 | -26.31 | 13.41 | optimistic |
| D setup_rising fall_constraint | (0.01, 1.5) | 466.88 | 523.62 | -56.75 | 26.18 | optimistic |
| D setup_rising fall_constraint | (0.5, 0.5) | 191.21 | 211.22 | -20.01 | 10.56 | optimistic |
| D setup_rising fall_constraint | (0.5, 1.5) | 422.33 | 469.80 | -47.47 | 23.49 | optimistic |
| D setup_rising fall_constraint | (1.5, 0.01) | 46.16 | 39.66 | +6.50 | 3.00 | pessimistic |
| D setup_rising fall_constraint | (1.5, 0.5) | 214.00 | 225.67 | -11.68 | 11.28 | optimistic |
| D setup_rising fall_constraint | (1.5, 1.5) | 443.89 | 482.77 | -38.88 | 24.14 | optimistic |
| D hold_rising rise_constraint | (0.01, 0.01) | -18.75 | -22.47 | +3.72 | 3.00 | pessimistic |
| D hold_rising rise_constraint | (0.01, 0.5) | -55.98 | -73.41 | +17.43 | 3.67 | pessimistic |
| D hold_rising rise_constraint | (0.01, 1.5) | -1.45 | -41.32 | +39.87 | 3.00 | pessimistic |
| D hold_rising rise_constraint | (0.5, 0.01) | -5.94 | -2.78 | -3.16 | 3.00 | optimistic |
| D hold_rising rise_constraint | (0.5, 0.5) | -39.50 | -48.33 | +8.82 | 3.00 | pessimistic |
| D hold_rising rise_constraint | (0.5, 1.5) | 11.36 | -17.33 | +28.69 | 3.00 | pessimistic |
| D hold_rising rise_constraint | (1.5, 0.01) | -62.91 | -57.31 | -5.60 | 3.00 | optimistic |
| D hold_rising rise_constraint | (1.5, 0.5) | -96.47 | -101.69 | +5.22 | 5.08 | pessimistic |
| D hold_rising rise_constraint | (1.5, 1.5) | -51.71 | -74.71 | +23.00 | 3.74 | pessimistic |
| D hold_rising fall_constraint | (0.01, 0.5) | -181.71 | -196.12 | +14.41 | 9.81 | pessimistic |
| D hold_rising fall_constraint | (0.01, 1.5) | -378.65 | -400.81 | +22.16 | 20.04 | pessimistic |
| D hold_rising fall_constraint | (0.5, 0.01) | 24.57 | 32.17 | -7.59 | 3.00 | optimistic |
| D hold_rising fall_constraint | (0.5, 0.5) | -133.50 | -142.37 | +8.87 | 7.12 | pessimistic |
| D hold_rising fall_constraint | (0.5, 1.5) | -340.20 | -366.36 | +26.16 | 18.32 | pessimistic |
| D hold_rising fall_constraint | (1.5, 0.01) | -3.09 | 11.85 | -14.95 | 3.00 | optimistic |
| D hold_rising fall_constraint | (1.5, 1.5) | -360.55 | -379.79 | +19.24 | 18.99 | pessimistic |

### sky130_fd_sc_hd__dfrtp_4 D hold_rising fall_constraint

7 of its 9 entries are flagged. The signed error of every entry, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | +1.23 | +14.41 p | +22.16 p |
| 0.5 | -7.59 o | +8.87 p | +26.16 p |
| 1.5 | -14.95 o | +3.31 | +19.24 p |

The worst entry, the largest share of its own threshold, is at (1.5, 0.01) ns: kit -3.09 ps against 11.85 ps, error -14.95 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | Pessimistic | |
|---|---|---|---|---|---|
| -15 | -10 | 1 | 0 | 0 | `-` |
| -10 | -5 | 1 | 0 | 0 | `-` |
| -5 | 0 | 0 | 0 | 0 | `` |
| 0 | 5 | 0 | 2 | 0 | `==` |
| 5 | 10 | 0 | 0 | 1 | `+` |
| 10 | 15 | 0 | 0 | 1 | `+` |
| 15 | 20 | 0 | 0 | 1 | `+` |
| 20 | 25 | 0 | 0 | 1 | `+` |
| 25 | 30 | 0 | 0 | 1 | `+` |

In the bar, `-` is an optimistic entry, `=` one that agrees and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D hold_rising fall_constraint errors](dfrtp_4_D_hold_rising_fall_errors.png)

### sky130_fd_sc_hd__dfrtp_4 D hold_rising rise_constraint

9 of its 9 entries are flagged. The signed error of every entry, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | +3.72 p | +17.43 p | +39.87 p |
| 0.5 | -3.16 o | +8.82 p | +28.69 p |
| 1.5 | -5.60 o | +5.22 p | +23.00 p |

The worst entry, the largest share of its own threshold, is at (0.01, 1.5) ns: kit -1.45 ps against -41.32 ps, error +39.87 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | Pessimistic | |
|---|---|---|---|---|---|
| -10 | -5 | 1 | 0 | 0 | `-` |
| -5 | 0 | 1 | 0 | 0 | `-` |
| 0 | 5 | 0 | 0 | 1 | `+` |
| 5 | 10 | 0 | 0 | 2 | `++` |
| 10 | 15 | 0 | 0 | 0 | `` |
| 15 | 20 | 0 | 0 | 1 | `+` |
| 20 | 25 | 0 | 0 | 1 | `+` |
| 25 | 30 | 0 | 0 | 1 | `+` |
| 30 | 35 | 0 | 0 | 0 | `` |
| 35 | 40 | 0 | 0 | 1 | `+` |

In the bar, `-` is an optimistic entry, `=` one that agrees and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D hold_rising rise_constraint errors](dfrtp_4_D_hold_rising_rise_errors.png)

### sky130_fd_sc_hd__dfrtp_4 D setup_rising fall_constraint

8 of its 9 entries are flagged. The signed error of every entry, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -7.33 o | -26.31 o | -56.75 o |
| 0.5 | -0.92 | -20.01 o | -47.47 o |
| 1.5 | +6.50 p | -11.68 o | -38.88 o |

The worst entry, the largest share of its own threshold, is at (0.01, 1.5) ns: kit 466.88 ps against 523.62 ps, error -56.75 ps, threshold 26.18 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | Pessimistic | |
|---|---|---|---|---|---|
| -60 | -50 | 1 | 0 | 0 | `-` |
| -50 | -40 | 1 | 0 | 0 | `-` |
| -40 | -30 | 1 | 0 | 0 | `-` |
| -30 | -20 | 2 | 0 | 0 | `--` |
| -20 | -10 | 1 | 0 | 0 | `-` |
| -10 | 0 | 1 | 1 | 0 | `-=` |
| 0 | 10 | 0 | 0 | 1 | `+` |

In the bar, `-` is an optimistic entry, `=` one that agrees and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D setup_rising fall_constraint errors](dfrtp_4_D_setup_rising_fall_errors.png)

### sky130_fd_sc_hd__dfrtp_4 D setup_rising rise_constraint

7 of its 9 entries are flagged. The signed error of every entry, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -11.69 o | -26.17 o | -50.69 o |
| 0.5 | +1.16 | -14.04 o | -36.77 o |
| 1.5 | +0.72 | -13.17 o | -35.20 o |

The worst entry, the largest share of its own threshold, is at (0.5, 1.5) ns: kit 12.17 ps against 48.94 ps, error -36.77 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | Pessimistic | |
|---|---|---|---|---|---|
| -60 | -50 | 1 | 0 | 0 | `-` |
| -50 | -40 | 0 | 0 | 0 | `` |
| -40 | -30 | 2 | 0 | 0 | `--` |
| -30 | -20 | 1 | 0 | 0 | `-` |
| -20 | -10 | 3 | 0 | 0 | `---` |
| -10 | 0 | 0 | 0 | 0 | `` |
| 0 | 10 | 0 | 2 | 0 | `==` |

In the bar, `-` is an optimistic entry, `=` one that agrees and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D setup_rising rise_constraint errors](dfrtp_4_D_setup_rising_rise_errors.png)

## Pairs

Every shipped pair of sky130_fd_sc_hd__dfrtp_4, once each. The contour columns give the searched edge's value at the kit's partner entry, or none where no skew of the searched edge passes. Values are in ps, points in ns.

| Pin | Pairing | Point | Kit setup | Kit hold | Kit sum | Direct run | Setup at the kit's hold | Hold at the kit's setup | Least measured sum | Least from | Shortfall | Flag |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | A | (0.01, 0.01) | 36.18 | -23.63 | 12.54 | fails (no transition) | 165.00 | none (pushout) | 141.36 | contour, setup searched, hold at the kit's hold | 128.82 | optimistic |
| D | B | (0.01, 0.01) | 66.70 | -18.75 | 47.95 | fails (no transition) | 281.47 | none (no transition) | 262.72 | contour, setup searched, hold at the kit's hold | 214.77 | optimistic |
| D | A | (0.01, 0.5) | 85.61 | -181.71 | -96.10 | fails (no transition) | 586.01 | none (pushout) | 404.30 | contour, setup searched, hold at the kit's hold | 500.40 | optimistic |
| D | B | (0.01, 0.5) | 241.86 | -55.98 | 185.88 | fails (no transition) | 661.31 | none (no transition) | 605.34 | contour, setup searched, hold at the kit's hold | 419.45 | optimistic |
| D | A | (0.01, 1.5) | 49.40 | -378.65 | -329.25 | fails (no transition) | 1504.08 | none (no transition) | 1125.44 | contour, setup searched, hold at the kit's hold | 1454.69 | optimistic |
| D | B | (0.01, 1.5) | 466.88 | -1.45 | 465.43 | fails (no transition) | 1525.67 | none (no transition) | 1524.22 | contour, setup searched, hold at the kit's hold | 1058.80 | optimistic |
| D | A | (0.5, 0.01) | 18.49 | 24.57 | 43.06 | fails (no transition) | none (pushout) | 77.65 | 96.14 | contour, hold searched, setup at the kit's setup | 53.08 | optimistic |
| D | B | (0.5, 0.01) | 20.93 | -5.94 | 14.99 | fails (no transition) | none (no transition) | none (pushout) | none |  |  | optimistic |
| D | A | (0.5, 0.5) study point | 55.71 | -133.50 | -77.79 | fails (no transition) | 539.29 | none (pushout) | 382.65 | least-sum pair of pairs.csv | 460.44 | optimistic |
| D | B | (0.5, 0.5) study point | 191.21 | -39.50 | 151.71 | fails (no transition) | 678.73 | none (no transition) | 532.86 | least-sum pair of pairs.csv | 381.15 | optimistic |
| D | A | (0.5, 1.5) | 12.17 | -340.20 | -328.03 | fails (no transition) | 1460.21 | none (no transition) | 1120.00 | contour, setup searched, hold at the kit's hold | 1448.03 | optimistic |
| D | B | (0.5, 1.5) | 422.33 | 11.36 | 433.69 | fails (no transition) | 1523.88 | none (no transition) | 1535.24 | contour, setup searched, hold at the kit's hold | 1101.55 | optimistic |
| D | A | (1.5, 0.01) | 71.79 | -3.09 | 68.70 | fails (no transition) | none (pushout) | 72.26 | 144.05 | contour, hold searched, setup at the kit's setup | 75.35 | optimistic |
| D | B | (1.5, 0.01) | 46.16 | -62.91 | -16.75 | fails (no transition) | none (no transition) | 119.97 | 166.13 | contour, hold searched, setup at the kit's setup | 182.88 | optimistic |
| D | A | (1.5, 0.5) | 106.57 | -151.40 | -44.83 | fails (no transition) | 557.03 | none (pushout) | 405.63 | contour, setup searched, hold at the kit's hold | 450.45 | optimistic |
| D | B | (1.5, 0.5) | 214.00 | -96.47 | 117.53 | fails (no transition) | 777.88 | none (no transition) | 681.41 | contour, setup searched, hold at the kit's hold | 563.88 | optimistic |
| D | A | (1.5, 1.5) | 65.48 | -360.55 | -295.07 | fails (no transition) | 1483.11 | none (no transition) | 1122.56 | contour, setup searched, hold at the kit's hold | 1417.63 | optimistic |
| D | B | (1.5, 1.5) | 443.89 | -51.71 | 392.18 | fails (no transition) | 1593.65 | none (no transition) | 1541.94 | contour, setup searched, hold at the kit's hold | 1149.75 | optimistic |

18 of the 18 pairs of sky130_fd_sc_hd__dfrtp_4 are flagged: 18 optimistic and 0 pessimistic.

The optimistic pair with the largest shortfall is D pairing A at (0.01, 1.5) ns, 1454.69 ps below the least measured sum.
