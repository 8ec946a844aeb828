* model: one write of row 5 under the real input stage, access control, decoder, replica and sleep header
.include $ROOT/spice/decoder.sp

.param period = 10n
.param delay = 0.817n
.param edge = 50p
.param lowrange = {vdd < 1.04 ? 1 : 0}

* controller pins at the co-simulation's clock to output, clock edge at one period
.param rise1 = {period + delay}
.param fall0 = {period/2 + delay}
.param fall1 = {1.5*period + delay}

* timepoints every 20 ps through the write
vgrid grid 0 pulse(0 1 {period + 1n} 20p 20p 20p 80p 25)
rgrid grid 0 1k

* supplies
vvdd VDD 0 {vdd}
vvddl VDDL 0 {vddl}
vvddlb VDDLB 0 {vddl}

* controller pins through kit buffers
vwlen wlen_in 0 pwl 0 0 {rise1} 0 {rise1+edge} {vddl} {fall1} {vddl} {fall1+edge} 0
vpre pre_in 0 pwl 0 {vddl} {rise1} {vddl} {rise1+edge} 0 {fall1} 0 {fall1+edge} {vddl}
vwren wren_in 0 pwl 0 0 {fall0} 0 {fall0+edge} {vddl}
vassist assist_in 0 pwl 0 0 {fall0} 0 {fall0+edge} {lowrange*vddl}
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

* Two columns, sense amplifiers idle. xcol flips its row-5 cell from 0 to 1. xref already holds 1
* there, so its column supply shows the header's droop and share with no cell fighting it.
xcol WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WEN dl ASTEN sae HOLD HOLDB q VDD VDDP VDDL 0 column
xref WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WEN dl ASTEN sae HOLD HOLDB qref VDD VDDP VDDL 0 column
.ic v(xcol.xcell0@S@q)={vdd} v(xcol.xcell0@S@qb)=0
.ic v(xcol.xcell1@S@q)=0 v(xcol.xcell1@S@qb)={vdd}
.ic v(xcol.xcell2@S@q)={vdd} v(xcol.xcell2@S@qb)=0
.ic v(xcol.xcell3@S@q)=0 v(xcol.xcell3@S@qb)={vdd}
.ic v(xcol.xcell4@S@q)={vdd} v(xcol.xcell4@S@qb)=0
.ic v(xcol.xcell5@S@q)=0 v(xcol.xcell5@S@qb)={vdd}
.ic v(xcol.xcell6@S@q)={vdd} v(xcol.xcell6@S@qb)=0
.ic v(xcol.xcell7@S@q)=0 v(xcol.xcell7@S@qb)={vdd}
.ic v(xcol.xcell8@S@q)={vdd} v(xcol.xcell8@S@qb)=0
.ic v(xcol.xcell9@S@q)=0 v(xcol.xcell9@S@qb)={vdd}
.ic v(xcol.xcell10@S@q)={vdd} v(xcol.xcell10@S@qb)=0
.ic v(xcol.xcell11@S@q)=0 v(xcol.xcell11@S@qb)={vdd}
.ic v(xcol.xcell12@S@q)={vdd} v(xcol.xcell12@S@qb)=0
.ic v(xcol.xcell13@S@q)=0 v(xcol.xcell13@S@qb)={vdd}
.ic v(xcol.xcell14@S@q)={vdd} v(xcol.xcell14@S@qb)=0
.ic v(xcol.xcell15@S@q)=0 v(xcol.xcell15@S@qb)={vdd}
.ic v(xref.xcell0@S@q)={vdd} v(xref.xcell0@S@qb)=0
.ic v(xref.xcell1@S@q)=0 v(xref.xcell1@S@qb)={vdd}
.ic v(xref.xcell2@S@q)={vdd} v(xref.xcell2@S@qb)=0
.ic v(xref.xcell3@S@q)=0 v(xref.xcell3@S@qb)={vdd}
.ic v(xref.xcell4@S@q)={vdd} v(xref.xcell4@S@qb)=0
.ic v(xref.xcell5@S@q)={vdd} v(xref.xcell5@S@qb)=0
.ic v(xref.xcell6@S@q)={vdd} v(xref.xcell6@S@qb)=0
.ic v(xref.xcell7@S@q)=0 v(xref.xcell7@S@qb)={vdd}
.ic v(xref.xcell8@S@q)={vdd} v(xref.xcell8@S@qb)=0
.ic v(xref.xcell9@S@q)=0 v(xref.xcell9@S@qb)={vdd}
.ic v(xref.xcell10@S@q)={vdd} v(xref.xcell10@S@qb)=0
.ic v(xref.xcell11@S@q)=0 v(xref.xcell11@S@qb)={vdd}
.ic v(xref.xcell12@S@q)={vdd} v(xref.xcell12@S@qb)=0
.ic v(xref.xcell13@S@q)=0 v(xref.xcell13@S@qb)={vdd}
.ic v(xref.xcell14@S@q)={vdd} v(xref.xcell14@S@qb)=0
.ic v(xref.xcell15@S@q)=0 v(xref.xcell15@S@qb)={vdd}
.ic v(VDDP)={vdd}

* The other 14 columns as the extracted column loads the control lines, with the array's wires
.include $ROOT/benches/column_loads.inc
xothers WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN ASTEN VDD 0
+ column_loads count=14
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

.save v(WL5) v(WEN) v(VDDP) v(xcol.xcell5@S@q) v(xcol.xcell5@S@qb) v(xref.vddc)

.csparam clock_edge = {period}
.csparam tfinal = {period + delay + 2.5n}

.control
tran 0.5n $&tfinal 0 250p
rusage all
echo "clock_edge_s = $&clock_edge"
set wr_singlescale
set wr_vecnames
wrdata write.dat v(WL5) v(WEN) v(VDDP) v(xcol.xcell5@S@q) v(xcol.xcell5@S@qb) v(xref.vddc)
.endc

.end
