* sleep: leakage of the whole macro asleep with data, then every row read back after wake

.param period = 8n
.param first_edge = 10n
.model controller_cosim d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/rtl/player.vvp" "+sequence:$ROOT/tests/cases/sleep.seq"]
.include $ROOT/benches/macro.inc

* asleep from the start: periphery discharged, checkerboard in the cells
.ic v(xdut.vddp)=0
.include $ROOT/benches/cells_checker.inc
.save v(xdut.xarray.xcol0.xheader.hg) v(xdut.xarray.xcol5.xheader.hg) v(xdut.xarray.xcol10.xheader.hg) v(xdut.xarray.xcol15.xheader.hg)

.control
tran 0.5n 164n 0 250p
rusage all

* leakage over two sleep cycles, before the wake at 30 ns
meas tran charge_vdd integ i(vvdd) from=12n to=28n
meas tran charge_vddl integ i(vvddl) from=12n to=28n
let vdd_leakage_na = -charge_vdd/16n*1e9
let vddl_leakage_na = -charge_vddl/16n*1e9
let sleep_leakage_na = vdd_leakage_na + vddl_leakage_na
echo "sleep_leakage_na = $&sleep_leakage_na"
echo "vdd_leakage_na = $&vdd_leakage_na"
echo "vddl_leakage_na = $&vddl_leakage_na"

* header gates held on, periphery still down
meas tran hg_max0 max v(xdut.xarray.xcol0.xheader.hg) from=12n to=28n
meas tran hg_max5 max v(xdut.xarray.xcol5.xheader.hg) from=12n to=28n
meas tran hg_max10 max v(xdut.xarray.xcol10.xheader.hg) from=12n to=28n
meas tran hg_max15 max v(xdut.xarray.xcol15.xheader.hg) from=12n to=28n
let hg_asleep_max_mv = max(max(hg_max0, hg_max5), max(hg_max10, hg_max15))*1e3
echo "hg_asleep_max_mv = $&hg_asleep_max_mv"
meas tran vddp_asleep find v(xdut.vddp) at=28n
echo "vddp_before_wake_v = $&vddp_asleep"
.endc

.include $ROOT/benches/dump.inc
.end
