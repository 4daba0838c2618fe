# Review table

This table follows each finding of the design review of the plan to the test or run that covers it in this repository. A finding whose part is not built yet says so, and its part stands as a `plan:` row in `signoff/pending`.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | Unbuilt parts under a configuration's name break `signoff run` | Rows for unbuilt parts use the `plan:` prefix; `tests/test_plan.py` fails when a part of the plan is neither built nor listed, when a `plan:` row names a built part, and when a row names no part of the plan. `make check` prints `signoff/pending` | covered |
| R2 | NW.b1 across the shared VSS edge | The template keeps every NWell edge NW.b1/2 inside the top and bottom edges (`tests/test_template.py`). The two-high stack arrays that put every slice through the kit's DRC are not built yet | partly: stacks are `plan:structure:stack_lh33` and `plan:structure:stack_lh12` |
| R3 | The hot slow corner is the fast case below threshold | The lh33 ss corner stays at 125 C. Spec rows for the lowest VDDL and the highest rate, with both temperatures at ss, are not written yet | not built yet: `plan:spec:targets` |
| R4 | The second rate estimate was biased by edge asymmetry | Not built yet | `plan:command:sweep` |
| R5 | iso_lo33's clamp fought its input | Not built yet | `plan:cell:iso_lo33` |
| R6 | Bisection brackets were reported as measured values | Not built yet | `plan:command:sweep` |
| R7 | The ring needed cells from a later step | inv_lv_x1 and inv_lv_x4 are listed with the ring | `plan:cell:inv_lv_x1`, `plan:cell:inv_lv_x4` |
| R8 | The CI budget did not hold on 2 cores or with every part | `docs/budget.md` lists each CI part with its measured time | covered for the parts built; the two-core run belongs to a release |
| R9 | Each fault rebuilt and re-characterised the whole library | The NW.b1 faults are two entries; the drc one redraws only ls_wm_lh33 (`make gds CELL=ls_wm_lh33`) and names `drc:ls_wm_lh33`. The faults group of `signoff run signoff/lh33.toml` runs both | covered for the faults built |
| R10 | The abutment arrays were too large | Not built yet | `plan:structure:abut_lh33`, `plan:structure:abut_lh12` |
| R11 | Sub-threshold transients blow up at the cold corner | Not built yet; it belongs to the characterisation harness | `plan:view:lh33/liberty` |
| R12 | The first step was several issues | The work is cut into issues of one part each | covered by the issue list |

## Second review of the plan

A second reading of the plan and the specification raised three cases. Each held for the plan as written. The rules they lead to are in the specification (rules added by the second review), and each case stands in `signoff/pending` until its part is built and judged.

| case | what held | shortest run | state |
|---|---|---|---|
| contention corner | The ss corner lowers VDDL and VDDH together, which eases the fight between an NMOS driven at VDDL and a PMOS driven at VDDH, and no row tried slow NMOS with fast PMOS at the highest VDDH. | ls_wm_lh33, extracted, `mos_sf` at 1.08 V and 3.60 V: it switches at -40 C and 125 C, but its lowest VDDL at 1 MHz is 0.60 V at -40 C against 0.50 V at tt, so a lowest-VDDL figure from tt alone would be optimistic. | still open: `plan:case:contention-corner` |
| ring tap | The ring's tap inverter runs on VDDL, so at a low VDDL it cannot drive the pad's 1.2 V input. | none, the ring is not built | not built yet: `plan:case:ring-tap` |
| domain check | `chain` and `ro` would wire a 3.3 V output to a thin-oxide input, which drc, lvs and ngspice all pass. | none, chain and ro are not built; ls_wm_lh33 records its domains (A on VDDL, Y on VDDH) | not built yet: `plan:case:domain-check` |
