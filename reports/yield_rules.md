# Relaxed yield rules

Each figure of the SKY130 document *Design Rule Criteria & Assumptions* (its section named beside it) tied to the kit rule it bounds (read from the Magic tech file). Enforced: the stricter of the two plus one grid step (0.005 um, the document's GSF).

| figure | section of the document | what | document (um) | kit rule | kit (um) | enforced (um) | why |
|---|---|---|---:|---|---:|---:|---|
| NPNWLU | 3. Semiconductor Criteria - Latch-up/ESD Criteria | n+ diffusion to n-well | 0.23 | diff/tap.9 | 0.34 | 0.345 | kit is stricter |
| NPNWLU | 3. Semiconductor Criteria - Latch-up/ESD Criteria | p+ tap to n-well | 0.23 | diff/tap.11 | 0.13 | 0.235 | document is stricter |
| XNWESD | 3. Semiconductor Criteria - Latch-up/ESD Criteria | n-well enclosure of n+ tap | 0.04 | diff/tap.10 | 0.18 | 0.185 | kit is stricter |
| XNWPTS | 3. Semiconductor Criteria - Latch-up/ESD Criteria | p+ tap overlap of n-well (none allowed) | 0.06 | diff/tap.11 | 0.13 | 0.135 | kit diff/tap.11 forbids overlap and asks 0.13 um of space; stricter than an overlap of 0.06 um; enforced as space |
| DEFC | 4. Physical Criteria | licon1 to licon1 | 0.15 | licon.2 | 0.17 | 0.175 | kit is stricter |
| DEFC | 4. Physical Criteria | met1 width | 0.15 | met1.1 | 0.14 | 0.155 | document is stricter |
| DEFC | 4. Physical Criteria | met1 to met1 | 0.15 | met1.2 | 0.14 | 0.155 | document is stricter |
| CEFC | 4. Physical Criteria | mcon to mcon | 0.14 | mcon.2 | 0.19 | 0.195 | kit is stricter |
| VEFC | 4. Physical Criteria | via to via | 0.18 | - | - | reported, not enforced | Magic's tech file states via1 only in combined forms (via.1a + 2*via.4a, via.2 - 2*via.4a); the bare cut size and spacing cannot be read from it without typing via.4a, so VEFC is not tied. The template draws no via1 (pins on li1, rails on met1). |
| LBCD | 4. Physical Criteria | licon1 bottom CD | 0.08 | - | - | reported, not enforced | A wafer dimension: the bottom of the licon1 hole after the etch slope (LICETANG). No drawn rule bounds it; the drawn cut is fixed by licon.1. |

## Two cuts where the width allows

Cuts are counted per hop: per connected pair of conductors a cut joins (a piece of the lower and a piece of the upper conductor), wherever on the pair the cuts sit. Room for two is judged on each conductor that bounds it, by that conductor's own enclosure of the cut: a cut may sit where every such conductor encloses it by its `along` figure on two opposite sides (the one-direction rule, in x or in y) and its `across` figure on the other two. A hop must hold two cuts when two such places lie the enforced cut spacing apart, in one overlap of its conductors or in two (for two cuts side by side, each bounding conductor's room below); a node with no cut is not counted (it is an uncontacted series node).

| requirement | node | conductors | cut (um) | spacing (um) | bounded by | enclosure along / across (um) | kit rules | room needed (um) |
|---|---|---|---:|---:|---|---:|---|---:|
| licon_per_diff_node | diff_node | diff_node / li1 | 0.17 | 0.175 | diff_node | 0.06 / 0.04 | licon.5c / licon.5a | 0.635 x 0.250 |
| mcon_per_li1_met1_hop | li1_met1 | li1 / met1 | 0.17 | 0.195 | li1 | 0 / 0 | exact_overlap mcon/li / exact_overlap mcon/li | 0.535 x 0.170 |
| mcon_per_li1_met1_hop | li1_met1 | li1 / met1 | 0.17 | 0.195 | met1 | 0.06 / 0.03 | met1.5 / met1.4 | 0.655 x 0.230 |

- licon_per_diff_node: li1 does not bound the room (it can grow over the node at no cost).
