* gate rule case: a NAND on VDD whose always-on input forces its output high
.subckt top IN HOLDB OUT VDD VSS
xsleep VDDP VSS VDD VSS sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpi mid IN VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xni mid IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xpa OUT mid VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
xph OUT HOLDB VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
xna OUT mid stack VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xnh stack HOLDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
