v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {column header with charge-sharing write assist} 0 -420 0 0 0.3 0.3 {}
T {header 1.0/0.13, read droop well under 30 mV} 40 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -160 0 0 {name=MH l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -190 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -160 0 0 {name=l2 lab=HG}
C {lab_pin.sym} 120 -130 0 1 {name=l3 lab=VDDC}
C {lab_pin.sym} 120 -160 0 1 {name=l4 lab=VDD}
T {idle = NAND(ASTON, HOLDB) on VDD, low only in a write, drives the share switch} 340 -240 0 0 0.2 0.2 {}
T {L = 0.3 um on always-on PMOS for leakage} 340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=MIA l=0.30u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -160 0 0 {name=l6 lab=ASTON}
C {lab_pin.sym} 420 -130 0 1 {name=l7 lab=idle}
C {lab_pin.sym} 420 -160 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=MIH l=0.30u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 680 -160 0 0 {name=l10 lab=HOLDB}
C {lab_pin.sym} 720 -130 0 1 {name=l11 lab=idle}
C {lab_pin.sym} 720 -160 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MNA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l13 lab=idle}
C {lab_pin.sym} 380 40 0 0 {name=l14 lab=ASTON}
C {lab_pin.sym} 420 70 0 1 {name=l15 lab=stack}
C {lab_pin.sym} 420 40 0 1 {name=l16 lab=VSS}
T {HOLDB device at the VSS end, 1.0 um stack, every um here loads ASTEN and so VDDP} 640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=MNH l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=l17 lab=stack}
C {lab_pin.sym} 680 40 0 0 {name=l18 lab=HOLDB}
C {lab_pin.sym} 720 70 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 720 40 0 1 {name=l20 lab=VSS}
T {HG driver on VDDC from hgc, HG = VDDC makes the header a diode in a write and in sleep. MGP is on in sleep, so minimum L for speed} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 240 0 0 {name=MGP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l21 lab=VDDC}
C {lab_pin.sym} 80 240 0 0 {name=l22 lab=hgc}
C {lab_pin.sym} 120 270 0 1 {name=l23 lab=HG}
C {lab_pin.sym} 120 240 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=MGN l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l25 lab=HG}
C {lab_pin.sym} 80 420 0 0 {name=l26 lab=hgc}
C {lab_pin.sym} 120 450 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 120 420 0 1 {name=l28 lab=VSS}
T {share switch 2.0/0.13, off in sleep with the share node floating up to VDDC, so it leaks little at minimum L} 340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=MSH l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l29 lab=VDDC}
C {lab_pin.sym} 380 240 0 0 {name=l30 lab=idle}
C {lab_pin.sym} 420 270 0 1 {name=l31 lab=share}
C {lab_pin.sym} 420 240 0 1 {name=l32 lab=VDD}
T {reset to VSS only while awake and idle, two in series, off in sleep (measured to leak less)} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MRS l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l33 lab=share}
C {lab_pin.sym} 380 420 0 0 {name=l34 lab=idle}
C {lab_pin.sym} 420 450 0 1 {name=l35 lab=rs}
C {lab_pin.sym} 420 420 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=MRS2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l39 lab=rs}
C {lab_pin.sym} 380 560 0 0 {name=l40 lab=hgc}
C {lab_pin.sym} 420 590 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 420 560 0 1 {name=l42 lab=VSS}
T {MIM cap of 2.9 x 2.9 um (about 13 fF), linear from 0 V and placed over the column, unlike a MOS cap} 640 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=CA model=cap_cmim w=2.9e-6 l=2.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 1 {name=l37 lab=share}
C {lab_pin.sym} 700 330 0 1 {name=l38 lab=VSS}
T {hgc = NOR(ASTON, HOLD) on VDD, high only while awake and idle, so the header is fully on} 1000 -240 0 0 0.2 0.2 {}
T {HOLD device at the VDD end with L = 0.3 um for leakage} 1000 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=MCH l=0.30u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 980 -160 0 0 {name=l44 lab=HOLD}
C {lab_pin.sym} 1020 -130 0 1 {name=l45 lab=hn}
C {lab_pin.sym} 1020 -160 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -160 0 0 {name=MCA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -190 0 1 {name=l47 lab=hn}
C {lab_pin.sym} 1280 -160 0 0 {name=l48 lab=ASTON}
C {lab_pin.sym} 1320 -130 0 1 {name=l49 lab=hgc}
C {lab_pin.sym} 1320 -160 0 1 {name=l50 lab=VDD}
T {ASTON pull-down 0.6 um, light load on ASTEN} 1000 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=MCN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l51 lab=hgc}
C {lab_pin.sym} 980 40 0 0 {name=l52 lab=ASTON}
C {lab_pin.sym} 1020 70 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1020 40 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=MCS l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 10 0 1 {name=l55 lab=hgc}
C {lab_pin.sym} 1280 40 0 0 {name=l56 lab=HOLD}
C {lab_pin.sym} 1320 70 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1320 40 0 1 {name=l58 lab=VSS}
C {ipin.sym} 0 -520 0 0 {name=p1 lab=ASTON}
C {ipin.sym} 0 -500 0 0 {name=p2 lab=HOLD}
C {ipin.sym} 0 -480 0 0 {name=p3 lab=HOLDB}
C {iopin.sym} 0 -460 0 0 {name=p4 lab=VDDC}
C {iopin.sym} 0 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} 200 -520 0 0 {name=p6 lab=VDDP}
C {iopin.sym} 200 -500 0 0 {name=p7 lab=VSS}
