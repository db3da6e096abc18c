# Benchmark

Made by `make bench` (`python -m splab130 bench -j 8`) on 2026-12-17, committed in a90d971; the CI stages
table at the end is `make ci-time`'s run of commit a741c78 on 2026-12-17, committed in 9006ee8.

Measured with 8 jobs on 8 cores (load average 2.2 at the start).

Library build (both generator paths): 3.7 s

## Checks on splab130__mux2_1

| check | alone (s) | result |
|---|---:|---|
| magic_drc | 0.93 | pass |
| klayout_drc | 3.51 | pass |
| lvs | 0.39 | pass |
| sim_tt | 1.85 | pass |
| sim_ss | 1.77 | pass |
| sim_ff | 1.86 | pass |
| yield | 0.08 | pass |
| template | 0.34 | pass |
| kit_xor | 0.32 | pass |
| **all, serial** | 11.06 | |
| **all, parallel (8 jobs)** | 3.54 | |

## Characterizing one flop (splab130__dfrtp_1, tt, every table)

| CPU minutes | wall minutes | limit (characterize.toml [sequential]) |
|---:|---:|---:|
| 3.2 | 3.2 | 10 |

## Grading the references

| lab | cells | seconds | s/cell | score |
|---|---:|---:|---:|---|
| lab 1 | 7 | 6.4 | 0.9 | 57/57 |
| lab 2 | 2 | 4.1 | 2.0 | 24/24 |
| lab 3 | 2 | 4.0 | 2.0 | 24/24 |
| lab 4 | 2 | 4.4 | 2.2 | 24/24 |
| lab 5 | 1 | 4.1 | 4.1 | 12/12 |
| lab 6 | 2 | 4.1 | 2.1 | 24/24 |
| lab 7 | 1 | 6.7 | 6.7 | 12/12 |
| lab 8 | 1 | 4.7 | 4.7 | 12/12 |
| lab 9 | 1 | 7.0 | 7.0 | 12/12 |
| lab 10 | 2 | 4.2 | 2.1 | 25/25 |
| lab 11 | 2 | 3.8 | 1.9 | 21/21 |
| lab 12 | 4 | 21.7 | 5.4 | 48/48 |
| lab 13 | 11 | 13.8 | 1.2 | 105/105 |

## Grading a class (lab 2, 30 folders named as students name them)

The reference in each, four handed in oddly (one folder down, as .GDS, beside a .git/, a .zip instead of a folder); the tools see only the project's scratch names (s0001 ...).

| run | cells | seconds | CPU s per cell, grading | CPU s per cell, pictures |
|---|---:|---:|---:|---:|
| one grade (mean of 3) | 2 | 4.5 | 11.3 | - |
| class of 30 | 58 | 90.1 | 11.1 | 0.11 |

29/29 graded folders at full marks (the .zip is not graded).

## Block flow (gcd, 8 jobs)

| step | splab130 | sky130_fd_sc_hd |
|---|---:|---:|
| synth | 0.5 | 1.3 |
| floorplan | 0.3 | 0.9 |
| tapcell | 0.2 | 1.1 |
| pdn | 0.2 | 1.2 |
| global_place | 0.5 | 1.4 |
| resize | 0.2 | 1.1 |
| detail_place | 0.2 | 1.1 |
| cts | 3.7 | 5.0 |
| global_route | 1.9 | 2.9 |
| global_route_hold | 1.0 | 2.9 |
| detail_route | 315.2 | 109.6 |
| fillcell | 0.2 | 0.8 |
| final_report | 0.4 | 1.0 |
| merge | 0.1 | 0.1 |
| signoff | 7.8 | 7.0 |
| magic_drc | 4.8 | 5.0 |
| klayout_drc | 7.8 | 7.0 |
| lvs | 2.4 | 2.9 |
| antenna | 0.0 | 0.0 |
| sta_tt | 0.2 | 0.8 |
| sta_ss | 0.2 | 1.0 |
| sta_ff | 0.2 | 0.8 |
| **total** | 332.9 | 140.0 |

Sign-off passed (the checks run side by side: their times overlap).

## CI stages (last `make test`)

From `make ci-time` on commit a741c78 (2026-12-17): its clone's build/test_stages.json. The CI run measured
since (its total, commit and date) is in reports/ci.json.

Wall time 3502 s on 2 workers; seconds below are summed over workers.

| stage | tests | failed | seconds |
|---|---:|---:|---:|
| cells (both paths) | 486 | 0 | 900.5 |
| CI damage suite | 4 | 0 | 23.3 |
| datasheet | 25 | 0 | 67.3 |
| grader | 171 | 0 | 1212.2 |
| synthesized block (gcd) | 65 | 0 | 1784.3 |
| house rules | 33 | 0 | 132.9 |
| OpenROAD block | 26 | 0 | 160.3 |
| rules and yield table | 30 | 0 | 0.8 |
| unmet list | 11 | 0 | 0.1 |
| check engine | 146 | 0 | 147.6 |
| views (LEF, Liberty) | 316 | 0 | 2426.9 |
