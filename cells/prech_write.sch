v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {precharge, write driver and bitline keepers of one column} 0 -480 0 0 0.3 0.3 {}
T {precharge 1.4/0.18 on VDD: asleep the bitlines sit
near 0.3 V, and at L 0.18 an off PMOS leaks about a third
as much per um as at 0.13; 1.4 um keeps the 1.0/0.13 drive
within 8% (ss, 0.90 V and tt, 1.2 V)} 600 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 1 {name=MPL l=0.18u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 -330 300 -350 {lab=VDD}
N 300 -300 290 -300 {lab=VDD}
N 290 -300 290 -350 {lab=VDD}
N 290 -350 300 -350 {lab=VDD}
C {lab_pin.sym} 290 -350 0 0 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -300 0 0 {name=MPR l=0.18u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1000 -330 1000 -350 {lab=VDD}
N 1000 -300 1010 -300 {lab=VDD}
N 1010 -300 1010 -350 {lab=VDD}
N 1000 -350 1010 -350 {lab=VDD}
C {lab_pin.sym} 1010 -350 0 1 {name=l5 lab=VDD}
T {equalizer 0.5/0.13} 720 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -200 0 1 {name=MEQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -200 0 0 {name=l12 lab=VDD}
N 340 -300 560 -300 {lab=PCHB}
N 560 -300 700 -300 {lab=PCHB}
N 700 -300 960 -300 {lab=PCHB}
N 700 -300 700 -200 {lab=PCHB}
N 700 -200 680 -200 {lab=PCHB}
N 560 -300 560 -380 {lab=PCHB}
N 560 -380 100 -380 {lab=PCHB}
T {bitline keepers 0.5/0.13, cross-coupled, hold
the undriven bitline against the written
cell's low node. Sources on VDDP, so
asleep they let the bitlines settle low} 520 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -60 0 1 {name=MKL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -60 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -60 0 0 {name=MKR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -60 0 1 {name=l48 lab=VDD}
N 420 -90 420 -120 {lab=VDDP}
N 880 -90 880 -120 {lab=VDDP}
N 420 -120 880 -120 {lab=VDDP}
C {lab_pin.sym} 420 -120 0 0 {name=l37 lab=VDDP}
N 420 -30 420 -10 {lab=BL}
N 420 -10 300 -10 {lab=BL}
N 880 -30 880 -10 {lab=BLB}
N 880 -10 1000 -10 {lab=BLB}
N 460 -60 500 -60 {lab=BLB}
N 500 -60 500 20 {lab=BLB}
N 500 20 1000 20 {lab=BLB}
N 840 -60 800 -60 {lab=BL}
N 800 -60 800 40 {lab=BL}
N 800 40 300 40 {lab=BL}
N 300 -270 300 -250 {lab=BL}
N 300 -250 300 -100 {lab=BL}
N 300 -100 300 -10 {lab=BL}
N 300 -10 300 40 {lab=BL}
N 300 40 300 130 {lab=BL}
N 300 -250 640 -250 {lab=BL}
N 640 -250 640 -230 {lab=BL}
N 300 -100 100 -100 {lab=BL}
N 1000 -270 1000 -150 {lab=BLB}
N 1000 -150 1000 -100 {lab=BLB}
N 1000 -100 1000 -10 {lab=BLB}
N 1000 -10 1000 20 {lab=BLB}
N 1000 20 1000 130 {lab=BLB}
N 640 -170 640 -150 {lab=BLB}
N 640 -150 1000 -150 {lab=BLB}
N 1000 -100 1100 -100 {lab=BLB}
T {write stacks: WEN devices 2.5/0.13 next
to the bitline, since WEN's charge droops
VDDP at the access edge. Data devices
4.0/0.13 cut the stack resistance, and
their gates switch in the low phase,
where 16 D lines flipping at once also
droop VDDP. Sized for the drawn bitline
(about 21 fF of wiring), which the
1.5/2.5 stacks left at 0.77 V at WL 50%} -30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 1 {name=MWL l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 160 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 280 0 1 {name=MDL l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 310 300 330 {lab=VSS}
N 300 280 290 280 {lab=VSS}
N 290 280 290 330 {lab=VSS}
N 290 330 300 330 {lab=VSS}
C {lab_pin.sym} 290 330 0 0 {name=l28 lab=VSS}
N 300 190 300 250 {lab=left}
C {lab_wire.sym} 300 220 0 0 {name=l23 lab=left}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 160 0 0 {name=MWR l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 160 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 280 0 0 {name=MDR l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 310 1000 330 {lab=VSS}
N 1000 280 1010 280 {lab=VSS}
N 1010 280 1010 330 {lab=VSS}
N 1000 330 1010 330 {lab=VSS}
C {lab_pin.sym} 1010 330 0 1 {name=l36 lab=VSS}
N 1000 190 1000 250 {lab=right}
C {lab_wire.sym} 1000 220 0 1 {name=l31 lab=right}
N 340 160 500 160 {lab=WEN}
N 500 160 960 160 {lab=WEN}
N 500 160 500 400 {lab=WEN}
N 500 400 100 400 {lab=WEN}
T {data inverter on VDDP, 0.5 um for
the wider data device, wells on VDD} 700 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 230 0 1 {name=MDP l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 630 200 630 180 {lab=VDDP}
C {lab_pin.sym} 630 180 0 0 {name=l13 lab=VDDP}
C {lab_pin.sym} 630 230 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 330 0 1 {name=MDN l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 630 360 630 380 {lab=VSS}
N 630 330 620 330 {lab=VSS}
N 620 330 620 380 {lab=VSS}
N 620 380 630 380 {lab=VSS}
C {lab_pin.sym} 620 380 0 0 {name=l20 lab=VSS}
N 630 260 630 280 {lab=db}
N 630 280 630 300 {lab=db}
N 630 280 340 280 {lab=db}
C {lab_wire.sym} 440 280 0 0 {name=l15 lab=db}
N 670 230 670 280 {lab=D}
N 670 280 670 330 {lab=D}
N 670 280 960 280 {lab=D}
N 670 330 670 440 {lab=D}
N 670 440 100 440 {lab=D}
C {iopin.sym} 100 -100 0 1 {name=p1 lab=BL}
C {iopin.sym} 1100 -100 0 0 {name=p2 lab=BLB}
C {ipin.sym} 100 -380 0 0 {name=p3 lab=PCHB}
C {ipin.sym} 100 400 0 0 {name=p4 lab=WEN}
C {ipin.sym} 100 440 0 0 {name=p5 lab=D}
C {iopin.sym} 1100 -480 0 0 {name=p8 lab=VDD}
C {iopin.sym} 1100 -450 0 0 {name=p9 lab=VDDP}
C {iopin.sym} 1100 -420 0 0 {name=p10 lab=VSS}
