# Corner tables of the logic bench

The logic bench runs the logic against the model at the three corners, and these files
hold the model's block tables for it, so that the bench needs no ngspice run. Each file
is written by `python -m farpel.tables --corner CORNER --out FILE` (`make tables`) and
names that command in its `generated_by` key. They were measured on the circuits of this
tree. The model and lane benches never read them: they measure fresh tables at their own
corner on every run. `make model-fit` reads the typical file.
