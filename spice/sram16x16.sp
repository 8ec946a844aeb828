* sram16x16: 16 words of 16 bits, column supply write assist, sleep with retention
.subckt sram16x16 A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ WLEN PRE WREN ASSIST RSTART RSEL SLEEPB
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VDDL VSS

* sleep header, VDDP and the always-on hold
xsleep SLEEPB HOLD HOLDB WAKE VDD VDDL VDDP VSS sleep_header

* timing inputs, shifted but never latched
xlwlen WLEN wleni VDDL VDDP VSS level_in
xlpre PRE prei VDDL VDDP VSS level_in
xwwleni wleni VSS cparasitic c=12f

* latched inputs, closed from WLEN until the dummy wordline has fallen
xwlopen lopen VSS cparasitic c=12f
xla0 A0 as0 VDDL VDDP VSS level_in
xka0 as0 al0 lopen VDDP VSS ctrl_latch
xla1 A1 as1 VDDL VDDP VSS level_in
xka1 as1 al1 lopen VDDP VSS ctrl_latch
xla2 A2 as2 VDDL VDDP VSS level_in
xka2 as2 al2 lopen VDDP VSS ctrl_latch
xla3 A3 as3 VDDL VDDP VSS level_in
xka3 as3 al3 lopen VDDP VSS ctrl_latch
xld0 D0 ds0 VDDL VDDP VSS level_in
xkd0 ds0 dl0 lopen VDDP VSS ctrl_latch
xld1 D1 ds1 VDDL VDDP VSS level_in
xkd1 ds1 dl1 lopen VDDP VSS ctrl_latch
xld2 D2 ds2 VDDL VDDP VSS level_in
xkd2 ds2 dl2 lopen VDDP VSS ctrl_latch
xld3 D3 ds3 VDDL VDDP VSS level_in
xkd3 ds3 dl3 lopen VDDP VSS ctrl_latch
xld4 D4 ds4 VDDL VDDP VSS level_in
xkd4 ds4 dl4 lopen VDDP VSS ctrl_latch
xld5 D5 ds5 VDDL VDDP VSS level_in
xkd5 ds5 dl5 lopen VDDP VSS ctrl_latch
xld6 D6 ds6 VDDL VDDP VSS level_in
xkd6 ds6 dl6 lopen VDDP VSS ctrl_latch
xld7 D7 ds7 VDDL VDDP VSS level_in
xkd7 ds7 dl7 lopen VDDP VSS ctrl_latch
xld8 D8 ds8 VDDL VDDP VSS level_in
xkd8 ds8 dl8 lopen VDDP VSS ctrl_latch
xld9 D9 ds9 VDDL VDDP VSS level_in
xkd9 ds9 dl9 lopen VDDP VSS ctrl_latch
xld10 D10 ds10 VDDL VDDP VSS level_in
xkd10 ds10 dl10 lopen VDDP VSS ctrl_latch
xld11 D11 ds11 VDDL VDDP VSS level_in
xkd11 ds11 dl11 lopen VDDP VSS ctrl_latch
xld12 D12 ds12 VDDL VDDP VSS level_in
xkd12 ds12 dl12 lopen VDDP VSS ctrl_latch
xld13 D13 ds13 VDDL VDDP VSS level_in
xkd13 ds13 dl13 lopen VDDP VSS ctrl_latch
xld14 D14 ds14 VDDL VDDP VSS level_in
xkd14 ds14 dl14 lopen VDDP VSS ctrl_latch
xld15 D15 ds15 VDDL VDDP VSS level_in
xkd15 ds15 dl15 lopen VDDP VSS ctrl_latch
xlwe WREN wes VDDL VDDP VSS level_in
xkwe wes we lopen VDDP VSS ctrl_latch
xlast ASSIST asts VDDL VDDP VSS level_in
xkast asts ast lopen VDDP VSS ctrl_latch
xlrst RSTART rsts VDDL VDDP VSS level_in
xkrst rsts rst lopen VDDP VSS ctrl_latch
xlrsel RSEL rsels VDDL VDDP VSS level_in
xkrsel rsels rsell lopen VDDP VSS ctrl_latch

* access sequencing
xctl wleni prei DWL we ast HOLD HOLDB WAKE lopen WEN ASTEN PCHB VDD VDDP VSS access_ctrl

* decoder
xdec al0 al1 al2 al3 wleni HOLD HOLDB
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL VDD VDDP VSS decoder

* array
xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ DWL rst rsell PCHB WEN ASTEN HOLD HOLDB
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VDDP VDDL VSS array
.ends sram16x16
