* sensing margin: 16 reads of one column timed by the replica, and the SA offset
.include $ROOT/spice/column.sp

.param lowrange = {vdd < 1.04 ? 1 : 0}
* The low range runs at a 10 ns cycle, as the pattern does: at 5 ns the drawn bitlines were
* not back at VDD before the next read at ss, 0.90 V.
.param period = {vdd < 1.04 ? 10n : 5n}
.param first = 1n
.param edge = 50p
.param dv = 0

* supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vvddl vddl 0 {vddl}

* static controls through kit buffers
vrst rst_in 0 {vdd}
vrsel rsel_in 0 {lowrange*vdd}
vwen wen_in 0 0
vast ast_in 0 0
vd d_in 0 0
vhold hold_in 0 0
vholdb holdb_in 0 {vdd}
xbrst rst rst_in vddp 0 sg13g2_buf_1
xbrsel rsel rsel_in vddp 0 sg13g2_buf_1
xbwen wen wen_in vddp 0 sg13g2_buf_1
xbast ast ast_in vddp 0 sg13g2_buf_1
xbd d d_in vddp 0 sg13g2_buf_1
xbhold hold hold_in vdd 0 sg13g2_buf_1
xbholdb holdb holdb_in vdd 0 sg13g2_buf_1

* precharge off for 2.8 ns of every cycle, dummy wordline every cycle
vpchb pchb_in 0 pulse 0 {vdd} {first} {edge} {edge} 2.8n {period}
vdwl dwl_in 0 pulse 0 {vdd} {first+0.1n} {edge} {edge} 2.4n {period}
xbpchb pchb pchb_in vdd 0 sg13g2_buf_8
xbdwl dwl dwl_in vdd 0 sg13g2_buf_4
xwdwl dwl 0 cparasitic c=12f

* one read per row, row k in cycle k
vwl0 wl0_in 0 pulse 0 {vdd} {first+0*period+0.1n} {edge} {edge} 2.4n 1u
vwl1 wl1_in 0 pulse 0 {vdd} {first+1*period+0.1n} {edge} {edge} 2.4n 1u
vwl2 wl2_in 0 pulse 0 {vdd} {first+2*period+0.1n} {edge} {edge} 2.4n 1u
vwl3 wl3_in 0 pulse 0 {vdd} {first+3*period+0.1n} {edge} {edge} 2.4n 1u
vwl4 wl4_in 0 pulse 0 {vdd} {first+4*period+0.1n} {edge} {edge} 2.4n 1u
vwl5 wl5_in 0 pulse 0 {vdd} {first+5*period+0.1n} {edge} {edge} 2.4n 1u
vwl6 wl6_in 0 pulse 0 {vdd} {first+6*period+0.1n} {edge} {edge} 2.4n 1u
vwl7 wl7_in 0 pulse 0 {vdd} {first+7*period+0.1n} {edge} {edge} 2.4n 1u
vwl8 wl8_in 0 pulse 0 {vdd} {first+8*period+0.1n} {edge} {edge} 2.4n 1u
vwl9 wl9_in 0 pulse 0 {vdd} {first+9*period+0.1n} {edge} {edge} 2.4n 1u
vwl10 wl10_in 0 pulse 0 {vdd} {first+10*period+0.1n} {edge} {edge} 2.4n 1u
vwl11 wl11_in 0 pulse 0 {vdd} {first+11*period+0.1n} {edge} {edge} 2.4n 1u
vwl12 wl12_in 0 pulse 0 {vdd} {first+12*period+0.1n} {edge} {edge} 2.4n 1u
vwl13 wl13_in 0 pulse 0 {vdd} {first+13*period+0.1n} {edge} {edge} 2.4n 1u
vwl14 wl14_in 0 pulse 0 {vdd} {first+14*period+0.1n} {edge} {edge} 2.4n 1u
vwl15 wl15_in 0 pulse 0 {vdd} {first+15*period+0.1n} {edge} {edge} 2.4n 1u
xbwl0 wl0 wl0_in vdd 0 sg13g2_buf_4
xbwl1 wl1 wl1_in vdd 0 sg13g2_buf_4
xbwl2 wl2 wl2_in vdd 0 sg13g2_buf_4
xbwl3 wl3 wl3_in vdd 0 sg13g2_buf_4
xbwl4 wl4 wl4_in vdd 0 sg13g2_buf_4
xbwl5 wl5 wl5_in vdd 0 sg13g2_buf_4
xbwl6 wl6 wl6_in vdd 0 sg13g2_buf_4
xbwl7 wl7 wl7_in vdd 0 sg13g2_buf_4
xbwl8 wl8 wl8_in vdd 0 sg13g2_buf_4
xbwl9 wl9 wl9_in vdd 0 sg13g2_buf_4
xbwl10 wl10 wl10_in vdd 0 sg13g2_buf_4
xbwl11 wl11 wl11_in vdd 0 sg13g2_buf_4
xbwl12 wl12 wl12_in vdd 0 sg13g2_buf_4
xbwl13 wl13 wl13_in vdd 0 sg13g2_buf_4
xbwl14 wl14 wl14_in vdd 0 sg13g2_buf_4
xbwl15 wl15 wl15_in vdd 0 sg13g2_buf_4

* each wordline carries 12 fF of wire and the pass gates of 15 more columns
xwwl0 wl0 0 cparasitic c=21f
xwwl1 wl1 0 cparasitic c=21f
xwwl2 wl2 0 cparasitic c=21f
xwwl3 wl3 0 cparasitic c=21f
xwwl4 wl4 0 cparasitic c=21f
xwwl5 wl5 0 cparasitic c=21f
xwwl6 wl6 0 cparasitic c=21f
xwwl7 wl7 0 cparasitic c=21f
xwwl8 wl8 0 cparasitic c=21f
xwwl9 wl9 0 cparasitic c=21f
xwwl10 wl10 0 cparasitic c=21f
xwwl11 wl11 0 cparasitic c=21f
xwwl12 wl12 0 cparasitic c=21f
xwwl13 wl13 0 cparasitic c=21f
xwwl14 wl14 0 cparasitic c=21f
xwwl15 wl15 0 cparasitic c=21f

* column, replica timer, and SAE's wire plus the other 15 sense amplifiers
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen d ast sae hold holdb q vdd vddp vddl 0 column
xrep dwl rst rsel pchb hold holdb sae vdd vddp 0 replica
xwsae sae 0 cparasitic c=155f
xqload qload q vddl 0 sg13g2_inv_1
xwq q 0 cparasitic c=12f

* offset fixture: a second SA, its restore off, with static inputs around 100 mV below VDD
vina ina 0 {vdd-0.1+dv/2}
vinb inb 0 {vdd-0.1-dv/2}
vsae2 sae2_in 0 pwl 0 0 0.3n 0 {0.3n+edge} {vdd}
xbsae2 sae2 sae2_in vdd 0 sg13g2_buf_1
xsa ina inb sae2 vdd hold holdb qsa vdd vddp vddl 0 sense_amp
xqsaload qsaload qsa vddl 0 sg13g2_inv_1

* output latches at 0, so the first read of a 1 toggles Q and no latch starts halfway
.ic v(xcol.xsense.ql)=0 v(xcol.xsense.qlb)={vdd} v(xsa.ql)=0 v(xsa.qlb)={vdd}

* stored data: even rows 1, odd rows 0
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0 v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0 v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0 v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0 v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0 v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0 v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0 v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0 v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}

.save v(sae) v(q) v(dwl) v(xrep.rbl) v(xcol.bl) v(xcol.blb) v(xsa.sl) v(xsa.slb)

.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam tperiod={period}
.csparam tfirst={first}
.csparam tfinal={first+16*period}
.csparam vhalfl={vddl/2}

.control
set num_threads=1
tran 25p $&tfinal

* split at SAE 50% and the read data of every row
let weak = 1
let reads = 1
let n = 0
while n < 16
  let k = n + 1
  meas tran tsae when v(sae)=$&vhalf rise=$&k
  meas tran vbl find v(xcol.bl) at=$&tsae
  meas tran vblb find v(xcol.blb) at=$&tsae
  let split = abs(vbl - vblb)
  if split < weak
    let weak = split
  end
  let tq = tfirst + n*tperiod + tperiod - 0.1n
  meas tran vq find v(q) at=$&tq
  let expected = 1 - (n - 2*floor(n/2))
  if expected > 0.5
    if vq < vsupply/2
      let reads = 0
    end
  else
    if vq > vsupply/2
      let reads = 0
    end
  end
  let n = n + 1
end
let weak_mv = weak*1e3
echo "split_weak_mv = $&weak_mv"
echo "read_ok = $&reads"

* stages of the second and third reads, Q falling then rising
meas tran t_dwl when v(dwl)=$&vhalf rise=2
meas tran t_trip when v(xrep.rbl)=$&vhalf fall=2
meas tran t_sae when v(sae)=$&vhalf rise=2
meas tran t_qfall when v(q)=$&vhalfl fall=1 td=t_sae
meas tran t_sae3 when v(sae)=$&vhalf rise=3
meas tran t_qrise when v(q)=$&vhalfl rise=1 td=t_sae3
meas tran bl_trip find v(xcol.bl) at=t_trip
meas tran blb_trip find v(xcol.blb) at=t_trip
let dwl_to_trip_ps = (t_trip - t_dwl)*1e12
let trip_to_sae_ps = (t_sae - t_trip)*1e12
let sae_to_q_fall_ps = (t_qfall - t_sae)*1e12
let sae_to_q_rise_ps = (t_qrise - t_sae3)*1e12
let split_trip_mv = abs(bl_trip - blb_trip)*1e3
echo "dwl_to_trip_ps = $&dwl_to_trip_ps"
echo "trip_to_sae_ps = $&trip_to_sae_ps"
echo "sae_to_q_fall_ps = $&sae_to_q_fall_ps"
echo "sae_to_q_rise_ps = $&sae_to_q_rise_ps"
echo "split_trip_mv = $&split_trip_mv"

* SA offset by bisection, the second SA resolving on a fixed differential input.
* The bounds live in shell variables because every tran starts a new plot.
set low = -0.1
set high = 0.1
repeat 10
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam dv = $middle
  reset
  tran 10p 1n
  meas tran resolved find v(xsa.sl) at=0.9n
  meas tran resolvedb find v(xsa.slb) at=0.9n
  if resolved > resolvedb
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let offset_mv = ($low + $high)/2*1e3

* A search that never left a bound found no flip, so its midpoint is no offset.
let low_end = $low
let high_end = $high
let at_bound = 0
if low_end < -0.0999
  let at_bound = 1
end
if high_end > 0.0999
  let at_bound = 1
end
echo "offset_at_bound = $&at_bound"
if at_bound > 0
  echo "sa_offset_mv = unresolved"
else
  echo "sa_offset_mv = $&offset_mv"
end
rusage all
.endc
.end
