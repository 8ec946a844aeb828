* sleep: leakage of the whole macro asleep with data, then every row read back after wake

.param period = 8n
.param first_edge = 10n
.model controller_cosim d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/rtl/player.vvp" "+sequence:$ROOT/tests/cases/sleep.seq"]
.include $ROOT/benches/macro.inc

* asleep from the start: periphery discharged, checkerboard in the cells
.ic v(xdut.vddp)=0
.include $ROOT/benches/cells_checker.inc
.save v(xdut.xarray.xcol0.xheader.hg) v(xdut.xarray.xcol1.xheader.hg) v(xdut.xarray.xcol2.xheader.hg) v(xdut.xarray.xcol3.xheader.hg) v(xdut.xarray.xcol4.xheader.hg) v(xdut.xarray.xcol5.xheader.hg) v(xdut.xarray.xcol6.xheader.hg) v(xdut.xarray.xcol7.xheader.hg)
.save v(xdut.xarray.xcol8.xheader.hg) v(xdut.xarray.xcol9.xheader.hg) v(xdut.xarray.xcol10.xheader.hg) v(xdut.xarray.xcol11.xheader.hg) v(xdut.xarray.xcol12.xheader.hg) v(xdut.xarray.xcol13.xheader.hg) v(xdut.xarray.xcol14.xheader.hg) v(xdut.xarray.xcol15.xheader.hg)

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

* header gates of every column held at VSS, periphery still down
meas tran hg0 max v(xdut.xarray.xcol0.xheader.hg) from=12n to=28n
meas tran hg1 max v(xdut.xarray.xcol1.xheader.hg) from=12n to=28n
meas tran hg2 max v(xdut.xarray.xcol2.xheader.hg) from=12n to=28n
meas tran hg3 max v(xdut.xarray.xcol3.xheader.hg) from=12n to=28n
meas tran hg4 max v(xdut.xarray.xcol4.xheader.hg) from=12n to=28n
meas tran hg5 max v(xdut.xarray.xcol5.xheader.hg) from=12n to=28n
meas tran hg6 max v(xdut.xarray.xcol6.xheader.hg) from=12n to=28n
meas tran hg7 max v(xdut.xarray.xcol7.xheader.hg) from=12n to=28n
meas tran hg8 max v(xdut.xarray.xcol8.xheader.hg) from=12n to=28n
meas tran hg9 max v(xdut.xarray.xcol9.xheader.hg) from=12n to=28n
meas tran hg10 max v(xdut.xarray.xcol10.xheader.hg) from=12n to=28n
meas tran hg11 max v(xdut.xarray.xcol11.xheader.hg) from=12n to=28n
meas tran hg12 max v(xdut.xarray.xcol12.xheader.hg) from=12n to=28n
meas tran hg13 max v(xdut.xarray.xcol13.xheader.hg) from=12n to=28n
meas tran hg14 max v(xdut.xarray.xcol14.xheader.hg) from=12n to=28n
meas tran hg15 max v(xdut.xarray.xcol15.xheader.hg) from=12n to=28n
let hg_asleep_max_mv = max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(hg0, hg1), hg2), hg3), hg4), hg5), hg6), hg7), hg8), hg9), hg10), hg11), hg12), hg13), hg14), hg15)*1e3
echo "hg_asleep_max_mv = $&hg_asleep_max_mv"
meas tran vddp_asleep find v(xdut.vddp) at=28n
echo "vddp_before_wake_v = $&vddp_asleep"
.endc

.include $ROOT/benches/dump.inc
.end
