# Specification

saddle-shift draws level shifters for IHP SG13G2 as slices on one template, so that any slice of a family abuts any other slice of it. This document gives the template, the corners at which every cell is judged, and then each cell with its circuit, its sizes and its measured figures.

## Slice template

A slice is two CoreSite rows high and a whole number of Metal2 pitches wide. The numbers below are computed by `template.py` from the rule table. The table is the output of `saddle-shift template`, and `tests/test_template.py` fails when it differs from the code. The PWell gap between the two NWells is exactly NW.b1, and every NWell edge stays NW.b1/2 inside the top and bottom edges, so two slices stacked on the shared VSS rail never put NWells of different nets closer than NW.b1. Wells and ThickGateOx run 0.31 um (NW.c) past the sides and merge with the neighbour's. The lh12 family uses the same band edges with lv devices in every row and draws no ThickGateOx, so one abutment model holds for both families. The lv well rules (NW.c, NW.d and NW.e) are smaller than the thick-oxide ones, so the lh33 band edges hold for lv devices too, and the VDDH NWell of an lh12 slice is an lv well on another net than the VDDL NWell, NW.b1 apart.

| item | value (um) | set by |
|---|---|---|
| height | 7.560 | two CoreSite rows |
| pitch | 0.480 | Metal2 pitch |
| rail_half | 0.220 | VSS rail, half inside the slice |
| nwell_edge | 0.900 | NW.b1/2, least NWell distance to the top and bottom edges |
| lvn_bottom | 0.380 | lv NMOS active, drain Metal1 M1.b clear of the rail |
| lvn_top | 0.800 | lv NMOS active, top |
| lv_nwell_bottom | 1.110 | VDDL NWell, NW.d above the lv NMOS |
| lvp_bottom | 1.420 | lv PMOS active, NW.c inside the NWell |
| lvp_top | 1.900 | lv PMOS active, top |
| vddl_tap_bottom | 2.230 | VDDL ntap1, pSD.i and pSD.d1 above the lv PMOS |
| vddl_tap_top | 2.530 | VDDL ntap1, top |
| lv_nwell_top | 2.770 | VDDL NWell, NW.e above the ntap1 |
| tgo_bottom | 2.800 | ThickGateOx, TGO.b above the ntap1 |
| hvn_bottom | 3.390 | thick-oxide NMOS active, NW.d1 above the VDDL NWell |
| hvn_top | 3.950 | thick-oxide NMOS active, NW.d1 below the VDDH NWell |
| hv_nwell_bottom | 4.570 | VDDH NWell, NW.b1 above the VDDL NWell |
| hvp_bottom | 5.190 | thick-oxide PMOS active, NW.c1 inside the NWell |
| hvp_top | 6.040 | thick-oxide PMOS active, top |
| hv_nwell_top | 6.660 | VDDH NWell, NW.c1 above the PMOS |
| tgo_top | 7.130 | ThickGateOx, TGO.e/2 inside the top edge |
| vddl_track_bottom | 2.230 | VDDL Metal1 track over the ntap1 |
| vddl_track_top | 2.530 | VDDL Metal1 track, top |
| strap_bottom | 6.730 | VDDH Metal3 strap |
| strap_top | 7.130 | VDDH Metal3 strap, Mn.b below the top rail |

The well rules fix every row but three. The height they leave free goes to the lv NMOS, lv PMOS and thick-oxide PMOS rows in the proportions 42 : 48 : 85. The thick-oxide PMOS row takes about half, because the mirror and output PMOS are the widest devices of an up shifter and every extra finger costs about 0.8 um of slice width. The lv PMOS row is a little taller than the lv NMOS row for the lower hole mobility.

The VSS rails are Metal1 at the bottom and top edges. VDDL is the Metal1 track over the VDDL ntap1 row. VDDH is the Metal3 strap, dropped by Via2 and Via1 stacks to each VDDH diffusion and to the VDDH ntap1, and never on a Metal1 track or rail. The strap is two Metal3 widths, which carry 0.8 mA at the 2 mA/um that the SG13G2 process specification (section 2.15, maximum current densities) allows on Metal3 wider than 0.3 um. That is over twice the 0.33 mA that 100 slices draw when each switches 10 fF at 3.3 V and 100 MHz. The strap keeps Mn.b from the top rail's edge, so the Metal3 track on the slice edge (7.56 um is a whole number of 0.42 um Metal3 pitches) stays free for wires that drop onto the VSS rail.

Signal pins are Metal2 on the kit's vertical Metal2 tracks (x a multiple of 0.48 um). A pin that is not a whole wire is two Metal3 pitches plus a Via2 landing long (1.13 um), so that two horizontal Metal3 tracks can land a Via2 on it wherever the row sits.

A thick-oxide PMOS whose source is VDDL (the input stages of ls_hl33 and iso_lo33) must sit in the VDDL NWell, because in the VDDH NWell the body effect would raise its threshold and it might never turn on at a low VDDL. Such a PMOS lies NW.c1 inside both edges of the VDDL NWell (1.11 um and 2.77 um), so its active runs from 1.73 um to 2.15 um and a finger is at most 0.42 um wide. Its ThickGateOx cannot be an island, because the island would come closer than TGO.e to the band's ThickGateOx at 2.80 um, so it hangs from the band as a tongue. The tongue keeps TGO.a beyond the active's ends and TGO.c below its gates, and stays at least TGO.e/2 (0.43 um) inside the slice's sides, so that tongues of neighbouring slices never come closer than TGO.e. The oxide then covers the VDDL ntap1 row, where an ntap1 would need NW.e1 to the NWell's edge, so the row is broken TGO.b around each tongue and a piece shorter than Act.d allows is left out. The VDDL Metal1 track stays whole across the slice.

### Template check and stack arrays

`saddle-shift check template` reads every slice's GDS with klayout.db and fails, naming the cell and the item, when the slice leaves the template. Every value below comes from the template and the rule table.

| item | the slice fails when |
|---|---|
| height, width | its prBoundary does not start at the origin, is not 7.56 um high, or is not a whole number of 0.48 um pitches wide |
| vss | Metal1 leaves part of either rail box open, or a rail carries no VSS label over a Metal1 pin shape |
| vddl track | Metal1 leaves part of the VDDL track open, or the track carries no VDDL label |
| vddh strap | Metal3 leaves part of the strap open, or the strap carries no VDDH label |
| vddh on metal1 | the VDDH net, traced from its labels through Metal3, Via2, Metal2, Via1 and Metal1, touches a rail or the VDDL track on Metal1 |
| nwell edge | an NWell comes closer than NW.b1/2 to the top or bottom edge |
| nwell spacing | the VDDL and VDDH NWells are joined or closer than NW.b1 |
| taps | either NWell band holds no ntap1, or the slice holds no ptap1 |
| thickgateox | an lh12 slice holds any ThickGateOx, or an lh33 slice leaves part of the band (2.80 um to 7.13 um across the slice) open, or holds oxide below the band that is not merged with it, reaches below the VDDL NWell, comes closer than TGO.e/2 to a side, or covers an ntap1 of the VDDL band |

`make check` runs it on every slice. The check does not follow VDDH through Metal4 and above, looks for no short of VDDL or VSS, and takes a tap for any active island of the right implant, with or without contacts, so the kit's DRC and LVS remain the judges of those.

The edge rule makes any vertical stack legal, and the stack arrays show it in the kit's DRC. `stack_lh12` and `stack_lh33` each place every slice of their family in a column of four rows, from the bottom unflipped, unflipped, mirrored about the horizontal axis and unflipped. Across the three shared rails each slice then meets itself in every way that two rows can meet, with the VDDH NWell under the VDDL NWell, with two VDDH NWells face to face, and with two VDDL NWells face to face. Three Metal2 lines right of the columns join the rows' VSS rails, VDDL tracks and VDDH straps, as the block above would, and carry the supply pins. Each instance keeps its own A and Y, named by its place (A_0 to A_3 for the first column, from the bottom, and so on to A_15 for the fourth column of stack_lh33). Both arrays are cells of their family's `signoff` configuration, and their netlists are written from this description by `saddle-shift schematic`, never from the layout.

## Corners

| family | corner | models | VDDL | VDDH | temperature | role |
|---|---|---|---|---|---|---|
| lh12 | tt | mos_tt | 0.60 V | 1.20 V | 25 C | Liberty |
| lh12 | ss | mos_ss | 0.54 V | 1.08 V | -40 C | Liberty |
| lh12 | ss_hot | mos_ss | 0.54 V | 1.08 V | 125 C | the other ss temperature |
| lh12 | sf_cold | mos_sf | 0.54 V | 1.32 V | -40 C | contention |
| lh12 | sf_hot | mos_sf | 0.54 V | 1.32 V | 125 C | contention |
| lh12 | fs_cold | mos_fs | 0.54 V | 1.08 V | -40 C | adverse skew |
| lh12 | ff_hot | mos_ff | 0.66 V | 1.32 V | 125 C | leakage |
| lh33 | tt | mos_tt | 1.20 V | 3.30 V | 25 C | Liberty |
| lh33 | ss | mos_ss | 1.08 V | 3.00 V | 125 C | Liberty |
| lh33 | ss_cold | mos_ss | 1.08 V | 3.00 V | -40 C | worst corner for the lowest VDDL |
| lh33 | sf_cold | mos_sf | 1.08 V | 3.60 V | -40 C | contention, up shifters |
| lh33 | sf_hot | mos_sf | 1.08 V | 3.60 V | 125 C | contention, up shifters |
| lh33 | fs_cold | mos_fs | 1.08 V | 3.00 V | -40 C | adverse skew, down shifters |
| lh33 | ff_hot | mos_ff | 1.32 V | 3.60 V | 125 C | leakage |

Both families are locked in `signoff/lh12.limits.toml` and `signoff/lh33.limits.toml`. The lh33 corners are the kit's IO corners, so that our cells compare directly with the kit's sg13g2_LevelUp. At 1.08 V the hot case is the slower one for the thick-oxide pull-downs, so the Liberty ss corner of lh33 is at 125 C. Below threshold the order reverses, and ss at -40 C sets the lowest VDDL (see the figures of ls_wm_lh33). The contention corners pair slow NMOS driven at the lowest VDDL with fast PMOS at the highest VDDH, which is the fight that an up shifter must win. ff_hot, with both supplies 10% high, is where lv leakage is highest, so the static-current rows are judged there too.

For lh12 the ss temperature of the Liberty corner is the slower of -40 C and 125 C at that corner's supplies. Near threshold the cold case is the slow one, so ss is at -40 C. The delays below are from `BENCH_LIMITS=signoff/lh12.limits.toml benches/run.sh ls_wm_lh12_step.sp CORNER NETLIST` at ss and ss_hot (10 fF on Y, 50 ps input edges), on the schematic netlist and on the extracted netlist of commit f53050e.

| netlist | corner | Y rise delay | Y fall delay |
|---|---|---|---|
| schematic | ss (-40 C) | 1.16 ns | 5.98 ns |
| schematic | ss_hot (125 C) | 1.04 ns | 2.24 ns |
| extracted | ss (-40 C) | 1.12 ns | 6.75 ns |
| extracted | ss_hot (125 C) | 1.00 ns | 2.52 ns |

Liberty is written at tt and ss, and every other corner is judged by `signoff`'s logic group and by the spec rows. Where a cell has no Liberty, `signoff` drives an input and judges an output against the corner's `vdd`, which is VDDH. Every cell therefore states its levels in its `[[cell]]` entry of the configuration:

| cells | levels |
|---|---|
| ls_wm_lh33, ls_dcvs_lh33, ls_wm_lh12 | `levels = {A = [0, "vddl"]}` |
| ls_hl33, iso_lo33 | `levels = {A = [0, "vdd"], Y = ["0.1*vddl", "0.9*vddl"]}` |

With these levels the up shifters are fed a VDDL input at every corner (1.08 V at ss_cold for lh33, not 3.0 V), and the down shifters' Y is judged against VDDL, whose 1.08 V would be only 36% of a 3.0 V VDDH.

## Characterisation, Liberty and Verilog

Every cell is characterised by our own ngspice harness (`saddle-shift characterise`, run by `make lib`, and by `saddle-shift build` for the cells it builds) on the netlist that `signoff extract` writes from its layout, with the kit's mos_tt or mos_ss models, at the two Liberty corners of its family. We use the same drive and thresholds that `signoff` uses when it simulates again, so that its arcs group compares like with like.

| item | value |
|---|---|
| input drive | a straight ramp between VSS and the input pin's own supply (VDDL for the up shifters, the corner's VDDH for ls_hl33 and iso_lo33) |
| input slew | the ramp's 20% to 80% time: 0.02, 0.06, 0.2, 0.6 and 1.5 ns |
| output load | a capacitor from Y to VSS: 1, 3, 10, 30 and 60 fF |
| delay | from A at 50% of its supply to Y at 50% of its own, rise and fall apart, negative where Y passes its mid point first |
| output slew | Y's 20% to 80% time |
| start of each edge | the DC operating point of the state before the edge |
| internal energy | charge from each supply over the edge's window times its voltage, less the leakage power of the states before and after the input's midpoint, less C V2 of the load on a rising edge, written per supply (`related_pg_pin`) |
| leakage | power of every source, the input's too, at the operating point of each input state |
| pin capacitance | charge from the input's source over the whole edge divided by its swing, the mean over the grid for each edge |

One ngspice run holds every load and both edges of one slew, and one more solves the two input states. Each run has its own folder and one thread, and the runs of every cell and corner are spread over all cores. An edge's window is 10 ns after the input ramp, and the maximum time step is a two-thousandth of the run, so a long window costs no more points than a short one. A slew's run is repeated with twice the window until every edge has Y within 2% of its rail and the last tenth of the window adds at most 2% of the edge's energy, five times at most. The test bounds only what the last tenth adds: a current that falls off as 1/t adds the same energy in every decade of time and can pass it, and what flows after the window is left out (see Figures at the Verilog point). In the characterisation of `make lib` at commit f53050e, every slew of ls_wm_lh12 at ss passed the test after one doubling (20 ns), and every other cell and corner passed it in the first window. A run that fails, a crossing that is never reached, a window that fails the test after five doublings and an operating point whose Y is more than 10% from its rail each stop the characterisation with an error, so a table never holds a zero in place of a figure.

Each edge starts from a settled state. The inner nodes of the Wilson mirror settle over microseconds, and an edge that follows the opposite edge by a few nanoseconds is faster, so the settled edge is the slower side state that Liberty must carry.

`saddle-shift build` writes one Liberty file a cell and corner (`CELL_tt.lib`, `CELL_ss.lib`) and the cell's Verilog into its output folder, so that a cell can be built alone. `make cells` builds every cell and then runs `saddle-shift liberty`, which writes one file a family and corner (`lib/lh33_tt.lib`, `lib/lh33_ss.lib`, `lib/lh12_tt.lib`, `lib/lh12_ss.lib`) with liberty-parser. Each cell carries pg_pins VDDL and VDDH (primary_power) and VSS (primary_ground), a related power and ground pin on A and Y, an input and an output voltage group, `is_level_shifter`, `level_shifter_type` (LH for the up shifters, HL for ls_hl33 and iso_lo33), `input_signal_level` and `level_shifter_data_pin` on A, and a `power_down_function` on Y that names both supplies. iso_lo33 is marked as an isolation cell as well (`is_isolation_cell` on the cell, `isolation_cell_data_pin` on A), and its Y's `power_down_function` names only VDDL and VSS, because Y stays driven while VDDH is down. It has no enable pin, so nothing that OpenSTA, OpenROAD or Yosys reads can say that Y is 0 while VDDH is down, and OpenROAD's isolation insertion, which needs an enable pin, passes it over. OpenSTA reads both flags, and OpenROAD's resizer and logic resynthesis leave cells with either flag alone. The input and output voltage ranges span the VDDL and VDDH of every corner of the family's limits file (1.08 V to 1.32 V in and 3.0 V to 3.6 V out for the lh33 up shifters, the other way round for ls_hl33 and iso_lo33, and 0.54 V to 0.66 V in and 1.08 V to 1.32 V out for lh12). The area is that of the LEF abstract.

Input levels are 0.3 and 0.7 of the supply of the stage that A drives, with vimin at 0 V and vimax at A's own supply, and output levels are 0.1 and 0.9 of Y's supply. In the up shifters A drives an inverter on VDDL, its own supply, and names the group VDDL_input. In ls_hl33 and iso_lo33 A swings to VDDH but drives a thick-oxide inverter or NAND on VDDL, so it names VDDH_input_VDDL_stage: vil 0.36 V and vih 0.84 V at tt, 0.324 V and 0.756 V at ss, and vimax at VDDH. The library also holds VDDH_input, 0.3 and 0.7 of VDDH, which no pin of ours names. The DC transfer of the extracted cells bears the shares out. Y leaves 0.1 VDDL once A passes 0.592 V at tt and 0.550 V (ls_hl33) or 0.551 V (iso_lo33) at ss, and it reaches 0.9 VDDL by 0.594 V and 0.552 V, about half of VDDL. At the five lh33 corners without a Liberty file, both points lie between 0.46 and 0.54 of VDDL. All of these come from the level benches on the extracted netlists, `signoff sim signoff/lh33.toml CELL_levels --corner C` at commit f38faaf; at the five other corners they were read from the sweep files, because the post script refuses a corner without a Liberty file. The rows `ls_hl33_input_low_margin`, `ls_hl33_input_high_margin` and their iso_lo33 pair hold Y within the declared vol with A at or below vil, and at or above voh with A from vih, at tt and ss. The domain check holds every PMOS that A gates to a source on the stage's supply.

The VDDL rise_power of ls_wm_lh12 is negative in every entry of both lh12 tables (-0.04 fJ to -0.11 fJ at tt, about -0.008 fJ at ss). On a rising A, the input ramp couples charge through MP3's gate to its source and NWell, which are VDDL, so the VDDL source takes charge back. At VDDL 0.60 V and below, MP3 and MN3 are hardly ever on together, so no crowbar charge outweighs it, while the lh33 cell at VDDL 1.08 V and 1.20 V draws a positive 0.1 fJ on the same edge. The entries grow more negative with slower input slews, from -0.043 fJ at 0.02 ns to -0.107 fJ at 1.5 ns at tt, which this coupling alone does not explain and which we have not looked into further.

The rise delay of ls_hl33 goes negative with slow input edges. Its thick-oxide input stage trips when A passes about VDDL/2, long before A reaches VDDH/2, where the delay is measured from. At tt with 1 fF on Y the rise delay is +47 ps at 0.02 ns input slew, -84 ps at 0.6 ns and -405 ps at 1.5 ns, and at 1.5 ns it stays negative at every load up to 60 fF, where it is -9 ps (`make cells` at commit 13d8739). The thresholds stay at each pin's own supply, because that is what a timer assumes, and the Liberty tables carry the negative values. The harness looks for Y's crossing from the start of the input ramp, not from A's mid point, so it finds the crossing that comes first. The falling edge is slow for the same reason turned round: MP1 turns on only once A has fallen below VDDL less its threshold.

ls_hl33 also has a small negative VDDH energy on its rising edge (-0.18 fJ at tt, and +0.18 fJ on the falling edge). No device of the cell sits on VDDH, and the charge is that of the wiring's coupling to the VDDH net in the extracted netlist. A hand sum over its coupling capacitors to A (20 aF, swinging 3.3 V), AN (11 aF, 1.2 V) and Y (2.8 aF, 1.2 V) gives -0.18 fJ.

`saddle-shift verilog` writes `verilog/CELL.v` with the function and a specify block whose rise and fall delays are the cell_rise and cell_fall of the family's tt Liberty at 0.06 ns and 10 fF. The Verilog has no power ports. The committed files in lib/ and verilog/ are compared with rebuilt ones by the rebuilt group of `signoff run`.

The stack arrays get no Liberty or Verilog model. A bench (`benches/stack_lh33_logic.sp`, `benches/stack_lh12_logic.sp`) stands in for their logic, with 10 fF on each output, and judges every output at the end of every vector against 10% of each rail of its own domain. The lh12 bench drives its four inputs through a 4-bit count, in which A_i toggles every 2^i vectors. In the lh33 bench A_i is the parity of the count's bits that are set in i+1, up to A_14. A 4-bit count has no sixteenth nonzero parity, so A_15 is the complement of A_0, which keeps the run at seventeen vectors where a 5-bit count would double it. Every input then differs from every other in some vector and is high in eight of the sixteen vectors. The up shifters' inputs swing to VDDL and the down shifters' to VDDH. A planted fault in each family exchanges the first two outputs in the bench, and the bench's low-level row must then fail.

### Static current

Neither input state may leave a static path from either supply to VSS. The static benches (`benches/CELL_static.sp`) solve the operating point in both input states and print the current from each supply, positive when the supply delivers it, and `signoff run` judges all four figures at every corner of the family on the extracted netlist, each against 10 nA. A path through the mirror or the cross-coupled pair carries microamps, and the same 10 nA holds for the VDDL current of the up shifters, whose input inverter alone sits on VDDL. The down shifters have no device on VDDH. Their VDDH net holds the ntap1 of the VDDH NWell and, in iso_lo33, the gates of MPH and MNH, and the extracted netlist carries no well junction. ls_hl33 therefore prints -0 there at every corner, and iso_lo33 prints 1.3878e-08 nA at tt, sf_cold, sf_hot and ff_hot (2^-56 A, the solver's rounding) and -0 at the other three. Signoff takes a figure that small for one printed without its unit prefix, so both VDDH rows of iso_lo33 stand in `signoff/pending` as tool rows. In their place, `tests/test_static_decks.py` runs the same bench on the schematic netlist of iso_lo33 at all seven lh33 corners and holds both VDDH currents between -1e-6 nA and 10 nA.

Signoff fails a negative figure against a lone maximum only when it is larger than the maximum in magnitude. Every static current of the drawn cells is below 10 nA, so a bench that printed one with the wrong sign would still pass. `tests/test_static_decks.py` therefore runs every static bench at tt on two stand-in cells, one with 1 MOhm from VDDH to VSS and one with 1 MOhm from VDDL to VSS, with every other port open (1 TOhm to VSS). Each current of the conducting supply must read +V/1 MOhm within 1% (3300 nA for VDDH and 1200 nA for VDDL in lh33), and each current of the other supply must stay below 0.01 nA.

The figures below are from `signoff run signoff/lh33.toml` and `signoff run signoff/lh12.toml` at commit f53050e for the Wilson cells, from `signoff sim signoff/lh33.toml CELL_static --corner CORNER` on the extracted netlists of commit 13d8739 for ls_dcvs_lh33 and ls_hl33, and from `signoff run signoff/lh33.toml` at commit be75b39 for iso_lo33, in nA. `signoff sim signoff/FAMILY.toml CELL_static --corner CORNER` on the extracted netlists of commit d959921 gave the figures of the table, to the digits shown, for every cell and corner. The tt figures of both new cells agree within 1% with the harness's leakage, a separate operating point of its own deck (for ls_hl33 with A low, 37.9 pW from VDDL at 1.2 V, which is 0.0316 nA).

| cell | corner | VDDH, A low | VDDH, A high | VDDL, A low | VDDL, A high |
|---|---|---|---|---|---|
| ls_wm_lh33 | tt | 0.00056 | 0.00022 | 0.0079 | 0.013 |
| ls_wm_lh33 | ss | 0.044 | 0.024 | 0.035 | 0.098 |
| ls_wm_lh33 | ss_cold | 0.000021 | 0.000010 | 0.00045 | 0.0000070 |
| ls_wm_lh33 | sf_cold | 0.00014 | 0.000072 | 0.0023 | 0.0017 |
| ls_wm_lh33 | sf_hot | 0.30 | 0.090 | 0.12 | 1.82 |
| ls_wm_lh33 | fs_cold | 0.000024 | 0.000011 | 0.0012 | 0.000047 |
| ls_wm_lh33 | ff_hot | 1.16 | 0.48 | 2.08 | 5.39 |
| ls_dcvs_lh33 | tt | 0.00029 | 0.00020 | 0.0079 | 0.013 |
| ls_dcvs_lh33 | ss | 0.032 | 0.019 | 0.035 | 0.098 |
| ls_dcvs_lh33 | ss_cold | 0.000012 | 0.000012 | 0.00045 | 0.0000070 |
| ls_dcvs_lh33 | sf_cold | 0.00013 | 0.000047 | 0.0023 | 0.0017 |
| ls_dcvs_lh33 | sf_hot | 0.15 | 0.054 | 0.12 | 1.82 |
| ls_dcvs_lh33 | fs_cold | 0.000013 | 0.000013 | 0.0012 | 0.000047 |
| ls_dcvs_lh33 | ff_hot | 0.54 | 0.49 | 2.08 | 5.39 |
| ls_hl33 | tt | 0 | 0 | 0.032 | 0.013 |
| ls_hl33 | ss | 0 | 0 | 0.18 | 0.057 |
| ls_hl33 | ss_cold | 0 | 0 | 0.00078 | 0.00086 |
| ls_hl33 | sf_cold | 0 | 0 | 0.0042 | 0.0046 |
| ls_hl33 | sf_hot | 0 | 0 | 2.94 | 0.19 |
| ls_hl33 | fs_cold | 0 | 0 | 0.0057 | 0.0021 |
| ls_hl33 | ff_hot | 0 | 0 | 8.37 | 2.81 |
| iso_lo33 | tt | 0 | 0 | 0.032 | 0.013 |
| iso_lo33 | ss | 0 | 0 | 0.18 | 0.058 |
| iso_lo33 | ss_cold | 0 | 0 | 0.00078 | 0.00086 |
| iso_lo33 | sf_cold | 0 | 0 | 0.0042 | 0.0046 |
| iso_lo33 | sf_hot | 0 | 0 | 2.94 | 0.19 |
| iso_lo33 | fs_cold | 0 | 0 | 0.0057 | 0.0021 |
| iso_lo33 | ff_hot | 0 | 0 | 8.37 | 2.81 |
| ls_wm_lh12 | tt | 0.49 | 0.30 | 0.013 | 0.0042 |
| ls_wm_lh12 | ss | 0.0089 | 0.00087 | 0.00029 | 0.0000047 |
| ls_wm_lh12 | ss_hot | 2.26 | 4.29 | 0.11 | 0.11 |
| ls_wm_lh12 | sf_cold | 0.25 | 0.0073 | 0.00098 | 0.00021 |
| ls_wm_lh12 | sf_hot | 11.7 | 9.37 | 0.31 | 0.79 |
| ls_wm_lh12 | fs_cold | 0.068 | 0.015 | 0.0025 | 0.000017 |
| ls_wm_lh12 | ff_hot | 88.3 | 85.1 | 4.92 | 1.60 |

ls_wm_lh33 stays below 1.2 nA from VDDH at every corner and ls_dcvs_lh33 below 0.6 nA, both with their highest figures at ff_hot. ls_hl33 draws up to 8.4 nA from VDDL at ff_hot with A low, close to the 10 nA limit, and iso_lo33 draws the same, because in both the current is that of the lv output inverter. With A low, Y is low and the lv PMOS MP2 is off across the whole VDDL, and biased alone it leaks 8.2 nA at ff_hot against 0.06 nA for the thick MN1 (`BENCH_LIMITS=signoff/lh33.limits.toml benches/run.sh study_hl33_leak.sp ff_hot NETLIST`, which includes no cell). `tests/test_study_hl33_leak.py` holds the sum of the two within 5% of the harness's VDDL leakage of the schematic netlist at ff_hot. ls_wm_lh12 misses the limit at ff_hot in both states and at sf_hot with A low, and these misses stand in `signoff/pending` with their figures. The split of the current per device is in `reports/ls_wm_lh12_corners.md` (`benches/study_lh12_leak.sp` on the extracted netlist of commit 9e9860e, whose layout is that of f53050e).

- With A high, MN1 is off and its leakage can only come from MP2, which carries about half of MP1's current. N1 therefore settles at 1.02 V at ff_hot, 0.16 V below N3, so MP4 is not cut off, and MP1, MP4 and MN2 carry about twice MN1's leakage (39 nA of the 85 nA). MN5 leaks another 27 nA with Y high.
- With A low, MN2's off current (25 nA at ff_hot) reaches it through MP1 and MP4, and the diode drop that this needs leaves N2 0.12 V below VDDH. MP5 is then not quite off and feeds 47 nA into MN5, and MP2 mirrors 15 nA into MN1. The sf_hot miss is the same case with N2 61 mV low.

So the cell's leakage is more than that of its nine devices alone, because the mirror multiplies MN1's and MN2's off currents. The long lv NMOS add to it, because an lv NMOS of 0.40 um leaks about six times as much per um at ff_hot as one of 0.13 um, the same reverse short-channel effect that makes it strong at low VDDL. For comparison, the kit's sg13g2_inv_1 draws 5.2 nA with A low and 16.6 nA with A high at ff_hot (`benches/study_kit_inv_leak.sp`). Eight device variants were tried on the schematic netlist. An output inverter with MN5 at 0.13 um and MP5 at 0.25 um brings sf_hot to 7.1 nA and 6.6 nA at a cost of 6% on both tt delays and 24% on the fall delay at ss, but it leaves ff_hot above 50 nA, so the drawn cell keeps its sizes. No variant that keeps the lowest VDDL at tt at 0.25 V or below came under 10 nA at ff_hot (the best drew 12 nA and 20 nA, at 4.9 times the tt rise delay).

The tt figures agree with the harness's leakage, a separate operating point of its own deck. In the characterisation of `make lib` at commit f53050e it gives 1.84 pW from VDDH for ls_wm_lh33 with A low, which is 0.56 pA at 3.3 V. The operating point of `ls_wm_lh33_leak.sp` in the figures of ls_wm_lh33 (0.067 pA plus 0.60 pA from the devices biased alone) is a second source written apart from the cell's deck.

### Figures at the Verilog point

The figures below are from `saddle-shift figures ls_wm_lh33 sg13g2_LevelUp ls_wm_lh12 --corner CORNER`, on the results that `make lib` and `saddle-shift characterise sg13g2_LevelUp` wrote at commit f53050e, at 0.06 ns input slew and 10 fF. The energy per transition is the mean of a rising and a falling edge's energy from both supplies, with the load's C V2 on the rising edge, and the internal energy leaves that out. Both are the energy of the harness's window. After each edge, the Wilson cells ls_wm_lh33 and ls_wm_lh12 go on drawing a settling current that falls off over tens of microseconds, while N2 and N3 creep up through the diode MP1; the window leaves it out, so with edges far apart their energy per transition is higher than the table's (at tt, ls_wm_lh33 still draws 20 pA and 109 pA from VDDH in the last microsecond of the step bench's 10 us holds, see its figures). The leakage is the power of every source, so with A high it holds the power that A's own source delivers into the input inverter, which the last column gives apart. The kit's sg13g2_LevelUp was extracted with `make kit-extract` and measured by the same harness at the same point (`saddle-shift characterise sg13g2_LevelUp`), with its core supply as VDDL and its IO supply as VDDH.

| cell | corner | rise delay | fall delay | energy per transition | internal energy per transition | leakage, A low / A high | of which A's own source, A high |
|---|---|---|---|---|---|---|---|
| ls_wm_lh33 | tt | 0.645 ns | 0.753 ns | 150 fJ | 96 fJ | 11.4 pW / 22.7 pW | 6.3 pW |
| sg13g2_LevelUp | tt | 0.540 ns | 0.621 ns | 388 fJ | 334 fJ | 192 pW / 298 pW | 112 pW |
| ls_wm_lh33 | ss | 1.390 ns | 1.311 ns | 127 fJ | 82 fJ | 172 pW / 179 pW | 1.1 pW |
| sg13g2_LevelUp | ss | 1.359 ns | 1.283 ns | 370 fJ | 325 fJ | 1040 pW / 2050 pW | 20 pW |
| ls_wm_lh12 | tt | 0.558 ns | 1.517 ns | 21 fJ | 14 fJ | 595 pW / 366 pW | 2.1 pW |
| ls_wm_lh12 | ss | 1.135 ns | 6.893 ns | 13 fJ | 7 fJ | 9.8 pW / 1.1 pW | 0.17 pW |

At tt, ls_wm_lh33 is 19% slower than the kit's cell rising and 21% slower falling, and it draws 39% of its energy per transition and less than a tenth of its leakage. The delays agree with the step bench's settled edges in the figures of each cell (0.62 ns and 0.73 ns at tt with 50 ps edges).

`benches/ls_wm_lh33_delay_check.sp` is a second source for the harness's delays, written apart from it. `benches/run.sh ls_wm_lh33_delay_check.sp tt build/extracted/ls_wm_lh33.spice` gives 0.645 ns rising and 0.752 ns falling at this point on the extracted netlist of commit f53050e, and `tests/test_second_source.py` compares both delays and both output slews with the harness within 3% on the schematic netlist, where the two edges differ by 17%.

## ls_wm_lh33

ls_wm_lh33 shifts a logic signal from a low supply VDDL up to VDDH = 3.3 V, with Y = A. It is the nine-transistor level shifter built on a modified Wilson current mirror from "An Area Efficient Sub-threshold Voltage Level Shifter using a Modified Wilson Current Mirror for Low Power Applications" (sections 3 and 3.1), re-sized for SG13G2. The schematic is `schematics/ls_wm_lh33.sch`, written apart from the layout with the kit's device symbols.

VDDL may run from 0.65 V to 1.20 V at every lh33 corner, and from 0.50 V at tt. These are the nominal cell's measured limits at 1 MHz with 5 fF on Y, judged on the first edge after a long hold (see the figures below). With mismatch the range is narrower: on the same bench, some samples miss full swing at 0.50 V at tt and at 0.65 V at ss_cold. VDDL above 1.20 V was not run.

| port | direction | domain |
|---|---|---|
| A | input | VDDL |
| Y | output | VDDH |
| VDDL | supply | |
| VDDH | supply | |
| VSS | ground | |

### Operation

The input inverter (MP3, MN3) runs on VDDL and gives AB. With A low, MN1 pulls N1 low, so MP4 conducts and the diode MP1 charges N2 through MP4. Once N2 is up, MN2 is off and no current flows, so the mirror MP1 and MP2 carries only leakage. With A high, MN2 pulls N2 down through MP4 and the diode, and MP2 mirrors that current into N1. MN1 is off, so N1 rises and turns MP4 off. That is the Wilson feedback, and it cuts the current once the output has switched. The output inverter (MP5, MN5) on VDDH restores N2 to full swing at Y.

Neither input state leaves a static path from VDDH to VSS: with A low the only path is MN2, which is off, and with A high MP4 is off. The current that charges N2 is at most MN1's current divided by the mirror ratio of MP2 to MP1 (0.4), because MP2 mirrors it back into N1, where MN1 must sink it while N2 rises. The falling edge is MN2 against the diode MP1, and it ends as soon as MP2 has lifted N1.

We place MP4 in the output branch, between the diode node N3 and N2, with its gate on N1. Two other places were rejected on the circuit's two static states alone, without simulation. Between VDDH and MP1, with its gate on N2, MP4 leaves N3 at 0 V with MP2 fully on after A falls, so MN2 must then beat a PMOS driven at VDDH, which is the contention that the design exists to avoid. Between N3 and MN1, with its gate on N2, it leaves N2 held only by leakage, so N2 settles about two thresholds below VDDH and the output inverter draws crowbar current.

### Departure from the paper's text

Sections 3 and 3.1 of the paper describe a different circuit. There MN1 draws the reference current from N3, the drain of a narrow diode MP1, MP2 drives its current through MP4 and MN2 into N2, and MP4 and MN2 act as a current-output inverter on N2, with an MP2 to MP1 W/L ratio of about 12 (Table 1). Our circuit puts MN1 on N1, charges N2 from the diode MP1 through MP4, and has MP1 as the widest PMOS with a ratio of 0.4.

We depart because the prose reading keeps a static path. With A low, MN1 and the diode MP1 conduct for as long as the input stays low. `benches/study_paper_reading.sp` is that reading with our device types and the paper's W/L ratios at our least lengths, with MP4 gated by A as the second half of the inverter. On its schematic netlist at tt and VDDH 3.3 V it draws 12.5 uA from VDDH with A low at VDDL 1.2 V (11.0 nA at 0.5 V), against 0.67 pA for ls_wm_lh33's schematic netlist at both points, and its lowest VDDL at 1 MHz is 0.55 V against our 0.50 V. The whole comparison is in `reports/paper_reading.md`.

### Devices

MN1 and MN2 are thick-oxide because their drains see VDDH while their gates see only VDDL. Every device has one finger, because each finger widens the slice by about 0.8 um.

| device | model | w (um) | l (um) | drain | gate | source |
|---|---|---|---|---|---|---|
| MN3 | sg13_lv_nmos | 0.30 | 0.13 | AB | A | VSS |
| MP3 | sg13_lv_pmos | 0.30 | 0.13 | AB | A | VDDL |
| MN1 | sg13_hv_nmos | 0.56 | 0.45 | N1 | AB | VSS |
| MN2 | sg13_hv_nmos | 0.56 | 0.45 | N2 | A | VSS |
| MP1 | sg13_hv_pmos | 0.75 | 0.40 | N3 | N3 | VDDH |
| MP2 | sg13_hv_pmos | 0.30 | 0.40 | N1 | N3 | VDDH |
| MP4 | sg13_hv_pmos | 0.75 | 0.40 | N2 | N1 | N3 |
| MN5 | sg13_hv_nmos | 0.30 | 0.45 | Y | N2 | VSS |
| MP5 | sg13_hv_pmos | 0.75 | 0.40 | Y | N2 | VDDH |

The sizes were chosen for the lh33 corners with one-device-at-a-time variants on the schematic netlist, with MN1 and MN2 at 0.66 um. The template then limited the thick-oxide NMOS row to 0.56 um, and every figure below was measured with MN1 and MN2 at that width.

- MN3 and MP3 are at the least width that holds a contact. They only drive MN1's gate, and a narrower MP3 halves the VDDL leakage with A high.
- MN1 and MN2 fill the thick-oxide NMOS row (0.56 um, the PWell gap less NW.d1 on each side). MN2 sets the falling edge of N2 and MN1 the rising one, and both set how low VDDL can go.
- MP1 is wide and MP2 at the least width, a mirror ratio of 0.4, so MP2 fights MN1 only weakly while N2 rises. A longer MP2 cost low-VDDL range.
- MP4 is wide, because a narrower one speeds the rising edge of Y but slows the falling one.
- MP5 is wide and MN5 narrow, which keeps the output trip point high and helps the slow rising path of Y at low VDDL.

The paper keeps MN1 and MP1 narrow, and ours are not. In the paper's circuit MN1's current flows for as long as A is low, which is a reason to keep it small. In ours MN1 carries only leakage once N2 has risen, but it must sink MP2's mirrored current while N2 rises. We tried the narrow sizes on the schematic netlist at tt (`reports/paper_reading.md`). MN1 at 0.30 um costs 0.05 V of low-VDDL range, because the first falling edge of Y after a long high hold no longer reaches its band at 0.50 V. MP1 at 0.30 um keeps 0.50 V but raises the mirror ratio to 1.0 and slows the falling edge at 1.2 V by 36%. Neither changes the static VDDH current by more than 0.1 pA, so the sizes stay.

### Layout

The input inverter sits in the lv rows under the A track, and the ptap1 sits on the bottom VSS rail at the left. MN1, MN2 and MN5 share the thick-oxide NMOS row, and MP4, MP1, MP2 and MP5 share the PMOS row above, with the VDDH ntap1 at its right end. Each NMOS drain sits under the PMOS drain of its net, so N1, N2 and Y run straight up on Metal1. A, AB and the VSS of the thick-oxide row cross the VDDL track on Metal2, and a Metal2 spine from the bridge between the MN2 and MN1 sources joins the two VSS rails. Since commit 3e2869c the generator is shared with ls_wm_lh12. The GDS of ls_wm_lh33 that each commit's own `saddle-shift gds` writes has the same sha256 at bc22cd4 and at 6210ebb, and `tests/test_gds_record.py` holds every layout to the hashes in `tests/cases/gds_sha256.txt`. The slice is 5.76 um wide (12 Metal2 pitches), so its LEF SIZE is 5.76 by 7.56 um, 43.5 um2. With the wells and rails that reach past the boundary its bounding box is 6.38 by 8.00 um, 51.0 um2, which is the area figure of `signoff run signoff/lh33.toml` at commit f53050e. The bounding box of the kit's sg13g2_LevelUp in its sg13g2_io.gds, read with KLayout's `dbbox`, is 4.75 by 20.04 um, 95.2 um2.

### Figures

Every figure below was measured with `benches/run.sh DECK CORNER build/extracted/ls_wm_lh33.spice` on the netlist that `signoff extract signoff/lh33.toml` wrote from the layout of commit 77e0e2a, with 50 ps input edges. The corners are those of the corner table above.

The delays come from `ls_wm_lh33_step.sp`, which holds each input level for 10 us, so that each edge starts from a settled state, with 10 fF on Y. They run from A at VDDL/2 to Y at VDDH/2. The static currents are DC operating points (`ls_wm_lh33_dc.sp`), and Y settled within 0.1 mV of its rails at every corner.

| corner | Y rise delay | Y fall delay | VDDH current, A low / A high | VDDL current, A low / A high |
|---|---|---|---|---|
| tt | 0.62 ns | 0.73 ns | 0.56 pA / 0.22 pA | 7.9 pA / 13 pA |
| ss | 1.36 ns | 1.29 ns | 44 pA / 24 pA | 35 pA / 98 pA |
| ss_cold | 0.88 ns | 1.07 ns | 0.021 pA / 0.010 pA | 0.45 pA / 0.007 pA |
| sf_cold | 0.94 ns | 0.71 ns | 0.14 pA / 0.07 pA | 2.3 pA / 1.7 pA |
| sf_hot | 1.47 ns | 0.96 ns | 0.30 nA / 0.09 nA | 0.12 nA / 1.8 nA |
| fs_cold | 0.54 ns | 0.82 ns | 0.024 pA / 0.011 pA | 1.2 pA / 0.047 pA |
| ff_hot | 0.52 ns | 0.63 ns | 1.16 nA / 0.48 nA | 2.08 nA / 5.39 nA |

The lowest VDDL is judged on the first edge after a settled state, because a real input can arrive after a long pause. `ls_wm_lh33_settled.sp` holds A low for ten periods, then high for ten, and then toggles it for three periods at 1 MHz with 5 fF on Y. A point passes when Y enters its band (above 0.9 VDDH or below 0.1 VDDH) in each of those eight half periods and is still inside it 50 ps before the next input edge. The end-of-period check came with commit 16c9973, and the sweep of that commit gave every lowest point below again. VDDL was stepped by 0.05 V from 0.30 V to 1.20 V, and every step above the lowest passing one passed too. The delays below are those of the first edges at the lowest point.

| corner | lowest VDDL | first rise delay | first fall delay | Y after the first rise |
|---|---|---|---|---|
| tt | 0.50 V | 409 ns | 228 ns | 3.07 V |
| ss | 0.50 V | 240 ns | 92 ns | 3.00 V |
| ss_cold | 0.65 V | 247 ns | 156 ns | 3.00 V |
| tt at -40 C | 0.60 V | 96 ns | 61 ns | 3.30 V |
| sf_cold | 0.60 V | 270 ns | 222 ns | 3.58 V |
| sf_hot | 0.45 V | 250 ns | 110 ns | 3.60 V |
| fs_cold | 0.55 V | 160 ns | 104 ns | 3.00 V |
| ff_hot | 0.35 V | 180 ns | 79 ns | 3.60 V |

ss at -40 C is the worst corner for the lowest VDDL, 0.15 V above tt, and the contention corner sf_cold costs 0.10 V. One step below each lowest point, Y misses its band on the first rising edge. At 0.30 V, Y never leaves VSS at tt, ss and sf_cold. At sf_hot it stays at VSS for the first half period but rises 4.7 us into the high hold, which shows that 0.30 V at sf_hot is too slow rather than dead. The first edges are the slow ones. At tt and 0.50 V, Y enters its high band 474 ns after the first rising edge but 304 ns to 331 ns after the later ones, and the 283 ns rise delay that a second-edge bench once gave at this point belongs to such a later edge. At tt and -40 C with 0.55 V, only the first rising edge misses its band. The sweeps from 0.30 V ran on the layout of commit f4d934f (`reports/ls_wm_lh33_settled.md`), and the lowest point and the step below it were run again at every corner on the layout of commit 77e0e2a, whose Y pin is 10 nm longer, with the same verdicts and first-edge delays. The ff_hot rows of both tables came with the leakage corner and were run on the extracted netlist of commit 45ca300, whose GDS is byte for byte that of 77e0e2a. At ff_hot the settled bench passed at every 0.05 V step from 0.35 V to 0.65 V and at 1.20 V, and 0.30 V misses the band on the first rising edge.

Two figures were compared with a second source at tt. `ls_wm_lh33_tran.sp` with `period=2e-5`, a pulse train whose second edges start from settled states, gives 0.59 ns rising and 0.74 ns falling against 0.62 ns and 0.73 ns from the step bench. `ls_wm_lh33_leak.sp` solves the cell with A low, copies its N2 and N3 levels onto MN2, MP2 and MP5 biased alone, and sums their off currents to 0.067 pA plus 0.60 pA, against 0.56 pA for the whole cell. Note that the internal nodes settle slowly after an edge. In `ls_wm_lh33_step.sp` at tt on the extracted netlist of commit f53050e, the mean VDDH current over the last microsecond of the 10 us hold after a rising edge of A is still 20 pA, and after a falling one 109 pA.

## ls_wm_lh12

ls_wm_lh12 shifts a logic signal from VDDL up to VDDH = 1.2 V, with Y = A. It is the circuit of ls_wm_lh33 with sg13_lv devices throughout, on the same nets and with the same ports, and it works as the Operation section of ls_wm_lh33 describes. Its schematic is `schematics/ls_wm_lh12.sch`, written apart from the layout. VDDH = 1.2 V is the supply of the pads' core side, so this is the cell that lifts a low-VDDL signal to the IO ring.

VDDL may run from 0.40 V up to the corner's VDDH at every lh12 corner, and from 0.25 V at tt. These are the nominal cell's measured limits at 1 MHz with 5 fF on Y, judged on the first edge after a long hold (see the figures below). Above the steps of the figures, the same bench passed at every corner at 0.80 V and with VDDL equal to the corner's VDDH (`BENCH_LIMITS=signoff/lh12.limits.toml benches/run.sh ls_wm_lh12_settled.sp CORNER build/extracted/ls_wm_lh12.spice vddl=V` on the extracted netlist of commit 9e9860e, run at da118d8), and the steps between were not run.

### Devices

| device | model | w (um) | l (um) | drain | gate | source |
|---|---|---|---|---|---|---|
| MN3 | sg13_lv_nmos | 0.30 | 0.20 | AB | A | VSS |
| MP3 | sg13_lv_pmos | 0.48 | 0.25 | AB | A | VDDL |
| MN1 | sg13_lv_nmos | 0.42 | 0.40 | N1 | AB | VSS |
| MN2 | sg13_lv_nmos | 0.56 | 0.40 | N2 | A | VSS |
| MP1 | sg13_lv_pmos | 0.85 | 0.25 | N3 | N3 | VDDH |
| MP2 | sg13_lv_pmos | 0.30 | 0.25 | N1 | N3 | VDDH |
| MP4 | sg13_lv_pmos | 0.85 | 0.25 | N2 | N1 | N3 |
| MN5 | sg13_lv_nmos | 0.56 | 0.40 | Y | N2 | VSS |
| MP5 | sg13_lv_pmos | 0.30 | 0.13 | Y | N2 | VDDH |

The sizes were chosen with eight variants on the schematic netlist (`reports/ls_wm_lh12_sizing.md`). They differ from ls_wm_lh33 in three ways.

- The devices whose gates see only VDDL or a diode voltage are longer than the least length. The lv models carry more current per um at low gate drive when the channel is longer (at tt and 0.30 V, a 0.40 um NMOS carries 21 times what a 0.13 um one does). Lengthening MN1 and MN2 to 0.40 um made the rising edge at ss and -40 C about seven times faster.
- The output inverter trips low (MN5 wide, MP5 narrow). N2 rises quickly only to about VDDH less one PMOS threshold (about 0.58 V at ss and -40 C), so Y falling is the slow edge.
- MN1 is 0.42 um rather than the row's 0.56 um, which lightens AB and speeds the falling edge of Y at low VDDL.

The longer NMOS leak more. The static VDDH current at tt is 0.49 nA with A low and 0.30 nA with A high, against 0.12 nA and 0.057 nA at the least lengths, and it is leakage, not a path (with A low, MN2 is off and N2 sits 0.12 V below VDDH, and MP5 carries half of it).

### Layout

The placement is that of ls_wm_lh33, drawn by the same generator with lv devices and without ThickGateOx. Three things follow from the short lv gates. The gap between the mirror strings is widened by 0.26 um, because at the least gap the VSS spine finds no Metal2 track a pitch away from A, AB and the VDDH drop. The gate contacts of MP5 and MP2 move along their pads, clear of the Y and N1 lines beside the gates, because on a short gate the contact's Metal1 would come within M1.b of them. MN3 and MP3 differ in length, so their strings end together and the AB drains line up. The slice is 5.28 um wide (11 Metal2 pitches), so its LEF SIZE is 5.28 by 7.56 um, 39.9 um2. Its bounding box is 5.90 by 8.00 um, 47.2 um2, which is the area figure of `signoff run signoff/lh12.toml` at commit f53050e.

### Figures

Every figure below was measured with `BENCH_LIMITS=signoff/lh12.limits.toml benches/run.sh DECK CORNER build/extracted/ls_wm_lh12.spice` on the netlist that `signoff extract signoff/lh12.toml` wrote from the layout of commit f53050e, with 50 ps input edges. The delays are from `ls_wm_lh12_step.sp`, which holds each input level for 10 us with 10 fF on Y, so that each edge starts from a settled state. The static currents at every corner are in the static-current section above.

| corner | Y rise delay | Y fall delay |
|---|---|---|
| tt | 0.54 ns | 1.52 ns |
| ss (-40 C) | 1.12 ns | 6.75 ns |
| ss_hot | 1.00 ns | 2.52 ns |
| sf_cold | 1.29 ns | 1.81 ns |
| sf_hot | 1.14 ns | 1.29 ns |
| fs_cold | 0.57 ns | 3.95 ns |
| ff_hot | 0.39 ns | 0.76 ns |

The lowest VDDL below is from `ls_wm_lh12_settled.sp`, which holds A low for ten periods and high for ten, then toggles it for three periods at 1 MHz with 5 fF on Y. A point passes when Y enters its band (above 0.9 VDDH or below 0.1 VDDH) in each of the eight half periods and is still inside it 50 ps before the next input edge, so a late or missing edge fails even if Y reaches both rails at some time. The end-of-period check came with commit 16c9973, and `BENCH_LIMITS=signoff/lh12.limits.toml benches/lowest_vddl.py ls_wm_lh12_settled.sp build/extracted/ls_wm_lh12.spice 0.10:0.60:0.05 CORNER ...` at that commit gave every lowest point below again (ff_hot with the range from 0.05 V). VDDL was stepped by 0.05 V from 0.15 V to the corner's own VDDL (down to 0.05 V where 0.15 V passed), on the extracted netlist of commit 9e9860e, and every step above the lowest passing one passed. The delays are those of the first edges at the lowest point. The runs, and what Y does one step below each lowest point, are in `reports/ls_wm_lh12_corners.md`.

| corner | lowest VDDL | first rise delay | first fall delay | edge that fails one step below |
|---|---|---|---|---|
| tt | 0.25 V | 71 ns | 175 ns | fall |
| ss (-40 C) | 0.40 V | 20 ns | 112 ns | fall |
| ss_hot | 0.15 V | 368 ns | 236 ns | rise |
| sf_cold | 0.30 V | 356 ns | 214 ns | rise |
| sf_hot | 0.15 V | 186 ns | 58 ns | rise |
| fs_cold | 0.35 V | 5.5 ns | 180 ns | fall |
| ff_hot | 0.10 V | 79 ns | 34 ns | rise |

ss at -40 C is the worst corner of the family, 0.15 V above tt. At tt, ss and fs_cold the falling edge of Y gives out first, because it waits for N2 to rise through the diode MP1. At sf_cold and at the hot corners the rising edge gives out first. At fs_cold and 0.20 V, Y rises 1.15 us after the first rising edge of A and never falls again, and every band measure of the bench fails there. The schematic netlist reaches 0.20 V at tt, so the parasitics of the layout cost one step.

## ls_dcvs_lh33

ls_dcvs_lh33 is the conventional DCVS level shifter, the type I rival of ls_wm_lh33 from the same paper, drawn and extracted under the same rules so that the two compare like with like. It shifts A from VDDL up to VDDH = 3.3 V with Y = A, and it drives Y through the same output inverter as ls_wm_lh33. Its schematic is `schematics/ls_dcvs_lh33.sch`, written apart from the layout. The ports and their domains are those of ls_wm_lh33 (A on VDDL, Y on VDDH). For the nominal cell, VDDL may run from 0.95 V to 1.20 V at every lh33 corner, and from 0.85 V at tt, measured as for the other lh33 shifters (see the side-by-side table). Its target rows are stretch rows, which `signoff` prints and which gate nothing, so none stands in `signoff/pending`. The built cell misses three of them: ls_dcvs_lh33_reach_tt and ls_dcvs_lh33_reach ask for full swing from 0.40 V at tt and from 0.50 V at the other corners, and ls_dcvs_lh33_rate_tt asks for 500 MHz, whose 1 ns half period is shorter than the cell's fall delay at tt (1.079 ns at 0.06 ns and 10 fF). Their bench, `benches/ls_dcvs_lh33_reach.sp`, is not written yet.

### Operation

The lv input inverter (MN3, MP3) on VDDL gives AB. The thick-oxide pull-downs MN1 (gate A) and MN2 (gate AB) pull N1 or N2 low against the cross-coupled thick-oxide PMOS MP1 and MP2 on VDDH, and the output inverter (MN5, MP5) on VDDH turns N1 into Y. With A high, MN1 pulls N1 down, MP2 turns on and lifts N2, and MP1 turns off, so Y is high. Once the latch has flipped, neither state leaves a static path. While it flips, an NMOS whose gate sees only VDDL must sink more than a PMOS whose gate sees the whole VDDH, and that fight sets how low VDDL can go. The contention corners (mos_sf, VDDL 1.08 V, VDDH 3.6 V, at -40 C and 125 C) are where it is hardest.

### Devices

| device | model | w (um) | l (um) | fingers | drain | gate | source |
|---|---|---|---|---|---|---|---|
| MN3 | sg13_lv_nmos | 0.30 | 0.13 | 1 | AB | A | VSS |
| MP3 | sg13_lv_pmos | 0.30 | 0.13 | 1 | AB | A | VDDL |
| MN1 | sg13_hv_nmos | 1.12 | 0.45 | 2 | N1 | A | VSS |
| MN2 | sg13_hv_nmos | 1.12 | 0.45 | 2 | N2 | AB | VSS |
| MP1 | sg13_hv_pmos | 0.30 | 1.30 | 1 | N1 | N2 | VDDH |
| MP2 | sg13_hv_pmos | 0.30 | 1.30 | 1 | N2 | N1 | VDDH |
| MN5 | sg13_hv_nmos | 0.30 | 0.45 | 1 | Y | N1 | VSS |
| MP5 | sg13_hv_pmos | 0.75 | 0.40 | 1 | Y | N1 | VDDH |

The pull-downs take two full-height fingers of the thick-oxide NMOS row (2 x 0.56 um) against long, narrow PMOS (0.30/1.30 um), which is the usual way to ratio a DCVS shifter. Eleven candidates were run on schematic netlists with the settled bench of the lowest VDDL (`BENCH_LIMITS=signoff/lh33.limits.toml benches/run.sh study_dcvs_sizing.sp CORNER tests/cases/dcvs_sizing/CANDIDATE.spice vddl=V` at commit e82194a). The least version (one finger against 0.30/0.40 um PMOS) does not switch at sf_cold, ss_cold or fs_cold at the corner's own VDDL. The chosen one switches at every lh33 corner, and down to 0.90 V at sf_cold and 0.85 V at tt. Three fingers or 2 um long PMOS gain at most 0.05 V and cost 0.96 um to 1.44 um of slice width, and at 1.30 um the PMOS string is as long as the two-finger pull-down string, so the slice is only one pitch wider than ls_wm_lh33. MN3, MP3 and the output inverter have the sizes of ls_wm_lh33, so the two cells load A and drive Y alike.

### Layout

MN1 and MN2 stand in one string in the thick-oxide NMOS row with their VSS diffusions joined on Metal2, and MP1 and MP2 share their VDDH diffusion in the PMOS row. N1 and N2 rise on Metal1 and cross under the PMOS row at two heights to reach the opposite gates. The output inverter, the input inverter and the taps sit where ls_wm_lh33 has them, drawn by helpers that both generators share. The slice is 6.24 um wide (13 Metal2 pitches), so its LEF SIZE is 6.24 by 7.56 um, 47.2 um2, and its bounding box with wells and rails is 54.9 um2 (the area figure of `signoff run signoff/lh33.toml`).

## ls_hl33

ls_hl33 shifts a 3.3 V signal of the VDDH domain down to VDDL, with Y = A. A thick-oxide inverter supplied from VDDL (MN1, MP1) takes A to AN, and an lv inverter on VDDL (MN2, MP2) drives Y. Only the thick-oxide gates see A. Its schematic is `schematics/ls_hl33.sch`, written apart from the layout. VDDL may run from 0.65 V to 1.20 V at every lh33 corner, and from 0.50 V at tt, measured as for the other lh33 shifters (see the side-by-side table). These are the nominal cell's limits; with mismatch, some samples miss full swing at 0.65 V at ss_cold.

| port | direction | domain |
|---|---|---|
| A | input | VDDH |
| Y | output | VDDL |
| VDDL | supply | |
| VDDH | supply | |
| VSS | ground | |

A is driven from 0 V to the corner's own VDDH (3.0 V at ss, 3.6 V at sf and ff). The adverse skew of this cell is fs, fast NMOS with slow PMOS, because its pull-up MP1 is a thick-oxide PMOS whose gate drive is only VDDL, so fs_cold carries its function and lowest-VDDL rows where the up shifters have sf.

### Devices

| device | model | w (um) | l (um) | drain | gate | source |
|---|---|---|---|---|---|---|
| MP1 | sg13_hv_pmos | 0.42 | 0.40 | AN | A | VDDL |
| MN1 | sg13_hv_nmos | 0.56 | 0.45 | AN | A | VSS |
| MP2 | sg13_lv_pmos | 0.48 | 0.13 | Y | AN | VDDL |
| MN2 | sg13_lv_nmos | 0.42 | 0.13 | Y | AN | VSS |

MP1 sits in the VDDL NWell, never in the VDDH NWell, so that its body is at its source and its threshold is not raised at a low VDDL. It is one finger of the 0.42 um that the VDDL NWell leaves (see the slice template). MN1 fills the thick-oxide NMOS row, and the lv inverter fills its rows. Four candidates were run on the schematic netlist (`BENCH_LIMITS=signoff/lh33.limits.toml benches/run.sh study_hl33_sizing.sp CORNER build/schematic/ls_hl33.spice`): all switch at every lh33 corner, and all have the same lowest VDDL (0.45 V at tt and 0.60 V at fs_cold on the schematic), which MP1 sets. A second MP1 finger cuts only the fall delay (414 ps to 265 ps at tt with 5 fF) and would widen the slice from 8 to 10 pitches, and a smaller lv inverter gains on the falling edge but loses on the rising one, so the drawn sizes are the narrow candidate.

### Layout

MP1 lies in the VDDL NWell between 1.73 um and 2.15 um under a ThickGateOx tongue from x 0.43 um to 2.05 um, which hangs from the band at 2.80 um down to 1.39 um. One poly line carries A from MP1 up to MN1 in the thick-oxide NMOS row. The VDDL ntap1 row is one piece right of the tongue, TGO.b from it, and the strip left of it is shorter than Act.d allows and is left out. MP1's drain contact sits low in its active, so that its Metal1 keeps M1.b from the VDDL track, and AN leaves downward and crosses the track on Metal2. The lv inverter keeps TGO.b from the tongue. The VDDH NWell holds only its ntap1, tied to the strap, as the template asks. The slice is 3.84 um wide (8 Metal2 pitches), so its LEF SIZE is 3.84 by 7.56 um, 29.0 um2, and its bounding box is 35.7 um2.

### Figures

The rise delay is short and the fall delay long. On a rising A, the input stage trips when A passes about VDDL/2, long before A reaches VDDH/2, so with slow input edges the rise delay goes negative (see the characterisation section). On a falling A, MP1 turns on only once A has fallen below VDDL less its threshold, and its gate drive is only VDDL, so AN rises slowly. The falling edge draws 6.6 fJ from VDDL at tt against 0.66 fJ on the rising edge. We expect most of it to be crowbar current of the lv inverter while AN passes its trip point, which was not measured apart. `benches/ls_hl33_delay_check.sp`, written apart from the harness, gives the delays and output slews at the smallest slew of the grid (0.02 ns) and 10 fF, where the rise delay is still positive, and `tests/test_second_source.py` holds them within 3% of the harness on the schematic netlist.

## The three lh33 shifters side by side

All figures of this section are on the netlists that `signoff extract signoff/lh33.toml` wrote from the layouts of commit 13d8739. The lowest VDDL is from `benches/lowest_vddl.py CELL_settled.sp build/extracted/CELL.spice 0.30:1.20:0.05 tt ss ss_cold sf_cold sf_hot fs_cold --jobs 4` at commit 16c9973, which steps VDDL by 0.05 V and runs the settled bench at each point (1 MHz, ten-period holds, 5 fF, 50 ps edges). A point passes when, in each of the eight half periods, Y crosses into its band and is still inside it 50 ps before the next input edge. The band is at least 0.9 of the supply of Y after a rising edge and at most 0.1 after a falling one, so for ls_hl33 it is that of VDDL, and its A swings to VDDH. The lowest VDDL is the lowest point from which every point up to 1.20 V passed, and no point below it passed. ls_hl33 at sf_hot passed at 0.30 V, so it was run again from 0.10 V (`... 0.10:1.20:0.05 sf_hot`). The ff_hot row of both new cells is from `... 0.10:1.20:0.05 ff_hot` at commit 71150f3, and that of ls_wm_lh33 from its own figures. The delays, energy and leakage are the harness's at 0.06 ns input slew and 10 fF (`saddle-shift figures ls_wm_lh33 ls_dcvs_lh33 ls_hl33 --corner CORNER` after `make cells`), and the static currents are those of the static-current section.

| figure | ls_wm_lh33 | ls_dcvs_lh33 | ls_hl33 |
|---|---|---|---|
| slice (LEF SIZE) | 5.76 x 7.56 um, 43.5 um2 | 6.24 x 7.56 um, 47.2 um2 | 3.84 x 7.56 um, 29.0 um2 |
| lowest VDDL, tt | 0.50 V | 0.85 V | 0.50 V |
| lowest VDDL, ss (125 C) | 0.50 V | 0.80 V | 0.35 V |
| lowest VDDL, ss_cold | 0.65 V | 0.95 V | 0.65 V |
| lowest VDDL, sf_cold | 0.60 V | 0.90 V | 0.55 V |
| lowest VDDL, sf_hot | 0.45 V | 0.80 V | 0.25 V |
| lowest VDDL, fs_cold | 0.55 V | 0.85 V | 0.60 V |
| lowest VDDL, ff_hot | 0.35 V | 0.65 V | 0.20 V |
| rise / fall delay, tt | 0.645 / 0.753 ns | 0.446 / 1.079 ns | 0.112 / 0.503 ns |
| rise / fall delay, ss | 1.390 / 1.311 ns | 1.000 / 2.007 ns | 0.176 / 0.882 ns |
| energy per transition, tt | 150 fJ | 183 fJ | 10.8 fJ |
| energy per transition, ss | 127 fJ | 164 fJ | 8.9 fJ |
| leakage, A low / A high, tt | 11.4 / 22.7 pW | 10.5 / 22.7 pW | 37.9 / 16.0 pW |
| leakage, A low / A high, ss | 172 / 179 pW | 134 / 165 pW | 199 / 61.5 pW |
| static VDDH current, A low / A high, ff_hot | 1.16 / 0.48 nA | 0.54 / 0.49 nA | 0 / 0 |
| static VDDL current, A low / A high, ff_hot | 2.08 / 5.39 nA | 2.08 / 5.39 nA | 8.37 / 2.81 nA |

The energy per transition is the mean of a rising and a falling edge from both supplies with the load's C V2 on the rising edge, so a down shifter, whose load swings only VDDL, is not comparable with the up shifters in it. It is the energy of the harness's window, which leaves out the settling current of ls_wm_lh33 after it (see Figures at the Verilog point). The two up shifters draw the same VDDL current, because it is that of the same input inverter.

ls_hl33 reaches as low as ls_wm_lh33 or lower at every corner but fs_cold (0.60 V against 0.55 V), its adverse skew, where its thick-oxide pull-up with a gate drive of only VDDL sets the limit. The DCVS rival needs 0.30 V to 0.35 V more VDDL than ls_wm_lh33 at every corner, as expected of a latch whose pull-downs must overpower a PMOS that is fully on. At the Liberty corners it rises faster and falls slower than ls_wm_lh33, and it draws 22% (tt) to 29% (ss) more energy per transition within the window. Neither up shifter leaves a static path in either input state. The first-edge delays at each lowest point and the measure that fails one step below it are printed by the commands above.

## iso_lo33

iso_lo33 isolates the VDDL domain from a 3.3 V domain that may be switched off. A is a signal of the VDDH domain and Y is on VDDL. Y = A while VDDH is up, and Y = 0 while VDDH is down, whatever A does. The cell has no enable pin, because isolation cells with one come in the next release. Its schematic is `schematics/iso_lo33.sch`, written apart from the layout. Its lowest VDDL has no sweep of its own. Judged as for the other lh33 shifters, at 1 MHz with 5 fF on Y, the nominal cell misses full swing at 0.40 V at tt and at 0.50 V at ss_cold, sf_cold and fs_cold, and with mismatch some samples miss it at 0.65 V at ss_cold.

| port | direction | domain |
|---|---|---|
| A | input | VDDH |
| Y | output | VDDL |
| VDDL | supply | always on |
| VDDH | supply | may be switched off |
| VSS | ground | |

### Operation

A thick-oxide NAND of A and VDDH supplied from VDDL gives AN, and an lv inverter on VDDL drives Y. With VDDH up, the NAND is an inverter of A and the cell works as ls_hl33 does. With VDDH at 0 V, MNH is off and MPH is fully on, so AN stays at VDDL and Y low whatever A does, and a floating A cannot fight the clamp, because its partner in the series stack is off. Only thick-oxide gates see A or VDDH. A is driven to the corner's VDDH in the Liberty and logic runs, as for ls_hl33.

### Devices

| device | model | w (um) | l (um) | drain | gate | source |
|---|---|---|---|---|---|---|
| MPA | sg13_hv_pmos | 0.42 | 0.40 | AN | A | VDDL |
| MPH | sg13_hv_pmos | 0.42 | 0.40 | AN | VDDH | VDDL |
| MNA | sg13_hv_nmos | 0.56 | 0.45 | AN | A | NS |
| MNH | sg13_hv_nmos | 0.56 | 0.45 | NS | VDDH | VSS |
| MP2 | sg13_lv_pmos | 0.48 | 0.13 | Y | AN | VDDL |
| MN2 | sg13_lv_nmos | 0.42 | 0.13 | Y | AN | VSS |

MPA and MPH sit in the VDDL NWell with their bodies on VDDL, for the reason given for ls_hl33's MP1, and each is one finger of the 0.42 um that the band leaves. MNA is next to AN and MNH next to VSS, so the input that switches is the one nearer the output. The sizes are those of ls_hl33's input stage.

### Layout

MPA and MPH form one string, VDDL, MPA, AN, MPH, VDDL, between 1.73 um and 2.15 um in the VDDL NWell under one ThickGateOx tongue from x 0.43 um to 2.83 um. MNA and MNH stand in series in the thick-oxide NMOS row, below the PMOS pair, and their shared diffusion NS carries no contact, so the two thick gates keep Gat.b1 (0.25 um) between them. One poly line carries A from MPA to MNA and one carries VDDH from MPH to MNH. VDDH comes down on Metal1 from the ntap1 of the VDDH NWell, which sits over MNH and is tied to the strap, to a gate contact on that line, and it touches neither the VDDL track nor a rail on Metal1. AN leaves MPH's drain downward to MN2's gate, and MNA's drain reaches it on Metal2 across the VDDL track. The lv inverter sits right of the tongue as in ls_hl33. The slice is 4.80 um wide (10 Metal2 pitches), so its LEF SIZE is 4.80 by 7.56 um, 36.3 um2, and its bounding box is 43.4 um2.

### Figures with VDDH up

The figures are the harness's at 0.06 ns input slew and 10 fF (`saddle-shift figures iso_lo33 ls_hl33 --corner CORNER` after the characterisation of `make lib CELL=iso_lo33` at commit 7044684), beside those of ls_hl33.

| figure | iso_lo33 | ls_hl33 |
|---|---|---|
| rise / fall delay, tt | 0.142 / 0.594 ns | 0.112 / 0.503 ns |
| rise / fall delay, ss | 0.221 / 1.060 ns | 0.176 / 0.882 ns |
| energy per transition, tt / ss | 11.3 / 9.3 fJ | 10.8 / 8.9 fJ |
| leakage, A low / A high, tt | 37.9 / 16.0 pW | 37.9 / 16.0 pW |
| leakage, A low / A high, ss | 199 / 62.7 pW | 199 / 61.5 pW |

The rise delay is 27% longer at tt, because AN falls through two thick NMOS in series. The fall delay is 18% longer, which we expect from the load that MPH's drain and the longer AN wire add, though this was not measured apart. The leakage is that of the lv inverter in both cells. The static currents at every corner are in the static-current section.

### Release threshold and the domain-off rows

A NAND on VDDL that takes VDDH as an input clamps only while VDDH is below about one thick-oxide threshold, because there MNH turns on and MPH turns off. The release threshold is the lowest VDDH at which Y may follow A. We want the clamp to hold until VDDH has fallen to half its nominal 3.3 V, because a 3.3 V rail that is switched off and left to decay spends most of its decay above one threshold, and the cell would pass whatever the half-powered domain drives. We also want the VDDL current to stay within 100 nA while VDDH passes through, so that a few hundred cells draw at most tens of microamps from the always-on supply.

`signoff` judges a cell with both supplies up only, so these rows are our own bench, `benches/iso_lo33_off.sp` with its script `benches/iso_lo33_off.py`, which `signoff run` runs at tt and ss on the extracted netlist. The deck sweeps VDDH in DC from 0 V to the corner's VDDH and back with A tied to it (a driver of the switched domain), sweeps A from 0 V to 3.6 V with VDDH held at 0 V, at 0.3 V and at 1.60 V (just below the stated threshold), and ramps VDDH from the corner's VDDH to 0 V and back in 2 ms each way while A toggles every 10 us at the level of VDDH. The DC sweeps step by 0.2 mV. A floating A held by a resistor settles at 0 V in DC, so it is the A = 0 point of the sweeps and not a case of its own. In the ramp, Y is judged at every point while VDDH is below the stated threshold, and at strobes 0.5 us before each edge of A where VDDH is at least 0.2 V above both the stated threshold and the DC release threshold of the same run.

| row | limit | tt | ss |
|---|---|---|---|
| release_vddh, lowest VDDH at which Y exceeds 0.1 VDDL in the DC sweeps | at least 1.65 V | 0.629 V | 0.595 V |
| ivddl_peak, highest VDDL current in the DC sweeps of VDDH | at most 100 nA | 6128 nA | 2709 nA |
| y_top, Y at the corner's VDDH | at least 0.9 of VDDL | 1.00 | 1.00 |
| y_vddh_0, highest Y over A with VDDH at 0 V | at most 0.1 of VDDL | 4.0e-8 | 4.7e-7 |
| ivddl_vddh_0, highest VDDL current there | at most 100 nA | 0.032 nA | 0.18 nA |
| y_vddh_0v3, highest Y over A with VDDH at 0.3 V | at most 0.1 of VDDL | 4.0e-8 | 4.7e-7 |
| ivddl_vddh_0v3, highest VDDL current there | at most 100 nA | 0.082 nA | 0.79 nA |
| y_vddh_below, highest Y over A with VDDH at 1.60 V | at most 0.1 of VDDL | 1.00 | 1.00 |
| ivddl_vddh_below, highest VDDL current there | at most 100 nA | 6154 nA | 2706 nA |
| ramp_y_clamped, highest Y while the ramp is below 1.65 V | at most 0.1 of VDDL | 1.002 | 1.004 |
| ramp_release_vddh, lowest VDDH at which Y exceeds 0.1 VDDL in the ramp | at least 1.65 V | 0.635 V | 0.607 V |
| ramp_follow_high, lowest Y at strobes with A high | at least 0.9 of VDDL | 1.00 | 1.00 |
| ramp_follow_low, highest Y at strobes with A low | at most 0.1 of VDDL | 4.0e-8 | 4.7e-7 |

The figures are from `signoff sim signoff/lh33.toml iso_lo33_off --corner CORNER` on the extracted netlist at commit 4947386. The cell clamps firmly with VDDH at 0 V and at 0.3 V, and it passes A at the corner's VDDH. It misses both release rows by about 1 V, and the peak current by a factor of 27 to 62, because the output inverter and the NAND carry crowbar current while they switch at the release. The six rows that miss stand in `signoff/pending`. **A slowly decaying VDDH needs the enable cell of the next release: while VDDH falls from 3.3 V to about 0.6 V, iso_lo33 passes whatever the half-powered domain drives.**

Every figure of the bench has a second source, written apart from it, in `benches/iso_lo33_off_check.sp`: slow transient ramps of VDDH and of A with A tied to VDDH, operating points, and MNH, MP2 and MN2 biased alone as the cell holds them with VDDH at 0 V and A at 3.6 V. `tests/test_second_source.py` compares each pair at tt on the schematic netlist, within 5% for currents, 1% or 5% for levels, 2 mV for the release threshold of the DC sweeps and one period of A for that of the ramp. The VDDL current with VDDH at 0 V is the sum of MNH's off current, MP2's off current and MN2's gate current (0.0320 nA both ways at tt).

### Input stages tried

Three other input stages were run against the drawn one on the schematic netlist, with A tied to VDDH and VDDH swept up and then down in 5 mV steps (`BENCH_LIMITS=signoff/lh33.limits.toml benches/run.sh study_iso_release.sp CORNER build/schematic/iso_lo33.spice` at commit bf9a753). The latch compares VDDH with VDDL: a thick PMOS from VDDH with its gate on VDDL pulls a node Q up once VDDH is a threshold above VDDL, a thick NMOS held by Q's inverse keeps Q low until then, and the NAND takes Q in place of VDDH. The keeper adds a long thick PMOS from VDDL to AN gated by Y, and makes MPH long. The stack feeds the NAND with VDDH less two thick diode drops, with that node held down only by an NMOS that is off. The table gives the release threshold (the lower of the two directions) and the highest VDDL current.

| input stage | tt | ss | ss_cold | sf_cold | sf_hot | fs_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| drawn NAND | 0.630 V, 6.1 uA | 0.595 V, 2.5 uA | 0.560 V, 0.38 uA | 0.600 V, 1.7 uA | 0.635 V, 6.1 uA | 0.525 V, 0.11 uA | 0.715 V, 25 uA |
| latch | 1.160 V, 30 nA | 0.990 V, 21 nA | 1.285 V, 0.1 nA | 1.170 V, 1.1 nA | 0.935 V, 69 nA | 1.245 V, 1.6 nA | 1.280 V, 831 nA |
| keeper | 0.615 V, 2.0 uA | 0.580 V, 0.21 uA | 0.555 V, 0.12 uA | 0.595 V, 0.19 uA | 0.615 V, 0.74 uA | 0.515 V, 0.14 uA | 0.670 V, 17 uA |
| stack | 1.160 V, 2.6 uA | 1.185 V, 1.6 uA | 1.430 V, 0.12 uA | 1.405 V, 1.3 uA | 1.210 V, 4.1 uA | 1.120 V, 94 nA | 1.205 V, 20 uA |

None reaches 1.65 V at any corner. The latch comes closest and meets the current row at six corners, but it is bistable between its two thresholds (2.2 V to 2.8 V going up), its release going down rests on the balance of off currents, and its PMOS from VDDH would need the VDDH NWell. The stack's release also rests on off currents, which a 1e15 Ohm shunt on every node, needed for the operating points at -40 C, already moves. A threshold that holds at 1.65 V over corners needs a reference current or an enable pin, so the drawn cell keeps the NAND, whose behaviour is plain and monotonic, and the enable cell of the next release is the remedy.

## Rules added by the second review of the plan

These rules bind parts that are not built yet. Each part stands in `signoff/pending` until it is built.

- Every family's function, lowest-VDDL and rate rows are judged at the contention corners (slow NMOS with fast PMOS, the lowest VDDL, the highest VDDH, at -40 C and at 125 C) and at ss at -40 C. An up shifter flips only if an NMOS driven at VDDL beats a PMOS driven at VDDH, and ss lowers both supplies together, which eases that fight. Below threshold, ss at -40 C is slower still.
- The ring's tap reaches its pad through an up shifter whose output supply is the pads' fixed 1.2 V core supply (ls_wm_lh12 in a row of its own), not through an inverter on VDDL, because a tap that swings only to VDDL cannot drive the pad's 1.2 V input at low VDDL. Ring, tap and pad are simulated together at the lowest VDDL.
- Every cell records its input and output domain, and `chain` and `ro` refuse (non-zero exit) any output wired to an input of another domain, including the ring's closing inverter and its tap, because a 3.3 V output on a thin-oxide gate passes drc, lvs and ngspice and fails on silicon.
