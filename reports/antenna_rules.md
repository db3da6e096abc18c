# Antenna rules

Each layer's antenna rule as the Magic tech file states it (extract section: `antenna` and `height` lines), beside the thickness figure for antenna ratio calculations of the document *Design Rule Criteria & Assumptions* (its section named with it) where it gives one. Model: **partial** (each layer judged on what reaches the gate through it and the layers below); diffusion that counts: `alldiffnonfet`.

A wire's antenna area is its side wall: perimeter x thickness. The check uses the larger thickness of the two sources (more side area: the stricter). Cuts count by their drawn surface. With diffusion of area A (um2) on the net the limit is ratio + const + slope x A.

| layer | model | ratio | diode const | diode slope | document figure | document (um) | kit height (um) | used (um) | from | tech line |
|---|---|---:|---:|---:|---|---:|---:|---:|---|---:|
| poly | sidewall | 50 | - | - | POLYTH (poly thickness; 4. Physical Criteria) | 0.18 | 0.18 | 0.18 | both | 4949 |
| licon1 | surface | 3 | - | - | - | - | - | - | - | 4950 |
| li1 | sidewall | 75 | 0 | 450 | LiThick (LI1 thickness for antenna ratio calculations; 4. Physical Criteria) | 0.1 | 0.1 | 0.1 | both | 4951 |
| mcon | surface | 3 | 0 | 18 | - | - | - | - | - | 4952 |
| met1 | sidewall | 400 | 2200 | 400 | Met1Thick (Metal 1 thickness for antenna ratio calculations (S8D*); 4. Physical Criteria) | 0.35 | 0.36 | 0.36 | kit | 4953 |
| via | surface | 3 | 0 | 18 | - | - | - | - | - | 4954 |
| met2 | sidewall | 400 | 2200 | 400 | Met2Thick (Metal 2 thickness for antenna ratio calculations (S8D*); 4. Physical Criteria) | 0.35 | 0.36 | 0.36 | kit | 4953 |
| via2 | surface | 6 | 0 | 36 | - | - | - | - | - | 4955 |
| met3 | sidewall | 400 | 2200 | 400 | Met3thick_p (Metal 3 thickness for antenna ratio calculation (S8P*/SP8P*); 4. Physical Criteria) | 0.8 | 0.845 | 0.845 | kit | 4953 |
| via3 | surface | 6 | 0 | 36 | - | - | - | - | - | 4957 |
| met4 | sidewall | 400 | 2200 | 400 | Met4Thick_p (Metal4 thickness for antenna ratio calculation (S8P*/SP8P*); 4. Physical Criteria) | 0.8 | 0.845 | 0.845 | kit | 4956 |
| via4 | surface | 6 | 0 | 36 | - | - | - | - | - | 4957 |
| met5 | sidewall | 400 | 2200 | 400 | Met5Thickp_12 (Metal5 thickness for antenna ratio calculation (S8P*/SP8P* with 1.2um thick metal); 4. Physical Criteria) | 1.2 | 1.26 | 1.26 | kit | 4956 |

## Where the two sources differ

- met1: document Met1Thick 0.35 um, kit height 0.36 um; the check uses 0.36 um (kit).
- met2: document Met2Thick 0.35 um, kit height 0.36 um; the check uses 0.36 um (kit).
- met3: document Met3thick_p 0.8 um, kit height 0.845 um; the check uses 0.845 um (kit).
- met4: document Met4Thick_p 0.8 um, kit height 0.845 um; the check uses 0.845 um (kit).
- met5: document Met5Thickp_12 1.2 um, kit height 1.26 um; the check uses 1.26 um (kit).
