* supply: alternating read and write at 50 MHz, average current of the macro's supplies

.param period = 20n
.param first_edge = 10n
.model controller_cosim d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/rtl/player.vvp" "+sequence:$ROOT/tests/cases/supply.seq"]
.include $ROOT/benches/macro.inc

* awake, every cell at 0
.ic v(xdut.vddp)={vdd}
.include $ROOT/benches/cells_zero.inc

.control
tran 0.5n 240n 0 100p
rusage all

* edges 3 to 11: four reads and four writes after the preload
meas tran charge_vdd integ i(vvdd) from=70n to=230n
meas tran charge_vddl integ i(vvddl) from=70n to=230n
let supply_current_ua = -(charge_vdd + charge_vddl)/160n*1e6
let vdd_current_ua = -charge_vdd/160n*1e6
let vddl_current_ua = -charge_vddl/160n*1e6
echo "supply_current_ua = $&supply_current_ua"
echo "vdd_current_ua = $&vdd_current_ua"
echo "vddl_current_ua = $&vddl_current_ua"

meas tran vddp_min min v(xdut.vddp) from=10n
echo "vddp_min_v = $&vddp_min"
.endc

.include $ROOT/benches/dump.inc
.end
