* one column: 16 cells, header, precharge and write driver, sense amplifier
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WEN D AST SAE HOLD HOLDB Q VDD VDDP VDDL VSS

* cells by row
xcell0 BL BLB WL0 VDDC VDD VSS bitcell
xcell1 BL BLB WL1 VDDC VDD VSS bitcell
xcell2 BL BLB WL2 VDDC VDD VSS bitcell
xcell3 BL BLB WL3 VDDC VDD VSS bitcell
xcell4 BL BLB WL4 VDDC VDD VSS bitcell
xcell5 BL BLB WL5 VDDC VDD VSS bitcell
xcell6 BL BLB WL6 VDDC VDD VSS bitcell
xcell7 BL BLB WL7 VDDC VDD VSS bitcell
xcell8 BL BLB WL8 VDDC VDD VSS bitcell
xcell9 BL BLB WL9 VDDC VDD VSS bitcell
xcell10 BL BLB WL10 VDDC VDD VSS bitcell
xcell11 BL BLB WL11 VDDC VDD VSS bitcell
xcell12 BL BLB WL12 VDDC VDD VSS bitcell
xcell13 BL BLB WL13 VDDC VDD VSS bitcell
xcell14 BL BLB WL14 VDDC VDD VSS bitcell
xcell15 BL BLB WL15 VDDC VDD VSS bitcell

* periphery
xheader AST HOLD HOLDB VDDC VDD VDDP VSS header
xprech BL BLB PCHB WEN D VDD VDDP VSS prech_write
xsense BL BLB SAE PCHB HOLD HOLDB Q VDD VDDP VDDL VSS sense_amp

.ends column
