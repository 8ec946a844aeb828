* array: 16 columns and the replica column
.subckt array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ DWL RST RSEL PCHB WEN AST HOLD HOLDB
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VDDP VDDL VSS

* replica column, its SAE line runs over all columns
xrep DWL RST RSEL PCHB HOLD HOLDB SAE VDD VDDP VSS replica
xwsae SAE VSS cparasitic c=12f

* wordlines and control lines across the array, 0.2 fF/um
xwwl0 WL0 VSS cparasitic c=12f
xwwl1 WL1 VSS cparasitic c=12f
xwwl2 WL2 VSS cparasitic c=12f
xwwl3 WL3 VSS cparasitic c=12f
xwwl4 WL4 VSS cparasitic c=12f
xwwl5 WL5 VSS cparasitic c=12f
xwwl6 WL6 VSS cparasitic c=12f
xwwl7 WL7 VSS cparasitic c=12f
xwwl8 WL8 VSS cparasitic c=12f
xwwl9 WL9 VSS cparasitic c=12f
xwwl10 WL10 VSS cparasitic c=12f
xwwl11 WL11 VSS cparasitic c=12f
xwwl12 WL12 VSS cparasitic c=12f
xwwl13 WL13 VSS cparasitic c=12f
xwwl14 WL14 VSS cparasitic c=12f
xwwl15 WL15 VSS cparasitic c=12f
xwpchb PCHB VSS cparasitic c=12f
xwwen WEN VSS cparasitic c=12f
xwast AST VSS cparasitic c=12f

* columns
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN D0 AST SAE HOLD HOLDB Q0 VDD VDDP VDDL VSS column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN D1 AST SAE HOLD HOLDB Q1 VDD VDDP VDDL VSS column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN D2 AST SAE HOLD HOLDB Q2 VDD VDDP VDDL VSS column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN D3 AST SAE HOLD HOLDB Q3 VDD VDDP VDDL VSS column
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN D4 AST SAE HOLD HOLDB Q4 VDD VDDP VDDL VSS column
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN D5 AST SAE HOLD HOLDB Q5 VDD VDDP VDDL VSS column
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN D6 AST SAE HOLD HOLDB Q6 VDD VDDP VDDL VSS column
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN D7 AST SAE HOLD HOLDB Q7 VDD VDDP VDDL VSS column
xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN D8 AST SAE HOLD HOLDB Q8 VDD VDDP VDDL VSS column
xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN D9 AST SAE HOLD HOLDB Q9 VDD VDDP VDDL VSS column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN D10 AST SAE HOLD HOLDB Q10 VDD VDDP VDDL VSS column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN D11 AST SAE HOLD HOLDB Q11 VDD VDDP VDDL VSS column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN D12 AST SAE HOLD HOLDB Q12 VDD VDDP VDDL VSS column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN D13 AST SAE HOLD HOLDB Q13 VDD VDDP VDDL VSS column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN D14 AST SAE HOLD HOLDB Q14 VDD VDDP VDDL VSS column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB WEN D15 AST SAE HOLD HOLDB Q15 VDD VDDP VDDL VSS column
.ends array
