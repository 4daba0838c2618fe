# ls_wm_lh12 at the seven lh12 corners

ls_wm_lh12 is the Wilson-mirror up shifter with sg13_lv devices throughout, shifting A from VDDL to Y on VDDH = 1.2 V. The lh12 limits file now holds seven corners, and we measured the lowest VDDL and the static supply currents of the cell at each of them, looked for where the VDDH current goes, and tried a few device changes on the schematic netlist.

Every figure of the first three sections comes from `build/extracted/ls_wm_lh12.spice`, written by `signoff extract signoff/lh12.toml` (run by `make cells`) at commit 9e9860e. The study decks `benches/study_lh12_leak.sp`, `benches/study_kit_inv_leak.sp` and `benches/study_lv_off.sp` were added at commit 6393bc0, which changes no layout. Every bench ran through `benches/run.sh` with `BENCH_LIMITS=signoff/lh12.limits.toml` unless a command says otherwise, one run at a time and one ngspice thread a run.

| corner | models | VDDH | VDDL | temperature |
|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 0.60 V | 25 C |
| ss | mos_ss | 1.08 V | 0.54 V | -40 C |
| ss_hot | mos_ss | 1.08 V | 0.54 V | 125 C |
| sf_cold | mos_sf | 1.32 V | 0.54 V | -40 C |
| sf_hot | mos_sf | 1.32 V | 0.54 V | 125 C |
| fs_cold | mos_fs | 1.08 V | 0.54 V | -40 C |
| ff_hot | mos_ff | 1.32 V | 0.66 V | 125 C |

## Lowest VDDL

`ls_wm_lh12_settled.sp` holds A low for ten periods and high for ten, then toggles it for three periods at 1 MHz with 5 fF on Y. A run passes when Y enters its band (above 0.9 VDDH or below 0.1 VDDH) in each of the eight half periods, and run.sh exits 1 when a band measure finds no crossing. We ran

```
BENCH_LIMITS=signoff/lh12.limits.toml benches/run.sh ls_wm_lh12_settled.sp CORNER build/extracted/ls_wm_lh12.spice vddl=V
```

with V from 0.15 V up in 0.05 V steps to the corner's own VDDL, every step at every corner. ss_hot, sf_hot and ff_hot passed at 0.15 V, so we added 0.10 V and 0.05 V there. At every corner every step above the lowest passing one passed. The delays run from A at VDDL/2 to Y at VDDH/2 on the first edges after the holds.

| corner | lowest VDDL | first rise delay | first fall delay |
|---|---|---|---|
| tt | 0.25 V | 71.0 ns | 174.6 ns |
| ss | 0.40 V | 19.9 ns | 111.5 ns |
| ss_hot | 0.15 V | 367.5 ns | 236.0 ns |
| sf_cold | 0.30 V | 355.5 ns | 213.7 ns |
| sf_hot | 0.15 V | 186.2 ns | 57.9 ns |
| fs_cold | 0.35 V | 5.5 ns | 180.2 ns |
| ff_hot | 0.10 V | 78.5 ns | 33.8 ns |

ss at -40 C is the worst corner of the family, 0.15 V above tt. At tt, ss and fs_cold the falling edge of Y is the one that gives out, because it waits for N2 to rise through the diode MP1, and at fs_cold it is 33 times slower than the rising edge. At sf_cold and at the hot corners the rising edge gives out first.

One step below the lowest VDDL the runs fail as follows. The first failing measure is the one of the earliest half period.

| corner | VDDL | first failing measure | what Y does | failing band measures |
|---|---|---|---|---|
| tt | 0.20 V | band_fall_1 | rises 326 ns after A, then stays at 1.20 V after the first falling edge | fall_1, rise_2, fall_2, rise_3, fall_3, fall_4 |
| ss | 0.35 V | band_fall_1 | rises 150 ns after A, falls 2.52 us after the first falling edge | fall_1, rise_2, fall_2, rise_3, fall_3, fall_4 |
| ss_hot | 0.10 V | band_rise_1 | rises 1.42 us after A | rise_1, rise_2, rise_3, fall_3, rise_4, fall_4 |
| sf_cold | 0.25 V | band_rise_1 | rises 2.58 us after A | all eight |
| sf_hot | 0.10 V | band_rise_1 | rises 711 ns after A | rise_1, rise_2, fall_2, rise_3, fall_3, rise_4, fall_4 |
| fs_cold | 0.30 V | band_fall_1 | rises 24 ns after A, never falls again (1.08 V after the first falling edge) | fall_1 and all six after it |
| ff_hot | 0.05 V | band_rise_1 | reaches only 1.16 V, below its 1.19 V band | rise_1 to rise_4 |

At fs_cold and 0.20 V the bench fails, with every band measure failing. Y reaches VDDH/2 1.15 us after the first rising edge of A, which is past the 500 ns half period, and stays at 1.08 V through the rest of the run. We did not see the 2.4 us that was quoted for this point. The schematic netlist gives 1.06 us at the same point, and `ls_wm_lh12_step.sp` (10 fF on Y) on the extracted netlist gives 1.15 us with no falling edge.

## Static current

The VDDH currents are the spec rows of `signoff run signoff/lh12.toml --only spec` (its `ls_wm_lh12_static` bench, run at commit 9e9860e). The harness's deck cannot run under run.sh, because it includes neither corner.spice nor dut.spice and names its supply parameter vdd, so ngspice stops with an unknown subcircuit. The VDDL currents come from `benches/run.sh ls_wm_lh12_dc.sp CORNER build/extracted/ls_wm_lh12.spice`, whose VDDH currents agree with the spec rows to four digits. The fs row at 125 C adds `temp=125` to fs_cold, which is no corner of the limits file. All currents are in nA, and the limit of the VDDH rows is 10 nA.

| cell | corner | VDDH, A low | VDDH, A high | VDDL, A low | VDDL, A high |
|---|---|---|---|---|---|
| ls_wm_lh12 | tt | 0.490 | 0.301 | 0.0129 | 0.0042 |
| ls_wm_lh12 | ss | 0.0089 | 0.00087 | 0.00029 | 0.0000047 |
| ls_wm_lh12 | ss_hot | 2.26 | 4.29 | 0.113 | 0.112 |
| ls_wm_lh12 | sf_cold | 0.248 | 0.0073 | 0.00098 | 0.00021 |
| ls_wm_lh12 | sf_hot | 11.68 | 9.37 | 0.314 | 0.789 |
| ls_wm_lh12 | fs_cold | 0.068 | 0.015 | 0.0025 | 0.000017 |
| ls_wm_lh12 | ff_hot | 88.28 | 85.06 | 4.92 | 1.60 |
| ls_wm_lh12 | fs at 125 C | 21.7 | 41.0 | 1.94 | 0.207 |
| ls_wm_lh33 | ff_hot | 1.156 | 0.478 | 2.08 | 5.39 |

The ls_wm_lh33 row is from `signoff run signoff/lh33.toml --only spec` and `benches/run.sh ls_wm_lh33_dc.sp ff_hot build/extracted/ls_wm_lh33.spice`, on the netlist of `signoff extract signoff/lh33.toml` at the same commit. Every Y operating point was within 0.02% of its rail.

Three rows miss: VDDH with A low at sf_hot (11.68 nA) and at ff_hot (88.28 nA), and VDDH with A high at ff_hot (85.06 nA). sf_hot with A high passes by 0.6 nA.

## Where the VDDH current goes

`benches/study_lh12_leak.sp` solves both input states and reads the channel current of each device from the PSP model (`@device[ids]`), with the junction and GIDL currents of the VDDH well summed apart. It refuses a netlist whose extracted device names do not carry the sizes of the device table. The parts add up to the supply current within 0.1% at the hot corners and at tt with A low. At the cold corners with A high, where the whole current is below 0.02 nA, the gate currents that the split leaves out make up as much as a third of it. The command was

```
BENCH_LIMITS=signoff/lh12.limits.toml benches/run.sh study_lh12_leak.sp CORNER build/extracted/ls_wm_lh12.spice
```

Node levels are in V and currents in nA. VDDH feeds the cell through MP1, MP2 and MP5 only, so their currents and the well junctions make up the VDDH column.

| corner | A | N1 | N2 | N3 | AB | Y | VDDH | MP1 | MP2 | MP5 | MP4 | MN1 | MN2 | MN5 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_hot | low | 0.000 | 1.259 | 1.259 | 0.540 | 0.000 | 11.68 | 3.19 | 2.03 | 6.37 | 3.17 | 2.13 | 2.99 | 6.48 |
| sf_hot | high | 1.180 | 0.000 | 1.250 | 0.000 | 1.320 | 9.37 | 4.08 | 2.06 | 3.08 | 4.10 | 2.07 | 4.23 | 3.07 |
| fs at 125 C | low | 0.000 | 0.912 | 0.912 | 0.540 | 0.000 | 21.7 | 11.1 | 4.30 | 6.17 | 11.1 | 4.34 | 11.1 | 6.24 |
| fs at 125 C | high | 0.650 | 0.000 | 0.882 | 0.000 | 1.080 | 41.0 | 21.3 | 7.42 | 12.1 | 21.3 | 7.43 | 21.4 | 12.1 |
| ff_hot | low | 0.000 | 1.198 | 1.198 | 0.660 | 0.000 | 88.28 | 26.1 | 14.7 | 47.4 | 26.0 | 14.8 | 25.2 | 47.9 |
| ff_hot | high | 1.018 | 0.000 | 1.179 | 0.000 | 1.320 | 85.06 | 39.3 | 19.0 | 26.6 | 39.4 | 19.0 | 39.5 | 26.6 |

The junctions of the VDDH well carry 0.10 nA to 0.16 nA at these points, so all of the rest is channel current.

With A high, MN1 is off and its leakage can only come from MP2, whose gate is the mirror node N3. MP2 carries about half of MP1's current at ff_hot and sf_hot, so N1 settles where that half equals MN1's leakage, and MP1 then has to carry about twice MN1's leakage through MP4 into MN2, which is on. At ff_hot N1 sits at 1.018 V with N3 at 1.179 V, so MP4 sees -0.16 V and is not cut off. Of the 85.1 nA, 45.6 nA is off-state leakage (MN5 26.6 nA, fed by MP5 with Y high, and MN1 19.0 nA, fed by MP2) and 39.3 nA is the path MP1-MP4-MN2. The path is set by MN1's leakage and the mirror ratio, not by MP4's own off current, which would be about 2.5 nA (0.85 um at 3.0 nA/um, table below). At fs and 125 C the weaker PMOS pull N1 down to 0.650 V, and the path carries 21.3 of 41.0 nA.

With A low, MN2 is off with VDDH across it, and its 25.2 nA at ff_hot reaches it through MP1 and MP4. The diode drop that MP1 needs for this current leaves N2 at 1.198 V, 0.12 V below VDDH. MP5 then carries 47.4 nA into MN5, where it would leak about 4.5 nA with its gate at VDDH (0.30 um at 15.1 nA/um), and MP2 copies MP1's current into MN1 (14.7 nA). So 26.1 nA goes to the off-state leakage of MN2 (25.2 nA) and the rest of N2, and the other 62 nA is what the droop of N2 and the mirror add to it. The sf_hot miss is the same case at a smaller scale, with N2 61 mV below VDDH and MP5 carrying 6.37 of the 11.68 nA.

### Plain leakage for comparison

`benches/study_kit_inv_leak.sp` solves the kit's sg13g2_inv_1 (NMOS 0.74/0.13 um, PMOS 1.12/0.13 um) with its supply at VDDH, run as `benches/run.sh study_kit_inv_leak.sp CORNER $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`. `benches/study_lv_off.sp` gives the off current of 1 um wide lv devices with VDDH across them and the gate at the source, run with the extracted netlist as its required argument.

| corner | sg13g2_inv_1, A low (NMOS off) | sg13g2_inv_1, A high (PMOS off) |
|---|---|---|
| tt | 0.034 nA | 0.045 nA |
| sf_hot | 0.48 nA | 7.30 nA |
| ff_hot | 5.18 nA | 16.58 nA |

| device, per um of width | l = 0.13 um | 0.20 um | 0.25 um | 0.40 um | 0.70 um | two of 0.40 um in series |
|---|---|---|---|---|---|---|
| lv NMOS, ff_hot | 7.1 nA | 21.0 nA | 30.3 nA | 44.2 nA | 45.3 nA | 11.9 nA |
| lv PMOS, ff_hot | 15.1 nA | 4.2 nA | 3.0 nA | 1.9 nA | 1.2 nA | |
| lv NMOS, sf_hot | 0.61 nA | 2.28 nA | 3.60 nA | 6.14 nA | 7.36 nA | 1.61 nA |
| lv PMOS, sf_hot | 6.6 nA | 2.2 nA | 1.6 nA | 1.1 nA | 0.72 nA | |

The lv NMOS leaks six times more at 0.40 um than at 0.13 um, the same reverse short-channel effect that makes the long devices strong at low VDDL. MN5 (0.56/0.40 um) therefore leaks 26.6 nA at ff_hot with A high, five times the kit's wider but shorter NMOS. A kit-sized inverter accounts for about 5 nA of the 85 nA with A high and about 17 nA of the 88 nA with A low. The rest is the long NMOS of the cell and the mirror's multiplication of MN1's leakage.

## Design study

Each variant is a copy of the schematic netlist written by `PYTHONPATH=src .venv/bin/python -m saddle_shift.cli schematic ls_wm_lh12 --out DIR` at commit 6393bc0, with the device lines below changed. Every variant ran

```
BENCH_LIMITS=signoff/lh12.limits.toml benches/run.sh ls_wm_lh12_dc.sp ff_hot VARIANT
BENCH_LIMITS=signoff/lh12.limits.toml benches/run.sh ls_wm_lh12_dc.sp sf_hot VARIANT
BENCH_LIMITS=signoff/lh12.limits.toml benches/run.sh ls_wm_lh12_step.sp tt VARIANT
BENCH_LIMITS=signoff/lh12.limits.toml benches/run.sh ls_wm_lh12_settled.sp tt VARIANT vddl=V
```

with V from 0.15 V to 0.60 V in 0.05 V steps. Every step above the lowest passing one passed for every variant. The unchanged schematic netlist (s0) reaches 0.20 V at tt, so a variant keeps its low-VDDL range at 0.25 V or below, and its tt delays stay within 30% at 0.725 ns rising and 1.80 ns falling.

| variant | changed device lines |
|---|---|
| s0 | none |
| v1 | `XMP5 Y N2 VDDH VDDH sg13_lv_pmos w=0.3u l=0.4u ng=1 m=1`, `XMN5 Y N2 VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1 m=1` |
| v2 | v1 and `XMN1 N1 AB S1 VSS sg13_lv_nmos w=0.42u l=0.4u ng=1 m=1`, `XMN1B S1 AB VSS VSS sg13_lv_nmos w=0.42u l=0.4u ng=1 m=1`, `XMN2 N2 A S2 VSS sg13_lv_nmos w=0.56u l=0.4u ng=1 m=1`, `XMN2B S2 A VSS VSS sg13_lv_nmos w=0.56u l=0.4u ng=1 m=1` |
| v3 | v2 and `XMN5 Y N2 S5 VSS sg13_lv_nmos w=0.56u l=0.13u ng=1 m=1`, `XMN5B S5 N2 VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1 m=1` |
| v4 | v1 and the two MN1 lines of v2 |
| v5 | v1 and `XMN1 N1 AB VSS VSS sg13_lv_nmos w=0.42u l=0.2u ng=1 m=1`, `XMN2 N2 A VSS VSS sg13_lv_nmos w=0.56u l=0.2u ng=1 m=1` |
| v6 | v3 with `w=0.15u` on XMN1 and XMN1B, `w=0.3u` on XMN2 and XMN2B, and `XMP5 Y N2 VDDH VDDH sg13_lv_pmos w=0.15u l=0.4u ng=1 m=1` |
| v7 | v1 and `XMPK N1 N2 VDDH VDDH sg13_lv_pmos w=0.15u l=1u ng=1 m=1` |
| v8 | v1 with `XMP5 Y N2 VDDH VDDH sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1` |

| variant | ff_hot VDDH, A low / A high | sf_hot VDDH, A low / A high | lowest VDDL at tt | tt rise / fall delay |
|---|---|---|---|---|
| s0 | 88.33 / 85.07 nA | 11.71 / 9.37 nA | 0.20 V | 0.558 / 1.386 ns |
| v1 | 49.77 / 62.27 nA | 6.40 / 6.61 nA | 0.20 V | 0.711 / 1.560 ns |
| v2 | 16.19 / 21.66 nA | 2.62 / 2.33 nA | 0.25 V | 1.415 / 2.040 ns |
| v3 | 16.41 / 18.80 nA | 2.65 / 2.11 nA | 0.25 V | 1.507 / 2.491 ns |
| v4 | 49.77 / 21.66 nA | 6.40 / 2.33 nA | 0.25 V | 0.722 / 1.956 ns |
| v5 | 23.28 / 27.85 nA | 3.02 / 2.59 nA | 0.25 V | 0.783 / 1.514 ns |
| v6 | 12.25 / 19.55 nA | 1.77 / 1.39 nA | 0.25 V | 2.727 / 2.318 ns |
| v7 | 52.98 / 26.89 nA | 6.73 / 3.41 nA | 0.50 V | 0.746 / 2.410 ns |
| v8 | 54.17 / 62.25 nA | 7.09 / 6.60 nA | 0.20 V | 0.592 / 1.464 ns |

The output inverter at leakage-friendly lengths (MN5 short, MP5 long) brings sf_hot under the limit in both states and keeps the tt figures. v8 does so with the least cost, 6% on each tt delay. We ran v8 and s0 a little further at the other corners. At ss its step delays are 1.091 ns rising and 7.445 ns falling against 1.159 ns and 5.983 ns for s0, and like s0 it passed `ls_wm_lh12_settled.sp` at ss 0.40 V and 0.35 V, fs_cold 0.35 V and sf_cold 0.30 V. It has not been drawn or extracted.

No variant brings ff_hot under 10 nA. The lowest ff_hot figures come from stacking the NMOS that hold VDDH off, and the stacks cost 2.5 to 4.9 times the tt rise delay, because MN2 then pulls N2 down at half strength. Even v6, with every such NMOS stacked and MN1 at the least width, draws 12.25 nA and 19.55 nA. The A-high current follows MN1's leakage times about three, as explained above, plus MN5's, and MN1 must stay long to work at low VDDL. A minimum-width MN1 of 0.40 um leaks about 6.6 nA at ff_hot on its own (0.15 um at 44.2 nA/um), which the mirror makes about 20 nA. The keeper of v7 cuts the path, since N1 then reaches VDDH with A high, but MN1 must overcome it on every falling edge of Y, and the lowest VDDL at tt goes from 0.20 V to 0.50 V. The kit's sg13g2_inv_1 alone draws 16.6 nA at ff_hot with its PMOS off. From these eight candidates, we do not expect an lv cell of this kind, working down to 0.25 V at tt, to meet 10 nA at ff_hot. This rests on the variants above and is no proof for every topology.
