* pattern: checkerboard and inverse with row-change hazards, controller co-simulated

.param period = 8n
.param first_edge = 10n
.model controller_cosim d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/rtl/player.vvp" "+sequence:$ROOT/tests/cases/pattern.seq"]
.include $ROOT/benches/macro.inc

* awake, every cell at 0
.ic v(xdut.vddp)={vdd}
.include $ROOT/benches/cells_zero.inc

.control
* The pattern only counts bits, so it runs at a looser reltol than the timing benches. This
* takes about a fifth off its iterations (see Recorded runs, cost of a macro run).
option reltol=4e-3
tran 0.5n 546n 0 250p
rusage all
meas tran vddp_min min v(xdut.vddp) from=10n
echo "vddp_min_v = $&vddp_min"
.endc

.include $ROOT/benches/dump.inc
.end
