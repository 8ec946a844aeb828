* write bench: one column, cell 5 written against its stored value
.include $ROOT/spice/column.sp

.param assist = {vdd < 1.04 ? 1 : 0}
.param vddc_extra = 0
.param tstart = 1n
.param twl = 1.3n
.param twlend = 2.8n
.param tend = 3.6n
.param edge = 50p

* supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vvddl vddl 0 {vddl}

* control inputs through kit buffers
vpchb pchb_in 0 pwl 0 0 {tstart} 0 {tstart+edge} {vdd} {tend} {vdd} {tend+edge} 0
vwen wen_in 0 pwl 0 0 {tstart} 0 {tstart+edge} {vdd} {tend} {vdd} {tend+edge} 0
vast ast_in 0 pwl 0 0 {tstart} 0 {tstart+edge} {assist*vdd} {tend} {assist*vdd} {tend+edge} 0
vd d_in 0 {vdd}
vsae sae_in 0 0
vhold hold_in 0 0
vholdb holdb_in 0 {vdd}
vwl wl_in 0 pwl 0 0 {twl} 0 {twl+edge} {vdd} {twlend} {vdd} {twlend+edge} 0
xbpchb pchb pchb_in vdd 0 sg13g2_buf_2
xbwen wen wen_in vddp 0 sg13g2_buf_2
xbast ast ast_in vddp 0 sg13g2_buf_2
xbd d d_in vddp 0 sg13g2_buf_1
xbsae sae sae_in vdd 0 sg13g2_buf_2
xbhold hold hold_in vdd 0 sg13g2_buf_1
xbholdb holdb holdb_in vdd 0 sg13g2_buf_1

* row driver stand-in, wire and the other 15 cells of row 5
xbwl wl5 wl_in vdd 0 sg13g2_buf_4
xwwl wl5 0 cparasitic c=12f
xrow1 vdd vdd wl5 vdd vdd 0 bitcell
xrow2 vdd vdd wl5 vdd vdd 0 bitcell
xrow3 vdd vdd wl5 vdd vdd 0 bitcell
xrow4 vdd vdd wl5 vdd vdd 0 bitcell
xrow5 vdd vdd wl5 vdd vdd 0 bitcell
xrow6 vdd vdd wl5 vdd vdd 0 bitcell
xrow7 vdd vdd wl5 vdd vdd 0 bitcell
xrow8 vdd vdd wl5 vdd vdd 0 bitcell
xrow9 vdd vdd wl5 vdd vdd 0 bitcell
xrow10 vdd vdd wl5 vdd vdd 0 bitcell
xrow11 vdd vdd wl5 vdd vdd 0 bitcell
xrow12 vdd vdd wl5 vdd vdd 0 bitcell
xrow13 vdd vdd wl5 vdd vdd 0 bitcell
xrow14 vdd vdd wl5 vdd vdd 0 bitcell
xrow15 vdd vdd wl5 vdd vdd 0 bitcell

* column under test, unselected rows held at VSS
xcol 0 0 0 0 0 wl5 0 0 0 0 0 0 0 0 0 0
+ pchb wen d ast sae hold holdb q vdd vddp vddl 0 column
xqload qload q vddl 0 sg13g2_inv_1
xwq q 0 cparasitic c=12f

* extra column supply load for the sensitivity rerun (--at vddc_extra=10e-15)
xvddc xcol.vddc 0 cparasitic c={vddc_extra+1e-18}

* stored data: even rows 1, odd rows 0, so cell 5 goes from 0 to 1
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0 v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0 v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0 v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0 v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0 v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0 v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0 v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0 v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}

.save v(wl5) v(xcol.vddc) v(ast) v(xcol.bl) v(xcol.blb)
.save v(xcol.xcell0.q) v(xcol.xcell0.qb) v(xcol.xcell1.q) v(xcol.xcell1.qb)
.save v(xcol.xcell2.q) v(xcol.xcell2.qb) v(xcol.xcell3.q) v(xcol.xcell3.qb)
.save v(xcol.xcell4.q) v(xcol.xcell4.qb) v(xcol.xcell5.q) v(xcol.xcell5.qb)
.save v(xcol.xcell6.q) v(xcol.xcell6.qb) v(xcol.xcell7.q) v(xcol.xcell7.qb)
.save v(xcol.xcell8.q) v(xcol.xcell8.qb) v(xcol.xcell9.q) v(xcol.xcell9.qb)
.save v(xcol.xcell10.q) v(xcol.xcell10.qb) v(xcol.xcell11.q) v(xcol.xcell11.qb)
.save v(xcol.xcell12.q) v(xcol.xcell12.qb) v(xcol.xcell13.q) v(xcol.xcell13.qb)
.save v(xcol.xcell14.q) v(xcol.xcell14.qb) v(xcol.xcell15.q) v(xcol.xcell15.qb)

.csparam vsupply={vdd}
.csparam vhalf={vdd/2}
.csparam tfinal={tend+2n}
.csparam tfrom={tstart}
.csparam tto={twlend+edge}

.control
set num_threads=1
tran 10p $&tfinal

meas tran twl50 when v(wl5)=$&vhalf rise=1
meas tran tcross when v(xcol.xcell5.q)=v(xcol.xcell5.qb) rise=1
let write_ps = (tcross - twl50)*1e12
meas tran vddc_wl50 find v(xcol.vddc) at=$&twl50
meas tran vddc_cross find v(xcol.vddc) at=$&tcross
meas tran vddc_min min v(xcol.vddc) from=$&tfrom to=$&tto

* every cell must end in its expected state by more than half the supply
let ok = 1
foreach row 0 2 4 5 6 8 10 12 14
  let split = v(xcol.xcell{$row}.q) - v(xcol.xcell{$row}.qb)
  if split[length(split) - 1] < vsupply/2
    let ok = 0
  end
end
foreach row 1 3 7 9 11 13 15
  let split = v(xcol.xcell{$row}.q) - v(xcol.xcell{$row}.qb)
  if split[length(split) - 1] > -vsupply/2
    let ok = 0
  end
end

echo "write_time_ps = $&write_ps"
echo "write_ok = $&ok"
echo "vddc_wl50_v = $&vddc_wl50"
echo "vddc_cross_v = $&vddc_cross"
echo "vddc_min_v = $&vddc_min"
rusage all
.endc
.end
