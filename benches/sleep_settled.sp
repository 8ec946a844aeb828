* sleep_settled: leakage of the whole macro asleep, once every node has settled

.include $ROOT/spice/column.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/decoder.sp
.include $ROOT/spice/sram16x16.sp

* Q word held through sleep: 1 for 0xFFFF, 0 for 0x0000
.param qhigh = 1

* supplies, with the input buffers and Q loads on their own
vvdd VDD 0 {vdd}
vvddl VDDL 0 {vddl}
vvddlb VDDLB 0 {vddl}

* every macro input low, as the controller holds them in sleep
vlow low_in 0 0
xbuf_a0 A0 low_in VDDLB 0 sg13g2_buf_2
xwa0 A0 0 cparasitic c=12f
xbuf_a1 A1 low_in VDDLB 0 sg13g2_buf_2
xwa1 A1 0 cparasitic c=12f
xbuf_a2 A2 low_in VDDLB 0 sg13g2_buf_2
xwa2 A2 0 cparasitic c=12f
xbuf_a3 A3 low_in VDDLB 0 sg13g2_buf_2
xwa3 A3 0 cparasitic c=12f
xbuf_d0 D0 low_in VDDLB 0 sg13g2_buf_2
xwd0 D0 0 cparasitic c=12f
xbuf_d1 D1 low_in VDDLB 0 sg13g2_buf_2
xwd1 D1 0 cparasitic c=12f
xbuf_d2 D2 low_in VDDLB 0 sg13g2_buf_2
xwd2 D2 0 cparasitic c=12f
xbuf_d3 D3 low_in VDDLB 0 sg13g2_buf_2
xwd3 D3 0 cparasitic c=12f
xbuf_d4 D4 low_in VDDLB 0 sg13g2_buf_2
xwd4 D4 0 cparasitic c=12f
xbuf_d5 D5 low_in VDDLB 0 sg13g2_buf_2
xwd5 D5 0 cparasitic c=12f
xbuf_d6 D6 low_in VDDLB 0 sg13g2_buf_2
xwd6 D6 0 cparasitic c=12f
xbuf_d7 D7 low_in VDDLB 0 sg13g2_buf_2
xwd7 D7 0 cparasitic c=12f
xbuf_d8 D8 low_in VDDLB 0 sg13g2_buf_2
xwd8 D8 0 cparasitic c=12f
xbuf_d9 D9 low_in VDDLB 0 sg13g2_buf_2
xwd9 D9 0 cparasitic c=12f
xbuf_d10 D10 low_in VDDLB 0 sg13g2_buf_2
xwd10 D10 0 cparasitic c=12f
xbuf_d11 D11 low_in VDDLB 0 sg13g2_buf_2
xwd11 D11 0 cparasitic c=12f
xbuf_d12 D12 low_in VDDLB 0 sg13g2_buf_2
xwd12 D12 0 cparasitic c=12f
xbuf_d13 D13 low_in VDDLB 0 sg13g2_buf_2
xwd13 D13 0 cparasitic c=12f
xbuf_d14 D14 low_in VDDLB 0 sg13g2_buf_2
xwd14 D14 0 cparasitic c=12f
xbuf_d15 D15 low_in VDDLB 0 sg13g2_buf_2
xwd15 D15 0 cparasitic c=12f
xbuf_wlen WLEN low_in VDDLB 0 sg13g2_buf_2
xwwlen WLEN 0 cparasitic c=12f
xbuf_pre PRE low_in VDDLB 0 sg13g2_buf_2
xwpre PRE 0 cparasitic c=12f
xbuf_wren WREN low_in VDDLB 0 sg13g2_buf_2
xwwren WREN 0 cparasitic c=12f
xbuf_assist ASSIST low_in VDDLB 0 sg13g2_buf_2
xwassist ASSIST 0 cparasitic c=12f
xbuf_rstart RSTART low_in VDDLB 0 sg13g2_buf_2
xwrstart RSTART 0 cparasitic c=12f
xbuf_rsel RSEL low_in VDDLB 0 sg13g2_buf_2
xwrsel RSEL 0 cparasitic c=12f
xbuf_sleepb SLEEPB low_in VDDLB 0 sg13g2_buf_2
xwsleepb SLEEPB 0 cparasitic c=12f

xdut A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ WLEN PRE WREN ASSIST RSTART RSEL SLEEPB
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDL 0 sram16x16

* Q loads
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

* checkerboard in the cells, and the output latches and their shifters at the held word
.include $ROOT/benches/cells_checker.inc
.include $ROOT/benches/q_word.inc

.save i(vvdd) i(vvddl) v(Q0) v(xdut.vddp)

.control
* Nothing switches in sleep, so the step may grow to 50 ns. The nodes that the operating point
* presets take microseconds to settle through leakage, and the current with them.
tran 20n 10u 0 50n
rusage all
meas tran charge_vdd integ i(vvdd) from=9.5u to=10u
meas tran charge_vddl integ i(vvddl) from=9.5u to=10u
meas tran charge_early integ i(vvdd) from=2n to=10n
meas tran charge_early_vddl integ i(vvddl) from=2n to=10n
let vdd_leakage_na = -charge_vdd/0.5u*1e9
let vddl_leakage_na = -charge_vddl/0.5u*1e9
let sleep_leakage_na = vdd_leakage_na + vddl_leakage_na
let early_leakage_na = -(charge_early + charge_early_vddl)/8n*1e9
meas tran q_level find v(Q0) at=10u
echo "sleep_leakage_na = $&sleep_leakage_na"
echo "vdd_leakage_na = $&vdd_leakage_na"
echo "vddl_leakage_na = $&vddl_leakage_na"
echo "early_leakage_na = $&early_leakage_na"
echo "q0_level_v = $&q_level"
.endc
.end
