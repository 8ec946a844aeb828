v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {6T cell, pull-ups on the column supply VDDC, n-well on VDD} 0 -320 0 0 0.3 0.3 {}
T {pull-ups 0.30/0.50: the long L halves their leakage at ff, 85 C, and the width buys read SNM back} 0 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -160 0 0 {name=MPL l=0.50u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -190 0 1 {name=l1 lab=VDDC}
C {lab_pin.sym} 80 -160 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 120 -130 0 1 {name=l3 lab=q}
C {lab_pin.sym} 120 -160 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=MPR l=0.50u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l5 lab=VDDC}
C {lab_pin.sym} 380 -160 0 0 {name=l6 lab=q}
C {lab_pin.sym} 420 -130 0 1 {name=l7 lab=qb}
C {lab_pin.sym} 420 -160 0 1 {name=l8 lab=VDD}
T {pull-downs 0.25/0.13: NMOS leaks least at minimum L, and wider than 0.25 um costs leakage for little SNM} 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=MNL l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l9 lab=q}
C {lab_pin.sym} 80 40 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 120 70 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 40 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MNR l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l13 lab=qb}
C {lab_pin.sym} 380 40 0 0 {name=l14 lab=q}
C {lab_pin.sym} 420 70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 40 0 1 {name=l16 lab=VSS}
T {pass gates 0.20/0.13: weaker and less leaky than 0.15 um (narrow-width effect), with smaller mismatch} 160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MGL l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l17 lab=BL}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 120 250 0 1 {name=l19 lab=q}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MGR l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 380 220 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 420 250 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 420 220 0 1 {name=l24 lab=VSS}
C {iopin.sym} 0 -420 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 -400 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 -380 0 0 {name=p3 lab=WL}
C {iopin.sym} 0 -360 0 0 {name=p4 lab=VDDC}
C {iopin.sym} 0 -340 0 0 {name=p5 lab=VDD}
C {iopin.sym} 200 -420 0 0 {name=p6 lab=VSS}
