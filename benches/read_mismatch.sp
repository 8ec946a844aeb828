* read_mismatch: low-range reads, each after an access of the opposite word, controller co-simulated

.param period = {vdd < 1.04 ? 10n : 8n}
.param first_edge = 10n
.model controller_cosim d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/rtl/player.vvp" "+sequence:$ROOT/tests/cases/read_mismatch.seq"]
.include $ROOT/benches/macro.inc

* awake, every cell at 0, bitlines precharged
.ic v(xdut.vddp)={vdd}
.include $ROOT/benches/cells_zero_awake.inc
.include $ROOT/benches/bitlines_high.inc

* With mismatch at ss, -40 C the operating point failed in seven of eight samples until every
* node had a path to ground (1e12 Ohm, about 1 pA a node).
.option rshunt=1e12

.csparam tstop={first_edge + 8*period}
.csparam first_read={first_edge + 5*period}
.csparam cycle={period}

.save v(xdut.xarray.xcol0.bl) v(xdut.xarray.xcol0.blb) v(xdut.xarray.xcol1.bl) v(xdut.xarray.xcol1.blb) v(xdut.xarray.xcol2.bl) v(xdut.xarray.xcol2.blb) v(xdut.xarray.xcol3.bl) v(xdut.xarray.xcol3.blb) v(xdut.xarray.xcol4.bl) v(xdut.xarray.xcol4.blb) v(xdut.xarray.xcol5.bl) v(xdut.xarray.xcol5.blb) v(xdut.xarray.xcol6.bl) v(xdut.xarray.xcol6.blb) v(xdut.xarray.xcol7.bl) v(xdut.xarray.xcol7.blb)
.save v(xdut.xarray.xcol8.bl) v(xdut.xarray.xcol8.blb) v(xdut.xarray.xcol9.bl) v(xdut.xarray.xcol9.blb) v(xdut.xarray.xcol10.bl) v(xdut.xarray.xcol10.blb) v(xdut.xarray.xcol11.bl) v(xdut.xarray.xcol11.blb) v(xdut.xarray.xcol12.bl) v(xdut.xarray.xcol12.blb) v(xdut.xarray.xcol13.bl) v(xdut.xarray.xcol13.blb) v(xdut.xarray.xcol14.bl) v(xdut.xarray.xcol14.blb) v(xdut.xarray.xcol15.bl) v(xdut.xarray.xcol15.blb)

.control
* A 250 ps step ceiling let the solver step across the sense amplifier's regeneration, and
* some samples then stopped on a timestep too small just after SAE.
tran 0.5n $&tstop 0 100p
rusage all

* weakest bitline split of any column when SAE fires, over the three reads
let half_macro = vecmax(v(VDD))/2
let split_min = vecmax(v(VDD))
let read = 0
while read < 3
  let edge = first_read + read*cycle
  meas tran t_sae when v(xdut.xarray.sae)=$&half_macro rise=1 td=$&edge
  let col = 0
  while col < 16
    set c = "$&col"
    meas tran bl_sae find v(xdut.xarray.xcol{$c}.bl) at=$&t_sae
    meas tran blb_sae find v(xdut.xarray.xcol{$c}.blb) at=$&t_sae
    let split = abs(bl_sae - blb_sae)
    if split < split_min
      let split_min = split
    end
    let col = col + 1
  end
  let read = read + 1
end
let split_mv = split_min*1e3
echo "split_at_sae_min_mv = $&split_mv"
.endc

.include $ROOT/benches/dump.inc
.end
