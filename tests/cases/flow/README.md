# tests/cases/flow -- report excerpts for flow/figures.py

Cut from one run of `bash flow/run.sh` (paths in the logs shortened to WORK):

| file | from | kept |
|---|---|---|
| sta_slow.rpt, sta_fast.rpt | sta_slow.rpt, sta_fast.rpt | heading, three max paths (recovery, max delay, clk), two min paths (removal, clk), the closing lines |
| route_clean.log | orfs/logs/.../5_2_route.log | the last two router iterations to the end |
| drc_clean.lyrdb | drc.lyrdb | two of its categories |
| route_drc_empty.rpt | orfs/reports/.../5_route_drc.rpt | (empty: a clean route) |

Derived from those, each report's own sums kept:

| file | change |
|---|---|
| sta_slow_setup_violated.rpt | max delay 20 ns set to 0.1 ns: slack -0.2651 |
| sta_fast_hold_violated.rpt | hold uncertainty 0.05 ns set to 0.3 ns: slack -0.1206 |
| route_dirty.log | 3 router violations left, 2 antenna nets at the last check (5 before) |
| route_drc_3.rpt | the first 3 markers of a router report stopped after its first iteration |
| drc_2.lyrdb | drc_clean.lyrdb with two items |
