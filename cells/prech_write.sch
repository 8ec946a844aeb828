v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {precharge, write driver and bitline keepers of one column} 0 -420 0 0 0.3 0.3 {}
T {precharge 1.0/0.13 on VDD, restores a written bitline pair within 0.5 ns} 40 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -160 0 0 {name=MPL l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -190 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -160 0 0 {name=l2 lab=PCHB}
C {lab_pin.sym} 120 -130 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 120 -160 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=MPR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -160 0 0 {name=l6 lab=PCHB}
C {lab_pin.sym} 420 -130 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 420 -160 0 1 {name=l8 lab=VDD}
T {equalizer 0.5/0.13} 640 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=MEQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 680 -160 0 0 {name=l10 lab=PCHB}
C {lab_pin.sym} 720 -130 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 720 -160 0 1 {name=l12 lab=VDD}
T {data inverter on VDDP, wells on VDD} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 40 0 0 {name=MDP l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l13 lab=VDDP}
C {lab_pin.sym} 80 40 0 0 {name=l14 lab=D}
C {lab_pin.sym} 120 70 0 1 {name=l15 lab=db}
C {lab_pin.sym} 120 40 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MDN l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l17 lab=db}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=D}
C {lab_pin.sym} 120 250 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=VSS}
T {write stacks: WEN devices 1.5/0.13 next to the bitline, since WEN's charge droops VDDP at the access edge. Data devices 2.5/0.13 cut the stack resistance, and their gates switch in the low phase, where 16 D lines flipping at once also droop VDDP} 340 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MWL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l21 lab=BL}
C {lab_pin.sym} 380 40 0 0 {name=l22 lab=WEN}
C {lab_pin.sym} 420 70 0 1 {name=l23 lab=left}
C {lab_pin.sym} 420 40 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MDL l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l25 lab=left}
C {lab_pin.sym} 380 220 0 0 {name=l26 lab=db}
C {lab_pin.sym} 420 250 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 220 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=MWR l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=l29 lab=BLB}
C {lab_pin.sym} 680 40 0 0 {name=l30 lab=WEN}
C {lab_pin.sym} 720 70 0 1 {name=l31 lab=right}
C {lab_pin.sym} 720 40 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=MDR l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l33 lab=right}
C {lab_pin.sym} 680 220 0 0 {name=l34 lab=D}
C {lab_pin.sym} 720 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 720 220 0 1 {name=l36 lab=VSS}
T {bitline keepers 0.5/0.13, cross-coupled, hold the undriven bitline against the written cell's low node. Sources on VDDP, so asleep they let the bitlines settle low} 1000 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 40 0 0 {name=MKL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l37 lab=VDDP}
C {lab_pin.sym} 980 40 0 0 {name=l38 lab=BLB}
C {lab_pin.sym} 1020 70 0 1 {name=l39 lab=BL}
C {lab_pin.sym} 1020 40 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 40 0 0 {name=MKR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 10 0 1 {name=l45 lab=VDDP}
C {lab_pin.sym} 1280 40 0 0 {name=l46 lab=BL}
C {lab_pin.sym} 1320 70 0 1 {name=l47 lab=BLB}
C {lab_pin.sym} 1320 40 0 1 {name=l48 lab=VDD}
C {iopin.sym} 0 -520 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 -500 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 -480 0 0 {name=p3 lab=PCHB}
C {ipin.sym} 0 -460 0 0 {name=p4 lab=WEN}
C {ipin.sym} 0 -440 0 0 {name=p5 lab=D}
C {iopin.sym} 200 -520 0 0 {name=p8 lab=VDD}
C {iopin.sym} 200 -500 0 0 {name=p9 lab=VDDP}
C {iopin.sym} 200 -480 0 0 {name=p10 lab=VSS}
