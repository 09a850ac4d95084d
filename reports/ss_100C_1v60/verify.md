# Direct-run verification at ss_100C_1v60

Every written setup and hold value was compared with a fresh sweep of direct ngspice runs from 4 ps below to 4 ps above it in 0.5 ps steps, offset by 0.25 ps from the value itself. The other data edge sat at F and the criterion was the 10% pushout against t0, both simulated again for the sweep. The crossing is where the output delay reaches its limit, interpolated between the last failing and the first passing probe. The difference is the written value minus the crossing, so a negative difference is optimistic. The bound B is the tighter of 3 ps and the larger of 5% and 2 ps. It was written by `itwin verify --corners ss_100C_1v60 --jobs 1` from the runs named below.

## sky130_fd_sc_hd__dfrtp_4

| Run | Value |
|---|---|
| Command | `itwin verify --corners ss_100C_1v60 --jobs 1` |
| Commit | addf1d0110f2 |
| Started | 2026-12-20T13:59:04Z |
| Finished | 2026-12-20T13:59:09Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/ss_100C_1v60/sky130_fd_sc_hd__dfrtp_4.lib` (sha256 3be9a481ca9d0016) |
| Pairings | A, B |
| Longest wall time of a run | 5 s |

The worst difference of each written table. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Values | Worst difference | At | Bound there | Misses | Errors |
|---|---|---|---|---|---|---|---|---|---|

Every written value. Values are in ps, points in ns.

| Pin | Timing type | Table | Point | Written | Crossing | Difference | Bound | Result |
|---|---|---|---|---|---|---|---|---|

## sky130_fd_sc_hd__dfrtp_4 between grid points

`itwin grow --cells dfrtp_4 --corners ss_100C_1v60 --rounds 1 --jobs 1 --workers 6` at commit 74959d4ff42d (2026-12-20T13:18:15Z to None, 8 cores) ran the independent searches at the centre of every cell of the grid and compared them with the written table interpolated bilinearly. Where a centre missed B, the midpoints of that cell's four edges were searched as well, and each interval whose edge midpoint missed was split, or the axis with the larger edge error where none missed.

The constraint grid of D is 12 x 12 points. The points added to the kit's own are 0.32125, 0.6325, 0.94375, 1.255, 1.56625, 1.8775, 3.125, 3.75, 4.375 ns of clock transition and 0.32125, 0.6325, 0.94375, 1.255, 1.56625, 1.8775, 3.125, 3.75, 4.375 ns of data transition.

Each round of this run, with the index points it added (ns).

| Round | Pin | Grid | Off-grid values | Cells missed | Edge midpoint values | Added |
|---|---|---|---|---|---|---|
| 0 | D | 9 x 9 | 256 | 27 | 432 | clock 0.32125, 0.94375, 1.56625; data 0.32125, 0.94375, 1.56625 |

The worst difference of each table at the cell centres of the last round, the table interpolated minus the search. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Centres | Worst difference | At | Bound there | Misses |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | A | 64 | -10.70 | (0.32125, 0.32125) | 3.00 | 20 |
| D | hold_rising | rise_constraint | B | 64 | 14.06 | (1.56625, 0.32125) | 2.00 | 21 |
| D | setup_rising | fall_constraint | B | 64 | 20.70 | (0.32125, 0.32125) | 3.00 | 18 |
| D | setup_rising | rise_constraint | A | 64 | 27.19 | (0.32125, 4.0625) | 3.00 | 25 |

## sky130_fd_sc_hd__dfrtp_4 between grid points

`itwin grow --cells dfrtp_4 --corners ss_100C_1v60 --rounds 0 --jobs 1 --workers 6` at commit 74959d4ff42d (2026-12-20T13:50:51Z to 2026-12-20T13:56:48Z, 8 cores) ran the independent searches at the centre of every cell of the grid and compared them with the written table interpolated bilinearly. Where a centre missed B, the midpoints of that cell's four edges were searched as well, and each interval whose edge midpoint missed was split, or the axis with the larger edge error where none missed.

The constraint grid of D is 12 x 12 points. The points added to the kit's own are 0.32125, 0.6325, 0.94375, 1.255, 1.56625, 1.8775, 3.125, 3.75, 4.375 ns of clock transition and 0.32125, 0.6325, 0.94375, 1.255, 1.56625, 1.8775, 3.125, 3.75, 4.375 ns of data transition.

Each round of this run, with the index points it added (ns).

| Round | Pin | Grid | Off-grid values | Cells missed | Edge midpoint values | Added |
|---|---|---|---|---|---|---|
| 0 | D | 12 x 12 | 484 | 31 | 0 | none |

Left out of the library after round 0, and listed in `signoff/pending`: D setup_rising rise_constraint: off the grid the table misses B at 26 points, worst +10.31 ps against 3.00 ps at (0.165625, 0.788125) ns.

Left out of the library after round 0, and listed in `signoff/pending`: D setup_rising fall_constraint: off the grid the table misses B at 8 points, worst +10.00 ps against 3.00 ps at (0.165625, 0.165625) ns.

Left out of the library after round 0, and listed in `signoff/pending`: D hold_rising rise_constraint: off the grid the table misses B at 25 points, worst -9.38 ps against 3.00 ps at (0.165625, 1.72188) ns.

Left out of the library after round 0, and listed in `signoff/pending`: D hold_rising fall_constraint: off the grid the table misses B at 7 points, worst -8.67 ps against 3.00 ps at (0.165625, 4.6875) ns.

The worst difference of each table at the cell centres of the last round, the table interpolated minus the search. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Centres | Worst difference | At | Bound there | Misses |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | A | 121 | -8.67 | (0.165625, 4.6875) | 3.00 | 7 |
| D | hold_rising | rise_constraint | B | 121 | -9.38 | (0.165625, 1.72188) | 3.00 | 25 |
| D | setup_rising | fall_constraint | B | 121 | 10.00 | (0.165625, 0.165625) | 3.00 | 8 |
| D | setup_rising | rise_constraint | A | 121 | 10.31 | (0.165625, 0.788125) | 3.00 | 26 |
