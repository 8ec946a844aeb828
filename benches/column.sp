* one column alone: write and read back both values in rows 3 and 12
.include $ROOT/spice/column.sp

.param lowrange = {vdd < 1.04 ? 1 : 0}
.param period = 5n
.param edge = 50p

* supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vvddl vddl 0 {vddl}

* sleep controls static
vhold hold_in 0 0
vholdb holdb_in 0 {vdd}
xbhold hold hold_in vdd 0 sg13g2_buf_1
xbholdb holdb holdb_in vdd 0 sg13g2_buf_1

* cycles: write 1 to row 3, read, write 0, read, then the same in row 12
vpchb pchb_in 0 pulse 0 {vdd} {1n} {edge} {edge} 2.8n {period}
vwen wen_in 0 pwl 0 0 1.05n 0 {1.05n+edge} {vdd} 3.5n {vdd} {3.5n+edge} 0 11.05n 0 {11.05n+edge} {vdd} 13.5n {vdd} {13.5n+edge} 0
+ 21.05n 0 {21.05n+edge} {vdd} 23.5n {vdd} {23.5n+edge} 0 31.05n 0 {31.05n+edge} {vdd} 33.5n {vdd} {33.5n+edge} 0
vast ast_in 0 pwl 0 0 1.05n 0 {1.05n+edge} {lowrange*vdd} 3.5n {lowrange*vdd} {3.5n+edge} 0 11.05n 0 {11.05n+edge} {lowrange*vdd} 13.5n {lowrange*vdd} {13.5n+edge} 0
+ 21.05n 0 {21.05n+edge} {lowrange*vdd} 23.5n {lowrange*vdd} {23.5n+edge} 0 31.05n 0 {31.05n+edge} {lowrange*vdd} 33.5n {lowrange*vdd} {33.5n+edge} 0
vd d_in 0 pwl 0 {vdd} 9n {vdd} {9n+edge} 0 19n 0 {19n+edge} {vdd} 29n {vdd} {29n+edge} 0
vsae sae_in 0 pwl 0 0 7.3n 0 {7.3n+edge} {vdd} 8.6n {vdd} {8.6n+edge} 0 17.3n 0 {17.3n+edge} {vdd} 18.6n {vdd} {18.6n+edge} 0
+ 27.3n 0 {27.3n+edge} {vdd} 28.6n {vdd} {28.6n+edge} 0 37.3n 0 {37.3n+edge} {vdd} 38.6n {vdd} {38.6n+edge} 0
vwl3 wl3_in 0 pulse 0 {vdd} {1.2n} {edge} {edge} 2.2n {period} 4
vwl12 wl12_in 0 pulse 0 {vdd} {21.2n} {edge} {edge} 2.2n {period} 4
xbpchb pchb pchb_in vdd 0 sg13g2_buf_8
xbwen wen wen_in vddp 0 sg13g2_buf_1
xbast ast ast_in vddp 0 sg13g2_buf_1
xbd d d_in vddp 0 sg13g2_buf_1
xbsae sae sae_in vdd 0 sg13g2_buf_4
xbwl3 wl3 wl3_in vdd 0 sg13g2_buf_4
xbwl12 wl12 wl12_in vdd 0 sg13g2_buf_4

xcol 0 0 0 wl3 0 0 0 0 0 0 0 0 wl12 0 0 0
+ pchb wen d ast sae hold holdb q vdd vddp vddl 0 column
xqload qload q vddl 0 sg13g2_inv_1

* cells hold the opposite of what is written first
.ic v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd} v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xsense.ql)=0 v(xcol.xsense.qlb)={vdd}

.save v(q) v(wl3) v(wl12) v(sae) v(xcol.xcell3.q) v(xcol.xcell3.qb) v(xcol.xcell12.q) v(xcol.xcell12.qb)

.csparam vhalf={vdd/2}
.csparam vhalfl={vddl/2}

.control
set num_threads=1
tran 20p 41n

* Q after each read, expected 1 0 1 0
let errors = 0
meas tran q1 find v(q) at=9.8n
meas tran q2 find v(q) at=19.8n
meas tran q3 find v(q) at=29.8n
meas tran q4 find v(q) at=39.8n
if q1 < vhalfl
  let errors = errors + 1
end
if q2 > vhalfl
  let errors = errors + 1
end
if q3 < vhalfl
  let errors = errors + 1
end
if q4 > vhalfl
  let errors = errors + 1
end
echo "errors = $&errors"

* write 1 into row 3: wordline 50% to the cell nodes crossing
meas tran t_wl when v(wl3)=$&vhalf rise=1
meas tran t_cross when v(xcol.xcell3.q)=v(xcol.xcell3.qb) rise=1
let write_ps = (t_cross - t_wl)*1e12
echo "write_ps = $&write_ps"

* read of row 3 holding 0: SAE 50% to Q
meas tran t_sae when v(sae)=$&vhalf rise=2
meas tran t_q when v(q)=$&vhalfl fall=1 td=t_sae
let sae_to_q_ps = (t_q - t_sae)*1e12
echo "sae_to_q_ps = $&sae_to_q_ps"
.endc
.end
