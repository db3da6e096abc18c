# The gcd block on splab130 cells beside the kit

Written by `make block DESIGN=gcd` (`python -m splab130 flow --libs ours,kit --report`): the RTL of OpenROAD-flow-scripts, one clock, the same scripts (`src/splab130/pnr/scripts/`), utilisation and density for every library. Slack and power from OpenSTA on the OpenRCX parasitics of each corner's RC corner with each library's Liberty at that corner; fmax is 1 / (period - worst setup slack). Sign-off on the merged GDS.

Sign-off constraints (`src/splab130/pnr/signoff.toml`, the same for both libraries): clock source transition 0.15 ns, uncertainty 0.1 ns setup, 0.05 ns hold, input and output delays 20% of the period; derates cells 0.95 early / 1.05 late, nets 0.97 / 1.03; limits max transition 0.75 ns, max capacitance 0.2 pF, max fanout 10. Corners (Liberty with the kit's OpenRCX corner, one SPEF each): tt with nom, ss with max, ff with min, each judged for setup, hold and the limits. Hold is repaired at every corner; placement, the clock tree, setup and the limits at tt (why: signoff.toml [repair]). Detailed routing on 4 threads whatever the machine.

Wall times on a 8-core machine shared with other jobs (under load, detailed routing's time is mostly waiting: see `[time]` lines and cpu times in its log). A run resumed with `--from` keeps the earlier steps' times.

| | splab130 | sky130_fd_sc_hd |
|---|---:|---:|
| clock period (ns) | 1.1 | 1.1 |
| cells (without taps and fill) | 441 | 336 |
| flip-flops | 35 | 35 |
| antenna diodes inserted | 1 | 6 |
| design area (um², cells and taps) | 3846 | 4098 |
| core area (um²) | 6350 | 5107 |
| utilisation (%) | 61 | 80 |
| worst setup slack tt/nom (ns) | -4.421 | -2.954 |
| TNS tt/nom (ns) | -202.99 | -133.80 |
| fmax tt/nom (MHz) | 181 | 247 |
| hold slack tt/nom (ns) | 0.004 | 0.021 |
| max slew violations tt/nom | 0 | 0 |
| max capacitance violations tt/nom | 0 | 0 |
| max fanout violations tt/nom | 0 | 0 |
| total power tt/nom at the clock (mW) | 5.50 | 6.62 |
| worst setup slack ss/max (ns) | -8.530 | -6.734 |
| TNS ss/max (ns) | -394.92 | -340.45 |
| fmax ss/max (MHz) | 104 | 128 |
| hold slack ss/max (ns) | -0.046 | 0.013 |
| max slew violations ss/max | 37 | 2 |
| max capacitance violations ss/max | 0 | 0 |
| max fanout violations ss/max | 0 | 0 |
| total power ss/max at the clock (mW) | 4.45 | 5.31 |
| worst setup slack ff/min (ns) | -2.874 | -1.539 |
| TNS ff/min (ns) | -124.40 | -58.07 |
| fmax ff/min (MHz) | 252 | 379 |
| hold slack ff/min (ns) | 0.031 | 0.047 |
| max slew violations ff/min | 0 | 0 |
| max capacitance violations ff/min | 0 | 0 |
| max fanout violations ff/min | 0 | 0 |
| total power ff/min at the clock (mW) | 6.31 | 7.47 |
| DRC Magic (full) | 0 errors | 0 errors |
| DRC KLayout (kit deck) | 0 errors | 0 errors |
| LVS (netgen) | match | match |
| antenna (check_antennas) | 0 nets, 0 pins | 0 nets, 0 pins |
| constraints OpenSTA held (write_sdc, SPEF read) | as signoff.toml | as signoff.toml |
| time: synth (s) | 0.7 | 1.4 |
| time: floorplan (s) | 0.3 | 1.0 |
| time: tapcell (s) | 0.3 | 0.9 |
| time: pdn (s) | 0.2 | 1.1 |
| time: global_place (s) | 0.8 | 1.5 |
| time: resize (s) | 0.4 | 1.1 |
| time: detail_place (s) | 0.3 | 0.8 |
| time: cts (s) | 2.8 | 4.0 |
| time: global_route (s) | 1.8 | 2.3 |
| time: global_route_hold (s) | 1.6 | 2.5 |
| time: detail_route (s) | 187.7 | 102.9 |
| time: fillcell (s) | 0.2 | 0.8 |
| time: final_report (s) | 0.4 | 1.1 |
| time: merge (s) | 0.1 | 0.1 |
| time: signoff (s) | 8.0 | 7.6 |
| time: magic_drc (s) | 5.7 | 6.2 |
| time: klayout_drc (s) | 8.0 | 7.6 |
| time: lvs (s) | 2.6 | 3.7 |
| time: antenna (s) | 0.0 | 0.0 |
| time: sta_tt (s) | 0.2 | 0.7 |
| time: sta_ss (s) | 0.2 | 0.8 |
| time: sta_ff (s) | 0.2 | 0.9 |
| time: total (s) | 206 | 132 |

- design area 0.94x the kit's (target at most 1.3x): met
- fmax at tt 0.73x the kit's (target at least 0.8x): not met
- fmax at ss 0.81x the kit's (target at least 0.8x): met
- fmax at ff 0.66x the kit's (target at least 0.8x): not met
- hold slack at tt/nom on splab130 0.004 ns (target at least 0.0 ns): met
- design-rule limits at tt/nom on splab130: met
- hold slack at ss/max on splab130 -0.046 ns (target at least 0.0 ns): not met
- design-rule limits at ss/max on splab130: 37 max slew violations: not met
- hold slack at ff/min on splab130 0.031 ns (target at least 0.0 ns): met
- design-rule limits at ff/min on splab130: met
- hold slack at tt/nom on sky130_fd_sc_hd 0.021 ns (target at least 0.0 ns): met
- design-rule limits at tt/nom on sky130_fd_sc_hd: met
- hold slack at ss/max on sky130_fd_sc_hd 0.013 ns (target at least 0.0 ns): met
- design-rule limits at ss/max on sky130_fd_sc_hd: 2 max slew violations: not met
- hold slack at ff/min on sky130_fd_sc_hd 0.047 ns (target at least 0.0 ns): met
- design-rule limits at ff/min on sky130_fd_sc_hd: met

![gcd_splab130](png/block/gcd_splab130.png)
![gcd_sky130_fd_sc_hd](png/block/gcd_sky130_fd_sc_hd.png)

## Routing effort

Each design on both libraries through the same scripts (`python -m splab130 flow --design D --libs ours,kit --report`): the detailed router's iterations on its first run and the violations each left (first iterations, then the last), further runs for antenna repair, its CPU time (every stage and run, its 4 threads summed: what the routing costs, whatever else the machine runs) and the step's wall time, the routed wire length and vias, and the sign-off checks that failed (Magic and KLayout DRC, LVS, antennas, constraints). The highest utilisation at which the block global-routes without congestion comes from `make block-sweep` (placed, repaired and globally routed at each floorplan setting, density the setting plus flow.toml's margin): the utilisation its cells reach after repair at the best setting that routes, then each setting and what came of it (the utilisation reached; congested; does not place: the cells, grown by timing repair, do not fit). Targets (`src/splab130/unmet/targets.toml` [block]): routing CPU time and wire length at most the kit's times the limit; a miss is a row of reports/unmet.md.

| design | library | cells | utilisation (%) | iterations | violations per iteration | antenna reroutes | detailed route wall (s) | CPU (s) | wire length (um) | vias | sign-off | highest uncongested utilisation (%) |
|---|---|---:|---:|---:|---|---:|---:|---:|---:|---:|---|---:|
| gcd | splab130 | 441 | 61.0 | 8 | 502, 346, 342, 44, 7, 1, 1, 0 | 0 | 188 | 236 | 9048 | 3061 | clean | 88 (30: 44 %; 35: 53 %; 40: 60 %; 45: 67 %; 50: 75 %; 55: congested; 60: 88 %; 65: does not place; 70: does not place) |
| gcd | sky130_fd_sc_hd | 336 | 80.0 | 10 | 286, 129, 132, 49, 40, ..., 1, 0 | 0 | 103 | 216 | 11547 | 2563 | clean | 80 (30: 60 %; 35: 70 %; 40: 80 %; 45: does not place; 50: does not place; 55: does not place; 60: does not place; 65: does not place; 70: does not place) |
| dsp_core | splab130 | 4528 | 59.0 | 12 | 5129, 3793, 3576, 765, 270, ..., 1, 0 | 1 | 778 | 2070 | 79675 | 31393 | clean | 79 (30: 44 %; 35: 51 %; 40: 59 %; 45: 65 %; 50: 72 %; 55: 79 %; 60: congested; 65: congested; 70: does not place) |
| dsp_core | sky130_fd_sc_hd | 3042 | 57.0 | 7 | 855, 447, 482, 25, 3, 3, 0 | 1 | 143 | 276 | 59458 | 19040 | klayout_drc 1 errors (FAIL) | 89 (30: 44 %; 35: 51 %; 40: 57 %; 45: 65 %; 50: 71 %; 55: 78 %; 60: 89 %; 65: congested; 70: does not place) |

- dsp_core: detailed routing CPU time 7.50x the kit's (2070 / 276; target at most 1.2x): not met
- dsp_core: routed wire length 1.34x the kit's (79675 / 59458; target at most 1.2x): not met
- gcd: detailed routing CPU time 1.09x the kit's (236 / 216; target at most 1.2x): met
- gcd: routed wire length 0.78x the kit's (9048 / 11547; target at most 1.2x): met
