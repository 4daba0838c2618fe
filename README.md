# saddle-shift

saddle-shift draws level-shifter cells and test structures for the IHP SG13G2 process. Every cell is a full-custom slice on one template, two CoreSite rows high and a whole number of Metal2 pitches wide, generated with gdstk from a table of the kit's rule values. For each cell it writes GDS, a CDL netlist from its xschem schematic and a LEF abstract, and from its own ngspice characterisation of the extracted netlist a Liberty file per family and corner and a Verilog model. The first cells are ls_wm_lh33 and ls_wm_lh12, nine-transistor level shifters from a low supply VDDL to VDDH = 3.3 V and 1.2 V, built on a modified Wilson current mirror. ls_dcvs_lh33 is the conventional DCVS up shifter, drawn as a rival to compare with, ls_hl33 shifts a 3.3 V signal down to VDDL, and iso_lo33 does the same but holds Y low while the 3.3 V domain is switched off (below about 0.6 V of VDDH, see the specification). Each family also has a stack array (stack_lh33, stack_lh12) that puts every slice two high in both vertical orientations, so that the kit's DRC judges the junctions across the shared VSS rail.

## Commands

| command | what it does |
|---|---|
| `make setup` | checks PDK_ROOT and every part of the kit, that xschem, ngspice, signoff, sta, yosys and iverilog are on PATH and that HOME can hold xschem's .xschem folder, first with the system's python3 so that a missing part stops it within a second, then builds `.venv` and prints one line of what it found (`saddle-shift setup`) |
| `make cells` | runs setup, then `saddle-shift build` for every cell and stack array into build/, then writes build/lib/FAMILY_CORNER.lib (`saddle-shift liberty`) and build/verilog/CELL.v (`saddle-shift verilog`) from the family's results. The signoff configurations and the committed views use these family files. `make rebuild` does the same without setup |
| `saddle-shift build [CELL ...] [--out build]` | writes every view of the named cells and stack arrays (default: all of them) into OUT, as the table below shows, and prints a line as each cell is drawn, as each is extracted and as each cell and corner is characterised |
| `make check` | runs setup, then the tests (pytest with one worker a core), rebuilds every cell, runs the template check and `signoff run` on every configuration, and prints `signoff/pending`. It fails when any of these fails. It stops at once when setup fails, and when the rebuild fails it runs neither the template check nor `signoff`, which would judge the views of an earlier build |
| `make gds`, `make schematics`, `make views`, `make extract` | one stage; `CELL=ls_wm_lh33` narrows it to one cell or stack array |
| `make lib` | characterises the extracted netlists at the Liberty corners (`saddle-shift characterise`), then writes build/lib/FAMILY_CORNER.lib (`saddle-shift liberty`) and build/verilog/CELL.v (`saddle-shift verilog`); `CELL=` narrows the characterisation to one slice, and a stack array is refused before anything is extracted. The characterisation prints a line for each cell and corner as it finishes, with the ngspice runs it took and the time from its first run to its last (`ls_wm_lh12 tt: 6 runs, 12.6 s`) |
| `make lib-update` | copies the rebuilt family Liberty files and Verilog models over the committed ones in lib/ and verilog/ |
| `make kit-extract` | extracts the kit's sg13g2_LevelUp with `signoff extract signoff/kit_levelup.toml`, so that `saddle-shift characterise sg13g2_LevelUp` can measure it beside our cells |
| `saddle-shift figures CELL ... [--corner tt] [--slew 0.06] [--load 0.01]` | prints delay, energy per transition and leakage of characterised cells at one grid point as a Markdown table |
| `make template-check` | draws the slices and checks each against the slice template (`saddle-shift check template`); `CELL=` narrows it to one slice, and a stack array is refused before anything is drawn |
| `make rules-check` | compares the rule table with the kit's decks (`saddle-shift rules check`) |
| `make lef-update` | copies the rebuilt LEF abstracts over the committed ones in lef/ |
| `benches/run.sh DECK CORNER NETLIST [vddl=V] [vddh=V] [temp=C] [period=T]` | runs one ngspice bench (a path, or a name in benches/) on a netlist at one corner of its family's limits file, in a folder of its own under build/bench/ (or under `BENCH_OUT` when it is set), and prints its measures |

Both `make cells` and `make check` create the virtual environment `.venv` they need (gdstk, klayout, liberty-parser, numpy, pytest and pytest-xdist from PyPI). A clean clone needs nothing else once PDK_ROOT is set and HOME names a folder where xschem can keep its .xschem folder. The Makefile calls the command line with the clone's own sources. From a shell, run it as `.venv/bin/saddle-shift` (`.venv/bin/saddle-shift --help`), or as `saddle-shift` after `. .venv/bin/activate`. Every command, `make` and `benches/run.sh` run from the project's root, because they read signoff/ and benches/ from there.

`make check` ends with the verdicts of `signoff run`, one for each family, and prints `signoff/pending` last. SIGNOFF PASS means that every check passed, and only that is signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending` with its reason, so `signoff` exits 0 and `make check` passes, but the family is not signed off until the list holds none of its rows. SIGNOFF FAIL is an item that failed and is not listed, and it fails `make check`.

Every `saddle-shift` command checks what it needs before it writes a file, and a command that fails after that removes the files and folders it made, so it leaves no partial output. A missing tool, kit or input, an empty `--out`, or an output folder that cannot be made or written, ends the command with exit 2 and one line on stderr, for example:

```
$ PDK_ROOT=/nonexistent .venv/bin/saddle-shift setup
saddle-shift: PDK_ROOT=/nonexistent is not a folder; it must name the folder that holds ihp-sg13g2
```

A Ctrl-C ends `saddle-shift characterise` and `saddle-shift build` with exit 130 and the line `saddle-shift: stopped by Ctrl-C`. Both kill their ngspice runs first. characterise removes the work folders of the run it was making and keeps the results of earlier runs, and build removes its staging folder.

### saddle-shift build

`saddle-shift build ls_wm_lh12 --out build/` writes these files for a slice. A stack array gets its GDS, its netlist (written from its description, so without a CDL), its LEF and its extracted netlist, because it is not characterised. Its slices' schematics are netlisted into the staging folder beside it, because signoff extracts the array against them.

| file | made by |
|---|---|
| OUT/gds/CELL.gds | the cell's generator |
| OUT/schematic/CELL.spice, OUT/cdl/CELL.cdl | xschem, from schematics/CELL.sch, checked against the cell's recorded domains |
| OUT/lef/CELL.lef | the LEF writer, from the GDS |
| OUT/extracted/CELL.spice | `signoff extract` with the family's configuration in signoff/ |
| OUT/characterise/FAMILY_CORNER/CELL.json | the ngspice harness, at each Liberty corner of the family (tt and ss) |
| OUT/lib/CELL_CORNER.lib | the Liberty writer, one library of this cell for each Liberty corner |
| OUT/verilog/CELL.v | the Verilog writer, from OUT/lib/CELL_tt.lib |

Before it writes anything, build checks the kit, xschem and HOME, ngspice and signoff, that the family's configuration lists the cell, and that OUT, every view folder and every file that the build will replace can be written. A cell named twice is built once. Every file is first written into a staging folder inside OUT, and moved into place only when every named cell has passed every step and the destinations have been checked again. A build that fails or is stopped therefore leaves the views of an earlier build as they were, and never characterises an older netlist. A read-only OUT/verilog, for example, ends the build with exit 2 before any cell is drawn:

```
$ saddle-shift build ls_wm_lh33 --out X
saddle-shift: cannot make or write X/verilog (Permission denied)
```

The domain check reads each schematic netlist as it is written and compares it with the domains that the cell module records for A and Y, which the Liberty writer turns into related power pins. An input on VDDL must gate a thin-oxide PMOS whose source is VDDL, an input on VDDH in the lh33 family may gate only thick-oxide devices, because it swings to 3.3 V, and every PMOS that drives Y must have its source on Y's supply. A mismatch stops `saddle-shift build` and `saddle-shift schematic` with exit 2 and one line that names the devices.

OUT must not be the clone's root or any folder whose lef/, lib/ or verilog/ would be the committed ones, because the build would overwrite the committed views. build, lef, liberty and verilog refuse such an OUT (`--out .` in the clone) with exit 2.

A SIGTERM stops build as a Ctrl-C does, but with exit 143 and the line `saddle-shift: stopped by SIGTERM`. The staging folder's name carries the host and process id of its build (OUT/.build-HOST-PID-*), so the next build into OUT removes a staging folder that a killed build left behind, and never that of a build which is still running.

The family's configuration reads the layouts and schematics at build/gds and build/schematic under the folder that `signoff extract` runs in. build therefore runs it in the staging folder's parent, which holds a link to our signoff/ and the staged files as its build/, so OUT can be any folder. The ngspice run folders and signoff's logs stay in the staging folder and are removed with it, and `saddle-shift characterise CELL` keeps its run folders where a deck is to be looked at. When the extraction of a cell fails, the log that signoff names is copied to OUT/extract-CELL.log first, and the error line names that copy. The copy is kept after the failed build, and the next build that places the cell's views removes it.

The family libraries that `make cells` writes next to these (build/lib/lh12_tt.lib) hold every slice of the family, and only they are committed in lib/.

### PDK_ROOT

PDK_ROOT must be set to the folder that holds the `ihp-sg13g2` kit, and there is no default anywhere. Every `saddle-shift` command, the Makefile targets that call it and `benches/run.sh` stop with exit 2 and one clear line when PDK_ROOT is unset, does not hold the kit, or the kit lacks a file of a part the command needs. The line names the part and the first missing file. Only `.ci/run` sets it (to /opt/pdk) when the CI environment leaves it unset.

| part of the kit | files | needed by |
|---|---|---|
| KLayout tech files | the layer properties sg13g2.lyp and the DRC default rule values sg13g2_tech_default.json | every command |
| DRC rule decks | every deck that the rule table cites, and the pycell library's tech JSON | `rules check` |
| standard-cell LEF | sg13g2_stdcell.lef and sg13g2_tech.lef | `rules check` |
| xschem setup | xschemrc and the lv and hv MOS symbols of sg13g2_pr | `schematic`, `build` |
| ngspice models | the lv and hv MOS corner libraries with the model files they include, and the four OSDI devices | `characterise`, `benches/run.sh` |
| ngspice start-up file | the kit's .spiceinit | `benches/run.sh` |

`saddle-shift setup` checks every part. The lists are `PARTS` in src/saddle_shift/kit.py.

### Benches and their limits file

`benches/run.sh` takes the corner from the limits file of the deck's family. A deck named after a cell or stack array of the package (the longest such name that begins the deck's name, so `ls_hl33_settled.sp` belongs to ls_hl33) runs at the corners of that cell's family, `signoff/lh12.limits.toml` or `signoff/lh33.limits.toml`. `BENCH_LIMITS` can name another limits file, whose file name must begin with the family (`lh12.` or `lh12_`, `lh33.` or `lh33_`), and a file of the other family than the deck's is refused. run.sh reads the cell registry with the clone's `.venv` (`make venv`), and exits 2 when it cannot. The study decks (benches/study_*.sp) and decks of any other name belong to no family, so they run only with `BENCH_LIMITS` set, for example:

```
BENCH_LIMITS=signoff/lh12.limits.toml benches/run.sh study_lv_length.sp tt build/schematic/ls_wm_lh12.spice
```

### Not built yet

These commands are planned and not built yet. What each waits for stands in its row of `signoff/pending`.

| command | row in signoff/pending |
|---|---|
| `saddle-shift sweep` | `plan:command:sweep` |
| `saddle-shift ro` | `plan:command:ro` |
| `saddle-shift chain` | `plan:command:chain` |
| `saddle-shift die` | `plan:command:die` |
| `make corners` | `plan:command:corners` |

## Tools

saddle-shift uses the tools where they lie on the machine and copies none of their files.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: drc, lvs, pex, lef, original, logic, liberty, arcs, spec, rebuilt and the faults group, and `signoff extract` for the extracted netlists. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. What is not met yet stands in `signoff/pending` |
| the IHP SG13G2 kit under `$PDK_ROOT` | rule decks, layer map, device symbols and models |
| xschem | netlists the schematics in schematics/ with the kit's xschemrc |
| ngspice | the characterisation harness and the simulation benches in benches/ |
| OpenSTA (`sta`), Yosys | the tests read the written Liberty files with both |
| Icarus Verilog (`iverilog`) | the tests compile the written Verilog models |
| Magic, Netgen, KLayout | run by `signoff` for extraction, LVS and DRC |

## Layout of the repository

| path | holds |
|---|---|
| src/saddle_shift/ | rule table, slice template, device generators, cells, stack arrays (structures/), the template check and the rule check against the kit (check/), the ngspice runner (spice/) and characterisation harness (characterise/), views and the command line |
| schematics/ | xschem schematics and symbols, written apart from the layout |
| benches/ | ngspice testbenches and study decks |
| signoff/ | one configuration and limits file for each family (lh12, lh33), and the pending list |
| lef/, lib/, verilog/ | committed LEF abstracts, Liberty files and Verilog models, compared with the rebuilt ones by `signoff` |
| doc/ | specification, design review table and CI budget |
| reports/ | short reports of bench runs, each naming the command and the layout that made it |
| tests/ | pytest tests, tests/cases/ (inputs we wrote), tests/faults/ (deliberate test bugs) |
