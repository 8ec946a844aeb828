* macro under test, its co-simulated controller and its loads
* A bench sets period and first_edge, names the controller_cosim model with its sequence,
* and presets the cells.

.include $ROOT/spice/column.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/decoder.sp
.include $ROOT/spice/sram16x16.sp

.param lowv_level = {vdd < 1.04 ? vddl : 0}

* supplies
vvdd VDD 0 {vdd}
vvddl VDDL 0 {vddl}
vvddlb VDDLB 0 {vddl}

* clock, low until the first edge, and range pin
vclkin clkin 0 pulse(0 {vddl} {first_edge - 60p} 60p 60p {period/2 - 60p} {period})
xbclk CLK clkin VDDLB 0 sg13g2_buf_4
vlowv LOWV 0 {lowv_level}

* controller
.include $ROOT/benches/cosim.inc

* macro
xdut A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ WLEN PRE WREN ASSIST RSTART RSEL SLEEPB
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDL 0 sram16x16

* Q loads, one kit inverter input each
xqload0 qload0 Q0 VDDLB 0 sg13g2_inv_1
xqload1 qload1 Q1 VDDLB 0 sg13g2_inv_1
xqload2 qload2 Q2 VDDLB 0 sg13g2_inv_1
xqload3 qload3 Q3 VDDLB 0 sg13g2_inv_1
xqload4 qload4 Q4 VDDLB 0 sg13g2_inv_1
xqload5 qload5 Q5 VDDLB 0 sg13g2_inv_1
xqload6 qload6 Q6 VDDLB 0 sg13g2_inv_1
xqload7 qload7 Q7 VDDLB 0 sg13g2_inv_1
xqload8 qload8 Q8 VDDLB 0 sg13g2_inv_1
xqload9 qload9 Q9 VDDLB 0 sg13g2_inv_1
xqload10 qload10 Q10 VDDLB 0 sg13g2_inv_1
xqload11 qload11 Q11 VDDLB 0 sg13g2_inv_1
xqload12 qload12 Q12 VDDLB 0 sg13g2_inv_1
xqload13 qload13 Q13 VDDLB 0 sg13g2_inv_1
xqload14 qload14 Q14 VDDLB 0 sg13g2_inv_1
xqload15 qload15 Q15 VDDLB 0 sg13g2_inv_1

.save v(VDD) v(CLK) v(WLEN) v(SLEEPB) v(xdut.vddp) v(xdut.hold) v(xdut.dwl) v(xdut.xarray.sae)
.save v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15)
.save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
.save v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.save i(vvdd) i(vvddl)
.include $ROOT/benches/cells_save.inc

* The operating point leaves a symmetric latch halfway, so every bench starts the output
* latches at a known word. Any later change of Q before a read is then a real one.
.include $ROOT/benches/q_preset.inc
