* sleep leakage by block and supply, in the settled sleep state before the first clock edge

.param period = 8n
.param first_edge = 10n
.model controller_cosim d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/rtl/player.vvp" "+sequence:$ROOT/tests/cases/sleep.seq"]

* The macro netlist with a 0 V probe on every block's supply pins, from scripts/split_supplies.py.
* The sleep bench starts from the same operating point, taken with SLEEPB low. An op analysis
* would not do, because it ignores the cell presets and leaves every cell halfway.
.include $ROOT/build/split/macro.inc
.include $ROOT/benches/cells_checker.inc

.control
tran 0.5n 9.5n 0 250p
rusage all
.endc

.include $ROOT/build/split/probes.inc
.end
