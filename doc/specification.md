# Specification

## ls_wm_lh33

ls_wm_lh33 shifts a logic signal from a low supply VDDL (0.3 V to 1.2 V) up to VDDH = 3.3 V, with Y = A. It is the nine-transistor level shifter built on a modified Wilson current mirror from "An Area Efficient Sub-threshold Voltage Level Shifter using a Modified Wilson Current Mirror for Low Power Applications" (sections 3 and 3.1), re-sized for SG13G2. The schematic is `schematics/ls_wm_lh33.sch`, written apart from the layout with the kit's device symbols.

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

The sizes were chosen for the lh33 corners with one-device-at-a-time variants on the schematic netlist, with MN1 and MN2 at 0.66 um. The template then limited the thick-oxide NMOS row to 0.56 um, and the figures below were measured with MN1 and MN2 at that width. The sub-threshold sizing study comes later.

- MN3 and MP3 are at the least width that holds a contact. They only drive MN1's gate, and a narrower MP3 halves the VDDL leakage with A high.
- MN1 and MN2 fill the thick-oxide NMOS row (0.56 um, the PWell gap less NW.d1 on each side). MN2 sets the falling edge of N2 and MN1 the rising one, and both set how low VDDL can go.
- MP1 is wide and MP2 at the least width, a mirror ratio of 0.4, so MP2 fights MN1 only weakly while N2 rises. A longer MP2 cost low-VDDL range.
- MP4 is wide, because a narrower one speeds the rising edge of Y but slows the falling one.
- MP5 is wide and MN5 narrow, which keeps the output trip point high and helps the slow rising path of Y at low VDDL.

### Figures

The figures below come from `benches/run.sh DECK CORNER build/extracted/ls_wm_lh33.spice`, on the netlist that `signoff extract signoff/lh33.toml` wrote from the layout of commit 45e0d55. The delays run from A at VDDL/2 to Y at VDDH/2 with 10 fF on Y, 50 ps input edges and a 10 MHz input (`ls_wm_lh33_tran.sp`, second edge of each sense). The static currents are DC operating points (`ls_wm_lh33_dc.sp`). Y settled within 0.1 mV of its rails at every corner. The sf corners are the contention corners of the second review: slow NMOS with fast PMOS, VDDL 1.08 V and VDDH 3.60 V.

| corner | models | VDDL | VDDH | temperature | Y rise delay | Y fall delay | VDDH current, A low / A high | VDDL current, A low / A high |
|---|---|---|---|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 3.30 V | 25 C | 0.53 ns | 0.72 ns | 0.56 pA / 0.22 pA | 7.9 pA / 13 pA |
| ss | mos_ss | 1.08 V | 3.00 V | 125 C | 1.18 ns | 1.23 ns | 44 pA / 24 pA | 35 pA / 98 pA |
| sf_cold | mos_sf | 1.08 V | 3.60 V | -40 C | 0.82 ns | 0.69 ns | 0.14 pA / 0.07 pA | 2.3 pA / 1.7 pA |
| sf_hot | mos_sf | 1.08 V | 3.60 V | 125 C | 1.35 ns | 0.92 ns | 0.30 nA / 0.09 nA | 0.12 nA / 1.8 nA |

The lowest VDDL at which Y still reaches its rails at 1 MHz was found in steps of 0.05 V (`ls_wm_lh33_tran.sp` with `vddl=V period=1u`). Below it, Y never rises.

| corner | VDDH | lowest VDDL | rise / fall delay there |
|---|---|---|---|
| tt, 25 C | 3.30 V | 0.50 V | 283 ns / 135 ns |
| sf_cold, -40 C | 3.60 V | 0.60 V | 184 ns / 162 ns |
| sf_hot, 125 C | 3.60 V | 0.45 V | 218 ns / 105 ns |

So the cell still switches at the contention corner, but the cold one costs 0.1 V of low-VDDL range against tt. The sub-threshold sizing study will be judged at that corner.

Two figures were compared with a second source at tt. The delays from `ls_wm_lh33_step.sp`, which holds each input level for 10 us and measures single edges, are 0.62 ns rising and 0.73 ns falling, against 0.59 ns and 0.74 ns from `ls_wm_lh33_tran.sp` with `period=20u`, so that both start from settled states (at 10 MHz the rising edge is 10% faster, which we put down to the mirror nodes not having settled in 50 ns). The VDDH current with A low is the off current of MN2 with N2 at VDDH plus that of MP2 and MP5 with almost no gate drive, which `ls_wm_lh33_leak.sp` simulates device by device as 0.07 pA plus 0.60 pA, against 0.56 pA for the whole cell. Note that the internal nodes settle slowly after an edge: 10 us after a rising edge of A the VDDH current is still 20 pA, and 10 us after a falling one 109 pA.

## Slice template

Every cell is a slice on one template, so that any slice abuts any other of its family. The numbers below are computed by `template.py` from the rule table; the table is the output of `saddle-shift template`, and `tests/test_template.py` fails when it differs from the code. The PWell gap between the two NWells is exactly NW.b1, and every NWell edge stays NW.b1/2 inside the top and bottom edges, so two slices stacked on the shared VSS rail never put NWells of different nets closer than NW.b1. Wells and ThickGateOx run 0.31 um (NW.c) past the sides and merge with the neighbour's.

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

The VSS rails are Metal1 at the bottom and top edges. VDDL is the Metal1 track over the VDDL ntap1 row. VDDH is the Metal3 strap, dropped by Via2 and Via1 stacks to each VDDH diffusion and to the VDDH ntap1, and never on a Metal1 track or rail. Signal pins are Metal2 on the kit's vertical Metal2 tracks (x a multiple of 0.48 um).

### Layout of ls_wm_lh33

The input inverter sits in the lv rows under the A track, and the ptap1 sits on the bottom VSS rail at the left. MN1, MN2 and MN5 share the thick-oxide NMOS row, and MP4, MP1, MP2 and MP5 share the PMOS row above, with the VDDH ntap1 at its right end. Each NMOS drain sits under the PMOS drain of its net, so N1, N2 and Y run straight up on Metal1. A, AB and the VSS of the thick-oxide row cross the VDDL track on Metal2, and a Metal2 spine from the bridge between the MN2 and MN1 sources joins the two VSS rails. The slice is 5.76 um wide (12 Metal2 pitches) and 43.5 um2 inside its boundary. With the wells and rails that reach past the boundary it covers 51.0 um2 (the area figure of `signoff run signoff/lh33.toml`), against 95.2 um2 for the kit's sg13g2_LevelUp measured the same way (4.75 by 20.04 um).

## Corners

| family | corner | process | VDDL | VDDH | temperature |
|---|---|---|---|---|---|
| lh33 | tt | tt | 1.20 V | 3.30 V | 25 C |
| lh33 | ss | ss | 1.08 V | 3.00 V | 125 C |

These are the kit's IO corners. At 1.08 V the hot case is the slower one for the thick-oxide pull-downs, so the Liberty ss corner stays at 125 C.

## Rules added by the second review of the plan

These rules bind parts that are not built yet. Each part stands in `signoff/pending` until it is built.

- Every family's function, lowest-VDDL and rate rows get a contention corner as well: slow NMOS with fast PMOS (`mos_sf`), the lowest VDDL, the highest VDDH (1.32 V or 3.6 V), at -40 C and at 125 C. An up shifter flips only if an NMOS driven at VDDL beats a PMOS driven at VDDH, and ss lowers both supplies together, which eases that fight.
- The ring's tap reaches its pad through an up shifter whose output supply is the pads' fixed 1.2 V core supply (ls_wm_lh12 in a row of its own), not through an inverter on VDDL, because a tap that swings only to VDDL cannot drive the pad's 1.2 V input at low VDDL. Ring, tap and pad are simulated together at the lowest VDDL.
- Every cell records its input and output domain, and `chain` and `ro` refuse (non-zero exit) any output wired to an input of another domain, including the ring's closing inverter and its tap, because a 3.3 V output on a thin-oxide gate passes drc, lvs and ngspice and fails on silicon.
