# The gcd block on splab130 cells beside the kit

Written by `make block DESIGN=gcd` (`python -m splab130 flow --libs ours,kit --report`): the RTL of OpenROAD-flow-scripts, one clock, the same scripts (`src/splab130/pnr/scripts/`), utilisation and density for every library. Slack and power from OpenSTA on the OpenRCX parasitics with each library's Liberty at that corner; fmax is 1 / (period - worst setup slack). Sign-off on the merged GDS.

Wall times on a 8-core machine shared with other jobs (under load, detailed routing's time is mostly waiting: see `[time]` lines and cpu times in its log). A run resumed with `--from` keeps the earlier steps' times.

| | splab130 | sky130_fd_sc_hd |
|---|---:|---:|
| clock period (ns) | 1.1 | 1.1 |
| cells (without taps and fill) | 305 | 224 |
| flip-flops | 35 | 35 |
| antenna diodes inserted | 1 | 4 |
| design area (um², cells and taps) | 3090 | 2915 |
| core area (um²) | 6350 | 5107 |
| utilisation (%) | 49 | 57 |
| worst setup slack tt (ns) | -4.323 | -2.522 |
| TNS tt (ns) | -170.32 | -103.98 |
| fmax tt (MHz) | 184 | 276 |
| hold slack tt (ns) | 0.023 | 0.028 |
| total power tt at the clock (mW) | 2.71 | 4.44 |
| worst setup slack ss (ns) | -8.355 | -5.960 |
| TNS ss (ns) | -348.01 | -287.34 |
| fmax ss (MHz) | 106 | 142 |
| hold slack ss (ns) | -0.090 | -0.093 |
| total power ss at the clock (mW) | 2.14 | 3.48 |
| worst setup slack ff (ns) | -2.848 | -1.262 |
| TNS ff (ns) | -105.34 | -45.25 |
| fmax ff (MHz) | 253 | 423 |
| hold slack ff (ns) | 0.035 | 0.081 |
| total power ff at the clock (mW) | 3.18 | 5.12 |
| DRC Magic (full) | 0 errors | 0 errors |
| DRC KLayout (kit deck) | 0 errors | 0 errors |
| LVS (netgen) | match | match |
| antenna (check_antennas) | 0 nets, 0 pins | 0 nets, 0 pins |
| time: synth (s) | 0.7 | 2.0 |
| time: floorplan (s) | 0.4 | 1.1 |
| time: tapcell (s) | 0.2 | 0.9 |
| time: pdn (s) | 0.3 | 1.2 |
| time: global_place (s) | 0.4 | 1.6 |
| time: resize (s) | 0.4 | 1.5 |
| time: detail_place (s) | 0.3 | 1.7 |
| time: cts (s) | 3.4 | 6.1 |
| time: global_route (s) | 2.8 | 7.8 |
| time: detail_route (s) | 103.8 | 72.3 |
| time: fillcell (s) | 0.3 | 1.1 |
| time: final_report (s) | 0.3 | 1.1 |
| time: merge (s) | 0.1 | 0.1 |
| time: signoff (s) | 10.9 | 7.9 |
| time: magic_drc (s) | 5.5 | 5.2 |
| time: klayout_drc (s) | 10.9 | 7.9 |
| time: lvs (s) | 3.1 | 4.0 |
| time: antenna (s) | 0.0 | 0.0 |
| time: sta_tt (s) | 0.2 | 0.9 |
| time: sta_ss (s) | 0.2 | 0.8 |
| time: sta_ff (s) | 0.2 | 0.9 |
| time: total (s) | 125 | 109 |

- design area 1.06x the kit's (target at most 1.3x): met
- fmax at tt 0.67x the kit's (target at least 0.8x): not met
- fmax at ss 0.75x the kit's (target at least 0.8x): not met
- fmax at ff 0.60x the kit's (target at least 0.8x): not met
- hold slack at ff on splab130 0.035 ns (target at least 0.0 ns): met
- hold slack at ff on sky130_fd_sc_hd 0.081 ns (target at least 0.0 ns): met

![gcd_splab130](png/block/gcd_splab130.png)
![gcd_sky130_fd_sc_hd](png/block/gcd_sky130_fd_sc_hd.png)
