# Switch-row jumps shorted to a trunk shield

Symptom: `signoff run signoff/core.toml --only drc,lvs` failed LVS with
"the ports vss and n1p are shorted (that net is the substrate's)", and the
same for n1n, n3p and n3n, after a vss shield trunk was added beyond the last
rotating capacitor's trunk.

Cause: the column of Metal4 pads where the switch rows' tracks change to
Metal5 was placed 3 um right of the last rotating trunk. The new shield sat
2.5 um right of it, and the pads touched the shield.

Fix: the pad column is placed from the number of trunks, shields included,
0.5 um beyond the last. The rotating trunks were later removed
(layout-track-coupling.md), and the placement stays.
