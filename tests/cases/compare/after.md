<!-- results table: written by doc/datasheet_table.py, do not edit by hand -->
| Row | Source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Eye height (`eye_height`) | transistors | ≥ 50 | 190 | 224 | 171 |
| Lock time (`lock_time`) | model | ≤ 60 | 42.35 | 38.3 | 36.0 |
| Energy (`energy`) | transistors | ≤ 40 | 16.3 |  |  |
| Scan \| height (`scan_height`) | model | ≤ 1 | 19.4 | 18.8 | 24.9 |
| New row (`new_row`) | model | ≤ 1 | 0.5 |  |  |
<!-- end of results table -->
