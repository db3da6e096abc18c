"""Place and route of a block of every row cell (OpenROAD), then DRC and LVS of the merged GDS."""
