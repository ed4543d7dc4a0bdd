# tests/cases/datasheet -- a small signoff run for doc/datasheet_tables.py

Written for tests/test_datasheet_tables.py, with figures of round values:

| file | holds |
|---|---|
| config.toml, limits.toml | three corners; rows at every corner, at tt alone, at two corners, with a point (tc at vdd=1.2), over mismatch samples, and one awaited (model_match) |
| values.csv | the rows' figures as signoff writes them; model_match, vref_sigma and vref_sigma_uncal have none |
| datasheet.md | the two marker pairs with text around them |
| mc/tt_sample_1..4 | VREF before (vref_uncal) and after (vref) calibration and the code: 620/600 mV at 36, 610/605 mV at 34 (from a rerun: tran_run_stopped.log), 590/610 mV at 28; sample 4 gave no figure |
