# CI budget

CI must end within 60 minutes, and a later machine may have 2 cores instead of 8, so the parts of `make check` must add up to at most 15 minutes of wall time on 8 cores. The table gives each part with its run count and its measured time. The 8-core times were measured on a fresh clone of commit 9234cd3 with each stage run on its own (`make venv`, `pytest`, `make gds`, `make schematics`, `make views`, `make extract`, `signoff run signoff/lh33.toml`). The `signoff` check times are the ones it prints.

| part | runs | 8 cores | 2 cores |
|---|---|---|---|
| virtual environment (`make venv`, from PyPI) | 1 | 15 s | |
| pytest | 147 tests | 3 s | 3 s |
| `make gds`, `make schematics`, `make views` | 1 cell | 1 s | |
| `make extract` (`signoff extract`) | 1 cell | 2 s | |
| `signoff run signoff/lh33.toml`, drc | 1 cell | 6 s | 12 s |
| `signoff run signoff/lh33.toml`, lvs, pex, lef, original, rebuilt | 1 cell | 2 s | 2 s |
| `signoff run signoff/lh33.toml`, faults | 2 faults | 8 s | 15 s |
| `signoff run signoff/lh33.toml`, whole | 1 | 15 s | |
| `make check`, whole, from a fresh clone | 1 | 36 s (with `apt-get`, in `.ci/run`) | 48 s |

The 2-core column comes from `taskset -c 0,1 make check` on a fresh clone of the same commit (48 s in all, the virtual environment included). Blank cells were not measured apart in that run. The whole of CI now uses well under a minute of the 15.
