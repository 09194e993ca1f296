# flow: stock power grid did not fit a 40 um core

Symptom: the first `bash flow/run.sh` (DIE_AREA 0 0 80 80, CORE_AREA
20 20 60 60) stopped at 2_4_floorplan_pdn with "[ERROR PDN-0185]
Insufficient width (39.84 um) to add straps on layer TopMetal1 in grid
"grid" with total strap width 40.0 um and offset 13.6 um".

Cause: the platform's pdn.tcl places TopMetal1 and TopMetal2 straps at a
75.6 um pitch from a 13.6 um offset, inside a ring on both layers, and that
does not fit a core 40 um wide. The sequencer itself needs far less (470 um2
of cells after synthesis).

Fix: DIE_AREA 0 0 100 100 and CORE_AREA 20 20 80 80 in flow/config.mk (a
60 um core). The same command then ran to the end in about 40 s.
