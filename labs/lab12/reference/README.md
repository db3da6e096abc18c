# Reference

The reference cells are built by the generators (`make cells`) into `build/`; no GDS is committed.
Grade them with `make grade LAB=n` (or `SUB=labs/labN/reference`, or `--reference pdkmaster` for the
other generator path). This file is not a marker: nothing in a folder chooses what is graded.
