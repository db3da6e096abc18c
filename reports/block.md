# The gcd block on splab130 cells beside the kit

Written by `make block DESIGN=gcd` (`python -m splab130 flow --libs ours,kit --report`): the RTL of OpenROAD-flow-scripts, one clock, the same scripts (`src/splab130/pnr/scripts/`), utilisation and density for every library. Slack and power from OpenSTA on the OpenRCX parasitics of each corner's RC corner with each library's Liberty at that corner; fmax is 1 / (period - worst setup slack). Sign-off on the merged GDS.

Sign-off constraints (`src/splab130/pnr/signoff.toml`, the same for both libraries): clock source transition 0.15 ns, uncertainty 0.1 ns setup, 0.05 ns hold, input and output delays 20% of the period; derates cells 0.95 early / 1.05 late, nets 0.97 / 1.03; limits max transition 0.75 ns, max capacitance 0.2 pF, max fanout 10. Corners (Liberty with the kit's OpenRCX corner, one SPEF each): tt with nom, ss with max, ff with min, each judged for setup, hold and the limits. Hold is repaired at every corner; placement, the clock tree, setup and the limits at tt (why: signoff.toml [repair]). Detailed routing on 4 threads whatever the machine.

Wall times on a 8-core machine shared with other jobs (under load, detailed routing's time is mostly waiting: see `[time]` lines and cpu times in its log). A run resumed with `--from` keeps the earlier steps' times.

| | splab130 | sky130_fd_sc_hd |
|---|---:|---:|
| clock period (ns) | 1.1 | 1.1 |
| cells (without taps and fill) | 468 | 336 |
| flip-flops | 35 | 35 |
| antenna diodes inserted | 0 | 6 |
| design area (um², cells and taps) | 3980 | 4098 |
| core area (um²) | 6350 | 5107 |
| utilisation (%) | 63 | 80 |
| worst setup slack tt/nom (ns) | -4.268 | -2.954 |
| TNS tt/nom (ns) | -197.11 | -133.80 |
| fmax tt/nom (MHz) | 186 | 247 |
| hold slack tt/nom (ns) | 0.059 | 0.021 |
| max slew violations tt/nom | 0 | 0 |
| max capacitance violations tt/nom | 0 | 0 |
| max fanout violations tt/nom | 0 | 0 |
| total power tt/nom at the clock (mW) | 4.05 | 6.62 |
| worst setup slack ss/max (ns) | -8.310 | -6.734 |
| TNS ss/max (ns) | -387.66 | -340.45 |
| fmax ss/max (MHz) | 106 | 128 |
| hold slack ss/max (ns) | 0.002 | 0.013 |
| max slew violations ss/max | 51 | 2 |
| max capacitance violations ss/max | 0 | 0 |
| max fanout violations ss/max | 0 | 0 |
| total power ss/max at the clock (mW) | 3.29 | 5.31 |
| worst setup slack ff/min (ns) | -3.018 | -1.539 |
| TNS ff/min (ns) | -121.69 | -58.07 |
| fmax ff/min (MHz) | 243 | 379 |
| hold slack ff/min (ns) | 0.088 | 0.047 |
| max slew violations ff/min | 0 | 0 |
| max capacitance violations ff/min | 0 | 0 |
| max fanout violations ff/min | 0 | 0 |
| total power ff/min at the clock (mW) | 4.59 | 7.47 |
| DRC Magic (full) | 0 errors | 0 errors |
| DRC KLayout (kit deck) | 0 errors | 0 errors |
| LVS (netgen) | match | match |
| antenna (check_antennas) | 0 nets, 0 pins | 0 nets, 0 pins |
| constraints OpenSTA held (write_sdc, SPEF read) | as signoff.toml | as signoff.toml |
| time: synth (s) | 0.5 | 1.6 |
| time: floorplan (s) | 0.2 | 1.2 |
| time: tapcell (s) | 0.2 | 1.2 |
| time: pdn (s) | 0.2 | 1.2 |
| time: global_place (s) | 0.7 | 1.6 |
| time: resize (s) | 0.3 | 1.4 |
| time: detail_place (s) | 0.2 | 1.4 |
| time: cts (s) | 3.2 | 6.8 |
| time: global_route (s) | 1.5 | 3.3 |
| time: global_route_hold (s) | 1.3 | 3.8 |
| time: detail_route (s) | 274.6 | 158.4 |
| time: fillcell (s) | 0.2 | 1.2 |
| time: final_report (s) | 0.6 | 1.4 |
| time: merge (s) | 0.1 | 0.2 |
| time: signoff (s) | 11.0 | 10.7 |
| time: magic_drc (s) | 8.6 | 8.6 |
| time: klayout_drc (s) | 11.0 | 10.7 |
| time: lvs (s) | 3.9 | 4.7 |
| time: antenna (s) | 0.0 | 0.0 |
| time: sta_tt (s) | 0.3 | 1.1 |
| time: sta_ss (s) | 0.3 | 1.1 |
| time: sta_ff (s) | 0.3 | 1.1 |
| time: total (s) | 296 | 199 |

- design area 0.97x the kit's (target at most 1.3x): met
- fmax at tt 0.76x the kit's (target at least 0.8x): not met
- fmax at ss 0.83x the kit's (target at least 0.8x): met
- fmax at ff 0.64x the kit's (target at least 0.8x): not met
- hold slack at tt/nom on splab130 0.059 ns (target at least 0.0 ns): met
- design-rule limits at tt/nom on splab130: met
- hold slack at ss/max on splab130 0.002 ns (target at least 0.0 ns): met
- design-rule limits at ss/max on splab130: 51 max slew violations: not met
- hold slack at ff/min on splab130 0.088 ns (target at least 0.0 ns): met
- design-rule limits at ff/min on splab130: met
- hold slack at tt/nom on sky130_fd_sc_hd 0.021 ns (target at least 0.0 ns): met
- design-rule limits at tt/nom on sky130_fd_sc_hd: met
- hold slack at ss/max on sky130_fd_sc_hd 0.013 ns (target at least 0.0 ns): met
- design-rule limits at ss/max on sky130_fd_sc_hd: 2 max slew violations: not met
- hold slack at ff/min on sky130_fd_sc_hd 0.047 ns (target at least 0.0 ns): met
- design-rule limits at ff/min on sky130_fd_sc_hd: met

![gcd_splab130](png/block/gcd_splab130.png)
![gcd_sky130_fd_sc_hd](png/block/gcd_sky130_fd_sc_hd.png)
