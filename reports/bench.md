# Benchmark

Measured with 8 jobs on 8 cores.

Library build (both generator paths): 4.5 s

## Checks on splab130__mux2_1

| check | alone (s) | result |
|---|---:|---|
| magic_drc | 0.91 | pass |
| klayout_drc | 2.56 | pass |
| lvs | 0.33 | pass |
| sim_tt | 4.00 | pass |
| sim_ss | 3.77 | pass |
| yield | 0.04 | pass |
| template | 0.27 | pass |
| kit_xor | 0.05 | pass |
| **all, serial** | 11.91 | |
| **all, parallel (8 jobs)** | 3.83 | |

## Grading the references

| lab | cells | seconds | s/cell | score |
|---|---:|---:|---:|---|
| lab 1 | 7 | 9.1 | 1.3 | 57/57 |
| lab 2 | 2 | 4.9 | 2.4 | 24/24 |
| lab 3 | 2 | 3.9 | 1.9 | 24/24 |
| lab 4 | 1 | 3.5 | 3.5 | 12/12 |
| lab 7 | 1 | 6.7 | 6.7 | 12/12 |
| lab 8 | 1 | 5.1 | 5.1 | 12/12 |

## CI stages (last `make test`)

Wall time 383 s on 8 workers; seconds below are summed over workers.

| stage | tests | failed | seconds |
|---|---:|---:|---:|
| cells (both paths) | 199 | 0 | 1294.5 |
| datasheet | 9 | 0 | 14.0 |
| CI damage suite | 4 | 0 | 199.8 |
| grader | 59 | 0 | 676.4 |
| OpenROAD block | 16 | 0 | 107.4 |
| rules and yield table | 24 | 0 | 2.4 |
| check engine | 19 | 0 | 135.1 |
| views (LEF, Liberty) | 68 | 0 | 157.0 |

