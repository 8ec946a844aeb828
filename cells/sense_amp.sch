v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {latch-type sense amplifier, output latch on VDD and Q shifter to VDDL} 0 -420 0 0 0.3 0.3 {}
T {isolation 1.0/0.13 on SAE, and in series the HOLD pair 2.0/0.13, off in sleep and wide so it adds little to the follow} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -220 0 0 {name=MIL l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -250 0 1 {name=l1 lab=il}
C {lab_pin.sym} 40 -220 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 80 -190 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 80 -220 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -220 0 0 {name=MIR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -250 0 1 {name=l5 lab=ir}
C {lab_pin.sym} 340 -220 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 380 -190 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 380 -220 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -40 0 0 {name=MILH l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -70 0 1 {name=l9 lab=sl}
C {lab_pin.sym} 40 -40 0 0 {name=l10 lab=HOLD}
C {lab_pin.sym} 80 -10 0 1 {name=l11 lab=il}
C {lab_pin.sym} 80 -40 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -40 0 0 {name=MIRH l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -70 0 1 {name=l13 lab=slb}
C {lab_pin.sym} 340 -40 0 0 {name=l14 lab=HOLD}
C {lab_pin.sym} 380 -10 0 1 {name=l15 lab=ir}
C {lab_pin.sym} 380 -40 0 1 {name=l16 lab=VDD}
T {latch on VDDP, wells on VDD, input pair 1.6/0.2 sized for offset} 800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -220 0 0 {name=MLPL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -250 0 1 {name=l17 lab=VDDP}
C {lab_pin.sym} 840 -220 0 0 {name=l18 lab=slb}
C {lab_pin.sym} 880 -190 0 1 {name=l19 lab=sl}
C {lab_pin.sym} 880 -220 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -220 0 0 {name=MLPR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -250 0 1 {name=l21 lab=VDDP}
C {lab_pin.sym} 1140 -220 0 0 {name=l22 lab=sl}
C {lab_pin.sym} 1180 -190 0 1 {name=l23 lab=slb}
C {lab_pin.sym} 1180 -220 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -40 0 0 {name=MLNL l=0.2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -70 0 1 {name=l25 lab=sl}
C {lab_pin.sym} 840 -40 0 0 {name=l26 lab=slb}
C {lab_pin.sym} 880 -10 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 880 -40 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -40 0 0 {name=MLNR l=0.2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -70 0 1 {name=l29 lab=slb}
C {lab_pin.sym} 1140 -40 0 0 {name=l30 lab=sl}
C {lab_pin.sym} 1180 -10 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1180 -40 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 140 0 0 {name=MT l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 110 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 840 140 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 880 170 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 880 140 0 1 {name=l36 lab=VSS}
T {latch held at VDDP while HOLD is high, so it wakes with VDDP and never floats, 0.2/0.13} 2400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -220 0 0 {name=MRL l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -250 0 1 {name=l37 lab=VDDP}
C {lab_pin.sym} 2440 -220 0 0 {name=l38 lab=HOLDB}
C {lab_pin.sym} 2480 -190 0 1 {name=l39 lab=sl}
C {lab_pin.sym} 2480 -220 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -220 0 0 {name=MRR l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -250 0 1 {name=l41 lab=VDDP}
C {lab_pin.sym} 2740 -220 0 0 {name=l42 lab=HOLDB}
C {lab_pin.sym} 2780 -190 0 1 {name=l43 lab=slb}
C {lab_pin.sym} 2780 -220 0 1 {name=l44 lab=VDD}
T {output inverters on VDDP, low until the latch resolves, PMOS 0.8 for a fast rise} 1600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -220 0 0 {name=MOPL l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -250 0 1 {name=l45 lab=VDDP}
C {lab_pin.sym} 1640 -220 0 0 {name=l46 lab=sl}
C {lab_pin.sym} 1680 -190 0 1 {name=l47 lab=zero}
C {lab_pin.sym} 1680 -220 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -220 0 0 {name=MOPR l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -250 0 1 {name=l49 lab=VDDP}
C {lab_pin.sym} 1940 -220 0 0 {name=l50 lab=slb}
C {lab_pin.sym} 1980 -190 0 1 {name=l51 lab=one}
C {lab_pin.sym} 1980 -220 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -40 0 0 {name=MONL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -70 0 1 {name=l53 lab=zero}
C {lab_pin.sym} 1640 -40 0 0 {name=l54 lab=sl}
C {lab_pin.sym} 1680 -10 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1680 -40 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -40 0 0 {name=MONR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -70 0 1 {name=l57 lab=one}
C {lab_pin.sym} 1940 -40 0 0 {name=l58 lab=slb}
C {lab_pin.sym} 1980 -10 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1980 -40 0 1 {name=l60 lab=VSS}
T {output latch on always-on VDD, weak keepers at L = 0.3 um, off the Q path} 0 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 580 0 0 {name=MKPL l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 550 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 40 580 0 0 {name=l62 lab=qlb}
C {lab_pin.sym} 80 610 0 1 {name=l63 lab=ql}
C {lab_pin.sym} 80 580 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 580 0 0 {name=MKPR l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 340 580 0 0 {name=l66 lab=ql}
C {lab_pin.sym} 380 610 0 1 {name=l67 lab=qlb}
C {lab_pin.sym} 380 580 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 760 0 0 {name=MKNL l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 730 0 1 {name=l69 lab=ql}
C {lab_pin.sym} 40 760 0 0 {name=l70 lab=qlb}
C {lab_pin.sym} 80 790 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 80 760 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 760 0 0 {name=MKNR l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 730 0 1 {name=l73 lab=qlb}
C {lab_pin.sym} 340 760 0 0 {name=l74 lab=ql}
C {lab_pin.sym} 380 790 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 380 760 0 1 {name=l76 lab=VSS}
T {latch set devices 0.6/0.13 on zero and one over one SAE foot 1.0/0.13, so the latch holds whatever VDDP does} 800 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 580 0 0 {name=MSZ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 550 0 1 {name=l77 lab=ql}
C {lab_pin.sym} 840 580 0 0 {name=l78 lab=zero}
C {lab_pin.sym} 880 610 0 1 {name=l79 lab=setl}
C {lab_pin.sym} 880 580 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 580 0 0 {name=MSO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 550 0 1 {name=l81 lab=qlb}
C {lab_pin.sym} 1140 580 0 0 {name=l82 lab=one}
C {lab_pin.sym} 1180 610 0 1 {name=l83 lab=setl}
C {lab_pin.sym} 1180 580 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 760 0 0 {name=MEL l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 730 0 1 {name=l85 lab=setl}
C {lab_pin.sym} 840 760 0 0 {name=l86 lab=SAE}
C {lab_pin.sym} 880 790 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 880 760 0 1 {name=l88 lab=VSS}
T {shifter set devices 1.5/0.13 take Q straight from the SA over one SAE foot 2.5/0.13, strong enough for VDD 0.9 V against VDDL 1.32 V} 1600 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 580 0 0 {name=MFA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 550 0 1 {name=l89 lab=na}
C {lab_pin.sym} 1640 580 0 0 {name=l90 lab=one}
C {lab_pin.sym} 1680 610 0 1 {name=l91 lab=sets}
C {lab_pin.sym} 1680 580 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 580 0 0 {name=MFB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 550 0 1 {name=l93 lab=nb}
C {lab_pin.sym} 1940 580 0 0 {name=l94 lab=zero}
C {lab_pin.sym} 1980 610 0 1 {name=l95 lab=sets}
C {lab_pin.sym} 1980 580 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 760 0 0 {name=MES l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 730 0 1 {name=l97 lab=sets}
C {lab_pin.sym} 1640 760 0 0 {name=l98 lab=SAE}
C {lab_pin.sym} 1680 790 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1680 760 0 1 {name=l100 lab=VSS}
T {shifter to VDDL, PMOS 0.3/0.3 weak enough to lose to the set devices and to the static NMOS 0.3/0.13, which restore Q from the latch after VDDL returns, at VDD 0.9 V against VDDL 1.32 V} 0 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1380 0 0 {name=MSPA l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1350 0 1 {name=l101 lab=VDDL}
C {lab_pin.sym} 40 1380 0 0 {name=l102 lab=nb}
C {lab_pin.sym} 80 1410 0 1 {name=l103 lab=na}
C {lab_pin.sym} 80 1380 0 1 {name=l104 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1380 0 0 {name=MSPB l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1350 0 1 {name=l105 lab=VDDL}
C {lab_pin.sym} 340 1380 0 0 {name=l106 lab=na}
C {lab_pin.sym} 380 1410 0 1 {name=l107 lab=nb}
C {lab_pin.sym} 380 1380 0 1 {name=l108 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1560 0 0 {name=MSNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1530 0 1 {name=l109 lab=na}
C {lab_pin.sym} 40 1560 0 0 {name=l110 lab=ql}
C {lab_pin.sym} 80 1590 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 80 1560 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1560 0 0 {name=MSNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1530 0 1 {name=l113 lab=nb}
C {lab_pin.sym} 340 1560 0 0 {name=l114 lab=qlb}
C {lab_pin.sym} 380 1590 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 380 1560 0 1 {name=l116 lab=VSS}
T {Q driver on VDDL, 0.8/0.2 and 0.3/0.13, small for sleep leakage on VDDL} 800 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1380 0 0 {name=MQP l=0.2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1350 0 1 {name=l117 lab=VDDL}
C {lab_pin.sym} 840 1380 0 0 {name=l118 lab=na}
C {lab_pin.sym} 880 1410 0 1 {name=l119 lab=Q}
C {lab_pin.sym} 880 1380 0 1 {name=l120 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1380 0 0 {name=MQN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1350 0 1 {name=l121 lab=Q}
C {lab_pin.sym} 1140 1380 0 0 {name=l122 lab=na}
C {lab_pin.sym} 1180 1410 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1180 1380 0 1 {name=l124 lab=VSS}
C {iopin.sym} 0 -620 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 -600 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 -580 0 0 {name=p3 lab=SAE}
C {ipin.sym} 0 -560 0 0 {name=p4 lab=HOLD}
C {ipin.sym} 0 -540 0 0 {name=p5 lab=HOLDB}
C {opin.sym} 200 -620 0 0 {name=p6 lab=Q}
C {iopin.sym} 200 -600 0 0 {name=p7 lab=VDD}
C {iopin.sym} 200 -580 0 0 {name=p8 lab=VDDP}
C {iopin.sym} 200 -560 0 0 {name=p9 lab=VDDL}
C {iopin.sym} 200 -540 0 0 {name=p10 lab=VSS}
