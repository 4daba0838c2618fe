# saddle-shift

saddle-shift draws level-shifter cells and test structures for the IHP SG13G2 process. Every cell is a full-custom slice on one template, two CoreSite rows high and a whole number of Metal2 pitches wide, generated with gdstk from a table of the kit's rule values. For each cell it writes GDS, a CDL netlist from its xschem schematic, and a LEF abstract; Liberty per corner and Verilog come with characterisation. The first cell is ls_wm_lh33, a nine-transistor level shifter from a low supply VDDL to VDDH = 3.3 V built on a modified Wilson current mirror.

## Commands

| command | what it does |
|---|---|
| `make cells` | draws every cell, netlists the schematics, writes the LEF abstracts into build/ and extracts each layout with `signoff extract` |
| `make check` | runs the tests, rebuilds every cell, runs `signoff run` on every configuration and prints `signoff/pending`; it fails when any of these fails |
| `make gds`, `make schematics`, `make views`, `make extract` | one stage; `CELL=ls_wm_lh33` narrows it to one cell |
| `make rules-check` | compares the rule table with the kit's decks (`saddle-shift rules check`) |
| `make lef-update` | copies the rebuilt LEF abstracts over the committed ones in lef/ |
| `benches/run.sh DECK CORNER NETLIST` | runs one ngspice bench of benches/ on a netlist at one corner (tt, ss, sf_cold, sf_hot) in a folder of its own and prints its measures |

Both `make cells` and `make check` create the virtual environment `.venv` they need (gdstk, klayout, numpy and pytest from PyPI), so a clean clone needs no other step. The command line is `saddle-shift` (`saddle-shift --help`); the Makefile calls it with the clone's own sources.

## Tools

saddle-shift uses the tools where they lie on the machine and copies none of their files.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: drc, lvs, pex, lef, original and the faults group, and `signoff extract` for the extracted netlists. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. What is not met yet stands in `signoff/pending` |
| the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) | rule decks, layer map, device symbols and models |
| xschem | netlists the schematics in schematics/ with the kit's xschemrc |
| ngspice | simulation benches in benches/ |
| Magic, Netgen, KLayout | run by `signoff` for extraction, LVS and DRC |

## Layout of the repository

| path | holds |
|---|---|
| src/saddle_shift/ | rule table, slice template, device generators, cells, views and the command line |
| schematics/ | xschem schematics and symbols, written apart from the layout |
| benches/ | ngspice decks |
| signoff/ | one configuration and limits file for each family, and the pending list |
| lef/ | committed LEF abstracts, compared with the rebuilt ones by `signoff` |
| docs/ | specification, review table and CI budget |
| tests/ | pytest tests, tests/cases/ (inputs we wrote), tests/faults/ (deliberate test bugs) |
