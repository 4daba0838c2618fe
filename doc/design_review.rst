Design review
=============

Each row is a failing case found in the plan or in the project, with its severity, the fix or the reason
there is none, and the test or run that covers it. A case whose part is not built yet says so and names its
row in ``signoff/pending``. Severity is high for a wrong figure, a circuit or layout fault or a red CI,
medium for a guard or an error path that is missing, and low for a clarity or tidiness fault.

The ids R1 to R24 are those of the design review of the plan, P1 to P3 the cases of its second reading,
F1 to F19 the findings on the first cell and its commands, T1 to T9 the findings on the second cell,
the template check and the layout faults, C1 to C9 the findings on the characterisation, the Liberty
and Verilog views and the function fault, V1 to V23 the findings of the review of the landed work,
D1 to D8 the cases found with the down shifter and the DCVS rival, I1 to I7 those found with the
isolation cell, and W1 to W28 the findings of the fourth review of the landed work and the cases found
while they were repaired.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - Rows for unbuilt parts under a configuration's name make ``signoff run`` exit 1 on every landing.
     - high
     - Rows for unbuilt parts use the key prefix ``plan:``.
     - ``tests/test_plan.py`` fails on a part of the plan that is neither built nor listed, on a ``plan:``
       row for a built part and on a row that names no part. ``make check`` prints ``signoff/pending``.
   * - R2
     - Two slices stacked on the shared VSS rail put NWells of different nets closer than NW.b1.
     - high
     - Every NWell edge stays NW.b1/2 inside the top and bottom edges.
     - ``tests/test_template.py``; the nwell edge and nwell spacing items of ``saddle-shift check
       template`` on every slice, with cases just past each limit in ``tests/test_check_template.py``;
       drc of ``stack_lh12`` and ``stack_lh33`` in ``signoff run``, which hold every slice in all three
       junctions across a shared rail.
   * - R3
     - The hot slow corner is the fast case below threshold, so a lowest-VDDL row passes hot and is never
       tried cold.
     - high
     - The locked lh33 corners hold ss at 125 C for Liberty and ss_cold at -40 C. The lh12 ss corner is
       at -40 C, the slower of the two on the schematic of ls_wm_lh12 (fall 5.98 ns against 2.24 ns).
     - ``benches/ls_wm_lh33_settled.sp`` at both: 0.50 V at ss and 0.65 V at ss_cold
       (``reports/ls_wm_lh33_settled.md``). ``tests/test_benches_lh12.py::test_ss_is_slower_cold_than_hot``
       measures both temperatures and checks the limits file's choice. The spec rows with
       ``at = {temp = [-40, 125]}`` are not written yet (``plan:spec:targets``).
   * - R4
     - The second rate estimate was biased by edge asymmetry.
     - medium
     - Not built yet.
     - ``plan:command:sweep``
   * - R5
     - iso_lo33's clamp fought its floating input.
     - high
     - The input stage is a thick-oxide NAND of A and VDDH on VDDL, followed by the lv output inverter.
       With VDDH at 0 V, MNH is off and MPH is on, so A cannot pull AN.
     - The rows iso_lo33_y_vddh_0, iso_lo33_ivddl_vddh_0, iso_lo33_y_vddh_0v3 and
       iso_lo33_ivddl_vddh_0v3 in ``signoff run``, which sweep A from 0 V to 3.6 V (a floating A held by
       a resistor is the A = 0 point) at tt and ss, and the fault ``iso_clamp_on_vddl``
   * - R6
     - Bisection brackets were reported as measured values.
     - medium
     - Not built yet.
     - ``plan:command:sweep``
   * - R7
     - The ring needed inverters from a later step.
     - low
     - inv_lv_x1 and inv_lv_x4 are listed with the ring.
     - ``plan:cell:inv_lv_x1``, ``plan:cell:inv_lv_x4``
   * - R8
     - The CI budget did not hold on 2 cores with every part.
     - medium
     - ``doc/budget.md`` keeps each CI part with its measured time, on 8 cores and on 2.
     - ``doc/budget.md``, with a whole ``.ci/run`` of commit 45ca300 in a fresh clone on 8 cores and
       under ``taskset -c 0,1``, and each part on both. The parts not built yet have no time.
   * - R9
     - Each fault rebuilt and re-characterised the whole library.
     - medium
     - Every fault's build redraws only ls_wm_lh33 (``make gds CELL=ls_wm_lh33``) and its ``fails`` names
       the item. The NW.b1 and strap faults are two entries each, one for the kit's check and one for our
       own command.
     - The faults group of ``signoff run signoff/lh33.toml`` (eight entries, among them the function
       fault ``mn_gates_swapped_both``, whose build extracts only ls_wm_lh33) and of
       ``signoff run signoff/lh12.toml`` (one entry).
   * - R10
     - The abutment arrays were too large.
     - medium
     - Not built yet.
     - ``plan:structure:abut_lh33``, ``plan:structure:abut_lh12``
   * - R11
     - Sub-threshold transients blow up at the cold corner.
     - medium
     - Every bench sets its maximum step as a fixed share of its period, and the settled bench saves only
       its probed nodes. The harness sets its maximum step to a two-thousandth of each run and saves only
       the probed vectors. The sweep, whose 100 ms and 1 us trials the finding names, is not built yet.
     - ``tests/test_harness.py::test_steps_per_window_do_not_depend_on_window`` (a 100 ms and a 1 us
       window give the same number of steps) and ``test_deck_saves_only_probed_vectors``;
       ``plan:command:sweep``
   * - R12
     - The first step was several steps of work.
     - low
     - The work is cut into steps of one part each.
     - The plan's order of work.
   * - R13
     - iso_lo33 releases its clamp once VDDH passes about 0.6 V.
     - high
     - The release threshold (at least 1.65 V) and the peak VDDL current over a VDDH sweep (at most
       100 nA) are rows of the specification with their reasons. The drawn NAND misses both (0.629 V and
       6128 nA at tt, 0.595 V and 2709 nA at ss), and so did three other input stages at every corner.
       The misses stand in ``signoff/pending``, and the specification says that a slowly decaying VDDH
       needs the enable cell of the next release.
     - The rows iso_lo33_release_vddh, iso_lo33_ivddl_peak, iso_lo33_ramp_release_vddh and
       iso_lo33_ramp_y_clamped in ``signoff run`` at tt and ss; ``benches/study_iso_release.sp`` at the
       seven lh33 corners, with ``tests/test_study_iso.py``
   * - R14
     - The domain-off bench could not fail where it matters.
     - high
     - A is swept from 0 V to 3.6 V with VDDH at 0 V, 0.3 V and 1.60 V, just below the stated threshold,
       and a ramp of VDDH from the corner's VDDH to 0 V and back in 2 ms each way, with A toggling, is
       judged below the stated threshold and above the measured one. The script that reads the runs
       exits without a figure on a missing, short or garbled file.
     - ``tests/test_iso_off.py`` (a case just past and just inside each limit, both orders wherever a
       lowest or highest is picked, and missing, garbled and truncated outputs);
       ``tests/test_second_source.py`` for every figure; the thirteen iso_lo33_off rows in
       ``signoff run``
   * - R15
     - The rivals' table compared unlike measurements.
     - medium
     - ls_wm_lh33, ls_dcvs_lh33 and ls_hl33 are run on the same settled bench at the same six corners by
       one script, and their delays, energy and leakage come from the same harness at the same point.
       ``plan:cell:ls_cm_lh33`` (the type II rival) is not built yet.
     - ``benches/lowest_vddl.py`` with ``tests/test_lowest_vddl.py``; the side-by-side table of the
       specification
   * - R16
     - A separate ThickGateOx island does not fit the lv NWell band.
     - high
     - The oxide over ls_hl33's MP1 is a tongue merged with the band, TGO.e/2 inside the sides, and the
       VDDL ntap1 row is broken TGO.b around it. iso_lo33's MPA and MPH share one such tongue. The
       template check's thickgateox item accepts exactly the band and such tongues on an lh33 slice, and
       no oxide on an lh12 slice.
     - drc of ls_hl33, iso_lo33 and stack_lh33 in ``signoff run``; ``tests/test_check_template.py`` (an island
       one step short of the band, a tongue one step too near either side, one step below the VDDL
       NWell, over an ntap1, oxide above the band, the band short on either side, oxide on ls_wm_lh12,
       and the just-inside cases); ``tests/test_frame.py``
   * - R17
     - ls_hl33's rise delay goes negative with slow input edges.
     - medium
     - The thresholds stay at each pin's own supply, A swings to the corner's VDDH, and the Liberty tables
       carry the negative delays (-405 ps at tt, 1.5 ns slew, 1 fF). The second source is taken at the
       smallest slew.
     - arcs of ls_hl33 in ``signoff run``; ``tests/test_second_source.py`` (``benches/ls_hl33_delay_check.sp``
       at 0.02 ns); ``tests/test_harness.py::test_down_shifter_delay_takes_its_sign``
   * - R18
     - The sweep would refuse its own lh12 example, whose range reaches above the 1.08 V VDDH of lh12's
       slow corners.
     - medium
     - Not built yet.
     - ``plan:command:sweep``
   * - R19
     - An operating point cannot find the power-up state below the lowest VDDL, where a VDDL ramp leaves
       microamps flowing from VDDH for milliseconds.
     - medium
     - Not built yet.
     - ``plan:command:sweep``
   * - R20
     - A sweep at ``--corner ss`` would run lh33's ss at 125 C only and miss the slower -40 C.
     - high
     - Not built yet.
     - ``plan:command:sweep``
   * - R21
     - An unset bisection count misreads the lowest VDDL by a step.
     - medium
     - Not built yet.
     - ``plan:command:sweep``
   * - R22
     - Where a cell has no Liberty, ``signoff`` judges Y against the corner's ``vdd``, so a down shifter's
       VDDL output would fail logic at every corner but tt and ss.
     - high
     - ls_hl33 and iso_lo33 take the levels ``A = [0, "vdd"]`` and ``Y = ["0.1*vddl", "0.9*vddl"]`` in
       ``signoff/lh33.toml``.
     - The logic group of ``signoff run signoff/lh33.toml``, which passes ls_hl33 and iso_lo33 at every
       lh33 corner (ss_cold, sf_cold, sf_hot, fs_cold and ff_hot without Liberty)
   * - R23
     - Where a cell has no Liberty, ``signoff`` drove A of the up shifters to the corner's ``vdd`` (3.6 V
       at sf_cold, 3.0 V at ss_cold), so function at VDDL was never judged at the corners without
       Liberty.
     - high
     - Both Wilson cells set ``levels = {A = [0, "vddl"]}`` in their configuration.
     - The logic group of ``signoff run`` on both configurations. Its deck for ls_wm_lh33 at ss_cold
       swings A from 0 V to 1.08 V.
   * - R24
     - lh12 was judged at tt and ss only, and neither family at the leakage corner, so the static-current
       limit was never tried where lv leakage is highest.
     - high
     - The locked limits hold seven lh12 corners and lh33's ff_hot. The limit stays at 10 nA. The misses
       of ls_wm_lh12 stand in ``signoff/pending`` with their measured figures and cause, given in the
       static-current section of the specification.
     - The spec rows ``ls_wm_lh12_ivddh_*`` and ``ls_wm_lh33_ivddh_*`` of ``signoff run`` at every corner
   * - P1
     - No row tried slow NMOS with fast PMOS at the highest VDDH, where an up shifter must win a fight.
     - high
     - The locked corners hold sf_cold and sf_hot. ls_wm_lh33 switches at both, with a lowest VDDL of
       0.60 V and 0.45 V. The function, lowest-VDDL and rate rows are not written yet.
     - ``reports/ls_wm_lh33_settled.md``, ``plan:case:contention-corner``
   * - P2
     - The ring's tap inverter on VDDL cannot drive the pad's 1.2 V input at low VDDL.
     - high
     - Not built yet.
     - ``plan:case:ring-tap``
   * - P3
     - ``chain`` and ``ro`` would wire a 3.3 V output to a thin-oxide input, which drc, lvs and ngspice
       all pass.
     - high
     - Every cell records the domain of A and Y, and the cell contract refuses a cell without them.
       ``chain`` and ``ro`` are not built yet.
     - ``tests/test_contract.py``, ``plan:case:domain-check``

First cell and commands
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - F1
     - The specification gave VDDL as 0.3 V to 1.2 V. At 0.3 V, Y never leaves VSS at tt, ss and
       sf_cold, and the 283 ns at tt and 0.50 V was a second edge, where the first edge after a hold
       takes 409 ns.
     - high
     - The specification gives the measured range, 0.65 V to 1.20 V at every lh33 corner and 0.50 V at
       tt, judged on the first edge after a ten-period hold. At sf_hot, Y does rise at 0.30 V, but 4.7 us
       into the hold.
     - ``benches/ls_wm_lh33_settled.sp`` at seven corners (``reports/ls_wm_lh33_settled.md``),
       ``tests/test_benches.py::test_settled_bench_passes_at_the_lowest_supply``,
       ``test_settled_bench_fails_just_below_the_lowest_supply`` and
       ``test_settled_bench_fails_when_the_period_is_too_short_for_the_first_edge``
   * - F2
     - The worst corner for the lowest VDDL is ss at -40 C (0.65 V), not sf at -40 C, and the
       specification said the contention corner costs 0.1 V and is the corner to judge sizing at.
     - high
     - The lowest-VDDL table holds ss_cold and tt at -40 C, and the contention row of
       ``signoff/pending`` covers ss_cold too. The verdicts reproduced (0.60 V fails, 0.65 V passes at
       VDDH 3.0 V and 3.6 V). The 0.29 V peak did not: with ten-period holds Y switches 1.17 us after
       the edge, too late for its half period.
     - ``reports/ls_wm_lh33_settled.md``, ``plan:case:contention-corner``
   * - F3
     - The circuit departs from the paper's text and the specification did not say so.
     - medium
     - The specification states the departure and its measured reason. The prose reading draws 12.5 uA
       from VDDH with A low at tt and VDDL 1.2 V, against 0.67 pA for ours. The 31 uA of an earlier
       run did not reproduce with the sizes we used.
     - ``benches/study_paper_reading.sp`` (``reports/paper_reading.md``)
   * - F4
     - MN1 and MP1 are not narrow, as the paper's are, and the specification did not say why.
     - medium
     - Narrow variants were simulated. A narrow MN1 costs 0.05 V of low-VDDL range, and a narrow MP1
       slows the 1.2 V falling edge by 36%, so the sizes stay and the specification says why.
     - ``reports/paper_reading.md``
   * - F5
     - ``saddle-shift gds --out FILE`` and ``schematic --out FILE`` end in a traceback, and ``build --out
       /proc/x`` prints a 32-line chained one.
     - medium
     - Every command ends a file-system error with exit 2 and one line.
     - ``tests/test_cli.py::test_output_into_a_file_fails_in_one_line``,
       ``test_output_under_proc_fails_in_one_line``,
       ``test_output_file_that_cannot_be_written_fails_in_one_line``
   * - F6
     - ``build`` wrote the GDS and then failed on an unset PDK_ROOT or a missing xschem.
     - medium
     - Every command checks the kit, its tools and HOME before it writes a file.
     - ``tests/test_cli.py::test_failing_build_leaves_no_file``
   * - F7
     - The README said PDK_ROOT defaults to /opt/pdk, which only the Makefile did.
     - low
     - PDK_ROOT must be set everywhere, with no default, and the README states that once.
     - ``tests/test_cli.py::test_make_has_no_default_pdk_root``,
       ``test_every_command_refuses_an_unset_pdk_root``,
       ``tests/test_benches.py::test_unset_pdk_root_fails``
   * - F8
     - ``make check`` with a wrong PDK_ROOT printed about 2,900 lines of tracebacks and then ran
       ``signoff`` on a stale build/.
     - medium
     - ``make check`` and ``make cells`` run ``saddle-shift setup`` first, which stops with one line.
     - ``tests/test_cli.py::test_make_check_with_a_wrong_pdk_root_stops_at_setup``
   * - F9
     - ``benches/run.sh benches/DECK`` looked for ``benches/benches/DECK``.
     - low
     - A deck may be given as a path or as a name in benches/.
     - ``tests/test_benches.py::test_deck_given_as_relative_and_absolute_path_runs``
   * - F10
     - ``benches/run.sh`` left its run folders in /tmp.
     - low
     - Run folders are made under build/bench/.
     - ``tests/test_benches.py::test_run_folder_is_under_build_bench``
   * - F11
     - Two builds of the same GDS differed in their timestamp bytes.
     - low
     - Every GDS is written with a fixed timestamp.
     - ``tests/test_contract.py::test_two_builds_are_byte_identical``,
       ``test_library_carries_the_fixed_write_time``
   * - F12
     - ``make corners`` had neither a target nor a row.
     - low
     - ``plan:command:corners`` in ``signoff/pending``, and the README lists the user's commands that are
       not built yet.
     - ``tests/test_plan.py``
   * - F13
     - The review record lived in docs/review.md without a severity column.
     - low
     - This table, with doc/ as the one documents folder.
     - None needed.
   * - F14
     - A new cell had to copy helpers out of ls_wm_lh33 and learn the module's shape from it.
     - medium
     - One cell contract and one shared ``build`` in ``saddle_shift.cells``. The placement helpers are in
       draw/, the device models beside ``Device``, and the empty check/ package is gone.
     - ``tests/test_contract.py``
   * - F15
     - Two snap functions and several tolerances.
     - low
     - One ``snap``, one ``snap_up`` and one ``TOLERANCE`` in ``saddle_shift.grid``. A layer-by-layer XOR
       in KLayout of the ls_wm_lh33 GDS of commits 6927b56 and 77e0e2a, which made this change, differs
       only in the Y pin, 10 nm longer in the same commit (F18). With the old Y pin length put back into a
       copy of 77e0e2a, shapes and labels are the same.
     - ``tests/test_devices.py``, ``tests/test_template.py``, the lvs and drc groups of ``signoff run``
   * - F16
     - The layer numbers were not checked against the kit, and the LEF writer spelled its own.
     - medium
     - ``saddle-shift rules check`` compares every layer we draw with the kit's layer properties, and the
       LEF writer names prBoundary from the layer table.
     - ``tests/test_rules_check.py::test_layer_number_one_datatype_off_fails`` and the other layer-map
       tests
   * - F17
     - The leak bench biased its devices at a fixed 3.2675 V while VDDH moved from 3.0 V to 3.6 V, which
       put the gates above VDDH at the 3.0 V corners.
     - medium
     - The bench solves the whole cell first and copies its N2 and N3 levels onto the devices.
     - ``tests/test_benches.py::test_leak_bench_biases_the_devices_at_the_cell_levels``
   * - F18
     - The row shares of the template, the Y pin length and the strap height had no reason.
     - low
     - The specification gives each reason. The Y pin is now derived from the Metal3 pitch (1.13 um,
       10 nm longer).
     - The lvs, drc and rebuilt groups of ``signoff run signoff/lh33.toml``
   * - F19
     - The specification put the cell ahead of the template and corners, repeated numbers and did not
       say on which layout each figure was measured.
     - low
     - Template and corners come first, each number is given once, and each figure names the command
       and commit that made it (V12).
     - ``tests/test_template.py::test_specification_table_is_the_generated_one`` holds the template
       table to the code. No test checks that a figure names its run.

Second cell, template check and layout faults
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - T1
     - On the 0.13 um lv gates of ls_wm_lh12 the gate contacts of MP5 and MP2 came 0.045 um from the Y
       and N1 lines beside them (M1.b is 0.18 um).
     - high
     - Each of those contacts moves along its pad until its Metal1 keeps M1.b from the line. On the longer
       thick-oxide gates the contact stays centred. The GDS of ls_wm_lh33 written by commits bc22cd4 and
       3e2869c has the same sha256.
     - drc of ``ls_wm_lh12`` in ``signoff run signoff/lh12.toml``,
       ``tests/test_devices.py::test_gate_contact_moves_clear_of_a_strip_on_either_side``,
       ``tests/test_gds_record.py``
   * - T2
     - With short gates the VSS spine found no Metal2 track a pitch away from A, AB and the VDDH drop, and
       the generator stopped.
     - medium
     - The gap between the two mirror strings grows in 0.01 um steps, at most 100 of them, until the spine
       fits (0.26 um for ls_wm_lh12).
     - ``tests/test_cells.py::test_short_gates_widen_the_mirror_gap_until_the_spine_fits``,
       ``test_spine_position_keeps_a_pitch_from_every_line``
   * - T3
     - The generator could not draw MN3 and MP3 of unequal lengths, nor MP1 at 0.85 um beside MP2 at
       0.30 um, which the sizing of ls_wm_lh12 needs.
     - high
     - The inverter strings end together, so their drains line up, and a bridge only needs to overlap each
       strip by M1.a.
     - drc and lvs of ``ls_wm_lh12``
   * - T4
     - A generator guard that refused a device wider than its row turned the NW.b1 drc fault into a build
       failure, which the faults group counts as no catch.
     - medium
     - The guard was dropped before it was committed. Every drawn device is held to its row's height by a
       test, and the generator draws what it is given, so that the kit's DRC sees a bad rule value.
     - ``tests/test_cells.py::test_devices_fit_their_rows``, ``nw_b1_relaxed_drc`` in the faults group
   * - T5
     - ``make extract CELL=ls_wm_lh12`` ran ``signoff extract`` on every configuration, and the one that
       does not list the cell failed.
     - low
     - Only the configuration that lists the cell extracts it.
     - ``tests/test_cli.py::test_make_extract_of_one_cell_asks_only_its_configuration``
   * - T6
     - The template check takes a tap from a merged Activ polygon, so a tap butted against a MOS diffusion
       is not found and an active island without contacts counts as a tap.
     - low
     - No fix. No slice butts a tap today, and a well whose only tap has no contact leaves its PMOS bulks
       apart from their supply, which the kit's LVS shows as a bulk on the wrong net.
     - Named in the specification's template check section. No case is written.
   * - T7
     - The template check follows VDDH only through Metal3 and below, and looks for no short of VDDL or VSS.
     - medium
     - No fix. No slice draws Metal4, and the kit's LVS refuses a short of any two supplies (the
       ``strap_on_vddl`` fault shows it).
     - Named in the specification. No case is written.
   * - T8
     - The template check reads labels only from the text layers (Metal1.text and so on), and splits the
       NWells at the middle of the PWell gap by their bounding boxes, so a VDDL well that reaches past the
       middle is reported as joining the wells.
     - low
     - No fix. Every slice labels its pins on the text layers, and the misleading case still fails.
     - ``tests/test_check_template.py`` covers the joined wells.
   * - T9
     - The MN1 and MN2 exchange could not be drawn as a plain swap of the two gate routes, which cross on
       Metal1.
     - low
     - The fault patch also turns the input inverter round and places it under MN1, so that the exchange is
       clean in DRC and only LVS sees it (n1 and n2 wired differently).
     - ``mn_gates_swapped`` in the faults group of ``signoff run signoff/lh33.toml``
   * - C1
     - Liberty's area was first taken from the area figure of ``signoff run`` (51.04 um2 for ls_wm_lh33),
       which counts the wells and rails past the boundary, and the liberty group refused it against the
       LEF's 43.546 um2.
     - high
     - The Liberty writer reads each cell's area from the SIZE of its LEF abstract.
     - ``tests/test_liberty.py`` (a LEF with no SIZE fails), the area items of the liberty group
   * - C2
     - An output that has not finished its edge by the end of the window gives no crossing, or an energy that
       leaves out the end of the edge. At ss the lh12 cell needs more than 10 ns after the input ramp.
     - high
     - Each slew deck runs again with twice the window until every edge has Y within 2% of its rail and the
       last tenth of the window adds at most 2% of the edge's energy, five times at most (320 ns), and then
       the cell fails with the slew and the last window named.
     - ``tests/test_harness.py`` (the rounds are counted, an unsettled edge, the message)
   * - C3
     - signoff's arcs check also times an edge that follows the opposite edge 3.5 ns earlier, before the
       mirror's inner nodes have settled. For the Wilson cells that edge is the fast one (522 ps against
       639 ps for ls_wm_lh33 rising at tt, 50 ps slew and 10 fF, in a run of the arcs group with a first
       Liberty of constant tables on the layout of commit 00d6de2).
     - medium
     - The harness starts every edge from the operating point of the state before, which is the slower side
       state that Liberty must carry.
     - The arcs group of ``signoff run`` on both configurations
   * - C4
     - ``measure.crossing`` skipped only the samples before its start time, so a crossing inside the step
       that holds the start time was taken even when it lay before it.
     - medium
     - The search starts at the start time itself, with the wave interpolated there.
     - ``tests/test_measure.py::test_crossing_after_inside_interval``
   * - C5
     - The message of a slew deck that never settled named twice the last window that was run.
     - low
     - The message names the last window run.
     - ``tests/test_harness.py::test_window_never_settles_names_last_window``
   * - C6
     - The stack arrays have no Verilog model, and the library's ``verilog`` key made the logic, liberty and
       arcs groups look for one.
     - medium
     - Each stack array sets ``verilog = []`` and names a bench that stands in for its logic. The bench
       drives the four inputs through a 4-bit count (A_i toggles every 2^i vectors) and judges every output
       at the end of every vector against 10% of each rail.
     - The spec rows ``stack_lh12_*`` and ``stack_lh33_*``, and the faults ``stack_lh12_bits_swapped`` and
       ``stack_lh33_bits_swapped``, which exchange the first two outputs in the bench and must fail
       ``spec:stack_lh12_low`` and ``spec:stack_lh33_low``.
   * - C7
     - The stack bench reads its outputs only while a strobe is open, so a strobe that never opened would
       read as a pass.
     - medium
     - The bench prints the share of the run with the strobe open, and a row needs at least 0.1.
     - The spec rows ``stack_lh12_strobe`` and ``stack_lh33_strobe``
   * - C8
     - The function fault edits the shared Wilson generator, so a patched copy would also draw ls_wm_lh12
       with its gates exchanged, against its own unchanged schematic.
     - low
     - The fault's build redraws and extracts only ls_wm_lh33 (``make extract CELL=ls_wm_lh33``), and its
       ``fails`` names ``logic:ls_wm_lh33``. The patched copy's own pytest would fail in
       ``tests/test_schematic.py``, which the faults group does not run.
     - ``mn_gates_swapped_both`` in the faults group of ``signoff run signoff/lh33.toml``
   * - C9
     - The rise plus fall energy of the Liberty tables lies 10% above signoff's own simulation of the same
       point for ls_wm_lh33 (212 fJ against 193 fJ at tt, 20 ps and 1 fF, in the arcs group of
       ``signoff run`` on the layout of commit 00d6de2), and 4% to 11% above it for the other three cell
       and corner pairs of those runs.
     - low
     - No fix. The arcs group allows a factor of 1.35, and the cause of the difference was not looked into.
     - The energy items of the arcs group

Review of the landed cells, views and commands
----------------------------------------------

A review of commit 238b6c3 tried the commands as a new user would, read the documents against their runs
and drew ten mutants at random. Its findings on function at the corners without Liberty and on the
locked corners are R22 to R24 above.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - V1
     - The specification gave ls_wm_lh12 a lowest VDDL at tt only. A bench that only takes Y's highest
       and lowest value would pass a late single edge (at fs_cold and 0.20 V, Y rises 1.15 us after A
       and never falls again).
     - medium
     - The lowest VDDL at all seven lh12 corners comes from ``ls_wm_lh12_settled.sp``, which needs Y in
       its band in each of eight half periods.
     - ``reports/ls_wm_lh12_corners.md``, in which every band measure fails at fs_cold and 0.20 V
   * - V2
     - The specification said that the nine devices leak below a nanoamp at every corner. ls_wm_lh33
       draws 1.16 nA from VDDH at ff_hot, and ls_wm_lh12 88 nA.
     - medium
     - The sentence is gone. The static-current section gives both cells at every corner, and the cause
       of each miss of ls_wm_lh12.
     - The ``*_ivddh_*`` spec rows of ``signoff run`` on both configurations; ``signoff/pending``
   * - V3
     - ``saddle-shift build`` stopped at LEF, so ``saddle-shift build ls_wm_lh12 --out build/`` gave no
       extracted netlist, Liberty or Verilog.
     - high
     - build draws, netlists, abstracts, extracts with ``signoff extract``, characterises at the
       family's Liberty corners and writes Liberty per cell and corner and Verilog, in a staging folder
       that is moved into place only when every cell has passed. ``make cells`` calls it.
     - ``tests/test_cli.py::test_build_writes_every_view``, ``test_build_prints_progress_for_each_cell_and_corner``,
       ``test_build_after_a_failed_extraction_leaves_the_old_views``
   * - V4
     - ``saddle-shift gds --out ''`` wrote gds/ into the current folder.
     - medium
     - Every command refuses an empty ``--out``.
     - ``tests/test_bad_input.py::test_empty_out_is_refused``,
       ``test_empty_out_is_refused_by_the_command_line``
   * - V5
     - An empty ``ihp-sg13g2/`` folder under PDK_ROOT passed ``setup`` and ``gds``, and ``rules check``
       printed 192 lines of missing decks.
     - medium
     - kit.py lists the parts of the kit that each command needs, and a command refuses a kit that lacks
       one with a line naming the first missing file.
     - ``tests/test_bad_input.py::test_empty_kit_is_refused_naming_the_first_missing_part``,
       ``test_setup_names_each_missing_file_of_the_kit``, ``test_rules_check_on_a_partial_kit_prints_one_line``
   * - V6
     - A failed ``schematic``, ``verilog`` or ``lef`` left empty or partial output folders behind, and a
       ``liberty`` stopped at its second corner left a partial library.
     - medium
     - A view command that fails removes the files and folders that it made, and keeps what was there.
       ``verilog`` checks its Liberty before it makes a folder.
     - ``tests/test_bad_input.py::test_failing_xschem_leaves_no_folder``,
       ``test_lef_of_a_truncated_gds_leaves_no_folder``, ``test_verilog_without_liberty_leaves_no_folder``,
       ``test_liberty_stopped_at_the_second_corner_leaves_no_file``
   * - V7
     - ``benches/run.sh ls_wm_lh12_dc.sp tt NETLIST`` without BENCH_LIMITS simulated the lh12 cell at
       VDDH 3.3 V.
     - high
     - run.sh takes the limits file of the deck's family, refuses a BENCH_LIMITS of the other family,
       and runs a deck of no family (the study decks) only with BENCH_LIMITS set.
     - ``tests/test_benches.py::test_lh12_deck_without_bench_limits_runs_at_the_lh12_supplies``,
       ``test_limits_of_the_other_family_are_refused``, ``test_deck_of_no_family_needs_bench_limits``
   * - V8
     - ``figures`` at a corner without results told the user to run ``characterise``, and
       ``characterise sg13g2_LevelUp`` without its netlist named ``make extract``.
     - low
     - figures names the corners at which the cell has results, and characterise names
       ``make kit-extract`` for the kit's cell.
     - ``tests/test_cli.py::test_figures_name_the_corners_with_results``,
       ``test_characterise_without_a_netlist_names_its_step``
   * - V9
     - A limits file with ``vdd = "3.3V"`` was reported as missing process, vdd, temp and params.vddl.
     - low
     - The harness and run.sh name the field that is missing or not a number.
     - ``tests/test_harness.py::test_bad_corners``, ``tests/test_benches.py::test_broken_limits_file_fails``
   * - V10
     - Ctrl-C during ``characterise`` printed a 29-line traceback and left 49 work files, and
       ``characterise`` was silent for 47 s.
     - medium
     - Ctrl-C kills the ngspice runs, removes the run's work folders, prints one line and exits 130.
       characterise and build print a line for each cell and corner as it finishes.
     - ``tests/test_cli.py::test_ctrl_c_stops_characterise_and_removes_its_run_folders``,
       ``test_ctrl_c_stops_build_and_leaves_no_folder``, ``tests/test_harness.py::test_run_counts_and_progress_line``
   * - V11
     - ``make setup`` printed seven lines on its first run where the README promises one, and the tests
       need OpenSTA, Yosys and Icarus Verilog, which setup did not check and the README did not list.
     - low
     - The venv is made quietly, setup checks ``sta``, ``yosys`` and ``iverilog``, and the README lists
       them.
     - ``tests/test_bad_input.py::test_make_setup_prints_one_line_on_the_run_that_makes_the_venv``,
       ``tests/test_cli.py::test_setup_names_every_missing_tool``
   * - V12
     - Figures of the specification named no run: the lh12 ss temperature table, the doubled window, the
       harness's leakage, the second-source delays, the areas and the tail currents.
     - medium
     - Each was run again and names its command and commit, or the run that made it.
     - The runs named in the specification. No test checks that a figure names its run.
   * - V13
     - The static VDDH current of ls_wm_lh12 at ss with A high was 0.00087 nA in one table and 0.044 nA in
       another.
     - low
     - The first is the operating point, the second the mean over the last microsecond of a 10 us hold
       after a rising edge, while the mirror still settles. The figures table of the cell now gives
       delays only, and every static current comes from the operating point.
     - The ``ls_wm_lh12_static`` bench of ``signoff run signoff/lh12.toml``
   * - V14
     - "Byte for byte as at bc22cd4" and "drew the same shapes before and after" were shown by no test or
       record.
     - low
     - The sha256 of every drawn GDS is recorded with its generator. ls_wm_lh33 built at bc22cd4 has the
       recorded hash. F15 is reworded to what a layer XOR of its two commits shows.
     - ``tests/test_gds_record.py``
   * - V15
     - The leakage second source accepted a factor of 0.5 to 3 between the devices biased alone and the
       whole cell.
     - medium
     - The two agree within 2% at every lh33 corner (within 0.15% as run), and a device doubled in the
       deck fails at three of seven corners.
     - ``tests/test_benches.py::test_leak_bench_biases_the_devices_at_the_cell_levels``,
       ``test_leak_agreement_catches_a_factor_past_its_bound``
   * - V16
     - The settle rule's energy tail had no test. Its test showed that a falling edge was judged against
       its energy plus the load's C V2, which the supplies do not deliver on a fall, so a fall counted as
       settled with up to 8% of its energy in the last tenth of the window.
     - medium
     - The load's energy counts on a rising edge only. The Liberty files rebuilt with the fix are the
       committed ones.
     - ``tests/test_harness.py::test_current_in_the_last_tenth_decides_settled``, just over and just
       under 2% for both edges and both supplies; the rebuilt group of ``signoff run``
   * - V17
     - Review rows R8, R9, R11 and F19 no longer held, and R9 and R11 named pending rows that are gone.
     - low
     - The rows are rewritten to what was run.
     - This table
   * - V18
     - ``lib/lh12_tt.lib`` has a negative VDDL rise_power in every entry, which no document explained.
     - low
     - No change to the tables. The Liberty section of the specification gives the cause (charge
       coupled back into VDDL through MP3 while A rises) and says that its growth with slower slews was
       not looked into.
     - ``make lib``
   * - V19
     - The leakage of ls_wm_lh33 with A high (22.7 pW) holds 6.25 pW from the input's own source, which
       the figures table did not show.
     - low
     - ``saddle-shift figures`` prints that share in a column of its own, and the specification's table
       gives it.
     - ``tests/test_liberty.py::test_cli_figures``
   * - V20
     - The generator wrote ``rule("Cnt.e") + rule("Cnt.a") / 2`` in three places, benches/ had no
       index, the harness's solver options gave no reason, and ``d = devices`` and ``TEMPLATE as T``
       broke the whole-word rule.
     - low
     - The generator names each rule value once at its top, benches/README.md lists every deck, and the
       option line gives its reason as measured (with ngspice's defaults the VDDL energy of a rising edge
       of ls_wm_lh33 at tt came out 17% lower, while leakage moved by less than 2%).
     - ``tests/test_gds_record.py`` (every layout byte for byte the same through the change)
   * - V21
     - Two mutants of ``benches/study_lv_length.sp`` (a source reversed, a width halved) left CI green,
       because nothing ran the study deck.
     - medium
     - A test runs the deck at the points of the sizing report and compares every figure with the
       report's table, which it reads from the report.
     - ``tests/test_study_lv_length.py``, which both mutants fail when applied to a copy
   * - V22
     - Metal2 drawn with half of Mn.b instead of Mn.a is clean in DRC and LVS, but gave LEF obstructions
       5 nm wide beside pin A. The committed LEFs already held 16 to 100 rectangles narrower than
       their metal rule, beside via landings and in thin slabs of stepped Metal1.
     - medium
     - A pin holds the whole drawn shape under its pin shape, and every polygon is written as
       rectangles at least M1.a or Mn.a wide, which may overlap. Metal narrower than its rule, and one
       shape under the pins of two ports, stop the writer.
     - ``tests/test_lef.py::test_committed_lef_has_no_rectangle_below_the_metal_rule``,
       ``test_wire_wider_than_its_pin_joins_the_pin``, ``test_metal_joining_two_pins_fails``; the lef
       group of ``signoff run``
   * - V23
     - ``reports/ls_wm_lh12_sizing.md`` named no run for its figures, and named scratch folders that are
       gone and a kit path of one machine.
     - low
     - ``benches/lh12_sizing.py`` runs the study again from the schematic netlist, and the report names
       its command and commit. Figures that could not be run again were removed.
     - ``tests/test_lh12_sizing.py``; the run at commit 2774744

Down shifter and DCVS rival
---------------------------

These cases were found while ls_dcvs_lh33 and ls_hl33 were drawn, characterised and added to the lh33
configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - D1
     - The harness looked for Y's crossing only after A's mid point, so a down shifter whose Y passes
       VDDL/2 before A passes VDDH/2 stopped the characterisation with "the wave never crosses".
     - high
     - Y's crossing and slew are searched from the start of the input ramp.
     - ``tests/test_harness.py::test_down_shifter_delay_takes_its_sign`` (+0.5 ns and -0.5 ns in both
       senses) and ``test_output_that_moved_before_the_input_ramp_is_no_delay``; arcs of ls_hl33
   * - D2
     - With two more lh33 cells, stack_lh33 grew to twelve shifters while its bench still drove and judged
       four, so eight outputs went unchecked.
     - high
     - The bench drives twelve inputs, each the parity of a different set of count bits, so any two
       inputs differ in some vector, and judges each output against its own domain.
     - the stack_lh33 spec rows in ``signoff run``, and the fault ``stack_lh33_bits_swapped``
   * - D3
     - A generator shared by a second cell was refactored, and the context of three fault patches moved.
       ``strap_on_vddl`` no longer applied, so the faults group ended in an error, and both
       ``mn_gates_swapped`` patches applied only with fuzz.
     - medium
     - The patches were written again from the new sources, with the same changes.
     - ``tests/test_fault_patches.py``, which checks every patch with ``git apply --check`` (no fuzz) and
       that every patch in ``tests/faults`` is planted; the faults group of ``signoff run``
   * - D4
     - Both Ctrl-C tests of the command line exited 0 instead of 130 when the machine was loaded, because
       every ngspice run had ended before the signal arrived.
     - medium
     - The tests put a stand-in ngspice first on PATH that waits a minute before the real one starts, so
       the signal always finds a run to stop.
     - ``tests/test_cli.py::test_ctrl_c_stops_characterise_and_removes_its_run_folders`` and
       ``test_ctrl_c_stops_build_and_leaves_no_folder``, run with the whole suite beside a signoff run
   * - D5
     - The settled decks' band measures are single crossings, so a half period passes when Y enters its
       band once, even if it leaves it again (ls_wm_lh33 at sf_cold and 0.55 V, where the fourth rising
       half period passed with Y mostly stuck high).
     - high
     - Each settled deck also takes Y at the end of every half period, 50 ps before the next input edge,
       and fails the run when Y is outside its band there. The stepper and the lh12 sizing script need
       those eight levels from every passing run and judge them again. No lowest VDDL moved, and no
       passing run of the sweeps had an end level outside its band.
     - ``tests/test_benches.py`` (stand-in cells whose Y leaves its band late in a half period, at 0.899,
       0.901 and 0.5 of the band edge, for every settled deck), ``tests/test_lowest_vddl.py``,
       ``tests/test_lh12_sizing.py``; the sweeps of commit 16c9973 in the side-by-side table of the
       specification
   * - D6
     - ``benches/run.sh`` fails every run whose log holds "failed", and ngspice writes "Dynamic gmin
       stepping failed" when it goes on to converge by another method (ls_wm_lh33 at ss_cold and 0.35 V).
     - low
     - No change to run.sh, whose failure is never a false pass. The stepper counts such a run as failed
       only when a measure failed, and stops with an error when it passed every measure.
     - ``tests/test_lowest_vddl.py``
   * - D7
     - ls_hl33 has no device on VDDH, and the extracted netlist carries no well junction, so its static
       VDDH current reads exactly 0 (printed as -0), which a lone maximum would count as met only by
       being negative.
     - low
     - ls_hl33 gets VDDL rows and no VDDH row, and the specification says why.
     - the ls_hl33 spec rows in ``signoff run``
   * - D8
     - The DCVS generator also draws one, three and four finger pull-downs, and ls_hl33's frame accepts
       several tongues, but only the drawn cells have been through the kit's DRC and LVS.
     - low
     - None yet. A candidate is drawn and checked when it is chosen.
     - drc and lvs of ls_dcvs_lh33, ls_hl33 and stack_lh33

Isolation cell
--------------

These cases were found while iso_lo33 was drawn, characterised, given its domain-off bench and added to
the lh33 configuration and stack array.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - I1
     - The rule table had no Gat.b1, the spacing of thick-oxide gates on one active, so iso_lo33's series
       pair with an uncontacted NS failed the kit's DRC on its first run.
     - high
     - Gat.b1 (0.25 um) is in the rule table with its deck line, and the generator keeps it between MNA
       and MNH.
     - ``saddle-shift rules check``; drc of iso_lo33 and stack_lh33 in ``signoff run``
   * - I2
     - The domain-off bench stepped its DC sweeps by 5 mV and 10 mV, but the crowbar peak at the release
       is only a few millivolts wide, so ivddl_vddh_below read 1965 nA at tt against 6155 nA from a slow
       ramp of A.
     - high
     - The DC sweeps step by 0.2 mV, and the bench reads 6154 nA.
     - ``tests/test_second_source.py::test_iso_figure_agrees_with_its_second_source`` for ivddl_peak and
       ivddl_vddh_below, within 5% of the slow ramps of ``benches/iso_lo33_off_check.sp``
   * - I3
     - stack_lh33 grew to sixteen shifters, but a 4-bit count has only fifteen nonzero parities, so two
       inputs would have been alike.
     - medium
     - A_15 is the complement of A_0, which differs from every parity in eight vectors and keeps the run
       at seventeen vectors.
     - the stack_lh33 spec rows in ``signoff run``, and the fault ``stack_lh33_bits_swapped``
   * - I4
     - The stack_lh33 rows gave their unit as a share of VDDH, but the bench judges the down shifters'
       outputs against VDDL.
     - low
     - The unit is a share of the supply of each output's own domain.
     - ``signoff/lh33.toml``
   * - I5
     - A plain shifter's Y names both supplies in its power_down_function, which for iso_lo33 would say
       that Y is undefined while VDDH is down, the very case it is built for.
     - medium
     - A module that names ISOLATION gets is_isolation_cell and isolation_cell_data_pin, and its Y's
       power_down_function leaves the isolation supply out. The contract refuses an ISOLATION that is
       not the supply of A.
     - ``tests/test_liberty.py`` and ``tests/test_contract.py``; the liberty group of ``signoff run``
   * - I6
     - Nothing that OpenSTA, OpenROAD or Yosys reads can say that Y is 0 while VDDH is down, and
       OpenROAD's isolation insertion passes over a cell without an enable pin.
     - low
     - None in this release. The isolation cells with an enable pin of the next release can carry it.
     - ``tests/test_liberty.py``, which reads the file back with OpenSTA and Yosys
   * - I7
     - A DC sweep of VDDH that starts from the state at the top finds the other branch of a bistable
       candidate, and the candidates' floating nodes stall the operating point at -40 C.
     - low
     - The study sweeps up and then down and reports the lower crossing, and a 1e15 Ohm shunt on every
       node lets the operating points converge. The drawn NAND has no second state.
     - ``benches/study_iso_release.sp`` with ``tests/test_study_iso.py``


Fourth review of the landed work
--------------------------------

A review of commit ce8a892 tried the first run as a new user would, fed the commands bad input, drew ten
mutants at random and read the module layers. Each row is one of its findings, or a case found while they
were repaired.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - W1
     - pytest ran its tests one at a time, 7 of the 12 minutes of CI on 8 cores.
     - medium
     - ``make check`` runs pytest with pytest-xdist, one worker a core (``-n auto --dist loadgroup``).
       Every test has a HOME of its own, run.sh's run folders go under the test's own folder
       (``BENCH_OUT``), and the tests that share a costly fixture run on one worker.
     - ``.ci/run`` on 8 cores and under ``taskset -c 0,1``, in ``doc/budget.md``
   * - W2
     - The Ctrl-C tests inherited an ignored SIGINT from a shell that started pytest in the background, so
       Python installed no handler and the tests timed out after 300 s while the build ran on.
     - medium
     - The tests start the command with SIGINT and SIGTERM at their defaults.
     - ``tests/test_cli.py::test_ctrl_c_stops_build_and_leaves_no_folder`` and
       ``test_ctrl_c_stops_characterise_and_removes_its_run_folders``, run under ``sh -c '... & wait'``
   * - W3
     - ``make cells`` with an empty HOME printed nothing for about 70 s while the venv installed, then
       stopped on HOME.
     - medium
     - The kit, the tools and HOME are checked with the system's python3 before the venv is built.
     - ``tests/test_make.py::test_a_missing_part_stops_make_before_the_venv`` (HOME, PDK_ROOT unset and
       wrong, for setup, cells and check) and ``test_a_missing_tool_stops_make_before_the_venv``
   * - W4
     - The README said that a clean clone needs only PDK_ROOT, and showed ``saddle-shift setup``, which is
       not on PATH after ``make cells``.
     - low
     - The README names HOME, shows ``.venv/bin/saddle-shift`` and the activated venv, and says that
       commands run from the project's root.
     - README
   * - W5
     - After a failed rebuild, ``make check`` still ran ``signoff run`` on the views of the previous build
       and printed its verdict last.
     - high
     - A failed rebuild skips the template check and ``signoff``, and says so.
     - ``tests/test_make.py::test_check_skips_the_view_checks_when_the_rebuild_fails``
   * - W6
     - The README did not say what SIGNOFF OPEN means.
     - low
     - The README says that SIGNOFF OPEN exits 0 because every failing item stands in ``signoff/pending``,
       and that only SIGNOFF PASS is signed off.
     - README
   * - W7
     - ``build`` into an OUT whose verilog/ could not be written replaced gds, schematic, cdl, lef,
       extracted, characterise and lib first, then exited 2.
     - high
     - Every destination is checked before the first cell is drawn and again before the first file is
       placed.
     - ``tests/test_build_safety.py::test_build_into_an_unwritable_destination_changes_nothing`` (five
       damages) and ``test_placing_checks_every_destination_before_the_first_move``
   * - W8
     - A failed extraction named an extract.log inside the staging folder, which was removed with it.
     - medium
     - The log is copied to OUT/extract-CELL.log, which the line names, and the next build that places the
       cell removes it.
     - ``test_failed_extraction_names_a_log_that_exists`` (a kit without Magic's files),
       ``test_a_kept_log_is_one_under_the_scratch_root`` and
       ``test_a_build_that_places_the_views_removes_the_kept_log``
   * - W9
     - A SIGTERM ended ``build`` silently and left OUT/.build-* behind.
     - medium
     - SIGTERM takes the Ctrl-C path with exit 143 and one line. The staging folder carries host and
       process id, and the next build removes those of dead builds only.
     - ``test_sigterm_stops_build_and_leaves_no_folder``,
       ``test_sigterm_stops_characterise_and_removes_its_run_folders`` and
       ``test_next_build_removes_the_staging_folder_of_a_killed_build``
   * - W10
     - ``build --out .`` in the clone rewrote the committed lef/ and verilog/.
     - high
     - build, lef, liberty and verilog refuse an OUT whose lef/, lib/ or verilog/ would be the committed
       ones.
     - ``test_the_project_root_is_refused_as_out``,
       ``test_a_view_folder_linked_to_a_committed_one_is_refused`` and
       ``test_the_clone_of_the_sources_is_refused_from_another_folder``
   * - W11
     - ``characterise ls_wm_lh33 ls_wm_lh33`` failed because both jobs shared a work folder.
     - medium
     - Every command that takes several cells takes a name once, in first-given order.
     - ``test_a_cell_named_twice_is_taken_once`` and
       ``test_characterise_of_a_cell_named_twice_runs_ngspice_once_per_corner``
   * - W12
     - ``figures`` and ``liberty`` on a result file that lacks a key ended in a traceback, and a table of
       the wrong size wrote a Liberty file.
     - high
     - Every figure that a view reads is checked for presence and shape, and the result's corner against
       the limits file, before any library is written. Exit 2 names the file and the key.
     - ``tests/test_result_files.py`` (nineteen damages for each command, and a result of another corner)
   * - W13
     - ``benches/run.sh`` ran ``vddl=1e`` at 1.0 V and ``vddl=-3`` with exit 0.
     - high
     - A setting must be a plain number in range, checked after every setting is applied, before ngspice
       runs.
     - ``tests/test_run_sh.py::test_bad_setting_stops_before_ngspice``
   * - W14
     - A Ctrl-C during ``benches/run.sh`` left a half-written run folder and printed nothing.
     - medium
     - INT and TERM kill ngspice, remove the run folder, print one line and exit 130 or 143.
     - ``tests/test_run_sh.py::test_stop_ends_ngspice_and_removes_the_run_folder``
   * - W15
     - ``run.sh`` said only "ngspice failed" for a deck or a setting that ngspice refused.
     - low
     - ngspice's own error lines, or its last lines, are printed.
     - ``test_failed_ngspice_prints_its_error_lines`` and the two cases after it
   * - W16
     - Commands of slices called a stack array an unknown cell, and ``make template-check`` and ``make
       lib`` said so only after rewriting build/.
     - low
     - The commands name it as a stack array and the commands that take it, and make asks before it draws.
     - ``tests/test_cli.py::test_a_stack_array_is_named_as_one`` and
       ``test_make_refuses_a_stack_array_before_it_writes``
   * - W17
     - ``check template`` with an empty OUT or a file as ``--out`` printed on stdout and exited 1.
     - low
     - Exit 2 and one line on stderr.
     - ``test_check_template_without_gds_fails_in_one_line``
   * - W18
     - ``liberty`` after a one-cell build named a missing LEF, and ``verilog`` sent the user back to
       ``liberty``.
     - low
     - The line names the family build that writes the missing files.
     - ``test_liberty_in_an_empty_folder_names_the_family_build`` and the two cases after it
   * - W19
     - No row judged the VDDL current of the up shifters or the VDDH current of the down shifters, so a
       dropped sign in ``iso_lo33_static.sp`` survived a mutant draw.
     - high
     - Spec rows judge both supplies of every cell in both input states against 10 nA. Every static deck is
       run on stand-ins with 1 MOhm from one supply, which must read +V/1 MOhm.
     - the ``*_ivddl_*`` and ``*_ivddh_*`` spec rows of ``signoff run``; ``tests/test_static_decks.py``;
       the fault ``iso_static_sign_dropped``
   * - W20
     - ``signoff`` fails a negative figure against a lone max only when its size passes the max, so a
       dropped sign on a cell that leaks less than 10 nA still passes its row.
     - medium
     - None in ``signoff``. The stand-in test and the fault of W19 catch the sign in every deck.
     - ``tests/test_static_decks.py::test_deck_with_a_dropped_sign_fails``
   * - W21
     - iso_lo33 draws no VDDH current, and ngspice prints its rounding (1.3878e-08 nA, or -0), which
       ``signoff`` fails as a figure without its prefix.
     - low
     - None in ``signoff``. The two rows stand in ``signoff/pending`` as tool rows, and a test judges the
       figure at all seven corners on the schematic netlist against 10 nA and -1e-6 nA.
     - ``tests/test_static_decks.py::test_iso_lo33_draws_no_vddh_current`` and ``test_vddh_current_limits``
   * - W22
     - A Liberty that put ls_dcvs_lh33's A on VDDH passed every test and the liberty group, and only arcs
       caught it.
     - high
     - A domain check compares each schematic netlist with the cell's recorded domains as it is written,
       and stops build and schematic on a mismatch.
     - ``tests/test_domains.py`` (the mutant, A and Y on the other supply, garbled and missing netlists)
   * - W23
     - The domain check has no rule for an lh12 input on VDDH, because every device of that family is thin-
       oxide, and it reads neither the layout nor the stack arrays.
     - low
     - None in this release. LVS ties the layout to the schematic that the check reads.
     - ``tests/test_domains.py::test_lh12_input_on_vddh_has_no_rule`` records the gap
   * - W24
     - The rule check lived in rules/ beside the table, and a corner's figures reached the Liberty writer
       three times.
     - low
     - The check is check/rules.py. Each corner is read once into a ``CornerResults``. The committed views
       and every GDS rebuild byte-identical.
     - the rebuilt group of ``signoff run``; ``tests/cases/gds_sha256.txt``
   * - W25
     - ``saddle-shift build stack_lh12`` on its own failed, because ``signoff extract`` reads the
       schematics of the array's slices.
     - medium
     - The slices' schematics are netlisted into the staging folder and not placed.
     - ``tests/test_build_safety.py::test_a_stack_array_alone_gets_its_views``
   * - W26
     - Cases left open: a signal to ``run.sh`` in its first milliseconds, before the trap is set, ends it
       with no message; a repeated setting takes its last value; a build whose move fails after the last
       check (an I/O error) leaves OUT partly replaced; ``gds``, ``schematic`` and ``characterise`` with
       ``--out .`` write beside the committed views; ``figures`` does not check a result's corner against
       the limits file.
     - low
     - None in this issue. Each is named here so that it is not taken as covered.
     - none yet
   * - W27
     - Liberty gave A of ls_hl33 and iso_lo33 vil 0.3 VDDH (0.99 V at tt); their VDDL stage trips at 0.59 V.
     - low
     - vil and vih are 0.3 and 0.7 of INPUT_STAGE, VDDL.
     - level rows of ``signoff/lh33.toml``; fault ``hl33_vil_of_vddh``
   * - W28
     - Energy per transition of the Wilson cells omitted their settling current; VDDL ranges ignored
       mismatch; pending target rows hid known misses.
     - low
     - The text names the window and the nominal cell; missed rows give the figure.
     - ``signoff/pending``, printed by ``.ci/run``
