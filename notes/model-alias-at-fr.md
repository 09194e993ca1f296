# An input at exactly fr gives almost no DC output

Symptom: an input at exactly fr was expected to reach the output at DC with
only the input pole's and an integration sinc's attenuation. The model gives
zero (under 1e-9 of the passband) with gout = 0, and -68.3 dB against the
passband with the typical 7 uS a side (-62.2 dB with 14 uS), in
`python3 -m pytest -v -s tests/test_model.py -k alias_at_exactly_fr` (model,
typical capacitances, 25 MHz pole).

Cause: n1 integrates the transconductor's current through the whole phase,
with the switch gap included, and the rotating capacitor takes the node's
voltage only at the end of the phase. Over one whole phase a tone at fr
carries no charge, so the sinc of the integration has its null exactly there.
What remains is gout acting on the node's ripple within the phase.

Fix: none needed in the model. The aliasing tests check the closed form
instead: with gout = 0 an input at k fr + f gives f/(k fr + f) of what f gives,
times the input pole's ratio (for example -60.4 dB at k = 1, f = 1 MHz), and
at exactly fr the DC output grows in proportion to gout.
