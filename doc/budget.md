# CI budget

CI must end within 60 minutes, and a later machine may have 2 cores instead of 8, so the parts of `make check` must add up to at most 15 minutes of wall time on 8 cores. The table gives each part with its run count and its measured time, on this 8-core machine and limited to two of its cores with `taskset -c 0,1`.

pytest runs with pytest-xdist, one worker a core (`-n auto --dist loadgroup`). Every test has a HOME and run folders of its own, and the tests that share a costly fixture (the domain-off run of iso_lo33, the second-source decks, the build of one cell in tests/test_cli.py) are sent to one worker, so that the fixture is computed once.

The `.ci/run`, pytest and group rows are from whole runs in a fresh clone with an empty HOME and `CI=true`, on this 8-core machine: commit 30cd73f on 8 cores and commit 964680c under `taskset -c 0,1`, which differ only in the design review table. The `signoff run signoff/lh33.toml` row was run alone in the same clone at 30cd73f on an idle machine, and its fault time was read from the file times of the fault's run folder. The rebuild and characterisation rows were run at f7f84e2, before iso_lo33 was added, and were not run again.

| part | runs | 8 cores | 2 cores |
|---|---|---|---|
| pytest | 1340 tests, one worker a core | 3 min 20 s | 9 min 3 s |
| `make rebuild` (`saddle-shift build` of 4 cells and 2 stack arrays, with `signoff extract` and the characterisation, then `saddle-shift liberty` and `saddle-shift verilog`), at f7f84e2 | 53 ngspice runs for 8 cell and corner pairs | 29 s | 1 min 14 s |
| characterisation, one cell at one corner, as printed by build (time from the start of the build's pool), at f7f84e2 | 6 ngspice runs, 11 for ls_wm_lh12 at ss, for 10 cell and corner pairs | 4.1 s to 28 s | 20 s to 71 s |
| `signoff run signoff/lh12.toml`, its spec and faults groups | 14 spec items, 1 fault | 21 s and 14 s | 47 s and 30 s |
| `signoff run signoff/lh33.toml`, whole, alone | 5 layouts, 7 corners, 10 faults | 5 min 0 s | |
| of which the spec, logic and arcs groups, in CI | 55 spec items, 38 logic items, 96 arcs | 2 min 6 s, 59 s and 44 s | 3 min 27 s, 2 min 22 s and 2 min 15 s |
| of which the faults group, in CI and alone | 10 faults | 4 min 42 s and 3 min 30 s | 4 min 10 s |
| of which the fault stack_lh33_bits_swapped, alone | the stack bench of sixteen shifters at 7 corners, two corners at a time, on a fault copy | 3 min 23 s | |
| `.ci/run`, whole, with `apt-get` and the virtual environment from PyPI | 1 | 12 min 30 s | 20 min 52 s |

The same `.ci/run` at commit ce8a892, before pytest ran in parallel, took 19 min 39 s on 8 cores and 26 min 56 s under `taskset -c 0,1` on this machine today, of which pytest took 11 min 34 s and 11 min 37 s for 1088 tests run one at a time. The previous record of that commit, from another session's machine, was 11 min 48 s with 7 min 4 s of pytest, and at ff5780c under `taskset -c 0,1` 13 min 55 s with 6 min 31 s of pytest. Both runs of ce8a892 ended with exit 2 only because its copies of the limits files predate the locked target rows, and its times are those of a whole run.

The groups of one `signoff run` overlap, so its whole time is less than the sum of its groups, and the characterisation times of one build overlap too, because every cell and corner shares one pool of ngspice runs. The longest part of `signoff run signoff/lh33.toml` is the fault stack_lh33_bits_swapped, whose stack bench of sixteen shifters runs at seven corners, two at a time, in about 30 s each. The repairs of the fourth review added 252 tests (the build's safety, the result files, run.sh's settings and signals, the static decks on stand-ins and the domain check), many of which run ngspice, xschem or a build. CI uses about 12 and a half of its 15 minutes on 8 cores and 21 of its 60 minutes on 2 cores.

iso_lo33 added about 3 minutes to pytest. Its domain-off bench takes about 33 s a corner on one core, because its DC sweeps step by 0.2 mV, and pytest runs it once on the schematic, with its second-source deck and the study deck. The unit tests of the bench's script write and read whole sweeps, about 1 s each for 88 cases. In `signoff run` the bench runs at tt and ss, and the fault iso_clamp_on_vddl runs it again on a fault copy of the project. At commit 45ca300, with two cells, the whole run took 3 min 16 s and 4 min 51 s, and at f7f84e2, with four, 7 min 55 s and 10 min 38 s.
