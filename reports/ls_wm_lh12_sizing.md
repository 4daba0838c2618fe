# ls_wm_lh12 schematic sizing and the ss temperature

ls_wm_lh12 shifts A from VDDL up to VDDH = 1.2 V. It has the nine transistors of ls_wm_lh33 on the same nets (A, AB, N1, N2, N3, Y), with sg13_lv_nmos and sg13_lv_pmos throughout, and its schematic is `schematics/ls_wm_lh12.sch`. Every PMOS bulk is on its source supply (VDDL for MP3, VDDH for the rest, MP4 included) and every NMOS bulk is on VSS, as in the lh33 schematic.

## How the figures were made

Every figure comes from the schematic netlist or from a copy of it with only device sizes changed. The figures of the variant table and of the sections after it are one run of

```
PYTHONPATH=src .venv/bin/python benches/lh12_sizing.py
```

at commit 2774744, with PDK_ROOT naming the folder that holds ihp-sg13g2. The script writes the schematic netlist with `saddle-shift schematic ls_wm_lh12 --out build/lh12_sizing`, stops unless its sizes are those of v6, and writes each variant as a copy in which only the widths and lengths differ. The variants are listed in the script as changes to an earlier variant, so the tables can be remade at a later commit as long as the schematic still holds v6. Every bench runs through `benches/run.sh` with `BENCH_LIMITS=signoff/lh12.limits.toml` and 50 ps input edges:

| figure | bench |
|---|---|
| delays, Y levels, VDDH current per state | `ls_wm_lh12_step.sp` at tt, at ss and at ss with `temp=125` |
| static currents and node levels | `ls_wm_lh12_dc.sp` at tt |
| lowest VDDL and its first edges | `ls_wm_lh12_settled.sp` at tt with `vddl=V` |

The step bench holds each input level for 10 us with 10 fF on Y and measures from A at VDDL/2 to Y at VDDH/2. The settled bench is the lh33 one (ten periods low, ten high, then three periods at 1 MHz, 5 fF on Y). A point passes when Y enters its band (0.9 VDDH, 0.1 VDDH) in all eight half periods. tt is mos_tt at VDDL 0.60 V, VDDH 1.20 V and 25 C, and ss is mos_ss at VDDL 0.54 V, VDDH 1.08 V and the limits file's -40 C.

## Sizes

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

We started from the lh33 ratios at the least length (v0) and kept the Wilson mirror as it is there. MP1 and MP4 are wide and MP2 is at the least width, a mirror ratio of 0.35, so MP2 fights MN1 only weakly while N2 rises. Three things differ from ls_wm_lh33, and each is shown by a variant in the next section.

The output inverter trips low (MN5 wide, MP5 narrow), where lh33 trips high. N2 is charged through the diode MP1, so it rises quickly only to about VDDH less one PMOS threshold and then creeps up. With VDDH at 1.08 V and the thresholds of ss at -40 C that leaves little gate drive for MN5, so the slow edge is Y falling and a low trip point is what speeds it up.

The devices whose gates see only VDDL or a diode voltage are longer than the least length. The lv models show a strong reverse short-channel effect, so at low gate drive a longer device carries more current per um of width, not less. The table gives the current of a diode-connected device 1 um wide. These are operating points of `benches/study_lv_length.sp`, run as `BENCH_LIMITS=signoff/lh12.limits.toml benches/run.sh study_lv_length.sp CORNER NETLIST vddl=V` at commit 2b64e38 with the schematic netlist as NETLIST, which the deck only needs as an argument. The ss rows are at the limits file's -40 C. `tests/test_study_lv_length.py` reads this table, runs the deck at each row's point and fails when a run does not round to the figure printed here.

| device and bias | l = 0.13 um | 0.25 um | 0.40 um | 0.70 um |
|---|---|---|---|---|
| lv NMOS, tt, 0.30 V | 0.033 uA | 0.34 uA | 0.69 uA | 0.87 uA |
| lv NMOS, tt, 0.60 V | 18 uA | 34 uA | 33 uA | 25 uA |
| lv NMOS, ss, -40 C, 0.54 V | 1.5 uA | 7.7 uA | 10.4 uA | 10.0 uA |
| lv NMOS, tt, 1.20 V | 401 uA | 347 uA | 274 uA | 185 uA |
| lv PMOS, ss, -40 C, 0.54 V | 0.95 uA | 1.65 uA | 1.50 uA | 1.11 uA |
| lv PMOS, tt, 0.60 V | 12.6 uA | 8.0 uA | 6.0 uA | 4.0 uA |

MN1 and MN2 are therefore at 0.40 um, which is near the best from 0.30 V to 0.60 V and costs a third of the current at VDDL 1.2 V, where the cell is fast anyway. MN5 is at 0.40 um too, because its gate N2 rises quickly only to about one PMOS threshold below VDDH. MN3 must be longer than the least length. At 0.13 um, AB falls so slowly at low VDDL that MN1 still holds N1 down when MP2 starts to lift it, and v7, which has MN3 and MP3 back at 0.13 um, loses 0.05 V of VDDL range against v6. MN3 is at 0.20 um, which keeps most of the gain with less gate load on A. MP1, MP4 and MP3 are at 0.25 um, where the PMOS is strongest at ss and -40 C. MP2 has the length of MP1, so that the mirror ratio stays 0.35 at every corner. MP5 sees the full N2 swing and stays at the least length.

MN1 is 0.42 um rather than the full 0.56 um. At low VDDL the falling edge of Y waits for MP3 to lift AB, and MN1's gate is a large part of that load. The narrower MN1 still pulls N1 low against MP2.

The cost is leakage. The longer NMOS have lower thresholds, and the static VDDH current at tt rises from 0.12 nA and 0.057 nA (v2) to 0.49 nA and 0.30 nA (v6). It is still leakage and not a path. With A low, N2 settles 0.12 V below VDDH, which leaves MP5 slightly on.

## Variants

Each row is one netlist. The delays are step bench runs (rise / fall), and the currents are the dc bench at tt (A low / A high). The lowest VDDL comes from the settled bench at tt, stepped down by 0.05 V from 0.50 V to the first failing step, with the first rise / fall delays at the lowest passing step. Unlisted devices are as in the variant the row starts from.

| variant | change | tt | ss, -40 C | ss, 125 C | lowest VDDL | first edges there | VDDH current |
|---|---|---|---|---|---|---|---|
| v0 | lh33 ratios at l = 0.13 um: MN3 0.30, MP3 0.30, MN1 0.56, MN2 0.56, MP1 and MP4 0.75, MP2 0.30, MN5 0.30, MP5 0.75 | 0.575 / 1.59 ns | 4.67 / 26.3 ns | 1.16 / 3.19 ns | 0.30 V | 177 / 156 ns | 0.16 / 0.055 nA |
| v1 | v0 with MP3 0.48, MP1 and MP4 0.85 | 0.631 / 1.39 ns | 5.04 / 20.5 ns | 1.28 / 2.72 ns | 0.30 V | 201 / 124 ns | 0.16 / 0.058 nA |
| v2 | v1 with MN5 0.56, MP5 0.30 | 0.785 / 1.15 ns | 5.89 / 17.2 ns | 1.57 / 2.23 ns | 0.30 V | 215 / 113 ns | 0.12 / 0.057 nA |
| v3 | v2 with MP5 0.50 | 0.733 / 1.21 ns | 5.61 / 18.4 ns | 1.46 / 2.34 ns | 0.30 V | 217 / 119 ns | 0.15 / 0.060 nA |
| v4 | v2 with MN1 and MN2 at l = 0.40 | 0.388 / 1.07 ns | 0.773 / 14.5 ns | 0.674 / 1.99 ns | 0.25 V | 200 / 153 ns | 0.33 / 0.32 nA |
| v5 | v4 with MN3 l 0.20, MP3 l 0.25, MP1, MP4 and MP2 l 0.25, MN5 l 0.40 | 0.550 / 1.41 ns | 1.12 / 6.09 ns | 1.02 / 2.25 ns | 0.20 V | 324 / 482 ns | 0.49 / 0.38 nA |
| v6 | v5 with MN1 0.42 (final) | 0.558 / 1.39 ns | 1.16 / 5.98 ns | 1.04 / 2.24 ns | 0.20 V | 302 / 452 ns | 0.49 / 0.30 nA |
| v7 | v6 with MN3 and MP3 at l = 0.13, MP1 and MP4 0.80 | 0.523 / 1.31 ns | 1.04 / 8.43 ns | 0.922 / 2.21 ns | 0.25 V | 180 / 139 ns | 0.50 / 0.30 nA |

v1 to v3 take the template's widths and then lower the output trip point, which helps every falling edge of Y and costs some rising delay. v3 shows that MP5 at 0.50 um gives back part of that gain. v4 lengthens the two pull-downs alone, which makes the rising edge at ss and -40 C more than seven times faster and gains 0.05 V of VDDL range. v5 lengthens the rest and more than halves the falling edge at ss and -40 C, and v6 trims MN1. v4 is the fastest at tt, but v6 is faster where the cell is slow (ss at -40 C) and runs 0.05 V lower, so v6 is the final sizing.

v7 was a fallback for an earlier state of the slice generator, which could not yet draw MN3 and MP3 of unequal lengths or MP1 and MP4 at 0.85 um beside MP2 at 0.30 um. v7 loses 0.05 V of VDDL range and 2.5 ns of falling delay at ss and -40 C against v6, so the generator was changed to draw v6 instead.

## The ss temperature

These are step bench runs on the final netlist (v6) at ss, VDDL 0.54 V and VDDH 1.08 V, at the limits file's -40 C and with `temp=125`.

| temperature | Y rise delay | Y fall delay | Y high / low at the end of the holds | VDDH current, A low / A high |
|---|---|---|---|---|
| -40 C | 1.16 ns | 5.98 ns | 1.080 V / 0.012 uV | 0.0092 / 0.031 nA |
| 125 C | 1.04 ns | 2.24 ns | 1.080 V / 2.9 uV | 2.3 / 4.3 nA |

The falling edge is the worse edge at both temperatures, and it is 5.98 ns at -40 C against 2.24 ns at 125 C. The ss corner of lh12 is therefore at -40 C. At 1.08 V an lv PMOS diode and an lv NMOS gate at 0.54 V are both near threshold, so the cold case is the slow one, unlike the thick-oxide lh33 cell at its own ss corner.

The script also runs a copy of the step bench with a maximum time step of 0.02 ns instead of 0.2 ns.

| final netlist, maximum step 0.02 ns | Y rise delay | Y fall delay |
|---|---|---|
| ss, -40 C | 1.16 ns | 5.97 ns |
| ss, 125 C | 1.05 ns | 2.23 ns |
| tt | 0.564 ns | 1.36 ns |

The finer step moves no delay by more than about 0.03 ns, and the largest change is the falling edge at tt.

## Final figures at tt

The final netlist at tt gives 0.558 ns rising and 1.39 ns falling on the step bench, with Y at 1.200 V and 0.77 uV at the end of the holds.

| static at tt | A low | A high |
|---|---|---|
| VDDH current | 0.49 nA | 0.30 nA |
| VDDL current | 13 pA | 4.2 pA |
| N1 | 1.0 uV | 0.96 V |
| N2 | 1.08 V | 1.1 uV |
| N3 | 1.08 V | 1.09 V |

These are operating points of the dc bench. The step bench averages over the last microsecond of each hold agree (0.49 nA and 0.30 nA).

The lowest VDDL of the final netlist at tt is 0.20 V. The settled bench ran at every step from 0.15 V to 1.20 V, and every step from 0.20 V up passed.

| VDDL | settled bench | first rise / fall delay | Y in its low band after A falls |
|---|---|---|---|
| 0.15 V | fails | | |
| 0.20 V | passes | 302 / 452 ns | 465 ns |
| 0.25 V | passes | 66.5 / 136 ns | 139 ns |
| 0.30 V | passes | 17.9 / 41.0 ns | 42 ns |
| 0.40 V | passes | 3.23 / 5.55 ns | 6.0 ns |
| 0.60 V | passes | 0.463 / 1.25 ns | 1.6 ns |
| 1.20 V | passes | 0.144 / 0.875 ns | 1.2 ns |

The steps in between passed as well and are printed by the script. At 0.20 V the first falling edge enters its band 465 ns after A falls, only 35 ns inside its half period of 500 ns, so the margin at 0.20 V is thin.

## Not run

These figures are from the schematic netlist. The layout of v6 and its extracted figures are in the specification (section ls_wm_lh12, Figures). The contention corners (sf, fs), the lowest VDDL at ss or at -40 C, loads other than 10 fF and 5 fF, rates other than 1 MHz, VDDL above 1.20 V and mismatch were not run. The variants were not run with the settled bench above 0.50 V, and only the final netlist was.

An earlier version of this report also quoted screening runs of probe decks that were never kept. Their findings were not rerun and are left out: the first rising edge with MN3 at 0.13 um at VDDL 0.20 V, the spread of the lowest VDDL for MN3 between 0.18 um and 0.25 um, the effect of a longer or wider MP2, the share of MP5 in the static current, and the level that N2 reaches on its fast rise at ss and -40 C.
