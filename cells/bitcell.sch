v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {6T cell, pull-ups on the column supply VDDC, n-well on VDD} 0 -340 0 0 0.3 0.3 {}
T {pull-ups 0.30/0.50: the long L halves their leakage at ff, 85 C,
and the width buys read SNM back} 440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -100 0 1 {name=MPL l=0.50u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MPR l=0.50u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -100 0 1 {name=l8 lab=VDD}
N 360 -160 720 -160 {lab=VDDC}
N 420 -160 420 -130 {lab=VDDC}
N 720 -160 720 -130 {lab=VDDC}
T {pull-downs 0.25/0.13: NMOS leaks least at minimum L,
and wider than 0.25 um costs leakage for little SNM} 440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 100 0 1 {name=MNL l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNR l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 160 730 160 {lab=VSS}
N 420 130 420 160 {lab=VSS}
N 720 130 720 160 {lab=VSS}
N 420 100 410 100 {lab=VSS}
N 410 100 410 160 {lab=VSS}
N 720 100 730 100 {lab=VSS}
N 730 100 730 160 {lab=VSS}
N 420 -70 420 70 {lab=q}
N 720 -70 720 70 {lab=qb}
N 460 -100 460 100 {lab=qb}
N 680 -100 680 100 {lab=q}
N 420 -20 680 -20 {lab=q}
N 720 20 460 20 {lab=qb}
T {pass gates 0.20/0.13: weaker and
less leaky than 0.15 um (narrow-width
effect), with smaller mismatch} 100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=MGL l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -50 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -10 0 1 {name=MGR l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -10 0 0 {name=l24 lab=VSS}
N 120 -20 420 -20 {lab=q}
C {lab_wire.sym} 300 -20 0 0 {name=l2 lab=q}
N 1020 20 720 20 {lab=qb}
C {lab_wire.sym} 840 20 0 1 {name=l3 lab=qb}
N 120 -220 120 -80 {lab=BL}
N 1020 -220 1020 -40 {lab=BLB}
N 40 260 1060 260 {lab=WL}
N 80 260 80 -50 {lab=WL}
N 1060 260 1060 -10 {lab=WL}
C {iopin.sym} 120 -220 0 1 {name=p1 lab=BL}
C {iopin.sym} 1020 -220 0 0 {name=p2 lab=BLB}
C {ipin.sym} 40 260 0 0 {name=p3 lab=WL}
C {iopin.sym} 360 -160 0 1 {name=p4 lab=VDDC}
C {iopin.sym} 360 -200 0 1 {name=p5 lab=VDD}
C {iopin.sym} 360 160 0 1 {name=p6 lab=VSS}
