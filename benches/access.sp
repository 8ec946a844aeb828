* access: reads that toggle every Q bit, clock to valid data, controller co-simulated

.param period = 10n
.param first_edge = 10n
.model controller_cosim d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/rtl/player.vvp" "+sequence:$ROOT/tests/cases/access.seq"]
.include $ROOT/benches/macro.inc

* awake, every cell at 0
.ic v(xdut.vddp)={vdd}
.include $ROOT/benches/cells_zero_awake.inc
.save v(xdut.xarray.xcol0.bl) v(xdut.xarray.xcol0.blb)

.control
tran 0.5n 90n 0 100p
rusage all

* controller delay at the macro pins, first access
let half_logic = vecmax(v(CLK))/2
let half_macro = vecmax(v(VDD))/2
meas tran ctrl_delay trig v(CLK) val=$&half_logic rise=2 targ v(WLEN) val=$&half_logic rise=1
let ctrl_delay_ns = ctrl_delay*1e9
echo "ctrl_delay_ns = $&ctrl_delay_ns"

* bitline split of column 0 when SAE fires in the first read
meas tran sae_rise when v(xdut.xarray.sae)=$&half_macro rise=1
meas tran bl_at_sae find v(xdut.xarray.xcol0.bl) at=sae_rise
meas tran blb_at_sae find v(xdut.xarray.xcol0.blb) at=sae_rise
let split_mv = abs(bl_at_sae - blb_at_sae)*1e3
echo "split_at_sae_mv = $&split_mv"

meas tran vddp_min min v(xdut.vddp) from=10n
echo "vddp_min_v = $&vddp_min"
.endc

.include $ROOT/benches/dump.inc
.end
