# Relaxed yield rules

Each figure of the SKY130 rule-criteria document tied to the kit rule it bounds (read from the Magic tech file). Enforced: the stricter of the two plus one grid step (0.005 um, the document's GSF).

| figure | what | document (um) | kit rule | kit (um) | enforced (um) | why |
|---|---|---:|---|---:|---:|---|
| NPNWLU | n+ diffusion to n-well | 0.23 | diff/tap.9 | 0.34 | 0.345 | kit is stricter |
| NPNWLU | p+ tap to n-well | 0.23 | diff/tap.11 | 0.13 | 0.235 | document is stricter |
| XNWESD | n-well enclosure of n+ tap | 0.04 | diff/tap.10 | 0.18 | 0.185 | kit is stricter |
| XNWPTS | p+ tap overlap of n-well (none allowed) | 0.06 | diff/tap.11 | 0.13 | 0.135 | kit diff/tap.11 forbids overlap and asks 0.13 um of space; stricter than an overlap of 0.06 um; enforced as space |
| DEFC | licon1 to licon1 | 0.15 | licon.2 | 0.17 | 0.175 | kit is stricter |
| DEFC | met1 width | 0.15 | met1.1 | 0.14 | 0.155 | document is stricter |
| DEFC | met1 to met1 | 0.15 | met1.2 | 0.14 | 0.155 | document is stricter |
| CEFC | mcon to mcon | 0.14 | mcon.2 | 0.19 | 0.195 | kit is stricter |
| VEFC | via to via | 0.18 | - | - | reported, not enforced | Magic's tech file states via1 only in combined forms (via.1a + 2*via.4a, via.2 - 2*via.4a); the bare cut size and spacing cannot be read from it without typing via.4a, so VEFC is not tied. The template draws no via1 (pins on li1, rails on met1). |
| LBCD | licon1 bottom CD | 0.08 | - | - | reported, not enforced | A wafer dimension: the bottom of the licon1 hole after the etch slope (LICETANG). No drawn rule bounds it; the drawn cut is fixed by licon.1. |

## Two cuts where the width allows

Cuts are counted per hop: per connected pair of conductors a cut joins (a piece of the lower and a piece of the upper conductor), wherever on the pair the cuts sit. A hop must hold two cuts when a box of (2 x cut + enforced cut spacing + 2 x enclosure along) by (cut + 2 x enclosure across) fits inside its node, in either orientation, or two of its separate overlaps each hold one cut's box; a node with no cut is not counted (it is an uncontacted series node).

| requirement | node | conductors | cut (um) | spacing (um) | enclosure along / across (um) | room needed (um) |
|---|---|---|---:|---:|---:|---:|
| licon_per_diff_node | diff_node | diff_node / li1 | 0.17 | 0.175 | 0.06 / 0.04 | 0.635 x 0.250 |
| mcon_per_li1_met1_hop | li1_met1 | li1 / met1 | 0.17 | 0.195 | 0.06 / 0.03 | 0.655 x 0.230 |
