* sleep: leakage of the whole macro asleep with data, then every row read back after wake

.param period = 8n
.param first_edge = 6n
.model controller_cosim d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/rtl/player.vvp" "+sequence:$ROOT/tests/cases/sleep.seq"]
.include $ROOT/benches/macro.inc

* asleep from the start with the checkerboard in the cells
* The operating point is taken with SLEEPB low, so VDDP and the bitlines start at the levels
* that leakage sets at this corner, with no preset. The leakage is taken before the first wake.
.include $ROOT/benches/cells_checker.inc

.save v(xdut.pchb) v(xdut.wake) v(xdut.xarray.xcol0.bl) v(xdut.xarray.xcol0.blb) v(xdut.xarray.xrep.rbl) v(xdut.xarray.xcol0.vddc)
.save v(xdut.xarray.xcol0.xheader_hg) v(xdut.xarray.xcol1.xheader_hg) v(xdut.xarray.xcol2.xheader_hg) v(xdut.xarray.xcol3.xheader_hg) v(xdut.xarray.xcol4.xheader_hg) v(xdut.xarray.xcol5.xheader_hg) v(xdut.xarray.xcol6.xheader_hg) v(xdut.xarray.xcol7.xheader_hg)
.save v(xdut.xarray.xcol8.xheader_hg) v(xdut.xarray.xcol9.xheader_hg) v(xdut.xarray.xcol10.xheader_hg) v(xdut.xarray.xcol11.xheader_hg) v(xdut.xarray.xcol12.xheader_hg) v(xdut.xarray.xcol13.xheader_hg) v(xdut.xarray.xcol14.xheader_hg) v(xdut.xarray.xcol15.xheader_hg)

.control
tran 0.5n 150n 0 250p
rusage all

* leakage from 2 ns until SLEEPB rises after the first falling clock edge
meas tran vddp_start find v(xdut.vddp) at=2n
meas tran bl_start find v(xdut.xarray.xcol0.bl) at=2n
meas tran blb_start find v(xdut.xarray.xcol0.blb) at=2n
meas tran vddp_end find v(xdut.vddp) at=10n
let vddp_drift_mv = (vddp_end - vddp_start)*1e3
meas tran vddc_start find v(xdut.xarray.xcol0.vddc) at=2n
meas tran vddc_end find v(xdut.xarray.xcol0.vddc) at=10n
let vddc_drift_mv = (vddc_end - vddc_start)*1e3
meas tran bl_end find v(xdut.xarray.xcol0.bl) at=10n
let bl_drift_mv = (bl_end - bl_start)*1e3
echo "vddp_leakage_start_v = $&vddp_start"
echo "bl_leakage_start_v = $&bl_start"
echo "blb_leakage_start_v = $&blb_start"
echo "vddp_leakage_end_v = $&vddp_end"
echo "vddp_drift_mv = $&vddp_drift_mv"
echo "vddc_leakage_start_v = $&vddc_start"
echo "vddc_drift_mv = $&vddc_drift_mv"
echo "bl_drift_mv = $&bl_drift_mv"
meas tran charge_vdd integ i(vvdd) from=2n to=10n
meas tran charge_vddl integ i(vvddl) from=2n to=10n
let vdd_leakage_na = -charge_vdd/8n*1e9
let vddl_leakage_na = -charge_vddl/8n*1e9
let sleep_leakage_na = vdd_leakage_na + vddl_leakage_na
echo "sleep_leakage_na = $&sleep_leakage_na"
echo "vdd_leakage_na = $&vdd_leakage_na"
echo "vddl_leakage_na = $&vddl_leakage_na"

* header gates of every column held at their sleep level, periphery still down
let hg_asleep_max = 0
foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran hg_asleep_$col max v(xdut.xarray.xcol{$col}.xheader_hg) from=2n to=10n
  let hg_asleep_max = max(hg_asleep_max, hg_asleep_$col)
end
let hg_asleep_max_mv = hg_asleep_max*1e3
echo "hg_asleep_max_mv = $&hg_asleep_max_mv"
meas tran vddp_asleep find v(xdut.vddp) at=10n
echo "vddp_before_wake_v = $&vddp_asleep"
.endc

.include $ROOT/benches/dump.inc
.end
