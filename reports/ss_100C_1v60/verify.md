# Direct-run verification at ss_100C_1v60

Every written setup and hold value was compared with a fresh sweep of direct ngspice runs from 4 ps below to 4 ps above it in 0.5 ps steps, offset by 0.25 ps from the value itself. The other data edge sat at F and the criterion was the 10% pushout against t0, both simulated again for the sweep. The crossing is where the output delay reaches its limit, interpolated between the last failing and the first passing probe. The difference is the written value minus the crossing, so a negative difference is optimistic. The bound B is the tighter of 3 ps and the larger of 5% and 2 ps. It was written by `itwin verify --cells dfrtp_4 --corners ss_100C_1v60 --jobs 1` from the runs named below.

## sky130_fd_sc_hd__dfrtp_4

| Run | Value |
|---|---|
| Command | `itwin verify --cells dfrtp_4 --corners ss_100C_1v60 --jobs 1` |
| Commit | fe0be5c69f3e |
| Started | 2026-12-20T10:33:03Z |
| Finished | 2026-12-20T10:33:09Z |
| Cores | 8 |

| Checked | Value |
|---|---|
| Library | `lib/ss_100C_1v60/sky130_fd_sc_hd__dfrtp_4.lib` (sha256 b19d0d5b0496ccd2) |
| Pairings | A, B |
| Longest wall time of a run | 6 s |

The worst difference of each written table. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Values | Worst difference | At | Bound there | Misses | Errors |
|---|---|---|---|---|---|---|---|---|---|

Every written value. Values are in ps, points in ns.

| Pin | Timing type | Table | Point | Written | Crossing | Difference | Bound | Result |
|---|---|---|---|---|---|---|---|---|

## sky130_fd_sc_hd__dfrtp_4 between grid points

`itwin grow --cells dfrtp_4 --corners ss_100C_1v60 --rounds 0 --jobs 1` at commit 945855023ec0 (2026-12-20T10:32:53Z to 2026-12-20T10:32:59Z, 8 cores) ran the independent searches at the centre of every cell of the grid and compared them with the written table interpolated bilinearly. Where a centre missed B, the midpoints of that cell's four edges were searched as well, and each interval whose edge midpoint missed was split, or the axis with the larger edge error where none missed.

The constraint grid of D is 9 x 9 points. The points added to the kit's own are 0.6325, 1.255, 1.8775, 3.125, 3.75, 4.375 ns of clock transition and 0.6325, 1.255, 1.8775, 3.125, 3.75, 4.375 ns of data transition.

Each round of this run, with the index points it added (ns).

| Round | Pin | Grid | Off-grid values | Cells missed | Edge midpoint values | Added |
|---|---|---|---|---|---|---|
| 0 | D | 9 x 9 | 256 | 27 | 0 | none |

Left out of the library after round 0, and listed in `signoff/pending`: D setup_rising rise_constraint: off the grid the table misses B at 25 points, worst +27.21 ps against 3.00 ps at (0.32125, 4.0625) ns.

Left out of the library after round 0, and listed in `signoff/pending`: D setup_rising fall_constraint: off the grid the table misses B at 18 points, worst +20.67 ps against 3.00 ps at (0.32125, 0.32125) ns.

Left out of the library after round 0, and listed in `signoff/pending`: D hold_rising rise_constraint: off the grid the table misses B at 21 points, worst +14.06 ps against 2.00 ps at (1.56625, 0.32125) ns.

Left out of the library after round 0, and listed in `signoff/pending`: D hold_rising fall_constraint: off the grid the table misses B at 20 points, worst -10.70 ps against 3.00 ps at (0.32125, 0.32125) ns.

The worst difference of each table at the cell centres of the last round, the table interpolated minus the search. Values are in ps, points in ns.

| Pin | Timing type | Table | Pairing | Centres | Worst difference | At | Bound there | Misses |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | A | 64 | -10.70 | (0.32125, 0.32125) | 3.00 | 20 |
| D | hold_rising | rise_constraint | B | 64 | 14.06 | (1.56625, 0.32125) | 2.00 | 21 |
| D | setup_rising | fall_constraint | B | 64 | 20.67 | (0.32125, 0.32125) | 3.00 | 18 |
| D | setup_rising | rise_constraint | A | 64 | 27.21 | (0.32125, 4.0625) | 3.00 | 25 |
