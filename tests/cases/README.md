# Test inputs written for this project

model_typical.json is generated: `python3 tests/test_model_typical.py` writes
it from the analytic curves in that file. The flow_reports/ excerpts are typed
in the form of the OpenROAD flow's reports.
