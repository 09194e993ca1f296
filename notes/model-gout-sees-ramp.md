# Model passband gain 0.65 % above the DC balance with gout

Symptom: on tests/cases/model_typical.json the model's passband gain came out
1.5527 V/V against 1.5427 V/V from the DC balance I_d = vd/Req with
I_d = Gm vid - gout/2 vd (0.65 % high), in the first form of
`python3 -m pytest -v tests/test_model_typical.py -k gain_known` (model, no
transistors). With gout set to zero the two agreed to 1e-6.

Cause: n1 is not constant at DC. Each arriving capacitor pulls the node down by
2 Cr/(C1 + Cr) of its end value (15.5 % here) and the current ramps it back
over the phase. The rotating capacitors carry the end value, but gout acts on
the mean of the ramp, about (1 - Cr/(C1 + Cr)) of it, so the loss is smaller
than the DC balance assumes. The model was right and the expected answer was
not.

Fix: the tests take the mean. On an ideal ring (tests/test_model.py,
test_dc_gain_with_output_conductance, 20 uS) the model then agrees within
3e-4, where the end-value formula would be 2.5 % off. On the typical file the
switch gap (0.3 ns, before sharing) leaves 7e-4. The quasi-static reference
of the sink-tail test uses the same mean (Req_eff = Req (1 - Cr/(C1 + Cr))).
