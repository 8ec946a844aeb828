* row decoder with its dummy row
.subckt decoder A0 A1 A2 A3 WLENI HOLD HOLDB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL VDD VDDP VSS

* address buffers
XMABP0 an0 A0 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMABN0 an0 A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMADP0 ad0 an0 VDDP VDDP sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMADN0 ad0 an0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMABP1 an1 A1 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMABN1 an1 A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMADP1 ad1 an1 VDDP VDDP sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMADN1 ad1 an1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMABP2 an2 A2 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMABN2 an2 A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMADP2 ad2 an2 VDDP VDDP sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMADN2 ad2 an2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMABP3 an3 A3 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMABN3 an3 A3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMADP3 ad3 an3 VDDP VDDP sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMADN3 ad3 an3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1

* predecoders, A1A0 and A3A2
xpredecode_a ad0 ad1 pa0b pa1b pa2b pa3b VDDP VSS predecode
xpredecode_b ad2 ad3 pb0b pb1b pb2b pb3b VDDP VSS predecode
xwire_pa0 pa0b VSS cparasitic c=12f
xwire_pa1 pa1b VSS cparasitic c=12f
xwire_pa2 pa2b VSS cparasitic c=12f
xwire_pa3 pa3b VSS cparasitic c=12f
xwire_pb0 pb0b VSS cparasitic c=12f
xwire_pb1 pb1b VSS cparasitic c=12f
xwire_pb2 pb2b VSS cparasitic c=12f
xwire_pb3 pb3b VSS cparasitic c=12f

* ENB driver, 17 row loads and the full height of wire
XMENBP enb WLENI VDDP VDDP sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMENBN enb WLENI VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xwire_enb enb VSS cparasitic c=12f

* wordline rail, cut by HOLD for every row at once
* Only the selected row and the dummy draw from it, so one long-L header replaces a HOLD PMOS in each of the 17 rows and their leakage.
XMRAIL vddw HOLD VDD VDD sg13_lv_pmos w=20u l=0.3u ng=4 m=1
XCRAIL vddw VSS cap_cmim w=24u l=24u m=1

* row drivers
xrow0 pa0b pb0b enb HOLD HOLDB WL0 vddw VDDP VSS row_driver
xrow1 pa1b pb0b enb HOLD HOLDB WL1 vddw VDDP VSS row_driver
xrow2 pa2b pb0b enb HOLD HOLDB WL2 vddw VDDP VSS row_driver
xrow3 pa3b pb0b enb HOLD HOLDB WL3 vddw VDDP VSS row_driver
xrow4 pa0b pb1b enb HOLD HOLDB WL4 vddw VDDP VSS row_driver
xrow5 pa1b pb1b enb HOLD HOLDB WL5 vddw VDDP VSS row_driver
xrow6 pa2b pb1b enb HOLD HOLDB WL6 vddw VDDP VSS row_driver
xrow7 pa3b pb1b enb HOLD HOLDB WL7 vddw VDDP VSS row_driver
xrow8 pa0b pb2b enb HOLD HOLDB WL8 vddw VDDP VSS row_driver
xrow9 pa1b pb2b enb HOLD HOLDB WL9 vddw VDDP VSS row_driver
xrow10 pa2b pb2b enb HOLD HOLDB WL10 vddw VDDP VSS row_driver
xrow11 pa3b pb2b enb HOLD HOLDB WL11 vddw VDDP VSS row_driver
xrow12 pa0b pb3b enb HOLD HOLDB WL12 vddw VDDP VSS row_driver
xrow13 pa1b pb3b enb HOLD HOLDB WL13 vddw VDDP VSS row_driver
xrow14 pa2b pb3b enb HOLD HOLDB WL14 vddw VDDP VSS row_driver
xrow15 pa3b pb3b enb HOLD HOLDB WL15 vddw VDDP VSS row_driver

* dummy row at the far end of ENB, selected on every access
xrow_dummy VSS VSS enb HOLD HOLDB DWL vddw VDDP VSS row_driver
xwire_dwl DWL VSS cparasitic c=12f
* gate load of the 32 pass gates of a real row
XMDL0 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL1 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL2 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL3 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL4 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL5 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL6 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL7 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL8 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL9 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL10 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL11 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL12 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL13 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL14 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL15 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL16 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL17 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL18 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL19 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL20 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL21 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL22 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL23 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL24 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL25 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL26 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL27 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL28 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL29 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL30 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMDL31 VSS DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
