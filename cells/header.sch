v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {column header with charge-sharing write assist} -180 -610 0 0 0.3 0.3 {}
T {hgc = NOR(ASTON, HOLD) on VDD, high only
while awake and idle, so the header is fully on} -180 -520 0 0 0.2 0.2 {}
T {HOLD device at the VDD end with
L = 0.3 um for leakage} -180 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=MCH l=0.30u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -590 220 -610 {lab=VDD}
N 220 -560 230 -560 {lab=VDD}
N 230 -560 230 -610 {lab=VDD}
N 220 -610 230 -610 {lab=VDD}
C {lab_pin.sym} 230 -610 0 1 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 0 {name=MCA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -440 0 1 {name=l50 lab=VDD}
N 220 -530 220 -470 {lab=hn}
C {lab_wire.sym} 220 -500 0 1 {name=l45 lab=hn}
T {ASTON pull-down 0.6 um,
light load on ASTEN} 240 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MCN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -270 220 -250 {lab=VSS}
N 220 -300 230 -300 {lab=VSS}
N 230 -300 230 -250 {lab=VSS}
N 220 -250 230 -250 {lab=VSS}
C {lab_pin.sym} 230 -250 0 1 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MCS l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -270 420 -250 {lab=VSS}
N 420 -300 430 -300 {lab=VSS}
N 430 -300 430 -250 {lab=VSS}
N 420 -250 430 -250 {lab=VSS}
C {lab_pin.sym} 430 -250 0 1 {name=l57 lab=VSS}
N 220 -410 220 -380 {lab=hgc}
N 220 -380 220 -330 {lab=hgc}
N 220 -380 420 -380 {lab=hgc}
N 420 -330 420 -380 {lab=hgc}
N 420 -380 520 -380 {lab=hgc}
N 520 -380 580 -380 {lab=hgc}
C {lab_wire.sym} 500 -380 0 0 {name=l49 lab=hgc}
T {HG driver on VDDC from hgc,
HG = VDDC makes the header a
diode in a write and in sleep.
MGP is on in sleep, so
minimum L for speed} 540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 0 {name=MGP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -470 620 -500 {lab=VDDC}
C {lab_pin.sym} 620 -500 0 0 {name=l21 lab=VDDC}
C {lab_pin.sym} 620 -440 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -320 0 0 {name=MGN l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -290 620 -270 {lab=VSS}
N 620 -320 630 -320 {lab=VSS}
N 630 -320 630 -270 {lab=VSS}
N 620 -270 630 -270 {lab=VSS}
C {lab_pin.sym} 630 -270 0 1 {name=l28 lab=VSS}
N 580 -440 580 -380 {lab=hgc}
N 580 -380 580 -320 {lab=hgc}
N 620 -410 620 -380 {lab=HG}
N 620 -380 620 -350 {lab=HG}
N 620 -380 740 -380 {lab=HG}
N 740 -380 740 -560 {lab=HG}
N 740 -560 780 -560 {lab=HG}
C {lab_wire.sym} 700 -380 0 0 {name=l22 lab=HG}
T {header 1.0/0.13, read droop
well under 30 mV} 560 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=MH l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -590 820 -610 {lab=VDD}
N 820 -560 830 -560 {lab=VDD}
N 830 -560 830 -610 {lab=VDD}
N 820 -610 830 -610 {lab=VDD}
N 830 -610 1000 -610 {lab=VDD}
N 820 -530 820 -480 {lab=VDDC}
N 820 -480 820 -430 {lab=VDDC}
N 820 -480 1000 -480 {lab=VDDC}
T {share switch 2.0/0.13, off in sleep
with the share node floating up to
VDDC, so it leaks little at minimum L} 1030 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MSH l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -400 0 1 {name=l32 lab=VDD}
N 820 -370 820 -320 {lab=share}
N 820 -320 820 -250 {lab=share}
N 820 -320 960 -320 {lab=share}
N 960 -320 960 -290 {lab=share}
C {lab_wire.sym} 900 -320 0 1 {name=l31 lab=share}
T {MIM cap of 2.9 x 2.9 um (about 13 fF),
linear from 0 V and placed over the
column, unlike a MOS cap} 1030 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 -260 0 0 {name=CA model=cap_cmim w=2.9e-6 l=2.9e-6 m=1 spiceprefix=X}
T {reset to VSS only while awake and
idle, two in series, off in sleep
(measured to leak less)} 1030 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -220 0 0 {name=MRS l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -220 0 1 {name=l36 lab=VSS}
N 820 -190 820 -130 {lab=rs}
C {lab_wire.sym} 820 -160 0 1 {name=l35 lab=rs}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MRS2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -70 820 -40 {lab=VSS}
N 820 -100 830 -100 {lab=VSS}
N 830 -100 830 -40 {lab=VSS}
N 820 -40 960 -40 {lab=VSS}
N 960 -230 960 -40 {lab=VSS}
N 960 -40 1000 -40 {lab=VSS}
N 780 -400 780 -300 {lab=idle}
N 780 -300 780 -220 {lab=idle}
N 520 -380 520 -100 {lab=hgc}
N 520 -100 780 -100 {lab=hgc}
T {idle = NAND(ASTON, HOLDB) on VDD, low
only in a write, drives the share switch} -180 -60 0 0 0.2 0.2 {}
T {L = 0.3 um on always-on PMOS
for leakage} -180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MIA l=0.30u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -30 220 -50 {lab=VDD}
N 220 0 230 0 {lab=VDD}
N 230 0 230 -50 {lab=VDD}
N 220 -50 230 -50 {lab=VDD}
C {lab_pin.sym} 230 -50 0 1 {name=l5 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MIH l=0.30u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -30 420 -50 {lab=VDD}
N 420 0 430 0 {lab=VDD}
N 430 0 430 -50 {lab=VDD}
N 420 -50 430 -50 {lab=VDD}
C {lab_pin.sym} 430 -50 0 1 {name=l9 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=MNA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 140 0 1 {name=l16 lab=VSS}
N 220 170 220 230 {lab=stack}
C {lab_wire.sym} 220 200 0 1 {name=l15 lab=stack}
T {HOLDB device at the VSS end,
1.0 um stack, every um here
loads ASTEN and so VDDP} -180 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MNH l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 290 220 310 {lab=VSS}
N 220 260 230 260 {lab=VSS}
N 230 260 230 310 {lab=VSS}
N 220 310 230 310 {lab=VSS}
C {lab_pin.sym} 230 310 0 1 {name=l19 lab=VSS}
N 220 30 220 70 {lab=idle}
N 220 70 220 110 {lab=idle}
N 220 70 420 70 {lab=idle}
N 420 30 420 70 {lab=idle}
N 420 70 720 70 {lab=idle}
N 720 70 720 -300 {lab=idle}
N 720 -300 780 -300 {lab=idle}
C {lab_wire.sym} 560 70 0 0 {name=l7 lab=idle}
N 180 -440 180 -300 {lab=ASTON}
N 180 -300 180 0 {lab=ASTON}
N 180 0 180 140 {lab=ASTON}
N 40 -150 180 -150 {lab=ASTON}
N 40 -560 180 -560 {lab=HOLD}
N 100 -560 100 -200 {lab=HOLD}
N 100 -200 340 -200 {lab=HOLD}
N 340 -200 340 -300 {lab=HOLD}
N 340 -300 380 -300 {lab=HOLD}
N 40 260 180 260 {lab=HOLDB}
N 100 260 100 370 {lab=HOLDB}
N 100 370 360 370 {lab=HOLDB}
N 360 370 360 0 {lab=HOLDB}
N 360 0 380 0 {lab=HOLDB}
C {ipin.sym} 40 -150 0 0 {name=p1 lab=ASTON}
C {ipin.sym} 40 -560 0 0 {name=p2 lab=HOLD}
C {ipin.sym} 40 260 0 0 {name=p3 lab=HOLDB}
C {iopin.sym} 1000 -480 0 0 {name=p4 lab=VDDC}
C {iopin.sym} 1000 -610 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1000 -570 0 0 {name=p6 lab=VDDP}
C {iopin.sym} 1000 -40 0 0 {name=p7 lab=VSS}
