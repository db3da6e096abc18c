# The gcd block on splab130 cells beside the kit

Written by `make block DESIGN=gcd` (`python -m splab130 flow --libs kit --report`): the RTL of OpenROAD-flow-scripts, one clock, the same scripts (`src/splab130/pnr/scripts/`), utilisation and density for every library. Slack and power from OpenSTA on the OpenRCX parasitics with each library's Liberty at that corner; fmax is 1 / (period - worst setup slack). Sign-off on the merged GDS.

| | sky130_fd_sc_hd |
|---|---:|
| clock period (ns) | 1.1 |
| cells (without taps and fill) | 293 |
| flip-flops | 35 |
| antenna diodes inserted | 0 |
| design area (um², cells and taps) | 3670 |
| core area (um²) | 5107 |
| utilisation (%) | 72 |
| worst setup slack tt (ns) | -2.443 |
| TNS tt (ns) | -104.89 |
| fmax tt (MHz) | 282 |
| hold slack tt (ns) | 0.035 |
| total power tt at the clock (mW) | 6.52 |
| worst setup slack ss (ns) | -5.828 |
| TNS ss (ns) | -291.63 |
| fmax ss (MHz) | 144 |
| hold slack ss (ns) | -0.061 |
| total power ss at the clock (mW) | 5.18 |
| DRC Magic (full) | 0 errors |
| DRC KLayout (kit deck) | 0 errors |
| LVS (netgen) | match |
| antenna (check_antennas) | 0 nets, 0 pins |
| time: merge (s) | 1.0 |
| time: signoff (s) | 36.0 |
| time: magic_drc (s) | 21.5 |
| time: klayout_drc (s) | 35.9 |
| time: lvs (s) | 13.1 |
| time: antenna (s) | 0.0 |
| time: sta_tt (s) | 1.4 |
| time: sta_ss (s) | 1.3 |
| time: total (s) | 41 |


![gcd_sky130_fd_sc_hd](png/block/gcd_sky130_fd_sc_hd.png)
