# Corner tables of the logic bench

The logic bench runs the logic against the model at the three corners, and these files
hold the model's block tables for it, so that the bench needs no ngspice run. Each file
is written by `python -m farpel.tables --corner CORNER --out FILE` (`make tables`) and
names that command in its `generated_by` key. Its `source_digest` key is a digest of the
circuits, the route, the measuring code that the tables import and the corner header with
its model card (farpel/digest.py), and tests/test_table_digest.py fails with the command to
run when a file no longer matches the tree. The model and lane benches never read them: they measure fresh tables at their own
corner on every run. Outside the sign-off, `make model-fit` reads the typical file.
