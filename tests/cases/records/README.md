# tests/cases/records -- inputs for tests/test_records.py

| file | from |
|---|---|
| tt_params.txt | the model bench's parameter set at tt (`model_params.txt`, written by benches/model.sh through `signoff sim signoff/wetgap.toml model --corner tt`, run folder build/runs/model-tt, 2026-12-26 03:13 UTC, the model with op1's offset to VREF to second order, the run whose model_match row was met), copied unchanged; a generated file, kept fixed here so that the tests do not follow a new fit |

The tests make every other table they need themselves, in build/records-tests/.
