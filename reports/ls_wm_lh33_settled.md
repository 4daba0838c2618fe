Made with `benches/run.sh ls_wm_lh33_settled.sp CORNER build/extracted/ls_wm_lh33.spice vddl=V` (with `temp=-40` added for tt at -40 C), on the netlist that `signoff extract signoff/lh33.toml` wrote from the layout of commit f4d934f.

# ls_wm_lh33 lowest VDDL from a settled state

The bench holds A low from the operating point for ten periods, raises it, holds it high for ten periods, lowers it and then toggles it for three full periods. The input runs at 1 MHz with 50 ps edges and 5 fF on Y. A run passes when Y enters its band (above 0.9 VDDH or below 0.1 VDDH) in every one of the eight half periods that follow an edge, so the first rising and the first falling edge after a long hold are judged along with the train. Delays run from A at VDDL/2 to Y at VDDH/2. VDDL was stepped by 0.05 V from 0.30 V to 1.20 V at every corner, and every step above the lowest passing one passed as well.

## Lowest VDDL per corner

The Y level is the highest value of Y in the half period after the first rising edge and the lowest in the half period after the first falling edge.

| corner | models | VDDH | temperature | lowest VDDL | first rise delay | first fall delay | Y level after first rise | Y level after first fall |
|---|---|---|---|---|---|---|---|---|
| tt | mos_tt | 3.30 V | 25 C | 0.50 V | 409.0 ns | 227.6 ns | 3.07 V | 0.00 V |
| ss | mos_ss | 3.00 V | 125 C | 0.50 V | 239.9 ns | 91.6 ns | 3.00 V | 0.00 V |
| ss_cold | mos_ss | 3.00 V | -40 C | 0.65 V | 247.3 ns | 156.1 ns | 3.00 V | 0.00 V |
| tt at -40 C | mos_tt | 3.30 V | -40 C | 0.60 V | 95.8 ns | 61.1 ns | 3.30 V | 0.00 V |
| sf_cold | mos_sf | 3.60 V | -40 C | 0.60 V | 269.8 ns | 222.1 ns | 3.58 V | 0.00 V |
| sf_hot | mos_sf | 3.60 V | 125 C | 0.45 V | 250.2 ns | 110.1 ns | 3.60 V | 0.00 V |
| fs_cold | mos_fs | 3.00 V | -40 C | 0.55 V | 160.4 ns | 104.0 ns | 3.00 V | 0.00 V |

One step below the lowest VDDL, every corner fails on the first rising edge of Y. The lowest point and the step below it were run again at every corner on the layout of commit 77e0e2a, whose Y pin is 10 nm longer, and gave the same verdicts and the same first-edge delays to 0.1 ns.

| corner | VDDL | first rise delay | Y level after first rise |
|---|---|---|---|
| tt | 0.45 V | 1611 ns | 0.00 V |
| ss | 0.45 V | 634 ns | 0.05 V |
| ss_cold | 0.60 V | 1441 ns | 0.00 V |
| tt at -40 C | 0.55 V | 494 ns | 1.80 V |
| sf_cold | 0.55 V | 1544 ns | 0.00 V |
| sf_hot | 0.40 V | 648 ns | 0.13 V |
| fs_cold | 0.50 V | 897 ns | 0.00 V |

The first edges are the slow ones. At tt and 0.50 V, Y enters its high band 474 ns after the first rising edge but 304 ns to 331 ns after the three later ones. At tt and -40 C with 0.55 V, the first rising edge is the only half period that fails, so a bench that judged only the later edges of a pulse train would have passed that point.

## Earlier findings checked by these runs

Some of these figures come from a copy of `ls_wm_lh33_settled.sp` whose two holds last one period instead of ten and which also measures the highest Y of the whole run. That copy was used for these comparisons only and is not kept in benches/. Because the first rising edge starts from the operating point, its delay does not depend on the hold.

| finding | our runs | reproduced |
|---|---|---|
| At 0.30 V, Y never leaves its rail at tt, ss (125 C), sf_cold and sf_hot | At tt, ss and sf_cold the highest Y of the whole run is 0.00 V, 0.04 V and 0.00 V. At sf_hot Y stays at VSS for the first half period but rises 4.69 us after the first rising edge, during the ten-period hold, and never falls again. With one-period holds Y stays at VSS. | yes at tt, ss and sf_cold, and at sf_hot only for holds shorter than about 4.7 us |
| At tt the lowest VDDL is 0.50 V, where the first rising edge after a 1 us hold takes 409 ns and reaches only 3.08 V | 0.50 V, 409.0 ns and 3.07 V with both holds | yes, with Y 0.01 V lower |
| mos_ss at -40 C with VDDH 3.6 V: 0.60 V fails (Y peaks at 0.29 V and never switches), 0.65 V passes | 0.60 V fails and 0.65 V passes (208.4 ns rising, 115.8 ns falling). With one-period holds the highest Y at 0.60 V is 0.56 V. With ten-period holds Y does switch, 1.17 us after the first rising edge, too late for its half period. | the verdicts yes, the 0.29 V peak no |
| The same at VDDH 3.0 V (ss_cold) | 0.60 V fails and 0.65 V passes. The highest Y at 0.60 V is 0.34 V with one-period holds, and with ten-period holds Y switches 1.44 us after the first rising edge. | the verdicts yes |
| tt at -40 C needs 0.60 V | 0.60 V passes and 0.55 V fails | yes |

## Not run

The sweeps ran on the extracted netlist of commit f4d934f, and the lowest points on that of commit 77e0e2a, at 1 MHz with 5 fF on Y. VDDL below 0.30 V, the ff models, other rates and other loads were not run. VDDH 3.6 V with mos_ss at -40 C was run only at 0.55 V, 0.60 V and 0.65 V for the review finding. The bench does not check the levels of the internal nodes or the supply currents.
