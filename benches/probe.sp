* probe: four accesses on the whole macro, for its CPU time and iterations

.param period = 8n
.param first_edge = 10n
.model controller_cosim d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/rtl/player.vvp" "+sequence:$ROOT/tests/cases/probe.seq"]
.include $ROOT/benches/macro.inc

* awake, every cell at 0
.ic v(xdut.vddp)={vdd}
.include $ROOT/benches/cells_zero.inc

.control
tran 0.5n 50n 0 250p
rusage all
meas tran vddp_min min v(xdut.vddp) from=10n
echo "vddp_min_v = $&vddp_min"
.endc

.include $ROOT/benches/dump.inc
.end
