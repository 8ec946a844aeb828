* gate rule case: an inverter on VDD driven straight from VDDP logic
.subckt top IN OUT VDD VSS
xsleep VDDP VSS VDD VSS sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpi mid IN VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xni mid IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xpo OUT mid VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
xno OUT mid VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
