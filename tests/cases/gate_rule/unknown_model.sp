* gate rule case: an element the rule cannot read
.subckt top IN OUT VDD VSS
xpo OUT IN VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
.ends
