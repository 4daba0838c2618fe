# CI budget

CI must end within 60 minutes, and a later machine may have 2 cores instead of 8, so the parts of `make check` must add up to at most 15 minutes of wall time on 8 cores. The table gives each part with its run count and its measured time. All times come from fresh clones of commit 2f95c55. The 8-core column is one stage at a time (`pytest`, `make gds`, `make schematics`, `make views`, `make extract`, `signoff run signoff/lh33.toml`) after `.ci/run` had made the virtual environment, and the `.ci/run` row is one whole run with an empty HOME. The 2-core column is one run of `taskset -c 0,1 make check`. The `signoff` check times are the ones it prints.

| part | runs | 8 cores | 2 cores |
|---|---|---|---|
| pytest | 218 tests | 46 s | 47 s |
| `make gds`, `make schematics`, `make views` | 1 cell | 3 s | |
| `make extract` (`signoff extract`) | 1 cell | 4 s | |
| `signoff run`, drc | 1 cell | 14 s | 23 s |
| `signoff run`, lvs, pex, lef, original, rebuilt | 1 cell | 2 s | 2 s |
| `signoff run`, faults | 2 faults | 18 s | 34 s |
| `signoff run signoff/lh33.toml`, whole | 1 | 34 s | |
| `.ci/run`, whole, with `apt-get` and the virtual environment from PyPI | 1 | 2 min 1 s | |
| `make check`, whole, with the virtual environment from PyPI | 1 | | 2 min 22 s |

Blank cells were not measured apart. pytest grew from 4 s to 46 s with the bench, command and Makefile tests, most of it in the settled-state bench tests (three ngspice runs of about 6 s each). The whole of CI still uses about 2 of its 15 minutes.
