# Margin scan height against the model

The margin_scan_height_agreement row held the scan against the model's eye with a rule that a wrong scan could pass. An end at code 0 or 63 in either the scan or the model was left out, a row where the model had no band was counted as clipped, and each difference was divided by the model's whole opening at that row. A scan whose every lower end read 0, or every upper end 63, therefore had nothing left to compare, and a trim axis shifted by two codes was diluted by openings many codes wide (the Design review, DR29). Weighing each end by its distance from the trained threshold instead made the figure depend on the phase grid, because at ff a flank crosses more than 10 codes a phase step (DR35).

The comparison (farpel/scan.py, compare) now judges the signed difference of each end in codes. The model's end is where the comparator's own threshold table crosses the edge of the model's opening, moved inward by half a code of rounding and by the comparator's resolution. The two ends of a row are averaged, so that rounding cancels and a common shift remains, and the mean size of that average is taken against 5 codes. An end is left out only where the scan and the model both sit at the same range edge, and a searched row where only one of the two has a band is a miss by the whole band. The datasheet, section Margin scan, gives the definition.

On the committed corner tables, with lane 1's comparators 8 trim steps off either way and the scans recorded by scripts/record_scans.py on 7b9335b, tests/test_scan.py gave the figures below at 189fc38 (`.venv/bin/python -m pytest -q -s tests/test_scan.py`). They come from the model, not from the schematic. Each range gives the lower of the even and odd comparators, then the higher.

| scan | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_0c |
|---|---|---|---|
| every lower end at 0 | 101.9 to 268.5 % | 90.1 to 257.3 % | 68.1 to 270.5 % |
| every upper end at 63 | 96.0 to 268.1 % | 76.0 to 267.3 % | 57.7 to 177.3 % |
| trim axis two codes up | 39.2 to 40.2 % | 38.5 to 41.1 % | 38.3 to 39.6 % |
| trim axis two codes down | 39.5 to 40.7 % | 38.1 to 41.7 % | 39.1 to 40.3 % |
| trim axis reversed | 264.2 to 276.8 % | 265.0 to 289.0 % | 181.1 to 287.0 % |
| faultless, every edge moved by a random part of a code (6 seeds), worst | 6.4 % | 4.8 % | 7.1 % |
| the logic's own scans, even / odd | 2.8 / 3.7 % | 5.6 / 6.7 % | 5.3 / 2.7 % |

A stuck end reads less on the comparator whose trim lies nearer that edge, because its ends have less far to move (the even trim trains near code 23 and the odd one near code 38).

## Reference eye of other data

The first version of the fix still took the model's eye from its own PRBS7 line-up of the eight lanes, each lane 16 bits further along the sequence than the one before. The logic's generators line the lanes up differently, and crosstalk moves lane 1's band ends by up to 4.4 codes with the data that the neighbouring lanes send alongside. Against that eye the logic's own scans read 20.9 to 32.4 % at tt, 20.6 to 29.7 % at ss and 44.1 to 57.7 % at ff, so a correct scan failed the row. The eye is now taken on the words that every lane sent during the scans (model_eye's words argument), and the same scans read 2.7 to 6.7 %. These figures come from farpel.scan.compare of the scans in tests/cases/scans against model_eye with and without the recorded words, on 189fc38 (model).

## Odd comparator

Every bench scanned the even comparator only, so a trim axis reversed on the odd side passed the margin_scan case (DR30). The case and the model bench now scan both comparators of lane 1, the odd one with an offset of 8 trim steps the other way. The planted fault scan_trim_reversed_odd (tests/faults/scan_trim_reversed_odd.patch) reverses the odd trim during a scan. On a copy of cd557c5 with that patch, `.venv/bin/python -m farpel.logic_bench --case margin_scan --jobs 1` failed the case with the odd comparator's height error at 252.9 % (model), while the even comparator passed.
