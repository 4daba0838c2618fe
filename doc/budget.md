# CI budget

CI must end within 60 minutes, and a later machine may have 2 cores instead of 8, so the parts of `make check` must add up to at most 15 minutes of wall time on 8 cores. The table gives each part with its run count and its measured time. All times come from a fresh clone of commit 3e2869c on this 8-core machine. The `.ci/run` row is one whole run with an empty HOME and `CI=true`, and the pytest, drc and faults rows are the times that run printed. The other 8-core rows were run one at a time in the same clone afterwards (`make gds schematics views`, `make extract`, `make template-check`, `signoff run` on each configuration). The 2-core column is one run of `taskset -c 0,1 make check` in that clone, with its signoff check times as printed.

| part | runs | 8 cores | 2 cores |
|---|---|---|---|
| pytest | 269 tests | 1 min 30 s | 1 min 26 s |
| `make gds`, `make schematics`, `make views` | 2 cells, 2 stack arrays | 2 s | |
| `make extract` (`signoff extract`) | 2 cells, 2 stack arrays | 6 s | |
| `make template-check` | 2 slices | 1 s | |
| `signoff run`, drc | 2 layouts a configuration | 15 s each | 20 s and 24 s |
| `signoff run`, lvs, pex, lef, original, rebuilt | 2 layouts a configuration | 2 s each | |
| `signoff run`, faults | 6 faults | 34 s | 38 s |
| `signoff run signoff/lh12.toml`, whole | 1 | 14 s | |
| `signoff run signoff/lh33.toml`, whole | 1 | 46 s | |
| `.ci/run`, whole, with `apt-get` and the virtual environment from PyPI | 1 | 3 min 11 s | |
| `make check`, whole, with the virtual environment already made | 1 | | 2 min 58 s |

Blank cells were not measured apart. pytest grew from 46 s to 1 min 30 s, of which about 55 s are the lh12 bench tests (two 30 us step runs side by side and two settled-state runs). The faults group took 84 s in one run in the working folder of the same commit, against 34 s in the fresh clone, and the cause of the difference was not looked into. The whole of CI still uses about 3 of its 15 minutes.
