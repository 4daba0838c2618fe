* study deck: ls_wm_lh12 static VDDH current split per device, in both input states
* benches/run.sh runs it with corner.spice (models, supplies, temperature) and an extracted dut.spice.
.include corner.spice
.include dut.spice

VH0 vddh0 0 {vddh}
VL0 vddl0 0 {vddl}
X0 0 y0 vddl0 vddh0 0 ls_wm_lh12
VH1 vddh1 0 {vddh}
VL1 vddl1 0 {vddl}
VA1 a1 0 {vddl}
X1 a1 y1 vddl1 vddh1 0 ls_wm_lh12

* The devices are named as in the extracted netlist (X0 is MP2, X1 MP4, X2 MP5, X3 MN5, X5 MP1,
* X6 MN1, X8 MN2), which the extractor numbers in its own order. We compare each one's size with the
* device table and print an error on a mismatch, so run.sh fails instead of splitting the current
* over the wrong devices.
.control
set num_threads=1
op

* device check
let mismatch = abs(@n.x0.x5.nsg13_lv_pmos[w] - 0.85e-6) + abs(@n.x0.x5.nsg13_lv_pmos[l] - 0.25e-6)
let mismatch = mismatch + abs(@n.x0.x0.nsg13_lv_pmos[w] - 0.30e-6) + abs(@n.x0.x0.nsg13_lv_pmos[l] - 0.25e-6)
let mismatch = mismatch + abs(@n.x0.x1.nsg13_lv_pmos[w] - 0.85e-6) + abs(@n.x0.x1.nsg13_lv_pmos[l] - 0.25e-6)
let mismatch = mismatch + abs(@n.x0.x2.nsg13_lv_pmos[w] - 0.30e-6) + abs(@n.x0.x2.nsg13_lv_pmos[l] - 0.13e-6)
let mismatch = mismatch + abs(@n.x0.x6.nsg13_lv_nmos[w] - 0.42e-6) + abs(@n.x0.x6.nsg13_lv_nmos[l] - 0.40e-6)
let mismatch = mismatch + abs(@n.x0.x8.nsg13_lv_nmos[w] - 0.56e-6) + abs(@n.x0.x8.nsg13_lv_nmos[l] - 0.40e-6)
let mismatch = mismatch + abs(@n.x0.x3.nsg13_lv_nmos[w] - 0.56e-6) + abs(@n.x0.x3.nsg13_lv_nmos[l] - 0.40e-6)
if mismatch > 1e-9
  echo "error: a device of dut.spice does not have the size of its name in the device table"
end

foreach state 0 1
  if $state = 0
    set suffix = a_low
  else
    set suffix = a_high
  end

* node levels in V, currents in nA
  let y_$suffix = v(y{$state})
  let n1_$suffix = v(x{$state}.n1)
  let n2_$suffix = v(x{$state}.n2)
  let n3_$suffix = v(x{$state}.n3)
  let ab_$suffix = v(x{$state}.ab)
  let vddh_total_$suffix = -1e9 * i(vh{$state})
  let vddl_total_$suffix = -1e9 * i(vl{$state})
  print y_$suffix n1_$suffix n2_$suffix n3_$suffix ab_$suffix vddh_total_$suffix vddl_total_$suffix

* Channel currents are taken without sign, because extraction may swap drain and source.
  let mp1_$suffix = 1e9 * abs(@n.x{$state}.x5.nsg13_lv_pmos[ids])
  let mp2_$suffix = 1e9 * abs(@n.x{$state}.x0.nsg13_lv_pmos[ids])
  let mp4_$suffix = 1e9 * abs(@n.x{$state}.x1.nsg13_lv_pmos[ids])
  let mp5_$suffix = 1e9 * abs(@n.x{$state}.x2.nsg13_lv_pmos[ids])
  let mn1_$suffix = 1e9 * abs(@n.x{$state}.x6.nsg13_lv_nmos[ids])
  let mn2_$suffix = 1e9 * abs(@n.x{$state}.x8.nsg13_lv_nmos[ids])
  let mn5_$suffix = 1e9 * abs(@n.x{$state}.x3.nsg13_lv_nmos[ids])
  print mp1_$suffix mp2_$suffix mp4_$suffix mp5_$suffix mn1_$suffix mn2_$suffix mn5_$suffix

* junction and GIDL currents of the VDDH well
  let pmos_junctions_$suffix = abs(@n.x{$state}.x5.nsg13_lv_pmos[idb]) + abs(@n.x{$state}.x5.nsg13_lv_pmos[isb])
  let pmos_junctions_$suffix = pmos_junctions_$suffix + abs(@n.x{$state}.x0.nsg13_lv_pmos[idb]) + abs(@n.x{$state}.x0.nsg13_lv_pmos[isb])
  let pmos_junctions_$suffix = pmos_junctions_$suffix + abs(@n.x{$state}.x1.nsg13_lv_pmos[idb]) + abs(@n.x{$state}.x1.nsg13_lv_pmos[isb])
  let pmos_junctions_$suffix = pmos_junctions_$suffix + abs(@n.x{$state}.x2.nsg13_lv_pmos[idb]) + abs(@n.x{$state}.x2.nsg13_lv_pmos[isb])
  let pmos_junctions_$suffix = 1e9 * pmos_junctions_$suffix
  let vddh_parts_$suffix = mp1_$suffix + mp2_$suffix + mp5_$suffix + pmos_junctions_$suffix
  print pmos_junctions_$suffix vddh_parts_$suffix
end
quit
.endc

.end
