# Benchmark

Measured with 6 jobs on 6 cores (load average 10.9 at the start).

Library build (both generator paths): 3.7 s

## Checks on splab130__mux2_1

| check | alone (s) | result |
|---|---:|---|
| magic_drc | 0.81 | pass |
| klayout_drc | 3.06 | pass |
| lvs | 0.31 | pass |
| sim_tt | 1.61 | pass |
| sim_ss | 1.58 | pass |
| sim_ff | 1.65 | pass |
| yield | 0.06 | pass |
| template | 0.30 | pass |
| kit_xor | 0.26 | pass |
| **all, serial** | 9.64 | |
| **all, parallel (6 jobs)** | 3.13 | |

## Grading the references

| lab | cells | seconds | s/cell | score |
|---|---:|---:|---:|---|
| lab 1 | 7 | 10.3 | 1.5 | 57/57 |
| lab 2 | 2 | 5.0 | 2.5 | 24/24 |
| lab 3 | 2 | 4.8 | 2.4 | 24/24 |
| lab 4 | 2 | 4.9 | 2.5 | 24/24 |
| lab 5 | 1 | 4.3 | 4.3 | 12/12 |
| lab 6 | 2 | 4.3 | 2.2 | 24/24 |
| lab 7 | 1 | 6.6 | 6.6 | 12/12 |
| lab 8 | 1 | 4.1 | 4.1 | 12/12 |
| lab 9 | 1 | 7.6 | 7.6 | 12/12 |
| lab 10 | 2 | 4.5 | 2.2 | 25/25 |
| lab 11 | 2 | 3.9 | 1.9 | 21/21 |
| lab 12 | 4 | 27.9 | 7.0 | 48/48 |
| lab 13 | 11 | 14.1 | 1.3 | 105/105 |

## Grading a class (lab 2, 30 folders named as students name them)

The reference in each, four handed in oddly (one folder down, as .GDS, beside a .git/, a .zip instead of a folder); the tools see only the project's scratch names (s0001 ...).

| run | cells | seconds | CPU s per cell, grading | CPU s per cell, pictures |
|---|---:|---:|---:|---:|
| one grade (mean of 3) | 2 | 4.8 | 11.2 | - |
| class of 30 | 58 | 99.3 | 9.6 | 0.09 |

29/29 graded folders at full marks (the .zip is not graded).

## Block flow (gcd, 6 jobs)

| step | splab130 | sky130_fd_sc_hd |
|---|---:|---:|
| synth | 0.4 | 1.9 |
| floorplan | 0.2 | 1.1 |
| tapcell | 0.1 | 0.8 |
| pdn | 0.2 | 0.8 |
| global_place | 0.5 | 1.4 |
| resize | 0.2 | 1.3 |
| detail_place | 0.2 | 0.8 |
| cts | 2.3 | 3.3 |
| global_route | 1.5 | 2.7 |
| detail_route | 139.2 | 30.4 |
| fillcell | 0.2 | 0.8 |
| final_report | 0.4 | 0.8 |
| merge | 0.1 | 0.1 |
| signoff | 8.7 | 5.8 |
| magic_drc | 4.8 | 4.3 |
| klayout_drc | 8.7 | 5.8 |
| lvs | 2.5 | 2.9 |
| antenna | 0.0 | 0.0 |
| sta_tt | 0.2 | 0.7 |
| sta_ss | 0.2 | 0.7 |
| sta_ff | 0.2 | 0.7 |
| **total** | 154.8 | 54.3 |

Sign-off passed (the checks run side by side: their times overlap).

## CI stages (last `make test`)

Wall time 1639 s on 2 workers; seconds below are summed over workers.

| stage | tests | failed | seconds |
|---|---:|---:|---:|
| cells (both paths) | 486 | 0 | 949.1 |
| synthesized block (gcd) | 17 | 0 | 562.5 |
| CI damage suite | 4 | 0 | 16.7 |
| datasheet | 22 | 0 | 25.4 |
| grader | 167 | 0 | 1157.4 |
| OpenROAD block | 25 | 0 | 146.1 |
| rules and yield table | 29 | 0 | 0.6 |
| unmet list | 6 | 0 | 0.0 |
| check engine | 73 | 0 | 97.5 |
| views (LEF, Liberty) | 215 | 0 | 284.9 |

