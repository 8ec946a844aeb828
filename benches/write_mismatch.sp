* write with mismatch: one column under the real access control, decoder, replica and sleep header
.include $ROOT/spice/column.sp
.include $ROOT/spice/decoder.sp

.param period = 10n
.param delay = 0.817n
.param edge = 50p
* PRE behind WLEN by pre_skew, or ahead of it when negative
.param pre_skew = 0
.param lowrange = {vdd < 1.04 ? 1 : 0}
.param assist = 1

* Controller pins at the co-simulation's clock to output. The rising edge at 10 ns writes row 5
* from 0 to 1. The same sample runs once with assist and once without.
.param rise1 = {period + delay}
.param fall0 = {period/2 + delay}
.param fall1 = {1.5*period + delay}
.param pre1 = {rise1 + pre_skew}

* timepoints every 20 ps through the write, as in the macro write bench
vgrid grid 0 pulse(0 1 {period + 1n} 20p 20p 20p 80p 25)
rgrid grid 0 1k

* supplies
vvdd VDD 0 {vdd}
vvddl VDDL 0 {vddl}
vvddlb VDDLB 0 {vddl}

* controller pins through kit buffers
vwlen wlen_in 0 pwl 0 0 {rise1} 0 {rise1+edge} {vddl} {fall1} {vddl} {fall1+edge} 0
vpre pre_in 0 pwl 0 {vddl} {pre1} {vddl} {pre1+edge} 0 {fall1+pre_skew} 0 {fall1+pre_skew+edge} {vddl}
vwren wren_in 0 pwl 0 0 {fall0} 0 {fall0+edge} {vddl}
vassist assist_in 0 pwl 0 0 {fall0} 0 {fall0+edge} {assist*lowrange*vddl}
vd d_in 0 pwl 0 0 {fall0} 0 {fall0+edge} {vddl}
va0 a0_in 0 pwl 0 0 {fall0} 0 {fall0+edge} {vddl}
va1 a1_in 0 0
va2 a2_in 0 pwl 0 0 {fall0} 0 {fall0+edge} {vddl}
va3 a3_in 0 0
vrstart rstart_in 0 0
vrsel rsel_in 0 {lowrange*vddl}
vsleepb sleepb_in 0 {vddl}
xbwlen WLEN wlen_in VDDLB 0 sg13g2_buf_2
xbpre PRE pre_in VDDLB 0 sg13g2_buf_2
xbwren WREN wren_in VDDLB 0 sg13g2_buf_2
xbassist ASSIST assist_in VDDLB 0 sg13g2_buf_2
xbd D d_in VDDLB 0 sg13g2_buf_2
xba0 A0 a0_in VDDLB 0 sg13g2_buf_2
xba1 A1 a1_in VDDLB 0 sg13g2_buf_2
xba2 A2 a2_in VDDLB 0 sg13g2_buf_2
xba3 A3 a3_in VDDLB 0 sg13g2_buf_2
xbrstart RSTART rstart_in VDDLB 0 sg13g2_buf_2
xbrsel RSEL rsel_in VDDLB 0 sg13g2_buf_2
xbsleepb SLEEPB sleepb_in VDDLB 0 sg13g2_buf_2

* sleep header and the input stage, as in the macro
xsleep SLEEPB HOLD HOLDB WAKE VDD VDDL VDDP 0 sleep_header
xlwlen WLEN wleni VDDL VDDP 0 level_in
xlpre PRE prei VDDL VDDP 0 level_in
xwwleni wleni 0 cparasitic c=12f
xwlopen lopen 0 cparasitic c=12f
xla0 A0 as0 VDDL VDDP 0 level_in
xka0 as0 al0 lopen VDDP 0 ctrl_latch
xla1 A1 as1 VDDL VDDP 0 level_in
xka1 as1 al1 lopen VDDP 0 ctrl_latch
xla2 A2 as2 VDDL VDDP 0 level_in
xka2 as2 al2 lopen VDDP 0 ctrl_latch
xla3 A3 as3 VDDL VDDP 0 level_in
xka3 as3 al3 lopen VDDP 0 ctrl_latch
xld D ds VDDL VDDP 0 level_in
xkd ds dl lopen VDDP 0 ctrl_latch
xlwe WREN wes VDDL VDDP 0 level_in
xkwe wes we lopen VDDP 0 ctrl_latch
xlast ASSIST asts VDDL VDDP 0 level_in
xkast asts ast lopen VDDP 0 ctrl_latch
xlrst RSTART rsts VDDL VDDP 0 level_in
xkrst rsts rst lopen VDDP 0 ctrl_latch
xlrsel RSEL rsels VDDL VDDP 0 level_in
xkrsel rsels rsell lopen VDDP 0 ctrl_latch

* access control and decoder
xctl wleni prei DWL we ast HOLD HOLDB WAKE lopen WEN ASTEN PCHB VDD VDDP 0 access_ctrl
xdec al0 al1 al2 al3 wleni HOLD HOLDB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL VDD VDDP 0 decoder

* replica on the dummy wordline and SAE, idle in a write
xrep DWL rst rsell PCHB HOLD HOLDB sae VDD VDDP 0 replica
xwsae sae 0 cparasitic c=12f

* column under test, sense amplifier idle
xcol WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WEN dl ASTEN sae HOLD HOLDB q VDD VDDP VDDL 0 column
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0
.ic v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0
.ic v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0
.ic v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0
.ic v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0
.ic v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0
.ic v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0
.ic v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
.ic v(VDDP)={vdd}

* The other 15 columns as the extracted column loads the control lines, with the array's wires.
* Their load devices are copies by m= and share one mismatch draw, which does not matter for a gate load.
.include $ROOT/benches/column_loads.inc
xothers WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN ASTEN VDD 0
+ column_loads count=15
xwpchb PCHB 0 cparasitic c=12f
xwwen WEN 0 cparasitic c=12f
xwast ASTEN 0 cparasitic c=12f
xwwl0 WL0 0 cparasitic c=12f
xwwl1 WL1 0 cparasitic c=12f
xwwl2 WL2 0 cparasitic c=12f
xwwl3 WL3 0 cparasitic c=12f
xwwl4 WL4 0 cparasitic c=12f
xwwl5 WL5 0 cparasitic c=12f
xwwl6 WL6 0 cparasitic c=12f
xwwl7 WL7 0 cparasitic c=12f
xwwl8 WL8 0 cparasitic c=12f
xwwl9 WL9 0 cparasitic c=12f
xwwl10 WL10 0 cparasitic c=12f
xwwl11 WL11 0 cparasitic c=12f
xwwl12 WL12 0 cparasitic c=12f
xwwl13 WL13 0 cparasitic c=12f
xwwl14 WL14 0 cparasitic c=12f
xwwl15 WL15 0 cparasitic c=12f

* One of 30 samples at ss, 1.32 V lost its operating point until every node had a path to
* ground (1e12 Ohm, about 1 pA a node).
.option rshunt=1e12

.save v(VDD) v(WL5) v(VDDP) v(xcol.vddc) v(xcol.bl) v(xcol.blb)
.save v(xcol.xcell0.q) v(xcol.xcell0.qb) v(xcol.xcell1.q) v(xcol.xcell1.qb) v(xcol.xcell2.q) v(xcol.xcell2.qb) v(xcol.xcell3.q) v(xcol.xcell3.qb)
.save v(xcol.xcell4.q) v(xcol.xcell4.qb) v(xcol.xcell5.q) v(xcol.xcell5.qb) v(xcol.xcell6.q) v(xcol.xcell6.qb) v(xcol.xcell7.q) v(xcol.xcell7.qb)
.save v(xcol.xcell8.q) v(xcol.xcell8.qb) v(xcol.xcell9.q) v(xcol.xcell9.qb) v(xcol.xcell10.q) v(xcol.xcell10.qb) v(xcol.xcell11.q) v(xcol.xcell11.qb)
.save v(xcol.xcell12.q) v(xcol.xcell12.qb) v(xcol.xcell13.q) v(xcol.xcell13.qb) v(xcol.xcell14.q) v(xcol.xcell14.qb) v(xcol.xcell15.q) v(xcol.xcell15.qb)

.csparam start = {period}
.csparam tfinal = {1.8*period}

.control
foreach pass 1 0
  if $pass = 0
    alterparam assist = 0
    reset
  end
  tran 0.5n $&tfinal 0 250p
  rusage all

  let vsupply = vecmax(v(VDD))
  let half = vsupply/2
  let split = v(xcol.xcell5.q) - v(xcol.xcell5.qb)
  let written = 0
  if split[length(split) - 1] > half
    let written = 1
  end
  meas tran twl when v(WL5)=$&half rise=1
  if $pass = 1
    * the other 15 cells keep their checkerboard
    let ok = written
    let held = v(xcol.xcell0.q) - v(xcol.xcell0.qb)
    if held[length(held) - 1] < half
      let ok = 0
    end
    let held = v(xcol.xcell1.qb) - v(xcol.xcell1.q)
    if held[length(held) - 1] < half
      let ok = 0
    end
    let held = v(xcol.xcell2.q) - v(xcol.xcell2.qb)
    if held[length(held) - 1] < half
      let ok = 0
    end
    let held = v(xcol.xcell3.qb) - v(xcol.xcell3.q)
    if held[length(held) - 1] < half
      let ok = 0
    end
    let held = v(xcol.xcell4.q) - v(xcol.xcell4.qb)
    if held[length(held) - 1] < half
      let ok = 0
    end
    let held = v(xcol.xcell6.q) - v(xcol.xcell6.qb)
    if held[length(held) - 1] < half
      let ok = 0
    end
    let held = v(xcol.xcell7.qb) - v(xcol.xcell7.q)
    if held[length(held) - 1] < half
      let ok = 0
    end
    let held = v(xcol.xcell8.q) - v(xcol.xcell8.qb)
    if held[length(held) - 1] < half
      let ok = 0
    end
    let held = v(xcol.xcell9.qb) - v(xcol.xcell9.q)
    if held[length(held) - 1] < half
      let ok = 0
    end
    let held = v(xcol.xcell10.q) - v(xcol.xcell10.qb)
    if held[length(held) - 1] < half
      let ok = 0
    end
    let held = v(xcol.xcell11.qb) - v(xcol.xcell11.q)
    if held[length(held) - 1] < half
      let ok = 0
    end
    let held = v(xcol.xcell12.q) - v(xcol.xcell12.qb)
    if held[length(held) - 1] < half
      let ok = 0
    end
    let held = v(xcol.xcell13.qb) - v(xcol.xcell13.q)
    if held[length(held) - 1] < half
      let ok = 0
    end
    let held = v(xcol.xcell14.q) - v(xcol.xcell14.qb)
    if held[length(held) - 1] < half
      let ok = 0
    end
    let held = v(xcol.xcell15.qb) - v(xcol.xcell15.q)
    if held[length(held) - 1] < half
      let ok = 0
    end
    meas tran tcross when v(xcol.xcell5.q)=v(xcol.xcell5.qb) cross=1 td=$&twl
    let write_ps = (tcross - twl)*1e12
    meas tran bitline_wl50 find v(xcol.blb) at=$&twl
    meas tran vddc_wl50 find v(xcol.vddc) at=$&twl
    meas tran vddc_min min v(xcol.vddc) from=$&start to=$&tfinal
    meas tran vddp_idle find v(VDDP) at=$&start
    meas tran vddp_min min v(VDDP) from=$&start to=$&tfinal
    let vddp_droop = (vddp_idle - vddp_min)*1e3
    echo "write_time_ps = $&write_ps"
    echo "write_ok = $&ok"
    echo "bitline_wl50_v = $&bitline_wl50"
    echo "vddc_wl50_v = $&vddc_wl50"
    echo "vddc_min_v = $&vddc_min"
    echo "vddp_min_v = $&vddp_min"
    echo "vddp_droop_mv = $&vddp_droop"
  else
    * a weak cell may fail the write without assist, which is printed and not timed
    echo "unassisted_write_ok = $&written"
    if written = 1
      meas tran tcross_plain when v(xcol.xcell5.q)=v(xcol.xcell5.qb) cross=1 td=$&twl
      let plain_ps = (tcross_plain - twl)*1e12
      echo "unassisted_write_time_ps = $&plain_ps"
    end
  end
end

.endc

.end
