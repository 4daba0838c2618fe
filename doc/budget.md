# CI budget

CI must end within 60 minutes, and a later machine may have 2 cores instead of 8, so the parts of `make check` must add up to at most 15 minutes of wall time on 8 cores. The table gives each part with its run count and its measured time on this 8-core machine. The `.ci/run` row is one whole run of commit 91db723 in a fresh clone with an empty HOME and `CI=true`, and the pytest and `signoff run` rows are the times that run printed. The characterisation rows were run one at a time in the working folder of commit 5f7e7ba (`saddle-shift characterise`, and single cell and corner runs of the harness). The other rows and the 2-core column come from the measurements of commit 3e2869c and were not run again, except the characterisation under `taskset -c 0,1`.

| part | runs | 8 cores | 2 cores |
|---|---|---|---|
| pytest | 415 tests | 2 min 43 s | |
| `make gds`, `make schematics`, `make views` | 2 cells, 2 stack arrays | 2 s | |
| `make extract` (`signoff extract`) | 2 cells, 2 stack arrays | 6 s | |
| characterisation, one cell at one corner | 11 ngspice runs (5 slews, one leakage run), 12 runs for ls_wm_lh12 at ss | 6.5 s to 7.1 s, 13.6 s for ls_wm_lh12 at ss | |
| `make lib`, characterisation of both cells at tt and ss | 4 cell and corner pairs, 46 ngspice runs | 25 s | 66 s |
| `make lib`, Liberty and Verilog | 4 Liberty files, 2 Verilog models | 1 s | |
| `make template-check` | 2 slices | 1 s | |
| `signoff run`, drc | 2 layouts a configuration | 21 s and 23 s | |
| `signoff run`, logic, arcs and spec | 2 cells, 2 benches a configuration | 4 s to 25 s each | |
| `signoff run`, faults | 1 fault in lh12, 8 in lh33 | 17 s and 91 s | |
| `.ci/run`, whole, with `apt-get` and the virtual environment from PyPI | 1 | 7 min 3 s | |

Blank cells were not measured. The groups of one `signoff run` overlap, so its whole time is less than the sum of its rows. pytest grew from 1 min 30 s to 2 min 43 s with the tests of the harness, the views and the second-source comparison, which were not timed apart. The whole of CI uses about 7 of its 15 minutes on 8 cores. At commit 3e2869c, `taskset -c 0,1 make check` took 2 min 58 s, and the characterisation adds about 66 s on two cores, so CI stays far inside 60 minutes there too, although it was not run on two cores again.
