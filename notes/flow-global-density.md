# flow: global density rules fail on the sequencer block

Symptom: `bash flow/run.sh` printed violations = 13 (routed and extracted
sequencer, 160 MHz, both Liberty corners met). The detailed router and the
antenna check left nothing. All 13 were markers of the platform's KLayout
deck (sg13g2_minimal.lydrc, as the flow's `make drc` runs it), one for each
of these rules over the whole 100 x 100 um block: AFil.g/g1 and AFil.g2/g3
(Activ density 35 to 55 %, 25 to 65 % in any 800 um window), GFil.g
(GatPoly at least 15 %), M1.j/k to M5.j/k (Metal1 to Metal5 density 35 to
60 %) and M1Fil.h/k to M5Fil.h/k (metal with filler in any 800 um window).
The same layout with the deck's own switch `-rd densityRules=false` gave
0 markers.

Densities of the unfilled 6_final.gds (KLayout, merged area of the layer
and its filler datatype 22 over the cell's bounding box): Activ 8.6 %,
GatPoly 7.4 %, Metal1 7.9 %, Metal2 10.5 %, Metal3 12.2 %, Metal4 14.0 %,
Metal5 15.2 %.

Cause: these are chip-level rules, and the stock flow has no Activ,
GatPoly or Metal1 fill. The deck measures each density over the block's
bounding box (an 800 um window is cut down to it), so the block must carry
its own fill, as a hard macro would.

Attempts:
1. Stock fill settings (USE_FILL unset), `bash flow/run.sh`: violations 15,
   the 13 above and TM1.c/d, TM2.c/d.
2. USE_FILL = 1 in flow/config.mk (OpenROAD density_fill with the
   platform's fill.json), same command: violations 13. The top metals now
   pass. Metal2 to Metal5 fill adds 9 to 14 % and Metal1 gets none
   ("Total fills: 0" in 6_1_fill.log).
3. The kit's own filler, on that GDS:
   `PDK=ihp-sg13g2 klayout -n sg13g2 -zz -r
   $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py
   -rd output_file=filled.gds 6_final.gds`, then the same DRC deck: 13
   markers. Its fill area is the opening of an EdgeSeal ring
   (`EdgeSeal.holes` in sg13g2_filler_ActGatP.lym), which only a whole chip
   has, so nothing is added to the block.
4. Block-level fill with flow/fill.py (klayout.db in python3), which keeps
   the kit macros' keep-outs but fills the die area (prBoundary 189/4, held
   1 um inside its edge). The kit's own patterns (3.4 um Activ squares at
   5 um, 3.5 um metal squares at 5 um) gave Activ 35.2 % and Metal1 34.9 %
   on this block, so the squares were grown to 4 um. Activ and GatPoly
   filler placed independently, as the kit's macro does, broke GFil.j
   (380 markers in the kit's full deck), because bars ended over Activ
   filler. The front-end pattern is now one 3.6 um Activ square under two
   4.2 x 1.0 um GatPoly bars that cross it with 0.3 um to spare, at
   5.0 x 4.1 um.

Fix: `bash flow/run.sh` now runs ORFS to `finish`, fills 6_final.gds into
6_filled.gds with flow/fill.py, and runs the recipe of the flow's
`make drc` (scripts/klayout.sh with the platform's KLAYOUT_DRC_FILE and the
same count of `<value>` lines) on 6_filled.gds. `make drc` itself cannot
check the filled GDS, because 6_1_merged.gds depends on a phony target and
is remerged and copied over whichever GDS DRC is told to read.

Result of `bash flow/run.sh` (NUM_CORES=2, 47 s wall, slack on the
extracted parasitics): slack_slow_ns = 0.3462, slack_fast_ns = 0.1118,
violations = 0. All 78 rules of sg13g2_minimal.lydrc ran, the density rules
included, with 0 markers each. Densities of 6_filled.gds from the same run:
Activ 43.6 %, GatPoly 28.1 %, Metal1 39.1 %, Metal2 41.8 %, Metal3 42.5 %,
Metal4 43.8 %, Metal5 44.6 %.

The kit's full deck was also run on that 6_filled.gds:
`python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
--path=6_filled.gds --topcell=seq --density_thr=1` reports no violations,
the filler rules (AFil, GFil, MxFil) and density table included. On the
unfilled 6_final.gds the same command fails on the density rules. This
check is not part of flow/run.sh.

Note that the fill is sized for this block. Its Activ density on an empty
die would be 60 % (tests/test_flow_fill.py), above the 55 % limit, so a
block with much less logic would need a sparser Activ pattern.
