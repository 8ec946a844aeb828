v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {latch-type sense amplifier, output latch on VDD and Q shifter to VDDL} 0 -420 0 0 0.3 0.3 {}
T {isolation 0.5/0.13, the latch nodes follow the bitlines while SAE is low} 40 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -160 0 0 {name=MIL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -190 0 1 {name=l1 lab=BL}
C {lab_pin.sym} 80 -160 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 120 -130 0 1 {name=l3 lab=sl}
C {lab_pin.sym} 120 -160 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=MIR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l5 lab=BLB}
C {lab_pin.sym} 380 -160 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 420 -130 0 1 {name=l7 lab=slb}
C {lab_pin.sym} 420 -160 0 1 {name=l8 lab=VDD}
T {latch on VDDP, wells on VDD} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 40 0 0 {name=MLPL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 80 40 0 0 {name=l10 lab=slb}
C {lab_pin.sym} 120 70 0 1 {name=l11 lab=sl}
C {lab_pin.sym} 120 40 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 40 0 0 {name=MLPR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l13 lab=VDDP}
C {lab_pin.sym} 380 40 0 0 {name=l14 lab=sl}
C {lab_pin.sym} 420 70 0 1 {name=l15 lab=slb}
C {lab_pin.sym} 420 40 0 1 {name=l16 lab=VDD}
T {input pair 1.0/0.15, sized for offset} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MLNL l=0.15u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l17 lab=sl}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=slb}
C {lab_pin.sym} 120 250 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MLNR l=0.15u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l21 lab=slb}
C {lab_pin.sym} 380 220 0 0 {name=l22 lab=sl}
C {lab_pin.sym} 420 250 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 420 220 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=MT l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 230 400 0 0 {name=l26 lab=SAE}
C {lab_pin.sym} 270 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 270 400 0 1 {name=l28 lab=VSS}
T {output inverters on VDDP, low until the latch resolves} 640 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=MOPL l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l29 lab=VDDP}
C {lab_pin.sym} 680 -160 0 0 {name=l30 lab=sl}
C {lab_pin.sym} 720 -130 0 1 {name=l31 lab=zero}
C {lab_pin.sym} 720 -160 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=MONL l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=l33 lab=zero}
C {lab_pin.sym} 680 40 0 0 {name=l34 lab=sl}
C {lab_pin.sym} 720 70 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 720 40 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=MOPR l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=l37 lab=VDDP}
C {lab_pin.sym} 980 -160 0 0 {name=l38 lab=slb}
C {lab_pin.sym} 1020 -130 0 1 {name=l39 lab=one}
C {lab_pin.sym} 1020 -160 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=MONR l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l41 lab=one}
C {lab_pin.sym} 980 40 0 0 {name=l42 lab=slb}
C {lab_pin.sym} 1020 70 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 40 0 1 {name=l44 lab=VSS}
T {output latch on always-on VDD, weak keepers at L = 0.3 um} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 220 0 0 {name=MKPL l=0.30u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 680 220 0 0 {name=l46 lab=qlb}
C {lab_pin.sym} 720 250 0 1 {name=l47 lab=ql}
C {lab_pin.sym} 720 220 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MKNL l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l49 lab=ql}
C {lab_pin.sym} 680 400 0 0 {name=l50 lab=qlb}
C {lab_pin.sym} 720 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 220 0 0 {name=MKPR l=0.30u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 980 220 0 0 {name=l54 lab=ql}
C {lab_pin.sym} 1020 250 0 1 {name=l55 lab=qlb}
C {lab_pin.sym} 1020 220 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MKNR l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l57 lab=qlb}
C {lab_pin.sym} 980 400 0 0 {name=l58 lab=ql}
C {lab_pin.sym} 1020 430 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l60 lab=VSS}
T {load stacks 0.6/0.13, SAE at the VSS end, so the latch holds whatever VDDP does} 640 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 580 0 0 {name=MSZ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 550 0 1 {name=l61 lab=ql}
C {lab_pin.sym} 680 580 0 0 {name=l62 lab=zero}
C {lab_pin.sym} 720 610 0 1 {name=l63 lab=setz}
C {lab_pin.sym} 720 580 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 760 0 0 {name=MEZ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 730 0 1 {name=l65 lab=setz}
C {lab_pin.sym} 680 760 0 0 {name=l66 lab=SAE}
C {lab_pin.sym} 720 790 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 720 760 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 580 0 0 {name=MSO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 550 0 1 {name=l69 lab=qlb}
C {lab_pin.sym} 980 580 0 0 {name=l70 lab=one}
C {lab_pin.sym} 1020 610 0 1 {name=l71 lab=seto}
C {lab_pin.sym} 1020 580 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 760 0 0 {name=MEO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 730 0 1 {name=l73 lab=seto}
C {lab_pin.sym} 980 760 0 0 {name=l74 lab=SAE}
C {lab_pin.sym} 1020 790 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 760 0 1 {name=l76 lab=VSS}
T {cross-coupled shifter to VDDL, NMOS strong enough for VDD 0.9 V against VDDL 1.32 V} 1240 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -160 0 0 {name=MSPA l=0.30u w=0.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -190 0 1 {name=l77 lab=VDDL}
C {lab_pin.sym} 1280 -160 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 1320 -130 0 1 {name=l79 lab=na}
C {lab_pin.sym} 1320 -160 0 1 {name=l80 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -160 0 0 {name=MSPB l=0.30u w=0.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -190 0 1 {name=l81 lab=VDDL}
C {lab_pin.sym} 1580 -160 0 0 {name=l82 lab=na}
C {lab_pin.sym} 1620 -130 0 1 {name=l83 lab=nb}
C {lab_pin.sym} 1620 -160 0 1 {name=l84 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=MSNA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 10 0 1 {name=l85 lab=na}
C {lab_pin.sym} 1280 40 0 0 {name=l86 lab=ql}
C {lab_pin.sym} 1320 70 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1320 40 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 40 0 0 {name=MSNB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 10 0 1 {name=l89 lab=nb}
C {lab_pin.sym} 1580 40 0 0 {name=l90 lab=qlb}
C {lab_pin.sym} 1620 70 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1620 40 0 1 {name=l92 lab=VSS}
T {Q driver on VDDL, PMOS at L = 0.2 um for sleep leakage} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=MQP l=0.20u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l93 lab=VDDL}
C {lab_pin.sym} 1280 220 0 0 {name=l94 lab=na}
C {lab_pin.sym} 1320 250 0 1 {name=l95 lab=Q}
C {lab_pin.sym} 1320 220 0 1 {name=l96 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MQN l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l97 lab=Q}
C {lab_pin.sym} 1280 400 0 0 {name=l98 lab=na}
C {lab_pin.sym} 1320 430 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l100 lab=VSS}
C {iopin.sym} 0 -520 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 -500 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 -480 0 0 {name=p3 lab=SAE}
C {opin.sym} 0 -460 0 0 {name=p4 lab=Q}
C {iopin.sym} 200 -520 0 0 {name=p5 lab=VDD}
C {iopin.sym} 200 -500 0 0 {name=p6 lab=VDDP}
C {iopin.sym} 200 -480 0 0 {name=p7 lab=VDDL}
C {iopin.sym} 200 -460 0 0 {name=p8 lab=VSS}
