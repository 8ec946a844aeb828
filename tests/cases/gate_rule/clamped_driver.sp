* gate rule case: a column supply driver from VDDP logic fighting an always-on clamp
.subckt column IN HOLD VDDP VDD VSS
xheader VDDC HG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpi mid IN VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xni mid IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xpg HG mid VDDC VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 m=1
xng HG mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xclamp HG HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt top IN HOLD VDD VSS
xsleep VDDP VSS VDD VSS sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xcol0 IN HOLD VDDP VDD VSS column
.ends
