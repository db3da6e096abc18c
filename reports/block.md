# The gcd block on splab130 cells beside the kit

Written by `make block DESIGN=gcd` (`python -m splab130 flow --libs ours,kit --report`): the RTL of OpenROAD-flow-scripts, one clock, the same scripts (`src/splab130/pnr/scripts/`), utilisation and density for every library. Slack and power from OpenSTA on the OpenRCX parasitics with each library's Liberty at that corner; fmax is 1 / (period - worst setup slack). Sign-off on the merged GDS.

Wall times on a 8-core machine shared with other jobs (under load, detailed routing's time is mostly waiting: see `[time]` lines and cpu times in its log). A run resumed with `--from` keeps the earlier steps' times.

| | splab130 | sky130_fd_sc_hd |
|---|---:|---:|
| clock period (ns) | 1.1 | 1.1 |
| cells (without taps and fill) | 310 | 224 |
| flip-flops | 35 | 35 |
| antenna diodes inserted | 0 | 4 |
| design area (um², cells and taps) | 3123 | 2915 |
| core area (um²) | 6350 | 5107 |
| utilisation (%) | 49 | 57 |
| worst setup slack tt (ns) | -4.440 | -2.522 |
| TNS tt (ns) | -172.66 | -103.98 |
| fmax tt (MHz) | 180 | 276 |
| hold slack tt (ns) | 0.033 | 0.028 |
| total power tt at the clock (mW) | 2.78 | 4.44 |
| worst setup slack ss (ns) | -8.448 | -5.960 |
| TNS ss (ns) | -347.92 | -287.34 |
| fmax ss (MHz) | 105 | 142 |
| hold slack ss (ns) | -0.067 | -0.093 |
| total power ss at the clock (mW) | 2.20 | 3.48 |
| worst setup slack ff (ns) | -2.944 | -1.262 |
| TNS ff (ns) | -107.49 | -45.25 |
| fmax ff (MHz) | 247 | 423 |
| hold slack ff (ns) | 0.045 | 0.081 |
| total power ff at the clock (mW) | 3.25 | 5.12 |
| DRC Magic (full) | 0 errors | 0 errors |
| DRC KLayout (kit deck) | 0 errors | 0 errors |
| LVS (netgen) | match | match |
| antenna (check_antennas) | 0 nets, 0 pins | 0 nets, 0 pins |
| time: synth (s) | 1.0 | 3.0 |
| time: floorplan (s) | 0.3 | 3.1 |
| time: tapcell (s) | 0.3 | 2.8 |
| time: pdn (s) | 0.3 | 2.3 |
| time: global_place (s) | 0.4 | 1.3 |
| time: resize (s) | 0.5 | 2.0 |
| time: detail_place (s) | 0.6 | 2.6 |
| time: cts (s) | 5.8 | 10.1 |
| time: global_route (s) | 6.5 | 12.4 |
| time: detail_route (s) | 439.3 | 252.3 |
| time: fillcell (s) | 0.2 | 2.6 |
| time: final_report (s) | 0.3 | 2.6 |
| time: merge (s) | 0.1 | 0.5 |
| time: signoff (s) | 19.6 | 17.9 |
| time: magic_drc (s) | 8.0 | 9.1 |
| time: klayout_drc (s) | 19.6 | 17.9 |
| time: lvs (s) | 6.8 | 6.3 |
| time: antenna (s) | 0.0 | 0.0 |
| time: sta_tt (s) | 0.2 | 1.6 |
| time: sta_ss (s) | 0.3 | 0.9 |
| time: sta_ff (s) | 0.2 | 0.9 |
| time: total (s) | 476 | 319 |

- design area 1.07x the kit's (target at most 1.3x): met
- fmax at tt 0.65x the kit's (target at least 0.8x): not met
- fmax at ss 0.74x the kit's (target at least 0.8x): not met
- fmax at ff 0.58x the kit's (target at least 0.8x): not met
- hold slack at ff on splab130 0.045 ns (target at least 0.0 ns): met
- hold slack at ff on sky130_fd_sc_hd 0.081 ns (target at least 0.0 ns): met

![gcd_splab130](png/block/gcd_splab130.png)
![gcd_sky130_fd_sc_hd](png/block/gcd_sky130_fd_sc_hd.png)
