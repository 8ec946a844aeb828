* supply: alternating read and write at 50 MHz, average current of the macro's supplies

.param period = 20n
.param first_edge = 10n
.param idle_lines = 1
.param accesses = 4
.csparam window_start = {first_edge + idle_lines*period}
.csparam window_end = {first_edge + (idle_lines + accesses)*period}
.csparam window = {accesses*period}

.model controller_cosim d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/rtl/player.vvp" "+sequence:$ROOT/tests/cases/supply.seq"]
.include $ROOT/benches/macro.inc

* awake, checkerboard in the cells
.ic v(xdut.vddp)={vdd}
* Low nodes only: here the operating point converges in gmin stepping (159 CPU s at tt against
* 461 s with both nodes preset, which falls through to source stepping).
.include $ROOT/benches/cells_checker.inc

.control
tran 0.5n $&window_end 0 100p
rusage all

* two reads and two writes after the idle lines
meas tran charge_vdd integ i(vvdd) from=$&window_start to=$&window_end
meas tran charge_vddl integ i(vvddl) from=$&window_start to=$&window_end
let supply_current_ua = -(charge_vdd + charge_vddl)/window*1e6
let vdd_current_ua = -charge_vdd/window*1e6
let vddl_current_ua = -charge_vddl/window*1e6
echo "supply_current_ua = $&supply_current_ua"
echo "vdd_current_ua = $&vdd_current_ua"
echo "vddl_current_ua = $&vddl_current_ua"

meas tran vddp_min min v(xdut.vddp) from=10n
echo "vddp_min_v = $&vddp_min"
.endc

.include $ROOT/benches/dump.inc
.end
