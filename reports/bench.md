# Benchmark

Measured with 8 jobs on 8 cores (load average 0.0 at the start).

Library build (both generator paths): 3.1 s

## Checks on splab130__mux2_1

| check | alone (s) | result |
|---|---:|---|
| magic_drc | 0.98 | pass |
| klayout_drc | 2.78 | pass |
| lvs | 0.33 | pass |
| sim_tt | 1.40 | pass |
| sim_ss | 1.41 | pass |
| sim_ff | 1.36 | pass |
| yield | 0.12 | pass |
| template | 0.31 | pass |
| kit_xor | 0.26 | pass |
| **all, serial** | 8.95 | |
| **all, parallel (8 jobs)** | 2.45 | |

## Grading the references

| lab | cells | seconds | s/cell | score |
|---|---:|---:|---:|---|
| lab 1 | 7 | 4.8 | 0.7 | 57/57 |
| lab 2 | 2 | 2.9 | 1.5 | 24/24 |
| lab 3 | 2 | 3.0 | 1.5 | 24/24 |
| lab 4 | 2 | 3.0 | 1.5 | 24/24 |
| lab 5 | 1 | 2.9 | 2.9 | 12/12 |
| lab 6 | 2 | 3.0 | 1.5 | 24/24 |
| lab 7 | 1 | 4.9 | 4.9 | 12/12 |
| lab 8 | 1 | 3.2 | 3.2 | 12/12 |
| lab 9 | 1 | 5.0 | 5.0 | 12/12 |
| lab 10 | 2 | 3.1 | 1.6 | 25/25 |
| lab 11 | 2 | 2.9 | 1.4 | 21/21 |
| lab 12 | 4 | 15.1 | 3.8 | 48/48 |
| lab 13 | 11 | 9.9 | 0.9 | 105/105 |

## Grading a class (lab 2, 30 folders of the reference)

| run | cells | seconds | CPU s per cell, grading | CPU s per cell, pictures |
|---|---:|---:|---:|---:|
| one grade (mean of 3) | 2 | 3.1 | 7.8 | - |
| class of 30 | 60 | 64.4 | 7.7 | 0.09 |

30/30 folders at full marks.

## Block flow (gcd, 8 jobs)

| step | splab130 | sky130_fd_sc_hd |
|---|---:|---:|
| synth | 0.4 | 1.1 |
| floorplan | 0.3 | 0.7 |
| tapcell | 0.1 | 0.9 |
| pdn | 0.2 | 0.8 |
| global_place | 0.5 | 1.2 |
| resize | 0.2 | 0.9 |
| detail_place | 0.1 | 0.8 |
| cts | 2.3 | 4.5 |
| global_route | 1.4 | 3.0 |
| detail_route | 142.4 | 43.0 |
| fillcell | 0.2 | 0.8 |
| final_report | 0.3 | 0.9 |
| merge | 0.1 | 0.1 |
| signoff | 6.6 | 6.4 |
| magic_drc | 4.8 | 5.0 |
| klayout_drc | 6.6 | 6.4 |
| lvs | 2.6 | 3.0 |
| antenna | 0.0 | 0.0 |
| sta_tt | 0.1 | 0.7 |
| sta_ss | 0.1 | 0.8 |
| sta_ff | 0.1 | 0.6 |
| **total** | 155.6 | 67.1 |

Sign-off passed (the checks run side by side: their times overlap).

## CI stages (last `make test`)

Wall time 1456 s on 2 workers; seconds below are summed over workers.

| stage | tests | failed | seconds |
|---|---:|---:|---:|
| cells (both paths) | 485 | 0 | 861.4 |
| synthesized block (gcd) | 17 | 0 | 626.3 |
| CI damage suite | 4 | 0 | 16.5 |
| datasheet | 22 | 0 | 24.7 |
| grader | 124 | 0 | 814.3 |
| OpenROAD block | 25 | 0 | 154.7 |
| rules and yield table | 28 | 0 | 0.7 |
| unmet list | 6 | 0 | 0.0 |
| check engine | 60 | 0 | 100.8 |
| views (LEF, Liberty) | 215 | 0 | 277.2 |

