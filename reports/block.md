# The gcd block on splab130 cells beside the kit

Written by `make block DESIGN=gcd` (`python -m splab130 flow --libs ours,kit --report`): the RTL of OpenROAD-flow-scripts, one clock, the same scripts (`src/splab130/pnr/scripts/`), utilisation and density for every library. Slack and power from OpenSTA on the OpenRCX parasitics with each library's Liberty at that corner; fmax is 1 / (period - worst setup slack). Sign-off on the merged GDS.

Wall times on a 8-core machine shared with other jobs (under load, detailed routing's time is mostly waiting: see `[time]` lines and cpu times in its log). A run resumed with `--from` keeps the earlier steps' times.

| | splab130 | sky130_fd_sc_hd |
|---|---:|---:|
| clock period (ns) | 1.1 | 1.1 |
| cells (without taps and fill) | 440 | 304 |
| flip-flops | 35 | 35 |
| antenna diodes inserted | 3 | 0 |
| design area (um², cells and taps) | 3841 | 3735 |
| core area (um²) | 6350 | 5107 |
| utilisation (%) | 60 | 73 |
| worst setup slack tt (ns) | -3.929 | -2.710 |
| TNS tt (ns) | -171.77 | -115.69 |
| fmax tt (MHz) | 199 | 262 |
| hold slack tt (ns) | 0.029 | 0.010 |
| total power tt at the clock (mW) | 3.94 | 6.08 |
| worst setup slack ss (ns) | -7.602 | -6.292 |
| TNS ss (ns) | -346.37 | -314.07 |
| fmax ss (MHz) | 115 | 135 |
| hold slack ss (ns) | -0.085 | -0.114 |
| total power ss at the clock (mW) | 3.12 | 4.80 |
| worst setup slack ff (ns) | -2.596 | -1.370 |
| TNS ff (ns) | -104.94 | -49.04 |
| fmax ff (MHz) | 271 | 405 |
| hold slack ff (ns) | 0.077 | 0.067 |
| total power ff at the clock (mW) | 4.59 | 7.00 |
| DRC Magic (full) | 0 errors | 0 errors |
| DRC KLayout (kit deck) | 0 errors | 0 errors |
| LVS (netgen) | match | match |
| antenna (check_antennas) | 0 nets, 0 pins | 0 nets, 0 pins |
| time: synth (s) | 0.5 | 1.0 |
| time: floorplan (s) | 0.4 | 0.9 |
| time: tapcell (s) | 0.1 | 0.9 |
| time: pdn (s) | 0.2 | 0.8 |
| time: global_place (s) | 0.4 | 1.1 |
| time: resize (s) | 0.3 | 0.9 |
| time: detail_place (s) | 0.1 | 0.9 |
| time: cts (s) | 2.3 | 3.8 |
| time: global_route (s) | 1.5 | 2.9 |
| time: detail_route (s) | 194.9 | 43.1 |
| time: fillcell (s) | 0.2 | 0.8 |
| time: final_report (s) | 0.3 | 0.9 |
| time: merge (s) | 0.1 | 0.1 |
| time: signoff (s) | 8.4 | 6.9 |
| time: magic_drc (s) | 5.4 | 5.1 |
| time: klayout_drc (s) | 8.4 | 6.9 |
| time: lvs (s) | 2.8 | 3.0 |
| time: antenna (s) | 0.0 | 0.0 |
| time: sta_tt (s) | 0.1 | 0.7 |
| time: sta_ss (s) | 0.1 | 0.6 |
| time: sta_ff (s) | 0.2 | 0.6 |
| time: total (s) | 210 | 67 |

- design area 1.03x the kit's (target at most 1.3x): met
- fmax at tt 0.76x the kit's (target at least 0.8x): not met
- fmax at ss 0.85x the kit's (target at least 0.8x): met
- fmax at ff 0.67x the kit's (target at least 0.8x): not met
- hold slack at ff on splab130 0.077 ns (target at least 0.0 ns): met
- hold slack at ff on sky130_fd_sc_hd 0.067 ns (target at least 0.0 ns): met

![gcd_splab130](png/block/gcd_splab130.png)
![gcd_sky130_fd_sc_hd](png/block/gcd_sky130_fd_sc_hd.png)
