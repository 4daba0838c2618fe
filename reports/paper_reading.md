Made with `benches/run.sh DECK tt NETLIST vddl=V` for DECK `ls_wm_lh33_dc.sp` (V 0.5 and 1.2), `ls_wm_lh33_settled.sp` (V from 0.20 to 0.80 in steps of 0.05, and 1.20) and `ls_wm_lh33_step.sp` (V 1.2). NETLIST is `benches/study_paper_reading.sp` for the prose reading, and for our cell the xschem netlist `build/schematic/ls_wm_lh33.spice` of commit f4d934f, whose layout gives the same devices. The narrow variants are copies of that netlist with only the MN1 or MP1 line changed.

# The paper's prose reading against ls_wm_lh33

Sections 3 and 3.1 of "An Area Efficient Sub-threshold Voltage Level Shifter using a Modified Wilson Current Mirror for Low Power Applications" can be read as a circuit in which MN1 draws a reference current from N3, the drain of the narrow diode MP1, and MP2 mirrors it into the source of MP4. MP4 and MN2 are described as a current output inverter with their drains shorted at N2, so we give MP4 the gate of MN2, which is A. Our cell instead places MN1 on N1 and charges N2 from the diode MP1 through MP4. The study netlist keeps the W/L of the paper's Table 1 at our least lengths, and the output inverter, which the table omits, has the sizes of our cell.

| device | model | w (um) | l (um) | drain | gate | source | Table 1 W/L |
|---|---|---|---|---|---|---|---|
| MN3 | sg13_lv_nmos | 0.15 | 1.35 | AB | A | VSS | 0.18/1.62 |
| MP3 | sg13_lv_pmos | 0.78 | 0.13 | AB | A | VDDL | 1.08/0.18 |
| MN1 | sg13_hv_nmos | 0.90 | 1.35 | N3 | AB | VSS | 0.36/0.54 |
| MP1 | sg13_hv_pmos | 0.40 | 2.40 | N3 | N3 | VDDH | 0.18/1.08 |
| MP2 | sg13_hv_pmos | 0.80 | 0.40 | N1 | N3 | VDDH | 0.36/0.18 |
| MP4 | sg13_hv_pmos | 0.40 | 0.40 | N2 | A | N1 | 0.18/0.18 |
| MN2 | sg13_hv_nmos | 0.45 | 0.45 | N2 | A | VSS | 0.18/0.18 |
| MP5 | sg13_hv_pmos | 0.75 | 0.40 | Y | N2 | VDDH | |
| MN5 | sg13_hv_nmos | 0.30 | 0.45 | Y | N2 | VSS | |

## Side by side at tt

VDDH is 3.30 V. Static currents are DC operating points, the lowest VDDL and its first edges come from the settled-state bench at 1 MHz with 5 fF on Y, and the 1.2 V delays come from the step bench (10 us holds, 10 fF).

| figure | prose reading | ls_wm_lh33 |
|---|---|---|
| VDDH current, A low, VDDL 0.5 V | 11.0 nA | 0.67 pA |
| VDDH current, A high, VDDL 0.5 V | 0.57 pA | 0.30 pA |
| VDDL current, A low, VDDL 0.5 V | 40 pA | 3.1 pA |
| VDDL current, A high, VDDL 0.5 V | 17.7 pA | 7.3 pA |
| VDDH current, A low, VDDL 1.2 V | 12.5 uA | 0.67 pA |
| VDDH current, A high, VDDL 1.2 V | 0.51 pA | 0.30 pA |
| VDDL current, A low, VDDL 1.2 V | 57 pA | 8.6 pA |
| VDDL current, A high, VDDL 1.2 V | 34 pA | 13 pA |
| lowest VDDL at 1 MHz | 0.55 V | 0.50 V |
| first rise / fall delay there | 344 ns / 32 ns | 407 ns / 226 ns |
| rise / fall delay at VDDL 1.2 V | 1.91 ns / 0.72 ns | 0.63 ns / 0.70 ns |

With A low the prose reading keeps a path from VDDH through MP1 and MN1, because MP4 takes a gate that swings only to VDDL and never turns off. At VDDL 1.2 V, N3 settles at 0.38 V, so MN1 is in its linear region and the diode MP1 sets the current. The prose reading also loses 0.05 V of low-VDDL range. At 0.50 V its first rising edge of Y takes 1.35 us, because MN2 must pull N2 down against the mirrored current of MP2 while N3 recovers through the narrow diode.

An earlier run of the prose reading gave about 31 uA from VDDH with A low at tt. We did not reproduce it and find 12.5 uA at VDDL 1.2 V. Changing only MN1 in the study netlist (to 0.30/0.45, 0.56/0.45 or 0.90/0.45) or only MP1 (to 1.00/2.40, 0.30/1.80 or 0.40/0.96) kept it between 12.6 uA and 15.5 uA. The sizes of the earlier run are not known to us.

## Narrow MN1 and MP1 in our cell

Each row is the schematic netlist of our cell with the sizes shown, at tt with VDDH 3.30 V. The static VDDH currents are the same at VDDL 0.5 V and 1.2 V to two digits.

| MN1 w/l (um) | MP1 w/l (um) | MP2 to MP1 | lowest VDDL | first rise / fall delay there | rise / fall delay at 1.2 V | VDDH current, A low / A high |
|---|---|---|---|---|---|---|
| 0.56/0.45 | 0.75/0.40 | 0.4 | 0.50 V | 407 ns / 226 ns | 0.63 ns / 0.70 ns | 0.67 pA / 0.30 pA |
| 0.30/0.45 | 0.75/0.40 | 0.4 | 0.55 V | 110 ns / 114 ns | 0.62 ns / 0.75 ns | 0.67 pA / 0.27 pA |
| 0.56/0.45 | 0.30/0.40 | 1.0 | 0.50 V | 374 ns / 306 ns | 0.53 ns / 0.95 ns | 0.75 pA / 0.29 pA |
| 0.30/0.45 | 0.30/0.40 | 1.0 | 0.55 V | 99 ns / 161 ns | 0.52 ns / 1.05 ns | 0.75 pA / 0.26 pA |

A narrow MN1 costs 0.05 V of low-VDDL range. At 0.50 V the first falling edge of Y after the high hold reaches only 0.53 V in its half period, while the later edges of the train pass, because MN1 must sink the current that MP2 mirrors into N1 while N2 rises. With both devices narrow, Y never falls below VDDH/2 after the high hold at 0.50 V. A narrow MP1 keeps 0.50 V and speeds the rising edge at 1.2 V by 15%, but it raises the mirror ratio to 1.0 and slows the falling edge at 1.2 V by 36%. In the prose reading MN1's current flows for as long as A is low, which is a reason for the paper to keep it narrow. In our cell MN1 carries only leakage once N2 has risen, and the narrow devices change the static VDDH current by less than 0.1 pA.

## Not run

The prose reading was run at tt only, on its schematic netlist, and has no layout. Other gates for MP4 (N3 or AB) were not simulated. The narrow variants were not run at other corners or on an extracted netlist, and VDDL below 0.20 V was not run.
