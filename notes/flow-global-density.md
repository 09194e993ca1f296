# flow: global density rules fail on the sequencer block

Symptom: `bash flow/run.sh` prints violations = 13 (routed and extracted
sequencer, 160 MHz, both Liberty corners met). The detailed router and the
antenna check leave nothing; all 13 are markers of the platform's KLayout
deck (sg13g2_minimal.lydrc, run by the flow's `make drc`), one for each of
these rules over the whole 100 x 100 um block: AFil.g/g1 and AFil.g2/g3
(Activ density 35 to 55 %, 25 to 65 % in any 800 um window), GFil.g
(GatPoly at least 15 %), M1.j/k to M5.j/k (Metal1 to Metal5 density 35 to
60 %) and M1Fil.h/k to M5Fil.h/k (metal with filler in any 800 um window).
The same layout with the deck's own switch `-rd densityRules=false` gives
0 markers.

Densities of build/flow/results/ihp-sg13g2/seq/base/6_final.gds (KLayout,
merged area of the layer and its filler datatype 22 over the cell's bounding
box, klayout.db in python3): Activ 8.6 %, GatPoly 7.4 %, Metal1 7.9 %,
Metal2 10.5 %, Metal3 12.2 %, Metal4 14.0 %, Metal5 15.2 %.

Cause: these are chip-level rules. A block of 32 placed cells inside a power
ring cannot hold a third of its area in Activ or in each metal, and the
stock flow has no Activ or GatPoly fill.

Attempts:
1. Stock fill settings (USE_FILL unset), `bash flow/run.sh`: violations 15,
   the 13 above and TM1.c/d, TM2.c/d.
2. USE_FILL = 1 in flow/config.mk (OpenROAD density_fill with the
   platform's fill.json), same command: violations 13. The top metals now
   pass; Metal2 to Metal5 fill adds 9 to 14 % and Metal1 gets none
   ("Total fills: 0" in 6_1_fill.log).
3. The kit's own filler, on that GDS:
   `PDK=ihp-sg13g2 klayout -n sg13g2 -zz -r
   $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py
   -rd output_file=filled.gds 6_final.gds`, then the same DRC deck: 13
   markers. Its fill area is the opening of an EdgeSeal ring
   (`EdgeSeal.holes` in sg13g2_filler_ActGatP.lym), which only a whole chip
   has, so nothing is added to the block.

Not fixed: flow_violations stays at 13 (best figure). Meeting it needs
either fill at chip level, where the kit's filler runs inside the seal
ring, or a block-level count without the global density rules; the second
changes what the row counts and is not done here.
