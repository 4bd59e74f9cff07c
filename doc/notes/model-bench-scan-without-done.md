# Model bench stopped by a wake-up that did not end in done

With the margin scan added, the model bench raised an error when its wake-up ended without done, because no scan could follow. The sign-off run of a1635f1 showed it: the term_outputs_swapped fault, which is meant to fail lanes_trained, stopped the model bench at tt and ss with exit code 1, so lanes_trained printed nothing and the fault counted as not caught. A bench must print the rows that it measured even when a later part cannot run. The wake-up runner now returns no scan in that case, and the model bench prints the wake-up's figures and leaves the scan figures out, so the margin-scan rows fail for want of a figure while lanes_trained reads 0. tests/test_bench.py holds the case.
