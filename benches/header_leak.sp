* one column header asleep and settled, its 16 cells as the column supply load

* Asleep: HOLD high, HOLDB and ASTON low. The operating point is the settled state, since the
* floating share node and bitlines take milliseconds to get there in a transient.
vwell vdd 0 {vdd}
vheader vh 0 {vdd}
xh 0 vh 0 vddc vh 0 0 header

* cells on their own meter, bitlines left at their leakage level
vcells vddc vddc_cells 0
xwbl bl 0 cparasitic c=9f
xwblb blb 0 cparasitic c=9f
xwvddc vddc 0 cparasitic c=10f
xc0 bl blb 0 vddc_cells vdd 0 bitcell
xc1 bl blb 0 vddc_cells vdd 0 bitcell
xc2 bl blb 0 vddc_cells vdd 0 bitcell
xc3 bl blb 0 vddc_cells vdd 0 bitcell
xc4 bl blb 0 vddc_cells vdd 0 bitcell
xc5 bl blb 0 vddc_cells vdd 0 bitcell
xc6 bl blb 0 vddc_cells vdd 0 bitcell
xc7 bl blb 0 vddc_cells vdd 0 bitcell
xc8 bl blb 0 vddc_cells vdd 0 bitcell
xc9 bl blb 0 vddc_cells vdd 0 bitcell
xc10 bl blb 0 vddc_cells vdd 0 bitcell
xc11 bl blb 0 vddc_cells vdd 0 bitcell
xc12 bl blb 0 vddc_cells vdd 0 bitcell
xc13 bl blb 0 vddc_cells vdd 0 bitcell
xc14 bl blb 0 vddc_cells vdd 0 bitcell
xc15 bl blb 0 vddc_cells vdd 0 bitcell
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd}
.ic v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}

.control
op

* every cell must still hold its data, or the figures are of a lost state
let ok = 1
if v(xc0.q) - v(xc0.qb) < v(vddc)/2
  let ok = 0
end
if v(xc1.qb) - v(xc1.q) < v(vddc)/2
  let ok = 0
end
if v(xc2.q) - v(xc2.qb) < v(vddc)/2
  let ok = 0
end
if v(xc3.qb) - v(xc3.q) < v(vddc)/2
  let ok = 0
end
if v(xc4.q) - v(xc4.qb) < v(vddc)/2
  let ok = 0
end
if v(xc5.qb) - v(xc5.q) < v(vddc)/2
  let ok = 0
end
if v(xc6.q) - v(xc6.qb) < v(vddc)/2
  let ok = 0
end
if v(xc7.qb) - v(xc7.q) < v(vddc)/2
  let ok = 0
end
if v(xc8.q) - v(xc8.qb) < v(vddc)/2
  let ok = 0
end
if v(xc9.qb) - v(xc9.q) < v(vddc)/2
  let ok = 0
end
if v(xc10.q) - v(xc10.qb) < v(vddc)/2
  let ok = 0
end
if v(xc11.qb) - v(xc11.q) < v(vddc)/2
  let ok = 0
end
if v(xc12.q) - v(xc12.qb) < v(vddc)/2
  let ok = 0
end
if v(xc13.qb) - v(xc13.q) < v(vddc)/2
  let ok = 0
end
if v(xc14.q) - v(xc14.qb) < v(vddc)/2
  let ok = 0
end
if v(xc15.qb) - v(xc15.q) < v(vddc)/2
  let ok = 0
end

let header_na = (-i(vheader) - i(vcells))*1e9
let cells_na = i(vcells)*1e9
let share_switch_na = abs(@n.xh.xmsh.nsg13_lv_pmos[ids])*1e9
let reset_na = abs(@n.xh.xmrs.nsg13_lv_nmos[ids])*1e9
let hg_pullup_na = abs(@n.xh.xmgp.nsg13_lv_pmos[ids])*1e9
let hg_pulldown_na = abs(@n.xh.xmgn.nsg13_lv_nmos[ids])*1e9
let hg_gate_na = (abs(@n.xh.xmca.nsg13_lv_pmos[ids]) + abs(@n.xh.xmcn.nsg13_lv_nmos[ids]))*1e9
let idle_gate_na = abs(@n.xh.xmna.nsg13_lv_nmos[ids])*1e9
let vddc_v = v(vddc)
let share_v = v(xh.share)
let hg_v = v(xh.hg)
echo "data_ok = $&ok"
echo "header_na = $&header_na"
echo "cells_na = $&cells_na"
echo "share_switch_na = $&share_switch_na"
echo "reset_na = $&reset_na"
echo "hg_pullup_na = $&hg_pullup_na"
echo "hg_pulldown_na = $&hg_pulldown_na"
echo "hg_gate_na = $&hg_gate_na"
echo "idle_gate_na = $&idle_gate_na"
echo "vddc_v = $&vddc_v"
echo "share_v = $&share_v"
echo "hg_v = $&hg_v"
.endc
.end
