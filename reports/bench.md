# Benchmark

Measured with 8 jobs on 8 cores.

Library build (both generator paths): 5.8 s

## Checks on splab130__mux2_1

| check | alone (s) | result |
|---|---:|---|
| magic_drc | 1.35 | pass |
| klayout_drc | 3.36 | pass |
| lvs | 0.40 | pass |
| sim_tt | 1.98 | pass |
| sim_ss | 1.75 | pass |
| yield | 0.05 | pass |
| template | 0.44 | pass |
| kit_xor | 0.11 | pass |
| **all, serial** | 9.43 | |
| **all, parallel (8 jobs)** | 4.37 | |

## Grading the references

| lab | cells | seconds | s/cell | score |
|---|---:|---:|---:|---|
| lab 1 | 7 | 8.0 | 1.1 | 57/57 |
| lab 2 | 2 | 5.1 | 2.5 | 24/24 |
| lab 3 | 2 | 4.8 | 2.4 | 24/24 |
| lab 4 | 2 | 4.8 | 2.4 | 24/24 |
| lab 6 | 2 | 5.2 | 2.6 | 24/24 |
| lab 7 | 1 | 8.2 | 8.2 | 12/12 |
| lab 8 | 1 | 4.9 | 4.9 | 12/12 |
| lab 9 | 1 | 5.3 | 5.3 | 12/12 |
| lab 10 | 1 | 4.6 | 4.6 | 11/11 |
| lab 11 | 2 | 4.8 | 2.4 | 21/21 |

## CI stages (last `make test`)

Wall time 212 s on 8 workers; seconds below are summed over workers.

| stage | tests | failed | seconds |
|---|---:|---:|---:|
| cells (both paths) | 312 | 0 | 855.7 |
| CI damage suite | 4 | 0 | 41.6 |
| datasheet | 9 | 0 | 20.3 |
| grader | 80 | 0 | 425.5 |
| OpenROAD block | 17 | 0 | 128.0 |
| rules and yield table | 24 | 0 | 1.4 |
| check engine | 26 | 0 | 74.8 |
| views (LEF, Liberty) | 85 | 0 | 40.0 |

