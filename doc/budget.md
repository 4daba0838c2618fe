# CI budget

CI must end within 60 minutes, and a later machine may have 2 cores instead of 8, so the parts of `make check` must add up to at most 15 minutes of wall time on 8 cores. The table gives each part with its run count and its measured time, on this 8-core machine and limited to two of its cores with `taskset -c 0,1`.

The `.ci/run` row is one whole run of commit f7f84e2 in a fresh clone with an empty HOME and `CI=true`, once on 8 cores and once under `taskset -c 0,1`, and the pytest and characterisation rows are what each of those runs printed. The other rows were run one at a time in the working folder of the same commit, after a whole `make check`.

| part | runs | 8 cores | 2 cores |
|---|---|---|---|
| pytest | 934 tests, one at a time | 4 min 8 s | 4 min 8 s |
| `make rebuild` (`saddle-shift build` of 4 cells and 2 stack arrays, with `signoff extract` and the characterisation, then `saddle-shift liberty` and `saddle-shift verilog`) | 53 ngspice runs for 8 cell and corner pairs | 29 s | 1 min 14 s |
| characterisation, one cell at one corner, as printed by build | 6 ngspice runs, 11 for ls_wm_lh12 at ss | 3.3 s to 24 s | 8.9 s to 63 s |
| `signoff run signoff/lh12.toml`, whole | 2 layouts, 7 corners, 1 fault | 22 s | 1 min 2 s |
| `signoff run signoff/lh33.toml`, whole | 4 layouts, 7 corners, 8 faults | 2 min 47 s | 3 min 38 s |
| of which the faults group | 1 fault in lh12, 8 in lh33 | 9 s and 2 min 17 s | 26 s and 2 min 20 s |
| of which the fault stack_lh33_bits_swapped | the stack bench of twelve shifters at 7 corners on a fault copy | 1 min 40 s | |
| `.ci/run`, whole, with `apt-get` and the virtual environment from PyPI | 1 | 7 min 55 s | 10 min 38 s |

The groups of one `signoff run` overlap, so its whole time is less than the sum of its groups, and the characterisation times of one build overlap too, because every cell and corner shares one pool of ngspice runs. pytest runs its tests one at a time, so it takes the same time on 2 cores as on 8, and it is now the largest part. CI uses about 8 of its 15 minutes on 8 cores and 11 of its 60 minutes on 2 cores. At commit 45ca300, with two cells, the whole run took 3 min 16 s and 4 min 51 s. Most of the growth is in pytest (695 tests in 1 min 33 s then), whose new bench tests each run ngspice on a stand-in or schematic netlist, and in the lh33 faults group, whose stack fault now simulates twelve shifters.
