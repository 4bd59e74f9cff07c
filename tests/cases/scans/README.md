# Recorded margin scans

These files hold the margin scans of lane 1's even and odd comparators that the logic made in Icarus at each corner, after the wake-up that the model bench runs (seed 1, the even comparator offset by 8 trim steps and the odd one by -8). They were written by `python scripts/record_scans.py` on 7b9335b, which runs the wake-up and both scans on the committed corner tables in tests/cases/tables, and each file names its command in `generated_by` and its commit in `source_commit`. Besides the scans, a file keeps the lane parameters, the trained codes and the words that every lane sent during the scans, so that tests/test_scan.py can rebuild the model's eye without Icarus. `tables_digest` must match the `source_digest` of the corner table, and the tests fail when it does not. Run the script again after a change to the logic, the model or the corner tables.
