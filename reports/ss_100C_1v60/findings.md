# Audit of the kit's constraint tables at ss_100C_1v60

Each shipped setup and hold entry of the kit is judged against its own independent value, the entry of the written library at the same index point, which is the limit of the measured contour with the partner edge relaxed. The signed error is the kit's entry minus the independent value. An entry is optimistic when its error lies below minus the larger of 3 ps and 5% of the independent value, pessimistic when it lies above that, and it agrees otherwise, a value exactly at the threshold included.

The two entries of each shipped pair (pairing A: setup rise with hold fall, pairing B: setup fall with hold rise) are judged once more as a pair at every grid point of the kit. A direct run places both data edges at the kit's pair and judges it against t0 at F, simulated again with the contour's integrator settings, as the direct run at a least-sum pair is. The pair is optimistic when that run fails. Two contour placements are searched at the same point, one with the hold edge at the kit's hold and the setup searched, and one with the setup edge at the kit's setup and the hold searched. The least measured sum is the least of the sums of those contour points, of the kit pair itself when its direct run passes, and at the study point also of the least-sum pair of `pairs.csv`. The shortfall is the least measured sum minus the kit's sum, so a positive shortfall is a kit sum below every measured one. A pair that passes is pessimistic when its sum lies above the least measured sum by more than the larger of 3 ps and 5% of it. A slow data ramp makes most shipped pairs fail, because a pulse narrower than the ramp never reaches the rail, so pair flags are reported once per pair and apart from the entry flags.

This report was written by `itwin audit --report-only --as-it-stands --corners ss_100C_1v60` at commit ac39286bfbc1 from the results of the runs named below.

## Summary at ss_100C_1v60

| Cell | Arc | Judged | Optimistic | Pessimistic | Agree | Not judged | Errors |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising rise_constraint | entries |  |  |  | not audited |  |
| sky130_fd_sc_hd__dfrtp_4 | D setup_rising fall_constraint | entries |  |  |  | not audited |  |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising rise_constraint | entries |  |  |  | not audited |  |
| sky130_fd_sc_hd__dfrtp_4 | D hold_rising fall_constraint | entries |  |  |  | not audited |  |
| sky130_fd_sc_hd__dfrtp_4 | D pairing A (setup_rising rise_constraint with hold_rising fall_constraint) | pairs | 9 | 0 | 0 |  |  |
| sky130_fd_sc_hd__dfrtp_4 | D pairing B (setup_rising fall_constraint with hold_rising rise_constraint) | pairs | 9 | 0 | 0 |  |  |

## Runs

| Run | Value |
|---|---|
| Cell | sky130_fd_sc_hd__dfrtp_4 |
| Command | `itwin audit --corners ss_100C_1v60 --jobs 1 --as-it-stands` |
| Commit | aa1e88c916e3 |
| Started | 2026-12-20T13:04:44Z |
| Finished | 2026-12-20T13:16:16Z |
| Cores | 8 |
| Kit library | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` |
| Written library | `lib/ss_100C_1v60/sky130_fd_sc_hd__dfrtp_4.lib` |
| Least-sum pairs | `reports/ss_100C_1v60/pairs.csv` |
| Wall time | 692 s |
| Probes per contour search that found a value (least, median, most) | 18, 24, 31 over 18 searches |
| Probes per contour placement whose relaxed end failed | 1 |
| Time per probe of the direct runs and contour searches | 1.28 s over 495 probes |

The D setup_rising rise_constraint table of sky130_fd_sc_hd__dfrtp_4 is not audited: left out of lib/ss_100C_1v60/sky130_fd_sc_hd__dfrtp_4.lib and listed in signoff/pending as spec:arc:sky130_fd_sc_hd__dfrtp_4/D/setup_rising/rise_constraint/ss_100C_1v60.

The D setup_rising fall_constraint table of sky130_fd_sc_hd__dfrtp_4 is not audited: left out of lib/ss_100C_1v60/sky130_fd_sc_hd__dfrtp_4.lib and listed in signoff/pending as spec:arc:sky130_fd_sc_hd__dfrtp_4/D/setup_rising/fall_constraint/ss_100C_1v60.

The D hold_rising rise_constraint table of sky130_fd_sc_hd__dfrtp_4 is not audited: left out of lib/ss_100C_1v60/sky130_fd_sc_hd__dfrtp_4.lib and listed in signoff/pending as spec:arc:sky130_fd_sc_hd__dfrtp_4/D/hold_rising/rise_constraint/ss_100C_1v60.

The D hold_rising fall_constraint table of sky130_fd_sc_hd__dfrtp_4 is not audited: left out of lib/ss_100C_1v60/sky130_fd_sc_hd__dfrtp_4.lib and listed in signoff/pending as spec:arc:sky130_fd_sc_hd__dfrtp_4/D/hold_rising/fall_constraint/ss_100C_1v60.

## Kit medians

The relative error of an entry is its signed error over its independent value, and that of a pair sum is the kit's sum minus the least measured sum, over the least measured sum. A denominator below 1 fs is taken as 1 fs. Entries near zero give large relative errors, so the medians of the signed errors in ps are given beside them.

| Cell | Entries | Count | Median relative error (%) | Median of its size (%) | Median signed error (ps) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | pair sums against the least measured sum | 16 | -96.7 | 96.7 | -2351.30 |

At ss_100C_1v60 these medians are findings, not a gate, because the locked specification marks the corner unlike the kit (the ss models here give dfrtp_4 clock-to-Q delays and transitions 12 to 23% shorter than the kit ss tables, while tt agrees to a median of 2.8%).

## Entry flags

No entry of sky130_fd_sc_hd__dfrtp_4 was audited at ss_100C_1v60.

## Pairs

Every shipped pair of sky130_fd_sc_hd__dfrtp_4, once each. The contour columns give the searched edge's value at the kit's partner entry, or none where no skew of the searched edge passes. Values are in ps, points in ns.

| Pin | Pairing | Point | Kit setup | Kit hold | Kit sum | Direct run | Setup at the kit's hold | Hold at the kit's setup | Least measured sum | Least from | Shortfall | Flag |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | A | (0.01, 0.01) | 132.00 | -84.06 | 47.95 | fails (no transition) | none (pushout) | none (pushout) | none |  |  | optimistic |
| D | B | (0.01, 0.01) | 265.67 | -74.90 | 190.77 | fails (no transition) | 755.83 | 85.10 | 350.77 | contour, hold searched, setup at the kit's setup | 160.00 | optimistic |
| D | A | (0.01, 2.5) | 765.13 | -997.34 | -232.21 | fails (no transition) | none (pushout) | 1731.80 | 2496.93 | contour, hold searched, setup at the kit's setup | 2729.14 | optimistic |
| D | B | (0.01, 2.5) | 1305.30 | -643.95 | 661.35 | fails (no transition) | none (no transition) | 1877.22 | 3182.52 | contour, hold searched, setup at the kit's setup | 2521.17 | optimistic |
| D | A | (0.01, 5) | 1084.15 | -1517.77 | -433.62 | fails (no transition) | none (pushout) | 3536.22 | 4620.36 | contour, hold searched, setup at the kit's setup | 5053.98 | optimistic |
| D | B | (0.01, 5) | 1986.86 | -898.87 | 1087.98 | fails (no transition) | none (no transition) | 4065.66 | 6052.52 | contour, hold searched, setup at the kit's setup | 4964.53 | optimistic |
| D | A | (2.5, 0.01) | -305.20 | 519.77 | 214.57 | fails (no transition) | -108.48 | none (no transition) | 411.29 | contour, setup searched, hold at the kit's hold | 196.72 | optimistic |
| D | B | (2.5, 0.01) | -394.92 | 334.84 | -60.09 | fails (no transition) | 26.87 | none (no transition) | 361.71 | contour, setup searched, hold at the kit's hold | 421.80 | optimistic |
| D | A | (2.5, 2.5) study point | 258.35 | -406.33 | -147.98 | fails (no transition) | 2576.24 | none (no transition) | 2085.55 | least-sum pair of pairs.csv | 2233.53 | optimistic |
| D | B | (2.5, 2.5) study point | 597.09 | -206.74 | 390.35 | fails (no transition) | 3034.20 | none (no transition) | 2611.27 | least-sum pair of pairs.csv | 2220.92 | optimistic |
| D | A | (2.5, 5) | 537.07 | -1009.15 | -472.07 | fails (no transition) | 5112.78 | 4346.83 | 4103.63 | contour, setup searched, hold at the kit's hold | 4575.70 | optimistic |
| D | B | (2.5, 5) | 1269.50 | -461.66 | 807.83 | fails (no transition) | none (no transition) | none (no transition) | none |  |  | optimistic |
| D | A | (5, 0.01) | -519.84 | 847.94 | 328.10 | fails (no transition) | -193.36 | none (no transition) | 654.58 | contour, setup searched, hold at the kit's hold | 326.48 | optimistic |
| D | B | (5, 0.01) | -739.57 | 540.32 | -199.25 | fails (no transition) | -183.55 | none (no transition) | 356.77 | contour, setup searched, hold at the kit's hold | 556.02 | optimistic |
| D | A | (5, 2.5) | 30.89 | -72.67 | -41.78 | fails (no transition) | 2192.14 | none (no transition) | 2119.47 | contour, setup searched, hold at the kit's hold | 2161.25 | optimistic |
| D | B | (5, 2.5) | 226.81 | 2.41 | 229.22 | fails (no transition) | 2695.88 | none (no transition) | 2698.28 | contour, setup searched, hold at the kit's hold | 2469.06 | optimistic |
| D | A | (5, 5) | 296.80 | -680.98 | -384.18 | fails (no transition) | 4719.53 | none (no transition) | 4038.55 | contour, setup searched, hold at the kit's hold | 4422.73 | optimistic |
| D | B | (5, 5) | 891.89 | -252.52 | 639.38 | fails (no transition) | 5363.30 | none (no transition) | 5110.78 | contour, setup searched, hold at the kit's hold | 4471.41 | optimistic |

18 of the 18 pairs of sky130_fd_sc_hd__dfrtp_4 are flagged: 18 optimistic and 0 pessimistic.

The optimistic pair with the largest shortfall is D pairing A at (0.01, 5) ns, 5053.98 ps below the least measured sum.
