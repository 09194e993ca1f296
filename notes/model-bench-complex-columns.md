# Model bench: input pole read from real parts only

Symptom: the first `signoff sim signoff/bierot.toml model --corner tt`
printed input_pole_mhz = 16.2, where gm_dr1 gives 24.7 MHz at tt.

Cause: ngspice's wrdata writes a complex vector as two columns, real and
imaginary, and prints its name over both. The reader took the header's
names one to a column, so it read the real part as the whole response.

Fix: benches/model_bench.py read_table joins two adjacent columns of the
same name into one complex vector, and tests/test_model_bench.py holds a
complex case. The pole then reads 24.76 MHz at tt.
