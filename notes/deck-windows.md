# Shorter offset, step and tone30 decks

The offset, step and tone30 decks took about 270 of CI's 320 CPU-minutes.
Each spent its first 450 to 600 ns waiting for start-up, and tone30 read its
reference and its tone in separate windows. Runs here are plain ngspice on
decks written by `signoff sim signoff/bierot.toml BENCH --corner tt`
(schematic blocks, drawn core extracted), with the data read by scratch
scripts.

## Start-up with the input held at zero

vod and the output common mode, 25 ns means less their 500-600 ns values,
nominal tt, zero differential input:

| from (ns) | 200 | 250 | 300 | 350 | 400 | 450 |
|---|---|---|---|---|---|---|
| vod (mV) | 0.10 | 0.28 | 0.16 | 0.04 | -0.02 | -0.01 |
| common mode (mV) | -173 | -62 | -21 | -4.7 | 1.1 | 1.8 |

With a held input the filter's own response to it starts with the clock and
is still 1 % off at 400 ns (0.8 to 1.1 mV of a 78 mV output), which is what
held the old decks to 450-600 ns windows (notes/sim-deck-lengths.md). At
zero input the differential start-up is under 0.1 % of a 40 mV step's
output from 350 ns. A supply ramp of 20 ns with rst_n released at 40 ns
moved the common mode's settling only about 50 ns earlier, so the harness
keeps its 100 ns ramp.

## Decks now

| deck | before | now |
|---|---|---|
| offset | zero input read at 450-600 ns, +20 mV at 600 ns, gain at 850-1000 ns, 1 us | zero input read at 350-450 ns, +20 mV at 450 ns, gain at 700-850 ns, 0.85 us |
| step | -20 mV held, +40 mV step at 600 ns, 1.2 us | zero held, +40 mV step at 450 ns, 1.05 us |
| tone30 | +-10 mV references at 450-600 and 900-1050 ns, tone read at 1.35-1.95 us | +20 mV held with the tone riding on it, both read at 600-1200 ns, 1.2 us |

Offset, two mismatch samples at tt (`--samples 2`), before and now:
-1.645 and 4.590 mV against -1.662 and 4.613 mV (within 1 %, as the
offset's own start-up and the step's 0.5 % settling error predict).

Step at tt: 4.9433 MHz, 0.2767 dB, 5.857 dB (before); 4.9536 MHz, 0.2844 dB,
5.843 dB (now); the same zero-start step at 600 ns in a 1.2 us deck read
4.9502 MHz, 0.2808 dB, 5.844 dB. The baseline at 350-450 ns is settled (the
two zero-start decks agree within 0.07 %); the 0.2 % left comes from the
step's operating point, 0 to +40 mV against -20 to +20 mV.

tone30 at tt, one 1.95 us run of the new deck: the tone's gain over 300 ns
windows reads -36.44 dB from 450 ns, then -36.83 to -36.85 dB from 525 ns
on, while the held reference is flat (5.862 to 5.870 dB). A first window of
450-1050 ns passed the halves' 5 % check and still read 0.2 dB of
rejection low (42.50 against 42.71 dB), so the window starts at 600 ns:
42.694 dB there, against 42.708 dB at 1.35-1.95 us in the same run and
42.716 dB from the old deck.
