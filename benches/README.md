# Benches

Every deck here is a plain ngspice deck that instantiates a cell by name. The decks come in two kinds, which differ in what they include.

The signoff benches (the `_static` and `_logic` decks) feed the cell from `{vdd}` and `{vddl}` and print their figures as `name = value`. `signoff run` supplies the models, the temperature and the extracted netlist, and judges the figures against the spec rows of its configuration at every corner of the family. iso_lo33_off.sp is one of them too, but it prints nothing itself. It writes its sweeps with `wrdata` into its run folder, and `benches/iso_lo33_off.py`, which its bench names as `post`, reads them from `$SIGNOFF_DIR` and prints the figures. Its rows are judged at tt and ss only. ls_hl33_levels.sp and iso_lo33_levels.sp work the same way: each writes a DC sweep of A up and down, and `benches/input_levels.py CELL LIBERTY` judges it against the input levels of A and the output levels of Y that the family's Liberty of the corner declares, so their rows too are judged at tt and ss. Both post scripts read the wrdata files with `benches/sweep_files.py`, which refuses a missing, empty, short or garbled file and a sweep off its range or step.

The other decks include `corner.spice` and `dut.spice`, which `benches/run.sh DECK CORNER NETLIST` writes into a run folder of its own under build/bench. A deck named after a cell or stack of the package (CELL_*.sp) takes its corners from the limits file of that cell's family in the cell registry. The longest such name wins, and the name need not contain the family, so ls_hl33_settled.sp reads signoff/lh33.limits.toml. Any other deck needs BENCH_LIMITS to name a limits file, and BENCH_LIMITS may also name another file of the deck's own family. The settings `vddl`, `vddh`, `temp` and `period` override the corner. For example, the ss delays of ls_wm_lh12 at 125 C come from

```
BENCH_LIMITS=signoff/lh12.limits.toml benches/run.sh ls_wm_lh12_step.sp ss build/extracted/ls_wm_lh12.spice temp=125
```

Each setting must be a plain number, which is digits with an optional decimal point and an optional exponent (1.2, .5, 5e-9, 2.5E-09), and a minus sign where the range allows one. SPICE scale suffixes are refused, because 1m (milli) and 1meg (mega) are easily confused in a setting, so a period of 20 us is written `period=2e-5`. VDDL must be above 0 V and at most VDDH, VDDH above 0 V, the period above 0 s, and the temperature above -273.15 C and at most 200 C. The bounds are checked once every setting is applied, so `vddh=1.0 vddl=1.1` is refused in either order, and so is `vddh=1.0` alone at a corner whose VDDL is 1.2 V. A bad setting stops run.sh with exit 2 and one line, before the run folder is made and before ngspice runs.

run.sh prints the `name = value` lines of the log. It exits 1 when ngspice reports an error or a measure fails, so a band measure that finds no crossing fails the run. When ngspice itself exits with an error, for example on a signoff deck that includes no dut.spice, run.sh prints the lines of run.log that say error, or its last five lines when none does, and then the line that names the log. The run folder is kept when a run fails. Ctrl-C, or a TERM signal, kills ngspice, removes the run folder, prints `run.sh: stopped, run folder removed` and exits 130 (143 for TERM). When `BENCH_OUT` names a folder, run.sh makes its run folders there instead of in build/bench. tests/test_benches.py and tests/test_run_sh.py set it to keep every run in a temporary folder of its test.

## Decks

In the last three columns, "schematic" is the xschem netlist of the cell and "extracted" is the netlist that `make extract` writes from the layout. The documents are named by title and section.

| deck | cell | measures | signoff | tests | run.sh runs for a document |
|---|---|---|---|---|---|
| ls_wm_lh33_static.sp | ls_wm_lh33 | VDDH and VDDL current (nA) and Y as a share of VDDH, with A low and with A high | bench ls_wm_lh33_static in signoff/lh33.toml, every lh33 corner, extracted | tests/test_run_sh.py, under run.sh, where ngspice stops on the subcircuit it lacks | |
| ls_dcvs_lh33_static.sp | ls_dcvs_lh33 | as ls_wm_lh33_static.sp | bench ls_dcvs_lh33_static in signoff/lh33.toml, every lh33 corner, extracted | | |
| ls_hl33_static.sp | ls_hl33 | VDDH and VDDL current (nA) and Y as a share of VDDL, with A low and with A at VDDH | bench ls_hl33_static in signoff/lh33.toml, every lh33 corner, extracted | | |
| iso_lo33_static.sp | iso_lo33 | as ls_hl33_static.sp | bench iso_lo33_static in signoff/lh33.toml, every lh33 corner, extracted | | |
| iso_lo33_off.sp | iso_lo33 | with VDDH switched off or low: the release threshold of Y and the VDDL current over a DC sweep of VDDH down and up with A tied to it, the highest Y and VDDL current over DC sweeps of A at three fixed levels of VDDH, and Y during a ramp of VDDH down and back while A toggles | bench iso_lo33_off in signoff/lh33.toml with its post script, tt and ss, extracted, and the fault iso_clamp_on_vddl | tests/test_iso_off.py, tt, schematic, and the post script on data files that the tests write | |
| ls_hl33_levels.sp | ls_hl33 | DC transfer from A to Y, unloaded, with A swept up and down from 0 V to VDDH in 1 mV steps; benches/input_levels.py gives vol less the highest Y with A from vimin to vil, the lowest Y with A from vih to vimax less voh, and the A at which Y leaves vol and reaches voh, with the levels read from lib/lh33_CORNER.lib | bench ls_hl33_levels in signoff/lh33.toml with its post script, tt and ss, extracted | tests/test_input_levels.py, the post script on stand-in sweeps and Liberty files | |
| iso_lo33_levels.sp | iso_lo33 | as ls_hl33_levels.sp | bench iso_lo33_levels in signoff/lh33.toml with its post script, tt and ss, extracted | tests/test_input_levels.py, as for ls_hl33_levels.sp | |
| ls_wm_lh12_static.sp | ls_wm_lh12 | as ls_wm_lh33_static.sp | bench ls_wm_lh12_static in signoff/lh12.toml, every lh12 corner, extracted | | |
| stack_lh33_logic.sp | stack_lh33 | highest Y_i with A_i low and lowest Y_i with A_i high at the end of every vector, each as a share of its own domain's supply, for sixteen shifters whose inputs are parities of a 4-bit count (A_15 the complement of A_0), and the time the strobe is open | bench stack_lh33_logic in signoff/lh33.toml, every lh33 corner, extracted, and the fault stack_lh33_bits_swapped | | |
| stack_lh12_logic.sp | stack_lh12 | highest Y_i with A_i low and lowest Y_i with A_i high at the end of every vector of a 4-bit count, and the time the strobe is open | bench stack_lh12_logic in signoff/lh12.toml, every lh12 corner, extracted, and the fault stack_lh12_bits_swapped | | |
| ls_wm_lh33_dc.sp | ls_wm_lh33 | operating points with A low and with A high, with the supply currents and the levels of Y, AB, N1, N2 and N3 | | tests/test_benches.py, tt and every lh33 corner, schematic, and the argument and corner cases of run.sh. tests/test_run_sh.py, the settings, the error lines and Ctrl-C, with stand-ins for ngspice | Specification, ls_wm_lh33 Figures (tt, ss, ss_cold, sf_cold, sf_hot and fs_cold, extracted). The paper's prose reading against ls_wm_lh33 (tt, VDDL 0.5 V and 1.2 V) |
| ls_wm_lh33_step.sp | ls_wm_lh33 | delays of single edges after 10 us holds with 10 fF on Y, and the VDDH current in each state | | | Specification, ls_wm_lh33 Figures (tt, ss, ss_cold, sf_cold, sf_hot and fs_cold, extracted). The paper's prose reading against ls_wm_lh33 (tt, VDDL 1.2 V) |
| ls_wm_lh33_tran.sp | ls_wm_lh33 | delays of the second edges of a pulse train with 10 fF on Y, and the Y levels | | tests/test_benches.py, tt, schematic, also at VDDL 0.45 V and 0.50 V | Specification, ls_wm_lh33 Figures (tt with `period=2e-5`, extracted) |
| ls_wm_lh33_settled.sp | ls_wm_lh33 | first edges after holds of ten periods at 1 MHz with 5 fF on Y, and in each of the eight half periods Y crossing into its band and its level as a share of VDDH 50 ps before the next input edge, where it must be inside the band (lowest VDDL) | | tests/test_benches.py, tt, schematic, VDDL 0.50 V and 0.45 V, and the band stand-ins of tests/cases/benches, ending a half period just inside and just outside 0.9 and 0.1 | ls_wm_lh33 lowest VDDL from a settled state (the six corners above and tt at -40 C, extracted). The paper's prose reading against ls_wm_lh33 (tt, VDDL 0.20 V to 1.20 V) |
| ls_dcvs_lh33_settled.sp | ls_dcvs_lh33 | as ls_wm_lh33_settled.sp | | tests/test_benches.py, tt, the stand-in of tests/cases/benches, at its lowest VDDL and one step below, and the band stand-ins as for ls_wm_lh33_settled.sp | |
| ls_hl33_settled.sp | ls_hl33 | as ls_wm_lh33_settled.sp, with A swinging to the corner's VDDH, delays from A at VDDH/2 to Y at VDDL/2, the bands at 0.9 and 0.1 VDDL and the end levels as shares of VDDL, and the highest A | | tests/test_benches.py, tt, the stand-in of tests/cases/benches, at its lowest VDDL and one step below, the highest A at sf_cold and ss, and the band stand-ins as for ls_wm_lh33_settled.sp | |
| ls_wm_lh33_leak.sp | ls_wm_lh33 | off currents of MN2, MP2 and MP5 biased alone at the N2 and N3 levels of the cell with A low, against the whole cell | | tests/test_benches.py, tt and ss_cold, schematic | Specification, Static current and ls_wm_lh33 Figures (tt, extracted) |
| ls_wm_lh33_delay_check.sp | ls_wm_lh33 | delays and Y transitions at 0.06 ns input slew and 10 fF, written apart from the harness | | tests/test_second_source.py, tt, schematic, against the harness | Specification, Figures at the Verilog point (tt, extracted) |
| ls_hl33_delay_check.sp | ls_hl33 | delays and Y transitions at 0.02 ns input slew (the smallest of the grid, where the rise delay is still positive) and 10 fF, A swinging to VDDH, written apart from the harness | | tests/test_second_source.py, tt, schematic, against the harness | Specification, ls_hl33 Figures |
| iso_lo33_off_check.sp | iso_lo33 | the figures of iso_lo33_off.sp from slow ramps of VDDH and of A, operating points, and MNH, MP2 and MN2 biased alone with VDDH at 0 V and A at 3.6 V, written apart from the bench | | tests/test_second_source.py, tt, schematic, against iso_lo33_off.sp | |
| ls_wm_lh12_dc.sp | ls_wm_lh12 | as ls_wm_lh33_dc.sp | | tests/test_benches_lh12.py, tt, schematic | Specification, ls_wm_lh12 Figures (tt, extracted). ls_wm_lh12 schematic sizing and the ss temperature (tt, schematic and its variants) |
| ls_wm_lh12_step.sp | ls_wm_lh12 | as ls_wm_lh33_step.sp, with the Y level at the end of each hold | | tests/test_benches_lh12.py, ss at -40 C and at 125 C, schematic | Specification, Corners (ss at both temperatures, schematic) and ls_wm_lh12 Figures (tt, ss and ss at 125 C, extracted). ls_wm_lh12 schematic sizing and the ss temperature |
| ls_wm_lh12_settled.sp | ls_wm_lh12 | as ls_wm_lh33_settled.sp | | tests/test_benches_lh12.py, tt, schematic, VDDL 0.20 V and 0.15 V, and tests/test_benches.py, the band stand-ins as for ls_wm_lh33_settled.sp | Specification, ls_wm_lh12 Figures (tt from 0.15 V to 1.20 V and ss at 0.54 V, extracted). ls_wm_lh12 schematic sizing and the ss temperature (tt) |
| study_lv_length.sp | none | current of 1 um wide lv diodes against their length, with the gate at VDDL | | tests/test_study_lv_length.py, at every point of the sizing report's table, against that table | ls_wm_lh12 schematic sizing and the ss temperature, Sizes (tt and ss, with the lh12 limits) |
| study_dcvs_sizing.sp | ls_dcvs_lh33 and its sizing candidates | as ls_wm_lh33_settled.sp without the end-of-half-period levels (crossings only), with the cell and its candidates given as dut.spice | | tests/test_study_dcvs.py, the chosen candidate at its lowest VDDL at sf_cold and tt and one step below, the least candidate at sf_cold, and the chosen candidate against the schematic | ls_dcvs_lh33 sizing (every lh33 corner at its own VDDL, and the lowest VDDL at sf_cold and tt, for each candidate in tests/cases/dcvs_sizing) |
| study_paper_reading.sp | ls_wm_lh33 as the paper's prose reads | a netlist given to run.sh in place of the cell, not a deck of its own | | | The paper's prose reading against ls_wm_lh33, with ls_wm_lh33_dc.sp, ls_wm_lh33_settled.sp and ls_wm_lh33_step.sp at tt |
| study_lh12_leak.sp | ls_wm_lh12 | VDDH current of each device and of the VDDH well junctions in both input states, with the node levels | | tests/test_benches_lh12.py, tt, schematic, and netlists whose devices do not match the device table | ls_wm_lh12 at the seven lh12 corners (sf_hot, ff_hot and fs at 125 C, extracted) |
| study_kit_inv_leak.sp | the kit's sg13g2_inv_1 | its leakage in both input states with its supply at VDDH | | tests/test_benches_lh12.py, ff_hot, the kit's standard-cell netlist | ls_wm_lh12 at the seven lh12 corners (tt, sf_hot and ff_hot) |
| study_lv_off.sp | none | off current of 1 um wide lv devices against their length, and of two in series | | tests/test_benches_lh12.py, ff_hot | ls_wm_lh12 at the seven lh12 corners (sf_hot and ff_hot) |
| study_hl33_sizing.sp | ls_hl33 and four sizing candidates | first edges after holds of ten periods at 1 MHz with 5 fF on Y, from A at VDDH/2 to Y at VDDL/2, and the lowest high and highest low level of Y as a share of VDDL over every half period | | | |
| study_hl33_leak.sp | none | off currents of ls_hl33's MN1 and MP2 biased alone as the cell holds them with A low | | tests/test_study_hl33_leak.py, ff_hot, against the harness's VDDL leakage of the schematic netlist | Specification, Static current (ff_hot) |
| study_iso_release.sp | iso_lo33 and three candidate input stages (a latch that compares VDDH with VDDL, a keeper on AN, and VDDH less two diode drops) | the first 5 mV point past 0.1 VDDL in DC sweeps of VDDH up and down with A tied to it, and the highest VDDL current of each sweep | | tests/test_study_iso.py, tt, stand-ins that cross on a step and just past one and one that stays at 0.09, and the drawn cell against the domain-off bench | Specification, iso_lo33 Input stages tried (every lh33 corner, schematic) |

`make check`, and with it CI, runs the signoff benches and the tests. The runs for the documents are not part of it. `benches/lowest_vddl.py` steps VDDL for one settled deck, one netlist and a list of corners, and prints one table row per corner. A run passes when the deck passes and each of its eight end levels (`end_rise_1` to `end_fall_4`, Y as a share of its own supply) is inside its band, at least 0.9 after a rising edge and at most 0.1 after a falling one. The settled decks judge the same levels themselves, and the script checks them again so that a deck without them stops the script. The lowest VDDL is the lowest point from which every run up to the top of the range passes, with the first rise and fall delays there and the first failing measure of the step below. A point that passes below a failing one is listed but does not count, and a range that cuts the result off gives words, not a number. The failing measure named is the first in the order of the deck, which need not be the first in time. Any run that neither passes nor fails a measure cleanly stops the script, and so does a passing run that lacks an end level. A run whose operating point needed gmin or source stepping counts as failed only when its log shows that a later method converged. For example, the lowest VDDL of ls_wm_lh33 at the six corners that decide function comes from

```
benches/lowest_vddl.py ls_wm_lh33_settled.sp build/extracted/ls_wm_lh33.spice 0.30:1.20:0.05 tt ss ss_cold sf_cold sf_hot fs_cold --jobs 3
```

`tests/test_lowest_vddl.py` tests it with a stand-in runner.

`benches/lh12_sizing.py` is a script, not a deck. It netlists the schematic of ls_wm_lh12, writes the eight sizing variants and runs the step, dc and settled decks on each, which gives the tables of the sizing report (`tests/test_lh12_sizing.py` tests it with a stand-in runner). A settled run counts as passing only when its eight end levels are inside their bands, as in the stepper.

`benches/iso_lo33_off.py` is the measuring half of the domain-off bench of iso_lo33, whose Y must stay low while VDDH is down, whatever A does. It reads the six files of a run, checks that every sweep covers its whole range in its own steps, and prints the thirteen figures of the rows. A missing file or column, a number it cannot read, a sweep or ramp cut short, a Y that never exceeds 0.1 VDDL and a ramp with no strobe above both thresholds each make it exit 1 without printing a figure. The stated release threshold (1.65 V) is held by the deck and by the script, and `tests/test_iso_off.py` checks that both equal the min of the two release rows. The square wave that toggles A is shifted by 5 us, because an edge of A that met a corner of the VDDH ramp made the time step collapse. While designing, the bench runs on the schematic with

```
signoff sim signoff/lh33.toml iso_lo33_off --corner tt --schematic
```

The DC sweeps step VDDH and A by 0.2 mV, because the crowbar peak of the output inverter at the release is only a few millivolts of VDDH or A wide. With steps of 5 mV and 10 mV the bench at commit af07f86 read ivddl_vddh_below three times too low at tt (1965 nA against 6155 nA from a slow ramp of A). A run now takes about 33 s a corner on one core. `tests/test_second_source.py` holds both peak currents within 5% of the slow ramps of `iso_lo33_off_check.sp` at tt. The table below is from the extracted netlist (`signoff sim signoff/lh33.toml iso_lo33_off --corner CORNER` and `benches/run.sh iso_lo33_off_check.sp CORNER build/extracted/iso_lo33.spice`).

| figure | corner | iso_lo33_off.sp | slow ramp |
|---|---|---|---|
| ivddl_peak | tt | 6128 nA | 6159 nA |
| ivddl_peak | ss | 2709 nA | 2709 nA |
| ivddl_vddh_below | tt | 6154 nA | 6155 nA |
| ivddl_vddh_below | ss | 2706 nA | 2706 nA |
