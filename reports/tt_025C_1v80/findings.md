# Audit of the kit's constraint tables at tt_025C_1v80

Each shipped setup and hold entry of the kit is judged against its own independent value, the entry of the written library at the same index point, which is the limit of the measured contour with the partner edge relaxed. The signed error is the kit's entry minus the independent value. An entry is optimistic when its error lies below minus the larger of 3 ps and 5% of the independent value, pessimistic when it lies above that, and it agrees otherwise, a value exactly at the threshold included.

The two entries of each shipped pair (pairing A: setup rise with hold fall, pairing B: setup fall with hold rise) are judged once more as a pair at every grid point of the kit. A direct run places both data edges at the kit's pair and judges it against t0 at F, simulated again with the contour's integrator settings, as the direct run at a least-sum pair is. The pair is optimistic when that run fails. Two contour placements are searched at the same point, one with the hold edge at the kit's hold and the setup searched, and one with the setup edge at the kit's setup and the hold searched. The least measured sum is the least of the sums of those contour points, of the kit pair itself when its direct run passes, and at the study point also of the least-sum pair of `pairs.csv`. The shortfall is the least measured sum minus the kit's sum, so a positive shortfall is a kit sum below every measured one. A pair that passes is pessimistic when its sum lies above the least measured sum by more than the larger of 3 ps and 5% of it. A slow data ramp makes most shipped pairs fail, because a pulse narrower than the ramp never reaches the rail, so pair flags are reported once per pair and apart from the entry flags.

This report was written by `itwin audit --report-only --corners tt_025C_1v80 ff_n40C_1v95` at commit ac39286bfbc1 from the results of the runs named below.

## Summary at tt_025C_1v80

| Cell | Arc | Judged | Optimistic | Pessimistic | Agree | Not judged | Errors |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising fall_constraint | entries | 1 | 4 | 4 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising rise_constraint | entries | 0 | 7 | 2 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising fall_constraint | entries | 7 | 0 | 2 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising rise_constraint | entries | 8 | 0 | 1 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D pairing A (setup_rising rise_constraint with hold_rising fall_constraint) | pairs | 9 | 0 | 0 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D pairing B (setup_rising fall_constraint with hold_rising rise_constraint) | pairs | 9 | 0 | 0 |  |  |

## Runs

| Run | Value |
|---|---|
| Cell | sky130_fd_sc_hd__dfrtp_4 |
| Command | `itwin audit --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2` |
| Commit | aa1e88c916e3 |
| Started | 2026-12-20T13:04:44Z |
| Finished | 2026-12-20T13:14:07Z |
| Cores | 8 |
| Kit library | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` |
| Written library | `lib/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4.lib` |
| Least-sum pairs | `reports/tt_025C_1v80/pairs.csv` |
| Wall time | 563 s |
| Probes per contour search that found a value (least, median, most) | 12, 20, 24 over 15 searches |
| Probes per contour placement whose relaxed end failed | 1 |
| Time per probe of the direct runs and contour searches | 1.37 s over 369 probes |

## Kit medians

The relative error of an entry is its signed error over its independent value, and that of a pair sum is the kit's sum minus the least measured sum, over the least measured sum. A denominator below 1 fs is taken as 1 fs. Entries near zero give large relative errors, so the medians of the signed errors in ps are given beside them.

| Cell | Entries | Count | Median relative error (%) | Median of its size (%) | Median signed error (ps) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising fall_constraint | 9 | +5.0 | 5.5 | 6.44 |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising rise_constraint | 9 | +16.9 | 16.9 | 12.79 |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising fall_constraint | 9 | -8.6 | 8.6 | -31.77 |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising rise_constraint | 9 | -16.1 | 16.1 | -14.18 |
| sky130_fd_sc_hd__dfrtp_4 | every entry | 36 | -2.6 | 13.5 | -4.97 |
| sky130_fd_sc_hd__dfrtp_4 | pair sums against the least measured sum | 15 | -80.0 | 80.0 | -463.26 |

At tt_025C_1v80 the kit is gated by signoff's own constraint median, which interpolates the kit at the written entries and divides by the kit's value. The medians here are findings.

## Entry flags

Every flagged entry of sky130_fd_sc_hd__dfrtp_4. Values are in ps, points in ns.

| Arc | Point | Kit | Independent | Error | Threshold | Flag |
|---|---|---|---|---|---|---|
| D setup_rising rise_constraint | (0.01, 0.01) | 60.59 | 72.19 | -11.60 | 3.61 | optimistic |
| D setup_rising rise_constraint | (0.01, 0.5) | 175.94 | 185.87 | -9.92 | 9.29 | optimistic |
| D setup_rising rise_constraint | (0.5, 0.01) | -13.25 | 0.94 | -14.19 | 3.00 | optimistic |
| D setup_rising rise_constraint | (0.5, 0.5) | 89.89 | 104.07 | -14.18 | 5.20 | optimistic |
| D setup_rising rise_constraint | (0.5, 1.5) | 153.77 | 166.39 | -12.62 | 8.32 | optimistic |
| D setup_rising rise_constraint | (1.5, 0.01) | -46.62 | -5.54 | -41.08 | 3.00 | optimistic |
| D setup_rising rise_constraint | (1.5, 0.5) | 50.42 | 92.90 | -42.48 | 4.64 | optimistic |
| D setup_rising rise_constraint | (1.5, 1.5) | 108.20 | 150.22 | -42.02 | 7.51 | optimistic |
| D setup_rising fall_constraint | (0.01, 1.5) | 628.01 | 664.21 | -36.20 | 33.21 | optimistic |
| D setup_rising fall_constraint | (0.5, 0.01) | -4.71 | 7.77 | -12.48 | 3.00 | optimistic |
| D setup_rising fall_constraint | (0.5, 0.5) | 203.42 | 222.62 | -19.20 | 11.13 | optimistic |
| D setup_rising fall_constraint | (0.5, 1.5) | 502.90 | 548.94 | -46.05 | 27.45 | optimistic |
| D setup_rising fall_constraint | (1.5, 0.01) | -90.56 | -58.79 | -31.77 | 3.00 | optimistic |
| D setup_rising fall_constraint | (1.5, 0.5) | 112.68 | 153.16 | -40.49 | 7.66 | optimistic |
| D setup_rising fall_constraint | (1.5, 1.5) | 408.49 | 473.88 | -65.39 | 23.69 | optimistic |
| D hold_rising rise_constraint | (0.01, 0.01) | -32.18 | -38.07 | +5.89 | 3.00 | pessimistic |
| D hold_rising rise_constraint | (0.5, 0.01) | 34.34 | 19.98 | +14.36 | 3.00 | pessimistic |
| D hold_rising rise_constraint | (0.5, 0.5) | -62.70 | -75.49 | +12.79 | 3.77 | pessimistic |
| D hold_rising rise_constraint | (0.5, 1.5) | -113.15 | -122.22 | +9.06 | 6.11 | pessimistic |
| D hold_rising rise_constraint | (1.5, 0.01) | 60.38 | 24.28 | +36.10 | 3.00 | pessimistic |
| D hold_rising rise_constraint | (1.5, 0.5) | -32.99 | -68.85 | +35.85 | 3.44 | pessimistic |
| D hold_rising rise_constraint | (1.5, 1.5) | -83.45 | -115.30 | +31.85 | 5.77 | pessimistic |
| D hold_rising fall_constraint | (0.01, 0.01) | -35.84 | -29.81 | -6.03 | 3.00 | optimistic |
| D hold_rising fall_constraint | (0.5, 1.5) | -384.15 | -406.35 | +22.20 | 20.32 | pessimistic |
| D hold_rising fall_constraint | (1.5, 0.01) | 154.38 | 136.28 | +18.10 | 6.81 | pessimistic |
| D hold_rising fall_constraint | (1.5, 0.5) | -39.10 | -63.72 | +24.62 | 3.19 | pessimistic |
| D hold_rising fall_constraint | (1.5, 1.5) | -300.73 | -343.80 | +43.07 | 17.19 | pessimistic |

### sky130_fd_sc_hd__dfrtp_4 D hold_rising fall_constraint

5 of its 9 entries are flagged. The signed error of every entry, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -6.03 o | -3.92 | -1.27 |
| 0.5 | +1.60 | +6.44 | +22.20 p |
| 1.5 | +18.10 p | +24.62 p | +43.07 p |

The worst entry, the largest share of its own threshold, is at (1.5, 0.5) ns: kit -39.10 ps against -63.72 ps, error +24.62 ps, threshold 3.19 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | Pessimistic | |
|---|---|---|---|---|---|
| -10 | -5 | 1 | 0 | 0 | `-` |
| -5 | 0 | 0 | 2 | 0 | `==` |
| 0 | 5 | 0 | 1 | 0 | `=` |
| 5 | 10 | 0 | 1 | 0 | `=` |
| 10 | 15 | 0 | 0 | 0 | `` |
| 15 | 20 | 0 | 0 | 1 | `+` |
| 20 | 25 | 0 | 0 | 2 | `++` |
| 25 | 30 | 0 | 0 | 0 | `` |
| 30 | 35 | 0 | 0 | 0 | `` |
| 35 | 40 | 0 | 0 | 0 | `` |
| 40 | 45 | 0 | 0 | 1 | `+` |

In the bar, `-` is an optimistic entry, `=` one that agrees and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D hold_rising fall_constraint errors](dfrtp_4_D_hold_rising_fall_errors.png)

### sky130_fd_sc_hd__dfrtp_4 D hold_rising rise_constraint

7 of its 9 entries are flagged. The signed error of every entry, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | +5.89 p | +4.39 | +2.35 |
| 0.5 | +14.36 p | +12.79 p | +9.06 p |
| 1.5 | +36.10 p | +35.85 p | +31.85 p |

The worst entry, the largest share of its own threshold, is at (1.5, 0.01) ns: kit 60.38 ps against 24.28 ps, error +36.10 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | Pessimistic | |
|---|---|---|---|---|---|
| 0 | 5 | 0 | 2 | 0 | `==` |
| 5 | 10 | 0 | 0 | 2 | `++` |
| 10 | 15 | 0 | 0 | 2 | `++` |
| 15 | 20 | 0 | 0 | 0 | `` |
| 20 | 25 | 0 | 0 | 0 | `` |
| 25 | 30 | 0 | 0 | 0 | `` |
| 30 | 35 | 0 | 0 | 1 | `+` |
| 35 | 40 | 0 | 0 | 2 | `++` |

In the bar, `-` is an optimistic entry, `=` one that agrees and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D hold_rising rise_constraint errors](dfrtp_4_D_hold_rising_rise_errors.png)

### sky130_fd_sc_hd__dfrtp_4 D setup_rising fall_constraint

7 of its 9 entries are flagged. The signed error of every entry, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -2.35 | -9.77 | -36.20 o |
| 0.5 | -12.48 o | -19.20 o | -46.05 o |
| 1.5 | -31.77 o | -40.49 o | -65.39 o |

The worst entry, the largest share of its own threshold, is at (1.5, 0.01) ns: kit -90.56 ps against -58.79 ps, error -31.77 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | Pessimistic | |
|---|---|---|---|---|---|
| -70 | -60 | 1 | 0 | 0 | `-` |
| -60 | -50 | 0 | 0 | 0 | `` |
| -50 | -40 | 2 | 0 | 0 | `--` |
| -40 | -30 | 2 | 0 | 0 | `--` |
| -30 | -20 | 0 | 0 | 0 | `` |
| -20 | -10 | 2 | 0 | 0 | `--` |
| -10 | 0 | 0 | 2 | 0 | `==` |

In the bar, `-` is an optimistic entry, `=` one that agrees and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D setup_rising fall_constraint errors](dfrtp_4_D_setup_rising_fall_errors.png)

### sky130_fd_sc_hd__dfrtp_4 D setup_rising rise_constraint

8 of its 9 entries are flagged. The signed error of every entry, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic).

| Clock \ data | 0.01 | 0.5 | 1.5 |
|---|---|---|---|
| 0.01 | -11.60 o | -9.92 o | -9.12 |
| 0.5 | -14.19 o | -14.18 o | -12.62 o |
| 1.5 | -41.08 o | -42.48 o | -42.02 o |

The worst entry, the largest share of its own threshold, is at (1.5, 0.01) ns: kit -46.62 ps against -5.54 ps, error -41.08 ps, threshold 3.00 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | Pessimistic | |
|---|---|---|---|---|---|
| -45 | -40 | 3 | 0 | 0 | `---` |
| -40 | -35 | 0 | 0 | 0 | `` |
| -35 | -30 | 0 | 0 | 0 | `` |
| -30 | -25 | 0 | 0 | 0 | `` |
| -25 | -20 | 0 | 0 | 0 | `` |
| -20 | -15 | 0 | 0 | 0 | `` |
| -15 | -10 | 4 | 0 | 0 | `----` |
| -10 | -5 | 1 | 1 | 0 | `-=` |
| -5 | 0 | 0 | 0 | 0 | `` |

In the bar, `-` is an optimistic entry, `=` one that agrees and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D setup_rising rise_constraint errors](dfrtp_4_D_setup_rising_rise_errors.png)

## Pairs

Every shipped pair of sky130_fd_sc_hd__dfrtp_4, once each. The contour columns give the searched edge's value at the kit's partner entry, or none where no skew of the searched edge passes. Values are in ps, points in ns.

| Pin | Pairing | Point | Kit setup | Kit hold | Kit sum | Direct run | Setup at the kit's hold | Hold at the kit's setup | Least measured sum | Least from | Shortfall | Flag |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | A | (0.01, 0.01) | 60.59 | -35.84 | 24.75 | fails (no transition) | none (pushout) | none (pushout) | none |  |  | optimistic |
| D | B | (0.01, 0.01) | 106.98 | -32.18 | 74.80 | fails (no transition) | 402.16 | none (pushout) | 369.98 | contour, setup searched, hold at the kit's hold | 295.18 | optimistic |
| D | A | (0.01, 0.5) | 175.94 | -234.20 | -58.26 | fails (no transition) | none (pushout) | none (pushout) | none |  |  | optimistic |
| D | B | (0.01, 0.5) | 321.21 | -135.32 | 185.88 | fails (no transition) | 966.30 | none (pushout) | 830.98 | contour, setup searched, hold at the kit's hold | 645.10 | optimistic |
| D | A | (0.01, 1.5) | 253.25 | -484.85 | -231.60 | fails (no transition) | none (pushout) | none (pushout) | none |  |  | optimistic |
| D | B | (0.01, 1.5) | 628.01 | -188.22 | 439.79 | fails (no transition) | 1930.24 | none (no transition) | 1742.02 | contour, setup searched, hold at the kit's hold | 1302.23 | optimistic |
| D | A | (0.5, 0.01) | -13.25 | 75.84 | 62.59 | fails (no transition) | 76.27 | none (pushout) | 152.12 | contour, setup searched, hold at the kit's hold | 89.52 | optimistic |
| D | B | (0.5, 0.01) | -4.71 | 34.34 | 29.63 | fails (no transition) | 294.51 | none (no transition) | 328.85 | contour, setup searched, hold at the kit's hold | 299.21 | optimistic |
| D | A | (0.5, 0.5) study point | 89.89 | -122.51 | -32.62 | fails (no transition) | 587.37 | none (pushout) | 430.64 | least-sum pair of pairs.csv | 463.26 | optimistic |
| D | B | (0.5, 0.5) study point | 203.42 | -62.70 | 140.72 | fails (no transition) | 817.63 | none (no transition) | 596.02 | least-sum pair of pairs.csv | 455.30 | optimistic |
| D | A | (0.5, 1.5) | 153.77 | -384.15 | -230.38 | fails (no transition) | 1587.58 | none (pushout) | 1203.43 | contour, setup searched, hold at the kit's hold | 1433.80 | optimistic |
| D | B | (0.5, 1.5) | 502.90 | -113.15 | 389.74 | fails (no transition) | 1790.75 | none (no transition) | 1677.60 | contour, setup searched, hold at the kit's hold | 1287.86 | optimistic |
| D | A | (1.5, 0.01) | -46.62 | 154.38 | 107.76 | fails (no transition) | 19.32 | none (no transition) | 173.70 | contour, setup searched, hold at the kit's hold | 65.94 | optimistic |
| D | B | (1.5, 0.01) | -90.56 | 60.38 | -30.18 | fails (no transition) | 230.68 | none (no transition) | 291.06 | contour, setup searched, hold at the kit's hold | 321.24 | optimistic |
| D | A | (1.5, 0.5) | 50.42 | -39.10 | 11.32 | fails (no transition) | 490.88 | none (no transition) | 451.78 | contour, setup searched, hold at the kit's hold | 440.46 | optimistic |
| D | B | (1.5, 0.5) | 112.68 | -32.99 | 79.68 | fails (no transition) | 724.90 | none (no transition) | 691.90 | contour, setup searched, hold at the kit's hold | 612.22 | optimistic |
| D | A | (1.5, 1.5) | 108.20 | -300.73 | -192.53 | fails (no transition) | 1493.60 | none (no transition) | 1192.86 | contour, setup searched, hold at the kit's hold | 1385.39 | optimistic |
| D | B | (1.5, 1.5) | 408.49 | -83.45 | 325.04 | fails (no transition) | 1707.57 | none (no transition) | 1624.12 | contour, setup searched, hold at the kit's hold | 1299.08 | optimistic |

18 of the 18 pairs of sky130_fd_sc_hd__dfrtp_4 are flagged: 18 optimistic and 0 pessimistic.

The optimistic pair with the largest shortfall is D pairing A at (0.5, 1.5) ns, 1433.80 ps below the least measured sum.
