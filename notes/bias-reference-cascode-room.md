# Reference cascode in triode at fast_hot

Symptom: at ff, 85 C, 1.32 V the reference cascode XMC0 had 0.092 V across it
against its model saturation voltage (vdss) of 0.145 V, and the mirror outputs
gave 10.20 uA for the 10 uA reference (`signoff sim signoff/bierot.toml
bias_dc --corner fast_hot --samples 0`, schematic).

Cause: in this wide-swing form the reference's gate voltage nb must hold the
cascode's drain-source voltage and the main device's. With main devices in
weak inversion (w=1u l=4u units) nb was 0.25 V at fast_hot while the two
vdss added to 0.32 V, so no resistor value fits both.

Attempts, each on a copy of the cell with only the sizes changed, run through
benches/blocks/bias_dc.sp by plain ngspice with the kit's corner libraries at
tt, slow_cold, fast_hot and cold_fast_passives:
1. RC 14 kOhm to 8 kOhm alone: the cascode saturates, the main devices fall
   into triode with unequal drains, and the outputs read 10.47 uA at fast_hot.
2. Cascodes twice as wide with RC at 8 kOhm: 10.26 uA at fast_hot, and vcm_ref
   6-9 mV lower at every corner.
3. Main units w=0.5u l=8u, 80 um cascodes, RC about 4 kOhm: 10.07 uA, but the
   cascode still 11 mV short of its vdss at fast_hot.

Fix: main units w=0.5u l=16u (strong inversion, 8 um^2 each), cascodes 80 um /
1 um (weak inversion), RC about 1 kOhm, the PMOS feed's cascode scaled to the
same density (8 um for 1 uA). At fast_hot nb is 0.47 V, the cascode has
0.148 V against 0.132 V, the main device 0.323 V against 0.322 V, and the
outputs give 10.04 uA. R0 is trimmed (224 to 206 um) for the V1 sink, which
now sits below the main devices' drain and sinks 3-9 % less, so vcm_ref keeps
its law: 0.303, 0.261, 0.343 and 0.243 V at tt, slow_cold, fast_hot and
cold_fast_passives (`signoff sim signoff/bierot.toml bias_dc --corner
tt,slow_cold,fast_hot,cold_fast_passives --samples 0`, schematic), against
0.303, 0.267, 0.338 and 0.245 V before and 0.301, 0.261 and 0.336 V for
0.12 V + 7 kT/q at 27, -40 and 85 C. The temperature slope is a little steeper
than before, so fast_hot sits 5 mV higher. The cell draws 34.0 uA at tt
(34.3 uA before).

Effect on the transconductor (`signoff sim signoff/bierot.toml gm_dr1 --corner
CORNER --samples 0`, schematic, circuits/gm.spice as in this tree): at
fast_hot the sinks keep 6.71 kT/q (6.56 before) and the pair's lowest
source-drain voltage is 0.110 V (0.115 V before), with the block's HD3 at
-46.3 dBc (-47.1 dBc before); at cold_fast_passives the sinks keep 7.07 kT/q
(7.14 before).
