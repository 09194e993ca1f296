# Tests: two copies of benches/wave.py in one pytest run

Symptom: `python3 -m pytest -q tests` failed seven cases of
tests/test_post.py ("wave.PostError: no input edge ..." raised, yet
pytest.raises(wave.PostError) did not catch it), while that file alone
passed.

Cause: benches/agree_bench.py imported step_post and wave at module level.
tests/test_model_bench.py, collected first, so loaded step_post with one
wave module; tests/test_post.py then drops "wave" from sys.modules (the
standard library has a module of that name) and imports it afresh, so
step_post raised the first copy's PostError.

Fix: agree_bench.py imports step_post and wave inside the function that
reads the step. The whole folder then passes (210 tests).
