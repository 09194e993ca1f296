# Whole-filter deck lengths have no slack

Superseded in part: notes/deck-windows.md moves the offset, step and tone30
windows earlier with the input held at zero through the start-up.

Question: can the step, offset, tone30 and function decks simulate less time?
Their windows were checked against the settling they read, on the
schematic-block filter with the drawn core (`signoff sim signoff/bierot.toml
step --corner tt,slow_cold --samples 0`, reltol 1e-4, step.dat read by a
scratch script).

Settling before the step, as 25 ns means of vod less the baseline
(500-600 ns), in parts of the 72 mV output step:

| from | 300 ns | 350 ns | 400 ns | 450 ns | 500 ns | 550 ns |
|---|---|---|---|---|---|---|
| tt | -9 % | 3.4 % | 2.6 % | 0.29 % | -0.23 % | 0.07 % |
| slow_cold | -6.1 % | 3.8 % | 2.2 % | 0.11 % | -0.25 % | 0.08 % |

Settling after the step at 600 ns, against the final level (1.1-1.2 us):

| from | 800 ns | 850 ns | 900 ns | 950 ns | 1000 ns | 1050 ns |
|---|---|---|---|---|---|---|
| tt | 4.0 % | -0.26 % | -0.75 % | -0.21 % | 0.05 % | 0.10 % |
| slow_cold | 4.0 % | -0.26 % | -0.76 % | -0.20 % | 0.05 % | 0.09 % |

The start-up ringing after rst_n is released at 153 ns decays to the
0.1 % to 0.3 % ripple floor only at about 450 ns, and the step response
needs about 400 ns to reach it. Step therefore needs its 100 ns baseline
ending at 600 ns and 600 ns of response, and offset's zero-input mean
(450-600 ns) and gain mean (850-1000 ns) sit at the same limits. Reading
offset's gain 100 ns earlier (750-900 ns) would move it from about 0.4 %
low to about 3 % high.

The function window was moved on its own data (base run at tt, reltol 1e-4):

| window | gain_db | hd2_dbc | hd3_dbc |
|---|---|---|---|
| 0.8-1.8 us (the bench's) | 5.86286 | -110.75 | -62.072 |
| 0.7-1.7 us | 5.86301 | -92.74 | -62.107 |
| 0.6-1.6 us | 5.86301 | -87.41 | -62.387 |

An earlier window lets the start-up transient into the harmonics, so the
function deck keeps 1.8 us. tone30 keeps its windows for the same reason
(notes/post-tone-start-transient.md). The outputs saved are already only
what the post scripts read, and a 0.5 ns largest step saved 4 % only
(notes/sim-speed.md), so every deck keeps its length and its 0.25 ns step.
