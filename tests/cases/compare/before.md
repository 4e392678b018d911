# Datasheet

<!-- results table: written by doc/datasheet_table.py, do not edit by hand -->
| Row | Source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Eye height (`eye_height`) | transistors | ≥ 50 | 189 | 224 | 190 |
| Lock time (`lock_time`) | model | ≤ 60 | 38.5 | 38.3 | 36.0 |
| Energy (`energy`) | transistors | ≤ 40 | 16.3 |  |  |
| Scan \| height (`scan_height`) | model | ≤ 1 | 19.4 | not measured | 24.9 |
<!-- end of results table -->
