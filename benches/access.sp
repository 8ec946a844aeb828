* access: reads that toggle every Q bit, clock to valid data, controller co-simulated

* The low range reads at a 10 ns clock, as the pattern does.
.param period = {vdd < 1.04 ? 10n : 8n}
.param first_edge = 10n
.model controller_cosim d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/rtl/player.vvp" "+sequence:$ROOT/tests/cases/access.seq"]
.include $ROOT/benches/macro.inc

* The operating point at ss, -40 C, 1.08 V failed after small changes to the column until every
* node had a path to ground (1e12 Ohm, about 1 pA a node).
.option rshunt=1e12

.csparam tread={first_edge + 4*period}
.csparam tstop={first_edge + 6.75*period}

* awake, every cell at 0
.ic v(xdut.vddp)={vdd}
.include $ROOT/benches/cells_zero_awake.inc

* bitlines and column supplies preset, for the operating point at ss, -40 C
.include $ROOT/benches/bitlines_high.inc

.save v(xdut.wleni) v(xdut.xarray.xrep.rbl)
.save v(xdut.xarray.xcol0.bl) v(xdut.xarray.xcol0.blb) v(xdut.xarray.xcol1.bl) v(xdut.xarray.xcol1.blb) v(xdut.xarray.xcol2.bl) v(xdut.xarray.xcol2.blb) v(xdut.xarray.xcol3.bl) v(xdut.xarray.xcol3.blb) v(xdut.xarray.xcol4.bl) v(xdut.xarray.xcol4.blb) v(xdut.xarray.xcol5.bl) v(xdut.xarray.xcol5.blb) v(xdut.xarray.xcol6.bl) v(xdut.xarray.xcol6.blb) v(xdut.xarray.xcol7.bl) v(xdut.xarray.xcol7.blb)
.save v(xdut.xarray.xcol8.bl) v(xdut.xarray.xcol8.blb) v(xdut.xarray.xcol9.bl) v(xdut.xarray.xcol9.blb) v(xdut.xarray.xcol10.bl) v(xdut.xarray.xcol10.blb) v(xdut.xarray.xcol11.bl) v(xdut.xarray.xcol11.blb) v(xdut.xarray.xcol12.bl) v(xdut.xarray.xcol12.blb) v(xdut.xarray.xcol13.bl) v(xdut.xarray.xcol13.blb) v(xdut.xarray.xcol14.bl) v(xdut.xarray.xcol14.blb) v(xdut.xarray.xcol15.bl) v(xdut.xarray.xcol15.blb)

.control
tran 0.5n $&tstop 0 100p
rusage all

* stages of the read of row 15 in line 4, where every Q bit toggles
let half_logic = vecmax(v(CLK))/2
let half_macro = vecmax(v(VDD))/2
let read_edge = tread - 0.5n
meas tran t_clk when v(CLK)=$&half_logic rise=1 td=$&read_edge
meas tran t_wlen when v(WLEN)=$&half_logic rise=1 td=$&read_edge
meas tran t_wleni when v(xdut.wleni)=$&half_macro rise=1 td=$&read_edge
meas tran t_wl when v(xdut.wl15)=$&half_macro rise=1 td=$&read_edge
meas tran t_trip when v(xdut.xarray.xrep.rbl)=$&half_macro fall=1 td=$&read_edge
meas tran t_sae when v(xdut.xarray.sae)=$&half_macro rise=1 td=$&read_edge

* Q settles at its last bit. This takes each bit's first crossing after SAE, so a glitch
* shows up only in read_access, which the script takes from the last crossing.
let t_q = t_sae
let bit = 0
while bit < 16
  meas tran t_bit when v(Q$&bit)=$&half_logic cross=1 td=$&t_sae
  if t_bit > t_q
    let t_q = t_bit
  end
  let bit = bit + 1
end

let ctrl_delay_ns = (t_wlen - t_clk)*1e9
let input_stage_ns = (t_wleni - t_wlen)*1e9
let decoder_wl_ns = (t_wl - t_wleni)*1e9
let wl_to_trip_ns = (t_trip - t_wl)*1e9
let trip_to_sae_ns = (t_sae - t_trip)*1e9
let sae_to_q_ns = (t_q - t_sae)*1e9
let clock_to_q_ns = (t_q - t_clk)*1e9
echo "ctrl_delay_ns = $&ctrl_delay_ns budget 0.90"
echo "input_stage_ns = $&input_stage_ns budget 0.20"
echo "decoder_wl_ns = $&decoder_wl_ns budget 0.30"
echo "wl_to_trip_ns = $&wl_to_trip_ns budget 0.20"
echo "trip_to_sae_ns = $&trip_to_sae_ns budget 0.20"
echo "sae_to_q_ns = $&sae_to_q_ns budget 0.45"
echo "stage_read_ns = $&clock_to_q_ns budget 2.25"

* bitline split of every column when SAE fires
meas tran bl0_sae find v(xdut.xarray.xcol0.bl) at=$&t_sae
meas tran blb0_sae find v(xdut.xarray.xcol0.blb) at=$&t_sae
meas tran bl1_sae find v(xdut.xarray.xcol1.bl) at=$&t_sae
meas tran blb1_sae find v(xdut.xarray.xcol1.blb) at=$&t_sae
meas tran bl2_sae find v(xdut.xarray.xcol2.bl) at=$&t_sae
meas tran blb2_sae find v(xdut.xarray.xcol2.blb) at=$&t_sae
meas tran bl3_sae find v(xdut.xarray.xcol3.bl) at=$&t_sae
meas tran blb3_sae find v(xdut.xarray.xcol3.blb) at=$&t_sae
meas tran bl4_sae find v(xdut.xarray.xcol4.bl) at=$&t_sae
meas tran blb4_sae find v(xdut.xarray.xcol4.blb) at=$&t_sae
meas tran bl5_sae find v(xdut.xarray.xcol5.bl) at=$&t_sae
meas tran blb5_sae find v(xdut.xarray.xcol5.blb) at=$&t_sae
meas tran bl6_sae find v(xdut.xarray.xcol6.bl) at=$&t_sae
meas tran blb6_sae find v(xdut.xarray.xcol6.blb) at=$&t_sae
meas tran bl7_sae find v(xdut.xarray.xcol7.bl) at=$&t_sae
meas tran blb7_sae find v(xdut.xarray.xcol7.blb) at=$&t_sae
meas tran bl8_sae find v(xdut.xarray.xcol8.bl) at=$&t_sae
meas tran blb8_sae find v(xdut.xarray.xcol8.blb) at=$&t_sae
meas tran bl9_sae find v(xdut.xarray.xcol9.bl) at=$&t_sae
meas tran blb9_sae find v(xdut.xarray.xcol9.blb) at=$&t_sae
meas tran bl10_sae find v(xdut.xarray.xcol10.bl) at=$&t_sae
meas tran blb10_sae find v(xdut.xarray.xcol10.blb) at=$&t_sae
meas tran bl11_sae find v(xdut.xarray.xcol11.bl) at=$&t_sae
meas tran blb11_sae find v(xdut.xarray.xcol11.blb) at=$&t_sae
meas tran bl12_sae find v(xdut.xarray.xcol12.bl) at=$&t_sae
meas tran blb12_sae find v(xdut.xarray.xcol12.blb) at=$&t_sae
meas tran bl13_sae find v(xdut.xarray.xcol13.bl) at=$&t_sae
meas tran blb13_sae find v(xdut.xarray.xcol13.blb) at=$&t_sae
meas tran bl14_sae find v(xdut.xarray.xcol14.bl) at=$&t_sae
meas tran blb14_sae find v(xdut.xarray.xcol14.blb) at=$&t_sae
meas tran bl15_sae find v(xdut.xarray.xcol15.bl) at=$&t_sae
meas tran blb15_sae find v(xdut.xarray.xcol15.blb) at=$&t_sae
let splits = vector(16)
let splits[0] = abs(bl0_sae - blb0_sae)
let splits[1] = abs(bl1_sae - blb1_sae)
let splits[2] = abs(bl2_sae - blb2_sae)
let splits[3] = abs(bl3_sae - blb3_sae)
let splits[4] = abs(bl4_sae - blb4_sae)
let splits[5] = abs(bl5_sae - blb5_sae)
let splits[6] = abs(bl6_sae - blb6_sae)
let splits[7] = abs(bl7_sae - blb7_sae)
let splits[8] = abs(bl8_sae - blb8_sae)
let splits[9] = abs(bl9_sae - blb9_sae)
let splits[10] = abs(bl10_sae - blb10_sae)
let splits[11] = abs(bl11_sae - blb11_sae)
let splits[12] = abs(bl12_sae - blb12_sae)
let splits[13] = abs(bl13_sae - blb13_sae)
let splits[14] = abs(bl14_sae - blb14_sae)
let splits[15] = abs(bl15_sae - blb15_sae)
let split_min = vecmin(splits)
let split_max = vecmax(splits)
let split_mv = split_min*1e3
let split_max_mv = split_max*1e3
echo "split_at_sae_mv = $&split_mv"
echo "split_at_sae_max_mv = $&split_max_mv"

meas tran vddp_min min v(xdut.vddp) from=10n
echo "vddp_min_v = $&vddp_min"
.endc

.include $ROOT/benches/dump.inc
.end
