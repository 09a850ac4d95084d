# Audit of the kit's constraint tables at ss_100C_1v60

Each shipped setup and hold entry of the kit is judged against its own independent value, the entry of the written library at the same index point, which is the limit of the measured contour with the partner edge relaxed. The signed error is the kit's entry minus the independent value. An entry is optimistic when its error lies below minus the larger of 3 ps and 5% of the independent value, pessimistic when it lies above that, and it agrees otherwise, a value exactly at the threshold included.

Where the relaxation check of a pin saw a permissive move, the cell remembers the data's last edge, and `history.csv` of the corner gives the DC-start value at every grid point of its tables. The history band of an entry runs from its written value to its DC-start value. The entry is then optimistic only when it lies below the band's lower end by more than the larger of 3 ps and 5% of that end, and pessimistic only when it lies above the upper end by more than the larger of 3 ps and 5% of that end. An entry that would be flagged against the written value alone but not against the band is history-dependent, because a direct run with the data settled for microseconds lands near the DC-start end of the band.

The two entries of each shipped pair (pairing A: setup rise with hold fall, pairing B: setup fall with hold rise) are judged once more as a pair at every grid point of the kit. A direct run places both data edges at the kit's pair and judges it against t0 at F, simulated again with the contour's integrator settings, as the direct run at a least-sum pair is. The pair is optimistic when that run fails. Two contour placements are searched at the same point, one with the hold edge at the kit's hold and the setup searched, and one with the setup edge at the kit's setup and the hold searched. The least measured sum is the least of the sums of those contour points, of the kit pair itself when its direct run passes, and at the study point also of the least-sum pair of `pairs.csv`. The shortfall is the least measured sum minus the kit's sum, so a positive shortfall is a kit sum below every measured one. A pair that passes is pessimistic when its sum lies above the least measured sum by more than the larger of 3 ps and 5% of it. A slow data ramp makes most shipped pairs fail, because a pulse narrower than the ramp never reaches the rail, so pair flags are reported once per pair and apart from the entry flags.

This report was written by `itwin audit --jobs 3` at commit 8d03d13f7fb0 from the results of the runs named below.

## Summary at ss_100C_1v60

| Cell | Arc | Judged | Optimistic | Pessimistic | History-dependent | Agree | Not judged | Errors |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising fall_constraint | entries | 3 | 6 | 0 | 0 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising rise_constraint | entries | 3 | 6 | 0 | 0 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising fall_constraint | entries | 6 | 1 | 0 | 2 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising rise_constraint | entries | 6 | 2 | 0 | 1 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D pairing A (setup_rising rise_constraint with hold_rising fall_constraint) | pairs | 9 | 0 |  | 0 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D pairing B (setup_rising fall_constraint with hold_rising rise_constraint) | pairs | 9 | 0 |  | 0 |  |  |

## Runs

| Run | Value |
|---|---|
| Cell | sky130_fd_sc_hd__dfrtp_4 |
| Command | `itwin audit --jobs 3` |
| Commit | 6874f1f32b1c |
| Started | 2026-12-21T19:17:21Z |
| Finished | 2026-12-21T19:33:02Z |
| Cores | 8 |
| Kit library | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` |
| Written library | `lib/ss_100C_1v60/sky130_fd_sc_hd__dfrtp_4.lib` |
| Least-sum pairs | `reports/ss_100C_1v60/pairs.csv` |
| History bands | `reports/ss_100C_1v60/history.csv` |
| Wall time | 941 s |
| Probes per contour search that found a value (least, median, most) | 12, 24, 26 over 18 searches |
| Probes per contour placement whose relaxed end failed | 1 |
| Time per probe of the direct runs and contour searches | 1.84 s over 469 probes |

## Kit medians

The relative error of an entry is its signed error over its independent value, and that of a pair sum is the kit's sum minus the least measured sum, over the least measured sum. A denominator below 1 fs is taken as 1 fs. Entries near zero give large relative errors, so the medians of the signed errors in ps are given beside them.

| Cell | Entries | Count | Median relative error (%) | Median of its size (%) | Median signed error (ps) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising fall_constraint | 9 | +19.2 | 23.6 | 99.29 |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising rise_constraint | 9 | +24.6 | 27.3 | 67.60 |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising fall_constraint | 9 | -16.4 | 25.2 | -117.16 |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising rise_constraint | 9 | -23.4 | 23.4 | -78.71 |
| sky130_fd_sc_hd__dfrtp_4 | every entry | 36 | -2.7 | 24.9 | -3.10 |
| sky130_fd_sc_hd__dfrtp_4 | pair sums against the least measured sum | 16 | -96.7 | 96.7 | -2351.32 |

At ss_100C_1v60 these medians are findings, not a gate, because the locked specification marks the corner unlike the kit (the ss models here give dfrtp_4 clock-to-Q delays and transitions 12 to 23% shorter than the kit ss tables, while tt agrees to a median of 2.8%).

## History bands

The history band of each table of sky130_fd_sc_hd__dfrtp_4, over every grid point of `reports/ss_100C_1v60/history.csv`, with its largest width and where it lies. Values are in ps, points in ns.

| Arc | Points | Largest width | At | Written | DC start |
|---|---|---|---|---|---|
| D hold_rising fall_constraint | 289 | 67.73 | (0.2126, 5) | -1361.18 | -1428.91 |
| D hold_rising rise_constraint | 289 | 4.76 | (0.01, 5) | -706.13 | -710.89 |
| D setup_rising fall_constraint | 289 | 60.00 | (0.3183, 5) | 1843.90 | 1783.90 |
| D setup_rising rise_constraint | 289 | 0.79 | (0.01, 2.5) | 673.47 | 672.68 |

No entry of sky130_fd_sc_hd__dfrtp_4 is history-dependent at ss_100C_1v60.

## Entry flags

Every optimistic and pessimistic entry of sky130_fd_sc_hd__dfrtp_4, with the DC-start end of its history band where it has one. Values are in ps, points in ns.

| Arc | Point | Kit | Independent | DC start | Error | Threshold | Flag |
|---|---|---|---|---|---|---|---|
| D setup_rising rise_constraint | (0.01, 0.01) | 132.00 | 145.05 | 144.35 | -13.05 | 7.25 | optimistic |
| D setup_rising rise_constraint | (0.01, 2.5) | 765.13 | 673.47 | 672.68 | +91.67 | 33.67 | pessimistic |
| D setup_rising rise_constraint | (0.01, 5) | 1084.15 | 901.02 | 900.40 | +183.13 | 45.05 | pessimistic |
| D setup_rising rise_constraint | (2.5, 0.01) | -305.20 | -129.95 | -129.95 | -175.25 | 6.50 | optimistic |
| D setup_rising rise_constraint | (2.5, 2.5) | 258.35 | 337.06 | 337.06 | -78.71 | 16.85 | optimistic |
| D setup_rising rise_constraint | (5, 0.01) | -519.84 | -196.36 | -196.28 | -323.49 | 9.82 | optimistic |
| D setup_rising rise_constraint | (5, 2.5) | 30.89 | 258.36 | 258.52 | -227.47 | 12.92 | optimistic |
| D setup_rising rise_constraint | (5, 5) | 296.80 | 436.84 | 436.99 | -140.04 | 21.84 | optimistic |
| D setup_rising fall_constraint | (0.01, 0.01) | 265.67 | 206.04 | 168.61 | +59.64 | 10.30 | pessimistic |
| D setup_rising fall_constraint | (2.5, 0.01) | -394.92 | -288.42 | -318.10 | -106.51 | 14.42 | optimistic |
| D setup_rising fall_constraint | (2.5, 2.5) | 597.09 | 714.25 | 671.20 | -117.16 | 35.71 | optimistic |
| D setup_rising fall_constraint | (2.5, 5) | 1269.50 | 1420.83 | 1362.47 | -151.34 | 71.04 | optimistic |
| D setup_rising fall_constraint | (5, 0.01) | -739.57 | -488.34 | -519.12 | -251.23 | 24.42 | optimistic |
| D setup_rising fall_constraint | (5, 2.5) | 226.81 | 494.40 | 453.15 | -267.58 | 24.72 | optimistic |
| D setup_rising fall_constraint | (5, 5) | 891.89 | 1192.36 | 1136.73 | -300.46 | 59.62 | optimistic |
| D hold_rising rise_constraint | (0.01, 0.01) | -74.90 | -81.74 | -82.91 | +6.84 | 4.09 | pessimistic |
| D hold_rising rise_constraint | (0.01, 2.5) | -643.95 | -545.47 | -548.44 | -98.48 | 27.27 | optimistic |
| D hold_rising rise_constraint | (0.01, 5) | -898.87 | -706.13 | -710.89 | -192.74 | 35.31 | optimistic |
| D hold_rising rise_constraint | (2.5, 0.01) | 334.84 | 165.05 | 163.73 | +169.78 | 8.25 | pessimistic |
| D hold_rising rise_constraint | (2.5, 2.5) | -206.74 | -274.34 | -275.90 | +67.60 | 13.72 | pessimistic |
| D hold_rising rise_constraint | (2.5, 5) | -461.66 | -435.17 | -437.12 | -26.49 | 21.76 | optimistic |
| D hold_rising rise_constraint | (5, 0.01) | 540.32 | 221.46 | 220.68 | +318.86 | 11.07 | pessimistic |
| D hold_rising rise_constraint | (5, 2.5) | 2.41 | -216.31 | -217.10 | +218.72 | 10.82 | pessimistic |
| D hold_rising rise_constraint | (5, 5) | -252.52 | -375.84 | -376.62 | +123.32 | 18.79 | pessimistic |
| D hold_rising fall_constraint | (0.01, 0.01) | -84.06 | -46.39 | -55.68 | -37.67 | 3.00 | optimistic |
| D hold_rising fall_constraint | (0.01, 2.5) | -997.34 | -896.98 | -938.08 | -100.36 | 44.85 | optimistic |
| D hold_rising fall_constraint | (0.01, 5) | -1517.77 | -1378.27 | -1441.23 | -139.50 | 68.91 | optimistic |
| D hold_rising fall_constraint | (2.5, 0.01) | 519.77 | 420.49 | 404.24 | +99.29 | 21.02 | pessimistic |
| D hold_rising fall_constraint | (2.5, 2.5) | -406.33 | -502.88 | -531.08 | +96.55 | 25.14 | pessimistic |
| D hold_rising fall_constraint | (2.5, 5) | -1009.15 | -1116.22 | -1158.72 | +107.07 | 55.81 | pessimistic |
| D hold_rising fall_constraint | (5, 0.01) | 847.94 | 613.14 | 597.13 | +234.79 | 30.66 | pessimistic |
| D hold_rising fall_constraint | (5, 2.5) | -72.67 | -308.99 | -337.59 | +236.33 | 15.45 | pessimistic |
| D hold_rising fall_constraint | (5, 5) | -680.98 | -931.19 | -972.83 | +250.21 | 46.56 | pessimistic |

### sky130_fd_sc_hd__dfrtp_4 D hold_rising fall_constraint

9 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 2.5 | 5 |
|---|---|---|---|
| 0.01 | -37.67 o | -100.36 o | -139.50 o |
| 2.5 | +99.29 p | +96.55 p | +107.07 p |
| 5 | +234.79 p | +236.33 p | +250.21 p |

The worst entry, the largest share of its own threshold, is at (5, 2.5) ns: kit -72.67 ps against -308.99 ps, error +236.33 ps, threshold 15.45 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -150 | -100 | 2 | 0 | 0 | 0 | `--` |
| -100 | -50 | 0 | 0 | 0 | 0 | `` |
| -50 | 0 | 1 | 0 | 0 | 0 | `-` |
| 0 | 50 | 0 | 0 | 0 | 0 | `` |
| 50 | 100 | 0 | 0 | 0 | 2 | `++` |
| 100 | 150 | 0 | 0 | 0 | 1 | `+` |
| 150 | 200 | 0 | 0 | 0 | 0 | `` |
| 200 | 250 | 0 | 0 | 0 | 2 | `++` |
| 250 | 300 | 0 | 0 | 0 | 1 | `+` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D hold_rising fall_constraint errors](dfrtp_4_D_hold_rising_fall_errors.png)

### sky130_fd_sc_hd__dfrtp_4 D hold_rising rise_constraint

9 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 2.5 | 5 |
|---|---|---|---|
| 0.01 | +6.84 p | -98.48 o | -192.74 o |
| 2.5 | +169.78 p | +67.60 p | -26.49 o |
| 5 | +318.86 p | +218.72 p | +123.32 p |

The worst entry, the largest share of its own threshold, is at (5, 0.01) ns: kit 540.32 ps against 221.46 ps, error +318.86 ps, threshold 11.07 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -200 | -100 | 1 | 0 | 0 | 0 | `-` |
| -100 | 0 | 2 | 0 | 0 | 0 | `--` |
| 0 | 100 | 0 | 0 | 0 | 2 | `++` |
| 100 | 200 | 0 | 0 | 0 | 2 | `++` |
| 200 | 300 | 0 | 0 | 0 | 1 | `+` |
| 300 | 400 | 0 | 0 | 0 | 1 | `+` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D hold_rising rise_constraint errors](dfrtp_4_D_hold_rising_rise_errors.png)

### sky130_fd_sc_hd__dfrtp_4 D setup_rising fall_constraint

7 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 2.5 | 5 |
|---|---|---|---|
| 0.01 | +59.64 p | +45.28 | +12.68 |
| 2.5 | -106.51 o | -117.16 o | -151.34 o |
| 5 | -251.23 o | -267.58 o | -300.46 o |

The worst entry, the largest share of its own threshold, is at (5, 2.5) ns: kit 226.81 ps against 494.40 ps, error -267.58 ps, threshold 24.72 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -350 | -300 | 1 | 0 | 0 | 0 | `-` |
| -300 | -250 | 2 | 0 | 0 | 0 | `--` |
| -250 | -200 | 0 | 0 | 0 | 0 | `` |
| -200 | -150 | 1 | 0 | 0 | 0 | `-` |
| -150 | -100 | 2 | 0 | 0 | 0 | `--` |
| -100 | -50 | 0 | 0 | 0 | 0 | `` |
| -50 | 0 | 0 | 0 | 0 | 0 | `` |
| 0 | 50 | 0 | 2 | 0 | 0 | `==` |
| 50 | 100 | 0 | 0 | 0 | 1 | `+` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D setup_rising fall_constraint errors](dfrtp_4_D_setup_rising_fall_errors.png)

### sky130_fd_sc_hd__dfrtp_4 D setup_rising rise_constraint

8 of its 9 entries are flagged or history-dependent. The signed error of every entry against its written value, in ps, by clock transition (rows) and data transition (columns) in ns, with the flag of each entry after it (o optimistic, p pessimistic, h history-dependent).

| Clock \ data | 0.01 | 2.5 | 5 |
|---|---|---|---|
| 0.01 | -13.05 o | +91.67 p | +183.13 p |
| 2.5 | -175.25 o | -78.71 o | +11.39 |
| 5 | -323.49 o | -227.47 o | -140.04 o |

The worst entry, the largest share of its own threshold, is at (5, 0.01) ns: kit -519.84 ps against -196.36 ps, error -323.49 ps, threshold 9.82 ps.

The histogram of those errors.

| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |
|---|---|---|---|---|---|---|
| -400 | -300 | 1 | 0 | 0 | 0 | `-` |
| -300 | -200 | 1 | 0 | 0 | 0 | `-` |
| -200 | -100 | 2 | 0 | 0 | 0 | `--` |
| -100 | 0 | 2 | 0 | 0 | 0 | `--` |
| 0 | 100 | 0 | 1 | 0 | 1 | `=+` |
| 100 | 200 | 0 | 0 | 0 | 1 | `+` |

In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge too.

![D setup_rising rise_constraint errors](dfrtp_4_D_setup_rising_rise_errors.png)

## Pairs

Every shipped pair of sky130_fd_sc_hd__dfrtp_4, once each. The contour columns give the searched edge's value at the kit's partner entry, or none where no skew of the searched edge passes. Values are in ps, points in ns.

| Pin | Pairing | Point | Kit setup | Kit hold | Kit sum | Direct run | Setup at the kit's hold | Hold at the kit's setup | Least measured sum | Least from | Shortfall | Flag |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | A | (0.01, 0.01) | 132.00 | -84.06 | 47.95 | fails (no transition) | none (pushout) | none (pushout) | none |  |  | optimistic |
| D | B | (0.01, 0.01) | 265.67 | -74.90 | 190.77 | fails (no transition) | 755.63 | 85.15 | 350.82 | contour, hold searched, setup at the kit's setup | 160.05 | optimistic |
| D | A | (0.01, 2.5) | 765.13 | -997.34 | -232.21 | fails (no transition) | none (pushout) | 1731.78 | 2496.92 | contour, hold searched, setup at the kit's setup | 2729.13 | optimistic |
| D | B | (0.01, 2.5) | 1305.30 | -643.95 | 661.35 | fails (no transition) | none (no transition) | 1877.20 | 3182.50 | contour, hold searched, setup at the kit's setup | 2521.15 | optimistic |
| D | A | (0.01, 5) | 1084.15 | -1517.77 | -433.62 | fails (no transition) | none (pushout) | 3536.20 | 4620.35 | contour, hold searched, setup at the kit's setup | 5053.97 | optimistic |
| D | B | (0.01, 5) | 1986.86 | -898.87 | 1087.98 | fails (no transition) | none (no transition) | 4065.61 | 6052.46 | contour, hold searched, setup at the kit's setup | 4964.48 | optimistic |
| D | A | (2.5, 0.01) | -305.20 | 519.77 | 214.57 | fails (no transition) | -108.45 | none (no transition) | 411.32 | contour, setup searched, hold at the kit's hold | 196.75 | optimistic |
| D | B | (2.5, 0.01) | -394.92 | 334.84 | -60.09 | fails (no transition) | 26.83 | none (no transition) | 361.67 | contour, setup searched, hold at the kit's hold | 421.76 | optimistic |
| D | A | (2.5, 2.5) study point | 258.35 | -406.33 | -147.98 | fails (no transition) | 2576.22 | none (no transition) | 2085.57 | least-sum pair of pairs.csv | 2233.55 | optimistic |
| D | B | (2.5, 2.5) study point | 597.09 | -206.74 | 390.35 | fails (no transition) | 3034.19 | none (no transition) | 2611.24 | least-sum pair of pairs.csv | 2220.89 | optimistic |
| D | A | (2.5, 5) | 537.07 | -1009.15 | -472.07 | fails (no transition) | 5112.82 | 4346.81 | 4103.67 | contour, setup searched, hold at the kit's hold | 4575.75 | optimistic |
| D | B | (2.5, 5) | 1269.50 | -461.66 | 807.83 | fails (no transition) | none (no transition) | none (no transition) | none |  |  | optimistic |
| D | A | (5, 0.01) | -519.84 | 847.94 | 328.10 | fails (no transition) | -193.29 | none (no transition) | 654.65 | contour, setup searched, hold at the kit's hold | 326.55 | optimistic |
| D | B | (5, 0.01) | -739.57 | 540.32 | -199.25 | fails (no transition) | -183.56 | none (no transition) | 356.76 | contour, setup searched, hold at the kit's hold | 556.01 | optimistic |
| D | A | (5, 2.5) | 30.89 | -72.67 | -41.78 | fails (no transition) | 2192.13 | none (no transition) | 2119.46 | contour, setup searched, hold at the kit's hold | 2161.24 | optimistic |
| D | B | (5, 2.5) | 226.81 | 2.41 | 229.22 | fails (no transition) | 2695.90 | none (no transition) | 2698.30 | contour, setup searched, hold at the kit's hold | 2469.08 | optimistic |
| D | A | (5, 5) | 296.80 | -680.98 | -384.18 | fails (no transition) | 4719.59 | none (no transition) | 4038.60 | contour, setup searched, hold at the kit's hold | 4422.79 | optimistic |
| D | B | (5, 5) | 891.89 | -252.52 | 639.38 | fails (no transition) | 5363.23 | none (no transition) | 5110.72 | contour, setup searched, hold at the kit's hold | 4471.34 | optimistic |

18 of the 18 pairs of sky130_fd_sc_hd__dfrtp_4 are flagged: 18 optimistic and 0 pessimistic.

The optimistic pair with the largest shortfall is D pairing A at (0.01, 5) ns, 5053.97 ps below the least measured sum.
