# CI budget

CI must end within 60 minutes, and a later machine may have 2 cores instead of 8, so the parts of `make check` must add up to at most 15 minutes of wall time on 8 cores. The table gives each part with its run count and its measured time, on this 8-core machine and limited to two of its cores with `taskset -c 0,1`.

The `.ci/run` row is one whole run of commit 45ca300 in a fresh clone with an empty HOME and `CI=true`, once on 8 cores and once under `taskset -c 0,1`, and the pytest row is the time that each of those runs printed. The other rows were run one at a time in the working folder of the same commit, after a whole `make check`.

| part | runs | 8 cores | 2 cores |
|---|---|---|---|
| pytest | 695 tests | 1 min 33 s | 1 min 52 s |
| `make rebuild` (`saddle-shift build` of 2 cells and 2 stack arrays, with `signoff extract` and the characterisation, then `saddle-shift liberty` and `saddle-shift verilog`) | 29 ngspice runs for 4 cell and corner pairs | 14 s | 33 s |
| characterisation, one cell at one corner, as printed by build | 6 ngspice runs, 11 for ls_wm_lh12 at ss | 2.7 s to 9.5 s | 12 s to 29 s |
| `signoff run signoff/lh12.toml`, whole | 2 layouts, 7 corners, 1 fault | 14 s | 39 s |
| `signoff run signoff/lh33.toml`, whole | 2 layouts, 7 corners, 8 faults | 45 s | 1 min 16 s |
| of which the faults group | 1 fault in lh12, 8 in lh33 | 6 s and 36 s | 16 s and 52 s |
| `.ci/run`, whole, with `apt-get` and the virtual environment from PyPI | 1 | 3 min 16 s | 4 min 51 s |

The groups of one `signoff run` overlap, so its whole time is less than the sum of its groups, and the characterisation times of one build overlap too, because every cell and corner shares one pool of ngspice runs. CI uses about 3 of its 15 minutes on 8 cores and 5 of its 60 minutes on 2 cores.
