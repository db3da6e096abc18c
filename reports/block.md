# The gcd block on splab130 cells beside the kit

Written by `make block DESIGN=gcd` (`python -m splab130 flow --libs ours,kit --report`): the RTL of OpenROAD-flow-scripts, one clock, the same scripts (`src/splab130/pnr/scripts/`), utilisation and density for every library. Slack and power from OpenSTA on the OpenRCX parasitics of each corner's RC corner with each library's Liberty at that corner; fmax is 1 / (period - worst setup slack). Sign-off on the merged GDS.

Sign-off constraints (`src/splab130/pnr/signoff.toml`, the same for both libraries): clock source transition 0.15 ns, uncertainty 0.1 ns setup, 0.05 ns hold, input and output delays 20% of the period; derates cells 0.95 early / 1.05 late, nets 0.97 / 1.03; limits max transition 0.75 ns, max capacitance 0.2 pF, max fanout 10. Corners (Liberty with the kit's OpenRCX corner, one SPEF each): tt with nom, ss with max, ff with min, each judged for setup, hold and the limits. Hold is repaired at every corner; placement, the clock tree, setup and the limits at tt (why: signoff.toml [repair]). Detailed routing on 4 threads whatever the machine.

Wall times on a 6-core machine shared with other jobs (under load, detailed routing's time is mostly waiting: see `[time]` lines and cpu times in its log). A run resumed with `--from` keeps the earlier steps' times.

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
| time: synth (s) | 0.6 | 2.1 |
| time: floorplan (s) | 0.3 | 1.2 |
| time: tapcell (s) | 0.3 | 1.3 |
| time: pdn (s) | 0.3 | 1.3 |
| time: global_place (s) | 0.8 | 1.8 |
| time: resize (s) | 0.4 | 1.3 |
| time: detail_place (s) | 0.2 | 1.0 |
| time: cts (s) | 2.9 | 4.7 |
| time: global_route (s) | 1.7 | 3.4 |
| time: global_route_hold (s) | 1.6 | 3.2 |
| time: detail_route (s) | 231.9 | 128.1 |
| time: fillcell (s) | 0.3 | 1.0 |
| time: final_report (s) | 0.5 | 1.5 |
| time: merge (s) | 0.1 | 0.1 |
| time: signoff (s) | 10.7 | 9.8 |
| time: magic_drc (s) | 6.2 | 6.0 |
| time: klayout_drc (s) | 10.7 | 9.3 |
| time: lvs (s) | 2.9 | 3.9 |
| time: antenna (s) | 0.0 | 0.0 |
| time: sta_tt (s) | 0.3 | 1.3 |
| time: sta_ss (s) | 0.3 | 1.2 |
| time: sta_ff (s) | 0.3 | 1.1 |
| time: total (s) | 254 | 166 |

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
| gcd | splab130 | 441 | 61.0 | 8 | 502, 346, 342, 44, 7, 1, 1, 0 | 0 | 232 | 302 | 9048 | 3061 | clean | 88 (30: 44 %; 35: 53 %; 40: 60 %; 45: 67 %; 50: 75 %; 55: congested; 60: 88 %; 65: does not place; 70: does not place) |
| gcd | sky130_fd_sc_hd | 336 | 80.0 | 10 | 286, 129, 132, 49, 40, ..., 1, 0 | 0 | 128 | 270 | 11547 | 2563 | clean | 80 (30: 60 %; 35: 70 %; 40: 80 %; 45: does not place; 50: does not place; 55: does not place; 60: does not place; 65: does not place; 70: does not place) |
| dsp_core | splab130 | 4430 | 51.0 | 9 | 4465, 3247, 3099, 547, 102, ..., 14, 0 | 0 | 678 | 1833 | 73293 | 29237 | clean | 72 (30: 44 %; 35: 51 %; 40: congested; 45: 65 %; 50: 72 %; 55: congested; 60: congested; 65: congested; 70: does not place) |
| dsp_core | sky130_fd_sc_hd | 3060 | 51.0 | 5 | 934, 506, 419, 11, 0 | 1 | 158 | 260 | 62360 | 19318 | clean | 89 (30: 44 %; 35: 51 %; 40: 57 %; 45: 65 %; 50: 71 %; 55: 78 %; 60: 89 %; 65: congested; 70: does not place) |

- dsp_core: detailed routing CPU time 7.05x the kit's (1833 / 260; target at most 1.2x): not met
- dsp_core: routed wire length 1.18x the kit's (73293 / 62360; target at most 1.2x): met
- gcd: detailed routing CPU time 1.12x the kit's (302 / 270; target at most 1.2x): met
- gcd: routed wire length 0.78x the kit's (9048 / 11547; target at most 1.2x): met
