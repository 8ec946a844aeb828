* wake: from a discharged periphery to the first read, every cell checked

.param period = 10n
.param first_edge = 10n
.model controller_cosim d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/rtl/player.vvp" "+sequence:$ROOT/tests/cases/wake.seq"]
.include $ROOT/benches/macro.inc

* asleep from the start: periphery discharged, checkerboard in the cells
.ic v(xdut.vddp)=0
.include $ROOT/benches/cells_checker.inc

.control
tran 0.5n 52n 0 250p
rusage all
let half_logic = vecmax(v(CLK))/2
let half_macro = vecmax(v(VDD))/2
meas tran vddp_asleep find v(xdut.vddp) when v(SLEEPB)=$&half_logic rise=1
echo "vddp_before_wake_v = $&vddp_asleep"
let good_level = 0.9*vecmax(v(VDD))
meas tran release when v(SLEEPB)=$&half_logic rise=1
meas tran vddp_good when v(xdut.vddp)=$&good_level rise=1
meas tran hold_off when v(xdut.hold)=$&half_macro fall=1
let vddp_recovery_ns = (vddp_good - release)*1e9
let hold_release_ns = (hold_off - release)*1e9
echo "vddp_recovery_ns = $&vddp_recovery_ns"
echo "hold_release_ns = $&hold_release_ns"
.endc

.include $ROOT/benches/dump.inc
.end
