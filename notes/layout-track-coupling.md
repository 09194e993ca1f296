# Nodes coupled through packed array tracks

Symptom: `signoff extract signoff/core.toml` on the first drawn core gave
these couplings in build/extracted/bierot_core.spice (extracted, wiring
only): n1n to n1p 121 fF, n1n to n2p 120 fF, n2n to n3p 119 fF, n1p to n2p
54 fF, and 32 to 34 fF between neighbouring rotating capacitors. That core
had one array for C1, C2 and C3 of both sides and one for the rotating
capacitors, six Metal3 tracks 0.6 um apart under every row, and trunks 1 um
apart. A coupling between two integrators' nodes is a path the filter does
not have, and one between rotating capacitors shares their charge.

Cause: every net of an array had a track the whole width of every row, a
run of about 800 um beside its neighbours at 0.3 um spacing.

Fix, in steps, each checked with the same command:
1. One array for each pair of history capacitors (C1p with C1n, and so on),
   so a row carries only its pair's two tracks, 8.5 um apart. Node tracks in
   the switch rows and the trunks go in pairs of one capacitor's two sides,
   with a vss shield between pairs, and trunks are 2.5 um apart. A track
   starts at its net's first unit in the row. This gave n1n to n2p 6.8 fF,
   n2n to n3p 5.4 fF, but each rotating capacitor still carried 40 to 48 fF
   of wiring, unequal because their trunks differed in length. Giving every
   rotating trunk the same span made it 45 to 50 fF.
2. A vss shield between every two rotating trunks lengthened every Metal5
   jump from the switch rows: each node's wiring rose by about 12 fF and n1n
   to n2p by 2.8 fF, while r0 to r1 stayed at 3.8 fF. It was taken back.
3. The rotating capacitors moved right of the switch matrix, the two units of
   rc level with switch row c (rows at the arrays' 11.1 um pitch), so that
   each rc track runs straight from its six switches to its units with no
   trunk. They are no longer in a common centroid with each other.

Result (extracted, wiring only, same command):

| net | wiring | to vss | to its other side | largest to another node |
|---|---|---|---|---|
| n1p | 139.8 fF | 81.1 fF | 42.2 fF | 1.1 fF (n3n) |
| n2p | 108.8 fF | 60.5 fF | 31.1 fF | 3.5 fF (n1n) |
| n3p | 99.2 fF | 60.1 fF | 21.8 fF | 2.2 fF (n2n) |
| r0 | 20.7 fF | 9.5 fF | | 1.2 fF (n3n) |

The six rotating capacitors carry 20.61 to 20.65 fF each, and a coupling
between a pair's two sides only adds to that capacitor's differential value.
