# CI budget

CI must end within 60 minutes, and a later machine may have 2 cores instead of 8, so the parts of `make check` must add up to at most 15 minutes of wall time on 8 cores. The table gives each part with its run count and its measured time. All times come from fresh clones of commit 5607cf8. The 8-core column is one stage at a time (`pytest`, `make gds`, `make schematics`, `make views`, `make extract`, `signoff run signoff/lh33.toml`) after `.ci/run` had made the virtual environment. The 2-core column is one run of `taskset -c 0,1 make check`. The `signoff` check times are the ones it prints.

| part | runs | 8 cores | 2 cores |
|---|---|---|---|
| pytest | 154 tests | 4 s | 4 s |
| `make gds`, `make schematics`, `make views` | 1 cell | 1 s | |
| `make extract` (`signoff extract`) | 1 cell | 2 s | |
| `signoff run`, drc | 1 cell | 5 s | 9 s |
| `signoff run`, lvs, pex, lef, original, rebuilt | 1 cell | 1 s | 2 s |
| `signoff run`, faults | 2 faults | 6 s | 14 s |
| `signoff run signoff/lh33.toml`, whole | 1 | 13 s | |
| `.ci/run`, whole, with `apt-get` and the virtual environment from PyPI | 1 | 35 s | |
| `make check`, whole, with the virtual environment from PyPI | 1 | | 42 s |

Blank cells were not measured apart. The whole of CI now uses well under one of its 15 minutes.
