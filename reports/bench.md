# Benchmark

Measured with 3 jobs on 8 cores (load average 10.7 at the start).

Library build (both generator paths): 20.4 s

## Checks on splab130__mux2_1

| check | alone (s) | result |
|---|---:|---|
| magic_drc | 3.87 | pass |
| klayout_drc | 15.02 | pass |
| lvs | 0.96 | pass |
| sim_tt | 3.23 | pass |
| sim_ss | 4.41 | pass |
| yield | 0.18 | pass |
| template | 0.77 | pass |
| kit_xor | 0.48 | pass |
| **all, serial** | 28.91 | |
| **all, parallel (3 jobs)** | 10.48 | |

## Grading the references

| lab | cells | seconds | s/cell | score |
|---|---:|---:|---:|---|
| lab 1 | 7 | 39.9 | 5.7 | 57/57 |
| lab 2 | 2 | 19.6 | 9.8 | 24/24 |
| lab 3 | 2 | 14.3 | 7.1 | 24/24 |
| lab 4 | 2 | 15.1 | 7.5 | 24/24 |
| lab 6 | 2 | 17.6 | 8.8 | 24/24 |
| lab 7 | 1 | 18.4 | 18.4 | 12/12 |
| lab 8 | 1 | 18.7 | 18.7 | 12/12 |
| lab 9 | 1 | 14.7 | 14.7 | 12/12 |
| lab 10 | 1 | 13.8 | 13.8 | 11/11 |
| lab 11 | 2 | 12.4 | 6.2 | 21/21 |

Labs 5, 12 and 13 joined after this table was measured: single grades of their references took 8-80 s on the loaded machine (lab 12 80.5 s, its flops' sequence benches on 8 jobs; lab 13 32 s on 3 jobs; lab 10 23 s). The block flow's step times are in `reports/block.md`.

## Grading a class (lab 2, 30 folders of the reference)

| run | cells | seconds | CPU s per cell, grading | CPU s per cell, pictures |
|---|---:|---:|---:|---:|
| one grade (mean of 3) | 2 | 29.7 | 20.1 | - |
| class of 30 | 60 | 438.6 | 17.8 | 0.20 |

30/30 folders at full marks.

## CI stages (a fresh clone on 2 cores, `make ci-time` (`.ci/measure`): 27 min 40 s in all, commit 5fb4c4f)

Wall time 1629 s of pytest on 2 workers; seconds below are summed over workers.

| stage | tests | failed | seconds |
|---|---:|---:|---:|
| CI damage suite | 4 | 0 | 25.0 |
| OpenROAD block | 25 | 0 | 190.1 |
| cells (both paths) | 485 | 0 | 1433.8 |
| check engine | 60 | 0 | 141.9 |
| datasheet | 22 | 0 | 37.1 |
| grader | 124 | 0 | 1134.7 |
| rules and yield table | 28 | 0 | 0.8 |
| synthesized block (gcd) | 9 | 0 | 187.3 |
| unmet list | 6 | 0 | 0.0 |
| views (LEF, Liberty) | 179 | 0 | 82.3 |
