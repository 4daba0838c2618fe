* port lists only, in the orders that signoff extract writes for our cell and for the kit's level shifter
.subckt ls_wm_lh33 A Y VDDL VDDH VSS
.ends ls_wm_lh33

.subckt sg13g2_LevelUp i iovdd o vdd vss
.ends sg13g2_LevelUp
