# Corner tables of the logic bench

The logic bench runs the logic against the model at the three corners, and these files
hold the model's block tables for it, so that the bench needs no ngspice run. Each file
is written by `python -m farpel.tables --corner CORNER --out FILE` (`make tables`) and
names that command in its `generated_by` key.

These tables were measured while tx_pwm, tx_mux2 and rx_sdelay were still being revised,
so they do not describe the circuits in this tree exactly. They serve as test inputs of
the logic. The model and lane benches never read them: they measure fresh tables at
their own corner on every run.

complement_fit_runs_tt.json holds the complement widths and Delta that the pwm
measurement gave for the tx_pwm and tx_mux2 revision of the two lane runs behind the
model fit at tt. scripts/plot_model_fit.py reads it.
