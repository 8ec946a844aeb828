v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {latch-type sense amplifier, output latch on VDD and Q shifter to VDDL} -100 -680 0 0 0.3 0.3 {}
N -100 -560 1320 -560 {lab=HOLD}
N -100 -560 -100 -240 {lab=HOLD}
N -100 -240 80 -240 {lab=HOLD}
N 1320 -560 1320 -240 {lab=HOLD}
N 1320 -240 1200 -240 {lab=HOLD}
N 0 -520 1280 -520 {lab=SAE}
N 0 -520 0 -360 {lab=SAE}
N 0 -360 80 -360 {lab=SAE}
N 1280 -520 1280 -360 {lab=SAE}
N 1280 -360 1200 -360 {lab=SAE}
N 100 -480 220 -480 {lab=HOLDB}
N 220 -480 1060 -480 {lab=HOLDB}
N 220 -480 220 -60 {lab=HOLDB}
N 1060 -480 1060 -60 {lab=HOLDB}
T {isolation 1.0/0.13 on SAE, and in series the HOLD pair 2.0/0.13,
off in sleep and wide so it adds little to the follow} 300 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -360 2 1 {name=MIL l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -360 0 1 {name=l4 lab=VDD}
N 120 -430 120 -390 {lab=BL}
N 120 -330 120 -270 {lab=il}
C {lab_wire.sym} 120 -300 0 1 {name=l1 lab=il}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -240 2 1 {name=MILH l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -240 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -360 2 0 {name=MIR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -360 0 0 {name=l8 lab=VDD}
N 1160 -430 1160 -390 {lab=BLB}
N 1160 -330 1160 -270 {lab=ir}
C {lab_wire.sym} 1160 -300 0 0 {name=l5 lab=ir}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -240 2 0 {name=MIRH l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -240 0 0 {name=l16 lab=VDD}
T {latch held at VDDP while HOLD is high, so it
wakes with VDDP and never floats, 0.2/0.13} 300 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=MRL l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -60 0 1 {name=l40 lab=VDD}
N 260 -90 260 -130 {lab=VDDP}
N 260 -30 260 0 {lab=sl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -60 0 1 {name=MRR l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -60 0 0 {name=l44 lab=VDD}
N 1020 -90 1020 -130 {lab=VDDP}
N 1020 -30 1020 40 {lab=slb}
N 260 -130 440 -130 {lab=VDDP}
N 440 -130 640 -130 {lab=VDDP}
N 640 -130 840 -130 {lab=VDDP}
N 840 -130 1020 -130 {lab=VDDP}
N 640 -130 640 -150 {lab=VDDP}
C {lab_pin.sym} 640 -150 0 1 {name=l17 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -60 0 1 {name=MLPL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -60 0 0 {name=l20 lab=VDD}
N 440 -90 440 -130 {lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -60 0 0 {name=MLPR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -60 0 1 {name=l24 lab=VDD}
N 840 -90 840 -130 {lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 1 {name=MLNL l=0.2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 100 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 100 0 0 {name=MLNR l=0.2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 100 0 1 {name=l32 lab=VSS}
N 440 -30 440 0 {lab=sl}
N 440 0 440 70 {lab=sl}
N 840 -30 840 40 {lab=slb}
N 840 40 840 70 {lab=slb}
N 480 -60 480 40 {lab=slb}
N 480 40 480 100 {lab=slb}
N 800 -60 800 0 {lab=sl}
N 800 0 800 100 {lab=sl}
N 440 0 800 0 {lab=sl}
N 840 40 480 40 {lab=slb}
N 120 -210 120 0 {lab=sl}
N 120 0 260 0 {lab=sl}
N 260 0 440 0 {lab=sl}
N 1160 -210 1160 40 {lab=slb}
N 1160 40 1020 40 {lab=slb}
N 1020 40 840 40 {lab=slb}
C {lab_wire.sym} 350 0 0 0 {name=l19 lab=sl}
C {lab_wire.sym} 930 40 0 1 {name=l23 lab=slb}
N 440 130 440 160 {lab=tail}
N 840 130 840 160 {lab=tail}
N 440 160 640 160 {lab=tail}
N 640 160 840 160 {lab=tail}
C {lab_wire.sym} 540 160 0 0 {name=l27 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 190 0 0 {name=MT l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 190 0 0 {name=l34 lab=SAE}
N 640 220 640 240 {lab=VSS}
N 640 190 650 190 {lab=VSS}
N 650 190 650 240 {lab=VSS}
N 640 240 650 240 {lab=VSS}
C {lab_pin.sym} 650 240 0 1 {name=l35 lab=VSS}
T {latch on VDDP, wells on VDD,
input pair 1.6/0.2 sized for offset} 340 280 0 0 0.2 0.2 {}
T {output inverters on VDDP, low until the latch
resolves, PMOS 1.6 to drive zero and one
over their drawn wiring} 340 400 0 0 0.2 0.2 {}
N 120 0 120 360 {lab=sl}
N 120 360 120 480 {lab=sl}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 360 0 0 {name=MOPL l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 360 0 1 {name=l48 lab=VDD}
N 160 330 160 310 {lab=VDDP}
C {lab_pin.sym} 160 310 0 1 {name=l45 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 480 0 0 {name=MONL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 160 510 160 530 {lab=VSS}
N 160 480 170 480 {lab=VSS}
N 170 480 170 530 {lab=VSS}
N 160 530 170 530 {lab=VSS}
C {lab_pin.sym} 170 530 0 1 {name=l55 lab=VSS}
N 160 390 160 420 {lab=zero}
N 160 420 160 450 {lab=zero}
N 160 420 300 420 {lab=zero}
C {lab_wire.sym} 240 420 0 0 {name=l47 lab=zero}
N 1160 40 1160 360 {lab=slb}
N 1160 360 1160 480 {lab=slb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 360 0 1 {name=MOPR l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 360 0 0 {name=l52 lab=VDD}
N 1120 330 1120 310 {lab=VDDP}
C {lab_pin.sym} 1120 310 0 0 {name=l49 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 480 0 1 {name=MONR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 510 1120 530 {lab=VSS}
N 1120 480 1110 480 {lab=VSS}
N 1110 480 1110 530 {lab=VSS}
N 1120 530 1110 530 {lab=VSS}
C {lab_pin.sym} 1110 530 0 0 {name=l59 lab=VSS}
N 1120 390 1120 420 {lab=one}
N 1120 420 1120 450 {lab=one}
N 1120 420 980 420 {lab=one}
C {lab_wire.sym} 1040 420 0 1 {name=l51 lab=one}
T {output latch on always-on VDD, weak keepers
at L = 0.3 um, off the Q path} 340 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 640 0 1 {name=MKPL l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 610 520 590 {lab=VDD}
N 520 640 510 640 {lab=VDD}
N 510 640 510 590 {lab=VDD}
N 510 590 520 590 {lab=VDD}
C {lab_pin.sym} 510 590 0 0 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 640 0 0 {name=MKPR l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 760 610 760 590 {lab=VDD}
N 760 640 770 640 {lab=VDD}
N 770 640 770 590 {lab=VDD}
N 760 590 770 590 {lab=VDD}
N 520 590 640 590 {lab=VDD}
N 640 590 760 590 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 800 0 1 {name=MKNL l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 830 520 850 {lab=VSS}
N 520 800 510 800 {lab=VSS}
N 510 800 510 850 {lab=VSS}
N 510 850 520 850 {lab=VSS}
C {lab_pin.sym} 510 850 0 0 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 800 0 0 {name=MKNR l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 830 760 850 {lab=VSS}
N 760 800 770 800 {lab=VSS}
N 770 800 770 850 {lab=VSS}
N 760 850 770 850 {lab=VSS}
C {lab_pin.sym} 770 850 0 1 {name=l75 lab=VSS}
N 520 670 520 700 {lab=ql}
N 520 700 520 770 {lab=ql}
N 760 670 760 740 {lab=qlb}
N 760 740 760 770 {lab=qlb}
N 560 640 560 740 {lab=qlb}
N 560 740 560 800 {lab=qlb}
N 720 640 720 700 {lab=ql}
N 720 700 720 800 {lab=ql}
N 520 700 720 700 {lab=ql}
N 760 740 560 740 {lab=qlb}
T {latch set devices 0.6/0.13 on zero and one over one
SAE foot 1.0/0.13, so the latch holds whatever VDDP does} -70 775 0 0 0.2 0.2 {}
N 300 420 300 800 {lab=zero}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MSZ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 800 0 1 {name=l80 lab=VSS}
N 340 770 340 700 {lab=ql}
N 340 700 520 700 {lab=ql}
C {lab_wire.sym} 430 700 0 0 {name=l63 lab=ql}
N 980 420 980 800 {lab=one}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 1 {name=MSO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 800 0 0 {name=l84 lab=VSS}
N 940 770 940 740 {lab=qlb}
N 940 740 760 740 {lab=qlb}
C {lab_wire.sym} 850 740 0 1 {name=l67 lab=qlb}
N 340 830 340 880 {lab=setl}
N 940 830 940 880 {lab=setl}
N 340 880 640 880 {lab=setl}
N 640 880 940 880 {lab=setl}
C {lab_wire.sym} 490 880 0 0 {name=l79 lab=setl}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 910 0 0 {name=MEL l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 910 0 0 {name=l86 lab=SAE}
N 640 940 640 960 {lab=VSS}
N 640 910 650 910 {lab=VSS}
N 650 910 650 960 {lab=VSS}
N 640 960 650 960 {lab=VSS}
C {lab_pin.sym} 650 960 0 1 {name=l87 lab=VSS}
T {shifter to VDDL, PMOS 0.7/0.3 raises na over its drawn wiring,
and still loses to the set devices at VDD 0.9 V against VDDL 1.32 V
(1.0/0.3 no longer does at ss); the static NMOS 0.5/0.13 restore Q
from the latch after VDDL returns; with 0.3 um static NMOS and
1.5 um set devices one mismatch sample of 30 kept Q from flipping
(sense bench, ss, 0.90 V)} -120 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1080 0 1 {name=MSPB l=0.3u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 430 1050 430 1030 {lab=VDDL}
N 430 1080 420 1080 {lab=VDDL}
N 420 1080 420 1030 {lab=VDDL}
N 420 1030 430 1030 {lab=VDDL}
C {lab_pin.sym} 420 1030 0 0 {name=l105 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 1080 0 0 {name=MSPA l=0.3u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 850 1050 850 1030 {lab=VDDL}
N 850 1080 860 1080 {lab=VDDL}
N 860 1080 860 1030 {lab=VDDL}
N 850 1030 860 1030 {lab=VDDL}
N 430 1030 640 1030 {lab=VDDL}
N 640 1030 850 1030 {lab=VDDL}
N 470 1080 470 1130 {lab=na}
N 470 1130 850 1130 {lab=na}
N 810 1080 810 1150 {lab=nb}
N 810 1150 430 1150 {lab=nb}
N 430 1110 430 1150 {lab=nb}
N 430 1150 430 1200 {lab=nb}
N 850 1110 850 1130 {lab=na}
N 850 1130 850 1200 {lab=na}
T {shifter set devices 2.0/0.13 take Q straight from the SA over one
SAE foot 3.5/0.13, strong enough for VDD 0.9 V against VDDL 1.32 V
and the 0.7/0.3 shifter PMOS} -130 1265 0 0 0.2 0.2 {}
N 300 800 300 1280 {lab=zero}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1280 0 0 {name=MFB l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1280 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1280 0 1 {name=MSNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1280 0 1 {name=l114 lab=qlb}
N 520 1310 520 1330 {lab=VSS}
N 520 1280 510 1280 {lab=VSS}
N 510 1280 510 1330 {lab=VSS}
N 510 1330 520 1330 {lab=VSS}
C {lab_pin.sym} 510 1330 0 0 {name=l115 lab=VSS}
N 340 1250 340 1200 {lab=nb}
N 520 1250 520 1200 {lab=nb}
N 340 1200 430 1200 {lab=nb}
N 430 1200 520 1200 {lab=nb}
C {lab_wire.sym} 385 1200 0 0 {name=l93 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1280 0 0 {name=MSNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1280 0 0 {name=l110 lab=ql}
N 760 1310 760 1330 {lab=VSS}
N 760 1280 770 1280 {lab=VSS}
N 770 1280 770 1330 {lab=VSS}
N 760 1330 770 1330 {lab=VSS}
C {lab_pin.sym} 770 1330 0 1 {name=l111 lab=VSS}
N 980 800 980 1280 {lab=one}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1280 0 1 {name=MFA l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1280 0 0 {name=l92 lab=VSS}
N 760 1250 760 1200 {lab=na}
N 940 1250 940 1200 {lab=na}
N 760 1200 850 1200 {lab=na}
N 850 1200 940 1200 {lab=na}
C {lab_wire.sym} 895 1200 0 1 {name=l89 lab=na}
N 340 1310 340 1360 {lab=sets}
N 940 1310 940 1360 {lab=sets}
N 340 1360 640 1360 {lab=sets}
N 640 1360 940 1360 {lab=sets}
C {lab_wire.sym} 490 1360 0 0 {name=l91 lab=sets}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1390 0 0 {name=MES l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1390 0 0 {name=l98 lab=SAE}
N 640 1420 640 1440 {lab=VSS}
N 640 1390 650 1390 {lab=VSS}
N 650 1390 650 1440 {lab=VSS}
N 640 1440 650 1440 {lab=VSS}
C {lab_pin.sym} 650 1440 0 1 {name=l99 lab=VSS}
T {Q driver on VDDL, 0.8/0.2 and 0.8/0.13,
small for sleep leakage on VDDL} 1020 1000 0 0 0.2 0.2 {}
N 940 1200 1140 1200 {lab=na}
N 1140 1140 1140 1200 {lab=na}
N 1140 1200 1140 1260 {lab=na}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1140 0 0 {name=MQP l=0.2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1180 1110 1180 1090 {lab=VDDL}
N 1180 1140 1190 1140 {lab=VDDL}
N 1190 1140 1190 1090 {lab=VDDL}
N 1180 1090 1190 1090 {lab=VDDL}
C {lab_pin.sym} 1190 1090 0 1 {name=l117 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1260 0 0 {name=MQN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 1290 1180 1310 {lab=VSS}
N 1180 1260 1190 1260 {lab=VSS}
N 1190 1260 1190 1310 {lab=VSS}
N 1180 1310 1190 1310 {lab=VSS}
C {lab_pin.sym} 1190 1310 0 1 {name=l123 lab=VSS}
N 1180 1170 1180 1200 {lab=Q}
N 1180 1200 1180 1230 {lab=Q}
N 1180 1200 1300 1200 {lab=Q}
T {inner nodes restored with the bitlines while PCHB is low,
so each read starts from sl = slb whatever the last access left, 0.5/0.13} 1500 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -340 0 0 {name=MPSL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -370 0 1 {name=l101 lab=VDDP}
C {lab_pin.sym} 1580 -310 0 1 {name=l102 lab=sl}
C {lab_pin.sym} 1540 -340 0 0 {name=l103 lab=PCHB}
C {lab_pin.sym} 1580 -340 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -340 0 0 {name=MPSR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -370 0 1 {name=l105 lab=VDDP}
C {lab_pin.sym} 1780 -310 0 1 {name=l106 lab=slb}
C {lab_pin.sym} 1740 -340 0 0 {name=l107 lab=PCHB}
C {lab_pin.sym} 1780 -340 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -200 0 0 {name=MEQS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -230 0 1 {name=l109 lab=sl}
C {lab_pin.sym} 1680 -170 0 1 {name=l110 lab=slb}
C {lab_pin.sym} 1640 -200 0 0 {name=l111 lab=PCHB}
C {lab_pin.sym} 1680 -200 0 1 {name=l112 lab=VDD}
C {iopin.sym} 120 -430 0 1 {name=p1 lab=BL}
C {iopin.sym} 1160 -430 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 -520 0 0 {name=p3 lab=SAE}
C {ipin.sym} 1500 -520 0 0 {name=p11 lab=PCHB}
C {ipin.sym} -100 -560 0 0 {name=p4 lab=HOLD}
C {ipin.sym} 100 -480 0 0 {name=p5 lab=HOLDB}
C {opin.sym} 1300 1200 0 0 {name=p6 lab=Q}
C {iopin.sym} 1400 -620 0 0 {name=p7 lab=VDD}
C {iopin.sym} 1400 -590 0 0 {name=p8 lab=VDDP}
C {iopin.sym} 1400 -560 0 0 {name=p9 lab=VDDL}
C {iopin.sym} 1400 -530 0 0 {name=p10 lab=VSS}
