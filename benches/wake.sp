* wake: from the collapsed sleep state to the first read, every cell checked

.param period = 20n
.param first_edge = 4n
.model controller_cosim d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/rtl/player.vvp" "+sequence:$ROOT/tests/cases/wake.seq"]
.include $ROOT/benches/macro.inc

* collapsed sleep state, at 50 MHz with sleep_req falling just after a rising edge
* At -40 C the periphery would take far longer than a bench to leak down, so VDDP, the
* bitlines, the sense amplifier nodes and the assist capacitors start at 0 V, the farthest
* from their awake levels. At ff the sleep bench settles VDDP at 22 mV and the bitlines at
* 0.36 to 0.45 V. The cells hold the checkerboard.
.ic v(xdut.vddp)=0 v(xdut.xarray.xrep.rbl)=0
.ic v(xdut.xarray.xcol0.bl)=0 v(xdut.xarray.xcol0.blb)=0 v(xdut.xarray.xcol0.xsense_sl)=0 v(xdut.xarray.xcol0.xsense_slb)=0 v(xdut.xarray.xcol0.xsense_tail)=0 v(xdut.xarray.xcol0.xsense_zero)=0 v(xdut.xarray.xcol0.xsense_one)=0 v(xdut.xarray.xcol0.xheader_share)=0
.ic v(xdut.xarray.xcol1.bl)=0 v(xdut.xarray.xcol1.blb)=0 v(xdut.xarray.xcol1.xsense_sl)=0 v(xdut.xarray.xcol1.xsense_slb)=0 v(xdut.xarray.xcol1.xsense_tail)=0 v(xdut.xarray.xcol1.xsense_zero)=0 v(xdut.xarray.xcol1.xsense_one)=0 v(xdut.xarray.xcol1.xheader_share)=0
.ic v(xdut.xarray.xcol2.bl)=0 v(xdut.xarray.xcol2.blb)=0 v(xdut.xarray.xcol2.xsense_sl)=0 v(xdut.xarray.xcol2.xsense_slb)=0 v(xdut.xarray.xcol2.xsense_tail)=0 v(xdut.xarray.xcol2.xsense_zero)=0 v(xdut.xarray.xcol2.xsense_one)=0 v(xdut.xarray.xcol2.xheader_share)=0
.ic v(xdut.xarray.xcol3.bl)=0 v(xdut.xarray.xcol3.blb)=0 v(xdut.xarray.xcol3.xsense_sl)=0 v(xdut.xarray.xcol3.xsense_slb)=0 v(xdut.xarray.xcol3.xsense_tail)=0 v(xdut.xarray.xcol3.xsense_zero)=0 v(xdut.xarray.xcol3.xsense_one)=0 v(xdut.xarray.xcol3.xheader_share)=0
.ic v(xdut.xarray.xcol4.bl)=0 v(xdut.xarray.xcol4.blb)=0 v(xdut.xarray.xcol4.xsense_sl)=0 v(xdut.xarray.xcol4.xsense_slb)=0 v(xdut.xarray.xcol4.xsense_tail)=0 v(xdut.xarray.xcol4.xsense_zero)=0 v(xdut.xarray.xcol4.xsense_one)=0 v(xdut.xarray.xcol4.xheader_share)=0
.ic v(xdut.xarray.xcol5.bl)=0 v(xdut.xarray.xcol5.blb)=0 v(xdut.xarray.xcol5.xsense_sl)=0 v(xdut.xarray.xcol5.xsense_slb)=0 v(xdut.xarray.xcol5.xsense_tail)=0 v(xdut.xarray.xcol5.xsense_zero)=0 v(xdut.xarray.xcol5.xsense_one)=0 v(xdut.xarray.xcol5.xheader_share)=0
.ic v(xdut.xarray.xcol6.bl)=0 v(xdut.xarray.xcol6.blb)=0 v(xdut.xarray.xcol6.xsense_sl)=0 v(xdut.xarray.xcol6.xsense_slb)=0 v(xdut.xarray.xcol6.xsense_tail)=0 v(xdut.xarray.xcol6.xsense_zero)=0 v(xdut.xarray.xcol6.xsense_one)=0 v(xdut.xarray.xcol6.xheader_share)=0
.ic v(xdut.xarray.xcol7.bl)=0 v(xdut.xarray.xcol7.blb)=0 v(xdut.xarray.xcol7.xsense_sl)=0 v(xdut.xarray.xcol7.xsense_slb)=0 v(xdut.xarray.xcol7.xsense_tail)=0 v(xdut.xarray.xcol7.xsense_zero)=0 v(xdut.xarray.xcol7.xsense_one)=0 v(xdut.xarray.xcol7.xheader_share)=0
.ic v(xdut.xarray.xcol8.bl)=0 v(xdut.xarray.xcol8.blb)=0 v(xdut.xarray.xcol8.xsense_sl)=0 v(xdut.xarray.xcol8.xsense_slb)=0 v(xdut.xarray.xcol8.xsense_tail)=0 v(xdut.xarray.xcol8.xsense_zero)=0 v(xdut.xarray.xcol8.xsense_one)=0 v(xdut.xarray.xcol8.xheader_share)=0
.ic v(xdut.xarray.xcol9.bl)=0 v(xdut.xarray.xcol9.blb)=0 v(xdut.xarray.xcol9.xsense_sl)=0 v(xdut.xarray.xcol9.xsense_slb)=0 v(xdut.xarray.xcol9.xsense_tail)=0 v(xdut.xarray.xcol9.xsense_zero)=0 v(xdut.xarray.xcol9.xsense_one)=0 v(xdut.xarray.xcol9.xheader_share)=0
.ic v(xdut.xarray.xcol10.bl)=0 v(xdut.xarray.xcol10.blb)=0 v(xdut.xarray.xcol10.xsense_sl)=0 v(xdut.xarray.xcol10.xsense_slb)=0 v(xdut.xarray.xcol10.xsense_tail)=0 v(xdut.xarray.xcol10.xsense_zero)=0 v(xdut.xarray.xcol10.xsense_one)=0 v(xdut.xarray.xcol10.xheader_share)=0
.ic v(xdut.xarray.xcol11.bl)=0 v(xdut.xarray.xcol11.blb)=0 v(xdut.xarray.xcol11.xsense_sl)=0 v(xdut.xarray.xcol11.xsense_slb)=0 v(xdut.xarray.xcol11.xsense_tail)=0 v(xdut.xarray.xcol11.xsense_zero)=0 v(xdut.xarray.xcol11.xsense_one)=0 v(xdut.xarray.xcol11.xheader_share)=0
.ic v(xdut.xarray.xcol12.bl)=0 v(xdut.xarray.xcol12.blb)=0 v(xdut.xarray.xcol12.xsense_sl)=0 v(xdut.xarray.xcol12.xsense_slb)=0 v(xdut.xarray.xcol12.xsense_tail)=0 v(xdut.xarray.xcol12.xsense_zero)=0 v(xdut.xarray.xcol12.xsense_one)=0 v(xdut.xarray.xcol12.xheader_share)=0
.ic v(xdut.xarray.xcol13.bl)=0 v(xdut.xarray.xcol13.blb)=0 v(xdut.xarray.xcol13.xsense_sl)=0 v(xdut.xarray.xcol13.xsense_slb)=0 v(xdut.xarray.xcol13.xsense_tail)=0 v(xdut.xarray.xcol13.xsense_zero)=0 v(xdut.xarray.xcol13.xsense_one)=0 v(xdut.xarray.xcol13.xheader_share)=0
.ic v(xdut.xarray.xcol14.bl)=0 v(xdut.xarray.xcol14.blb)=0 v(xdut.xarray.xcol14.xsense_sl)=0 v(xdut.xarray.xcol14.xsense_slb)=0 v(xdut.xarray.xcol14.xsense_tail)=0 v(xdut.xarray.xcol14.xsense_zero)=0 v(xdut.xarray.xcol14.xsense_one)=0 v(xdut.xarray.xcol14.xheader_share)=0
.ic v(xdut.xarray.xcol15.bl)=0 v(xdut.xarray.xcol15.blb)=0 v(xdut.xarray.xcol15.xsense_sl)=0 v(xdut.xarray.xcol15.xsense_slb)=0 v(xdut.xarray.xcol15.xsense_tail)=0 v(xdut.xarray.xcol15.xsense_zero)=0 v(xdut.xarray.xcol15.xsense_one)=0 v(xdut.xarray.xcol15.xheader_share)=0
.include $ROOT/benches/cells_checker.inc
.save v(PRE) v(xdut.pchb) v(xdut.wake) v(xdut.wen) v(xdut.asten) v(xdut.xarray.xrep.rbl)
.save v(xdut.xarray.xcol0.bl) v(xdut.xarray.xcol0.blb) v(xdut.xarray.xcol15.bl) v(xdut.xarray.xcol15.blb)
.save v(xdut.xarray.xcol0.xheader_hg) v(xdut.xarray.xcol0.xheader_idle) v(xdut.xarray.xcol1.xheader_hg) v(xdut.xarray.xcol1.xheader_idle) v(xdut.xarray.xcol2.xheader_hg) v(xdut.xarray.xcol2.xheader_idle) v(xdut.xarray.xcol3.xheader_hg) v(xdut.xarray.xcol3.xheader_idle) v(xdut.xarray.xcol4.xheader_hg) v(xdut.xarray.xcol4.xheader_idle) v(xdut.xarray.xcol5.xheader_hg) v(xdut.xarray.xcol5.xheader_idle) v(xdut.xarray.xcol6.xheader_hg) v(xdut.xarray.xcol6.xheader_idle) v(xdut.xarray.xcol7.xheader_hg) v(xdut.xarray.xcol7.xheader_idle)
.save v(xdut.xarray.xcol8.xheader_hg) v(xdut.xarray.xcol8.xheader_idle) v(xdut.xarray.xcol9.xheader_hg) v(xdut.xarray.xcol9.xheader_idle) v(xdut.xarray.xcol10.xheader_hg) v(xdut.xarray.xcol10.xheader_idle) v(xdut.xarray.xcol11.xheader_hg) v(xdut.xarray.xcol11.xheader_idle) v(xdut.xarray.xcol12.xheader_hg) v(xdut.xarray.xcol12.xheader_idle) v(xdut.xarray.xcol13.xheader_hg) v(xdut.xarray.xcol13.xheader_idle) v(xdut.xarray.xcol14.xheader_hg) v(xdut.xarray.xcol14.xheader_idle) v(xdut.xarray.xcol15.xheader_hg) v(xdut.xarray.xcol15.xheader_idle)

.control
tran 0.5n 70n 0 250p
rusage all
let half_logic = vecmax(v(CLK))/2
let half_macro = vecmax(v(VDD))/2
let good_level = 0.9*vecmax(v(VDD))

* sleep_req falls 0.1 ns after the first clock edge, when the player presents line 1
meas tran first_edge_at when v(CLK)=$&half_logic rise=1
let request = first_edge_at + 0.1e-9
meas tran release when v(SLEEPB)=$&half_logic rise=1
meas tran first_wlen when v(WLEN)=$&half_logic rise=1
meas tran vddp_good when v(xdut.vddp)=$&good_level rise=1
meas tran bl_good when v(xdut.xarray.xcol0.bl)=$&good_level rise=1
meas tran blb_good when v(xdut.xarray.xcol15.blb)=$&good_level rise=1
meas tran rbl_good when v(xdut.xarray.xrep.rbl)=$&good_level rise=1
meas tran hold_off when v(xdut.hold)=$&half_macro fall=1
let bitline_good = max(max(bl_good, blb_good), rbl_good)

let request_to_release_ns = (release - request)*1e9
let vddp_recovery_ns = (vddp_good - release)*1e9
let bitline_precharge_ns = (bitline_good - release)*1e9
let hold_release_ns = (hold_off - release)*1e9
let hold_to_first_wlen_ns = (first_wlen - hold_off)*1e9
let release_to_first_wlen_ns = (first_wlen - release)*1e9
echo "request_to_release_ns = $&request_to_release_ns"
echo "vddp_recovery_ns = $&vddp_recovery_ns"
echo "bitline_precharge_ns = $&bitline_precharge_ns"
echo "hold_release_ns = $&hold_release_ns"
echo "hold_to_first_wlen_ns = $&hold_to_first_wlen_ns"
echo "release_to_first_wlen_ns = $&release_to_first_wlen_ns"

* levels when HOLD lets go
meas tran vddp_at_hold find v(xdut.vddp) at=$&hold_off
meas tran bl_at_hold find v(xdut.xarray.xcol0.bl) at=$&hold_off
meas tran blb_at_hold find v(xdut.xarray.xcol15.blb) at=$&hold_off
meas tran rbl_at_hold find v(xdut.xarray.xrep.rbl) at=$&hold_off
let bitline_at_hold_v = min(min(bl_at_hold, blb_at_hold), rbl_at_hold)
echo "vddp_at_hold_v = $&vddp_at_hold"
echo "bitline_at_hold_v = $&bitline_at_hold_v"

* Nothing that reaches the cells may move before HOLD lets go: the wordlines, the header gates
* and the gate of the assist switches (idle). Each swing is taken from time 0 to the release.
let wl_swing = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran wl_hi_$row max v(xdut.wl$row) from=0 to=$&hold_off
  meas tran wl_lo_$row min v(xdut.wl$row) from=0 to=$&hold_off
  let wl_swing = max(wl_swing, wl_hi_$row - wl_lo_$row)
end
let hg_swing = 0
let switch_swing = 0
foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran hg_hi_$col max v(xdut.xarray.xcol{$col}.xheader_hg) from=0 to=$&hold_off
  meas tran hg_lo_$col min v(xdut.xarray.xcol{$col}.xheader_hg) from=0 to=$&hold_off
  meas tran idle_hi_$col max v(xdut.xarray.xcol{$col}.xheader_idle) from=0 to=$&hold_off
  meas tran idle_lo_$col min v(xdut.xarray.xcol{$col}.xheader_idle) from=0 to=$&hold_off
  let hg_swing = max(hg_swing, hg_hi_$col - hg_lo_$col)
  let switch_swing = max(switch_swing, idle_hi_$col - idle_lo_$col)
end
let wl_early_mv = wl_swing*1e3
let hg_early_mv = hg_swing*1e3
let switch_early_mv = switch_swing*1e3
let early_move_pct = max(wl_swing, max(hg_swing, switch_swing))/vecmax(v(VDD))*100
echo "wl_early_mv = $&wl_early_mv"
echo "hg_early_mv = $&hg_early_mv"
echo "switch_early_mv = $&switch_early_mv"
echo "early_move_pct = $&early_move_pct"

* the enables behind them, for the record
meas tran wen_early max v(xdut.wen) from=0 to=$&hold_off
meas tran asten_early max v(xdut.asten) from=0 to=$&hold_off
let wen_early_mv = wen_early*1e3
let asten_early_mv = asten_early*1e3
echo "wen_early_mv = $&wen_early_mv"
echo "asten_early_mv = $&asten_early_mv"

* no wordline may rise before the first access
let wl_wake_peak = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran wl_wake_$row max v(xdut.wl$row) from=0 to=$&first_wlen
  let wl_wake_peak = max(wl_wake_peak, wl_wake_$row)
end
let wl_wake_peak_mv = wl_wake_peak*1e3
echo "wl_wake_peak_mv = $&wl_wake_peak_mv"
.endc

.include $ROOT/benches/dump.inc
.end
