v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {replica bitline timer for SAE} 0 -420 0 0 0.3 0.3 {}
T {precharge 1.0/0.13 on DWL, so RBL recovers as soon as the access ends and is high through sleep and wake} 40 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -160 0 0 {name=MPC l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -190 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -160 0 0 {name=l2 lab=DWL}
C {lab_pin.sym} 120 -130 0 1 {name=l3 lab=RBL}
C {lab_pin.sym} 120 -160 0 1 {name=l4 lab=VDD}
T {RBL wire, same estimate as a bitline} 340 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -160 0 0 {name=CW model=cparasitic C=9f spiceprefix=X}
C {lab_pin.sym} 400 -190 0 1 {name=l5 lab=RBL}
C {lab_pin.sym} 400 -130 0 1 {name=l6 lab=VSS}
T {stacks copy the cell's pass gate and pull-down, 2 on RST in both ranges and 4 more on fast in the fast range (RSEL = 0), the low range with fewer so that SAE comes late enough for the weakest cell at 0.90 V} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=MA1 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l200 lab=RBL}
C {lab_pin.sym} 80 40 0 0 {name=l201 lab=DWL}
C {lab_pin.sym} 120 70 0 1 {name=l202 lab=act1}
C {lab_pin.sym} 120 40 0 1 {name=l203 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MB1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l204 lab=act1}
C {lab_pin.sym} 80 220 0 0 {name=l205 lab=RST}
C {lab_pin.sym} 120 250 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 120 220 0 1 {name=l207 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 40 0 0 {name=MA2 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 10 0 1 {name=l208 lab=RBL}
C {lab_pin.sym} 230 40 0 0 {name=l209 lab=DWL}
C {lab_pin.sym} 270 70 0 1 {name=l210 lab=act2}
C {lab_pin.sym} 270 40 0 1 {name=l211 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 220 0 0 {name=MB2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 190 0 1 {name=l212 lab=act2}
C {lab_pin.sym} 230 220 0 0 {name=l213 lab=RST}
C {lab_pin.sym} 270 250 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 270 220 0 1 {name=l215 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MA3 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l216 lab=RBL}
C {lab_pin.sym} 380 40 0 0 {name=l217 lab=DWL}
C {lab_pin.sym} 420 70 0 1 {name=l218 lab=act3}
C {lab_pin.sym} 420 40 0 1 {name=l219 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MB3 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l220 lab=act3}
C {lab_pin.sym} 380 220 0 0 {name=l221 lab=fast}
C {lab_pin.sym} 420 250 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 420 220 0 1 {name=l223 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 40 0 0 {name=MA4 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 10 0 1 {name=l224 lab=RBL}
C {lab_pin.sym} 530 40 0 0 {name=l225 lab=DWL}
C {lab_pin.sym} 570 70 0 1 {name=l226 lab=act4}
C {lab_pin.sym} 570 40 0 1 {name=l227 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 220 0 0 {name=MB4 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 190 0 1 {name=l228 lab=act4}
C {lab_pin.sym} 530 220 0 0 {name=l229 lab=fast}
C {lab_pin.sym} 570 250 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 570 220 0 1 {name=l231 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=MA5 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=l232 lab=RBL}
C {lab_pin.sym} 680 40 0 0 {name=l233 lab=DWL}
C {lab_pin.sym} 720 70 0 1 {name=l234 lab=act5}
C {lab_pin.sym} 720 40 0 1 {name=l235 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=MB5 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l236 lab=act5}
C {lab_pin.sym} 680 220 0 0 {name=l237 lab=fast}
C {lab_pin.sym} 720 250 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 720 220 0 1 {name=l239 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 40 0 0 {name=MA6 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 10 0 1 {name=l240 lab=RBL}
C {lab_pin.sym} 830 40 0 0 {name=l241 lab=DWL}
C {lab_pin.sym} 870 70 0 1 {name=l242 lab=act6}
C {lab_pin.sym} 870 40 0 1 {name=l243 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 220 0 0 {name=MB6 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 190 0 1 {name=l244 lab=act6}
C {lab_pin.sym} 830 220 0 0 {name=l245 lab=fast}
C {lab_pin.sym} 870 250 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 870 220 0 1 {name=l247 lab=VSS}
T {fast = RST and not RSEL, on VDDP} 1000 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=MRIP l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=l31 lab=VDDP}
C {lab_pin.sym} 1020 -160 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 980 -160 0 0 {name=l33 lab=RST}
C {lab_pin.sym} 1020 -130 0 1 {name=l34 lab=rstb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=MRIN l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l35 lab=rstb}
C {lab_pin.sym} 980 40 0 0 {name=l36 lab=RST}
C {lab_pin.sym} 1020 70 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1020 40 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -160 0 0 {name=MFP1 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -190 0 1 {name=l39 lab=VDDP}
C {lab_pin.sym} 1320 -160 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1280 -160 0 0 {name=l41 lab=RSEL}
C {lab_pin.sym} 1320 -130 0 1 {name=l42 lab=fmid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 40 0 0 {name=MFP2 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 10 0 1 {name=l43 lab=fmid}
C {lab_pin.sym} 1320 40 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1280 40 0 0 {name=l45 lab=rstb}
C {lab_pin.sym} 1320 70 0 1 {name=l46 lab=fast}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MFN1 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l47 lab=fast}
C {lab_pin.sym} 1280 220 0 0 {name=l48 lab=RSEL}
C {lab_pin.sym} 1320 250 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1320 220 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=MFN2 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l51 lab=fast}
C {lab_pin.sym} 1580 220 0 0 {name=l52 lab=rstb}
C {lab_pin.sym} 1620 250 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1620 220 0 1 {name=l54 lab=VSS}
T {RBL detector on VDDP, PMOS 2.0/0.13 against NMOS 0.2/0.40 to lift its trip point. While HOLD is high the always-on 3.0/0.13 holds fire low against MDP1, so SAE stays low until wake is done} 1900 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -160 0 0 {name=MDP1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -190 0 1 {name=l248 lab=VDDP}
C {lab_pin.sym} 1940 -160 0 0 {name=l249 lab=RBL}
C {lab_pin.sym} 1980 -130 0 1 {name=l250 lab=fire}
C {lab_pin.sym} 1980 -160 0 1 {name=l251 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 20 0 0 {name=MDN1 l=0.40u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -10 0 1 {name=l252 lab=fire}
C {lab_pin.sym} 2240 20 0 0 {name=l253 lab=RBL}
C {lab_pin.sym} 2280 50 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 2280 20 0 1 {name=l255 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 20 0 0 {name=MDH l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -10 0 1 {name=l256 lab=fire}
C {lab_pin.sym} 2540 20 0 0 {name=l257 lab=HOLD}
C {lab_pin.sym} 2580 50 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 2580 20 0 1 {name=l259 lab=VSS}
T {fire reset on VDDP, 1.0/0.13 pulls fire low as soon as DWL falls, so SAE ends with the access and the SA reconnects to bitlines that still hold its own data} 1900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 380 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 350 0 1 {name=l260 lab=VDDP}
C {lab_pin.sym} 1940 380 0 0 {name=l261 lab=DWL}
C {lab_pin.sym} 1980 410 0 1 {name=l262 lab=dwlb}
C {lab_pin.sym} 1980 380 0 1 {name=l263 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 560 0 0 {name=MNI l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 530 0 1 {name=l264 lab=dwlb}
C {lab_pin.sym} 2240 560 0 0 {name=l265 lab=DWL}
C {lab_pin.sym} 2280 590 0 1 {name=l266 lab=VSS}
C {lab_pin.sym} 2280 560 0 1 {name=l267 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 560 0 0 {name=MDR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 530 0 1 {name=l268 lab=fire}
C {lab_pin.sym} 2540 560 0 0 {name=l269 lab=dwlb}
C {lab_pin.sym} 2580 590 0 1 {name=l270 lab=VSS}
C {lab_pin.sym} 2580 560 0 1 {name=l271 lab=VSS}
T {inverter on VDDP, NMOS 3.0 for the fall that fires SAE, PMOS 2.5 to end SAE soon after the access} 2800 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -160 0 0 {name=MXP1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 -190 0 1 {name=l272 lab=VDDP}
C {lab_pin.sym} 2840 -160 0 0 {name=l273 lab=fire}
C {lab_pin.sym} 2880 -130 0 1 {name=l274 lab=fireb}
C {lab_pin.sym} 2880 -160 0 1 {name=l275 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 20 0 0 {name=MXN1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 -10 0 1 {name=l276 lab=fireb}
C {lab_pin.sym} 3140 20 0 0 {name=l277 lab=fire}
C {lab_pin.sym} 3180 50 0 1 {name=l278 lab=VSS}
C {lab_pin.sym} 3180 20 0 1 {name=l279 lab=VSS}
T {SAE driver on VDDP for 16 sense amplifiers, PMOS 14.0/0.13 for the rise. In sleep VDDP is off and the always-on clamp on HOLD holds SAE low} 3700 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 -160 0 0 {name=MSP l=0.13u w=14.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 -190 0 1 {name=l280 lab=VDDP}
C {lab_pin.sym} 3740 -160 0 0 {name=l281 lab=fireb}
C {lab_pin.sym} 3780 -130 0 1 {name=l282 lab=SAE}
C {lab_pin.sym} 3780 -160 0 1 {name=l283 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 20 0 0 {name=MSN l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 -10 0 1 {name=l284 lab=SAE}
C {lab_pin.sym} 4040 20 0 0 {name=l285 lab=fireb}
C {lab_pin.sym} 4080 50 0 1 {name=l286 lab=VSS}
C {lab_pin.sym} 4080 20 0 1 {name=l287 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 20 0 0 {name=MSH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 -10 0 1 {name=l288 lab=SAE}
C {lab_pin.sym} 4340 20 0 0 {name=l289 lab=HOLD}
C {lab_pin.sym} 4380 50 0 1 {name=l290 lab=VSS}
C {lab_pin.sym} 4380 20 0 1 {name=l291 lab=VSS}
T {16 idle loads, one per row, pass gate and pull-down off} 40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=MG0 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=g0d lab=RBL}
C {lab_pin.sym} 80 600 0 0 {name=g0g lab=VSS}
C {lab_pin.sym} 120 630 0 1 {name=g0s lab=load0}
C {lab_pin.sym} 120 600 0 1 {name=g0b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 780 0 0 {name=MD0 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 750 0 1 {name=d0d lab=load0}
C {lab_pin.sym} 80 780 0 0 {name=d0g lab=VSS}
C {lab_pin.sym} 120 810 0 1 {name=d0s lab=VSS}
C {lab_pin.sym} 120 780 0 1 {name=d0b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MG1 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=g1d lab=RBL}
C {lab_pin.sym} 280 600 0 0 {name=g1g lab=VSS}
C {lab_pin.sym} 320 630 0 1 {name=g1s lab=load1}
C {lab_pin.sym} 320 600 0 1 {name=g1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=MD1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=d1d lab=load1}
C {lab_pin.sym} 280 780 0 0 {name=d1g lab=VSS}
C {lab_pin.sym} 320 810 0 1 {name=d1s lab=VSS}
C {lab_pin.sym} 320 780 0 1 {name=d1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MG2 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=g2d lab=RBL}
C {lab_pin.sym} 480 600 0 0 {name=g2g lab=VSS}
C {lab_pin.sym} 520 630 0 1 {name=g2s lab=load2}
C {lab_pin.sym} 520 600 0 1 {name=g2b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 780 0 0 {name=MD2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=d2d lab=load2}
C {lab_pin.sym} 480 780 0 0 {name=d2g lab=VSS}
C {lab_pin.sym} 520 810 0 1 {name=d2s lab=VSS}
C {lab_pin.sym} 520 780 0 1 {name=d2b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MG3 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=g3d lab=RBL}
C {lab_pin.sym} 680 600 0 0 {name=g3g lab=VSS}
C {lab_pin.sym} 720 630 0 1 {name=g3s lab=load3}
C {lab_pin.sym} 720 600 0 1 {name=g3b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 780 0 0 {name=MD3 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 750 0 1 {name=d3d lab=load3}
C {lab_pin.sym} 680 780 0 0 {name=d3g lab=VSS}
C {lab_pin.sym} 720 810 0 1 {name=d3s lab=VSS}
C {lab_pin.sym} 720 780 0 1 {name=d3b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MG4 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=g4d lab=RBL}
C {lab_pin.sym} 880 600 0 0 {name=g4g lab=VSS}
C {lab_pin.sym} 920 630 0 1 {name=g4s lab=load4}
C {lab_pin.sym} 920 600 0 1 {name=g4b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=MD4 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=d4d lab=load4}
C {lab_pin.sym} 880 780 0 0 {name=d4g lab=VSS}
C {lab_pin.sym} 920 810 0 1 {name=d4s lab=VSS}
C {lab_pin.sym} 920 780 0 1 {name=d4b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MG5 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=g5d lab=RBL}
C {lab_pin.sym} 1080 600 0 0 {name=g5g lab=VSS}
C {lab_pin.sym} 1120 630 0 1 {name=g5s lab=load5}
C {lab_pin.sym} 1120 600 0 1 {name=g5b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 780 0 0 {name=MD5 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 750 0 1 {name=d5d lab=load5}
C {lab_pin.sym} 1080 780 0 0 {name=d5g lab=VSS}
C {lab_pin.sym} 1120 810 0 1 {name=d5s lab=VSS}
C {lab_pin.sym} 1120 780 0 1 {name=d5b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MG6 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=g6d lab=RBL}
C {lab_pin.sym} 1280 600 0 0 {name=g6g lab=VSS}
C {lab_pin.sym} 1320 630 0 1 {name=g6s lab=load6}
C {lab_pin.sym} 1320 600 0 1 {name=g6b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 780 0 0 {name=MD6 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 750 0 1 {name=d6d lab=load6}
C {lab_pin.sym} 1280 780 0 0 {name=d6g lab=VSS}
C {lab_pin.sym} 1320 810 0 1 {name=d6s lab=VSS}
C {lab_pin.sym} 1320 780 0 1 {name=d6b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MG7 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=g7d lab=RBL}
C {lab_pin.sym} 1480 600 0 0 {name=g7g lab=VSS}
C {lab_pin.sym} 1520 630 0 1 {name=g7s lab=load7}
C {lab_pin.sym} 1520 600 0 1 {name=g7b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=MD7 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=d7d lab=load7}
C {lab_pin.sym} 1480 780 0 0 {name=d7g lab=VSS}
C {lab_pin.sym} 1520 810 0 1 {name=d7s lab=VSS}
C {lab_pin.sym} 1520 780 0 1 {name=d7b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MG8 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=g8d lab=RBL}
C {lab_pin.sym} 1680 600 0 0 {name=g8g lab=VSS}
C {lab_pin.sym} 1720 630 0 1 {name=g8s lab=load8}
C {lab_pin.sym} 1720 600 0 1 {name=g8b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 780 0 0 {name=MD8 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 750 0 1 {name=d8d lab=load8}
C {lab_pin.sym} 1680 780 0 0 {name=d8g lab=VSS}
C {lab_pin.sym} 1720 810 0 1 {name=d8s lab=VSS}
C {lab_pin.sym} 1720 780 0 1 {name=d8b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=MG9 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=g9d lab=RBL}
C {lab_pin.sym} 1880 600 0 0 {name=g9g lab=VSS}
C {lab_pin.sym} 1920 630 0 1 {name=g9s lab=load9}
C {lab_pin.sym} 1920 600 0 1 {name=g9b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 780 0 0 {name=MD9 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 750 0 1 {name=d9d lab=load9}
C {lab_pin.sym} 1880 780 0 0 {name=d9g lab=VSS}
C {lab_pin.sym} 1920 810 0 1 {name=d9s lab=VSS}
C {lab_pin.sym} 1920 780 0 1 {name=d9b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MG10 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=g10d lab=RBL}
C {lab_pin.sym} 2080 600 0 0 {name=g10g lab=VSS}
C {lab_pin.sym} 2120 630 0 1 {name=g10s lab=load10}
C {lab_pin.sym} 2120 600 0 1 {name=g10b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MD10 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=d10d lab=load10}
C {lab_pin.sym} 2080 780 0 0 {name=d10g lab=VSS}
C {lab_pin.sym} 2120 810 0 1 {name=d10s lab=VSS}
C {lab_pin.sym} 2120 780 0 1 {name=d10b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MG11 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=g11d lab=RBL}
C {lab_pin.sym} 2280 600 0 0 {name=g11g lab=VSS}
C {lab_pin.sym} 2320 630 0 1 {name=g11s lab=load11}
C {lab_pin.sym} 2320 600 0 1 {name=g11b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 780 0 0 {name=MD11 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 750 0 1 {name=d11d lab=load11}
C {lab_pin.sym} 2280 780 0 0 {name=d11g lab=VSS}
C {lab_pin.sym} 2320 810 0 1 {name=d11s lab=VSS}
C {lab_pin.sym} 2320 780 0 1 {name=d11b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MG12 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=g12d lab=RBL}
C {lab_pin.sym} 2480 600 0 0 {name=g12g lab=VSS}
C {lab_pin.sym} 2520 630 0 1 {name=g12s lab=load12}
C {lab_pin.sym} 2520 600 0 1 {name=g12b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 780 0 0 {name=MD12 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 750 0 1 {name=d12d lab=load12}
C {lab_pin.sym} 2480 780 0 0 {name=d12g lab=VSS}
C {lab_pin.sym} 2520 810 0 1 {name=d12s lab=VSS}
C {lab_pin.sym} 2520 780 0 1 {name=d12b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=MG13 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=g13d lab=RBL}
C {lab_pin.sym} 2680 600 0 0 {name=g13g lab=VSS}
C {lab_pin.sym} 2720 630 0 1 {name=g13s lab=load13}
C {lab_pin.sym} 2720 600 0 1 {name=g13b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 780 0 0 {name=MD13 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 750 0 1 {name=d13d lab=load13}
C {lab_pin.sym} 2680 780 0 0 {name=d13g lab=VSS}
C {lab_pin.sym} 2720 810 0 1 {name=d13s lab=VSS}
C {lab_pin.sym} 2720 780 0 1 {name=d13b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 600 0 0 {name=MG14 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 570 0 1 {name=g14d lab=RBL}
C {lab_pin.sym} 2880 600 0 0 {name=g14g lab=VSS}
C {lab_pin.sym} 2920 630 0 1 {name=g14s lab=load14}
C {lab_pin.sym} 2920 600 0 1 {name=g14b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 780 0 0 {name=MD14 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 750 0 1 {name=d14d lab=load14}
C {lab_pin.sym} 2880 780 0 0 {name=d14g lab=VSS}
C {lab_pin.sym} 2920 810 0 1 {name=d14s lab=VSS}
C {lab_pin.sym} 2920 780 0 1 {name=d14b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 600 0 0 {name=MG15 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 570 0 1 {name=g15d lab=RBL}
C {lab_pin.sym} 3080 600 0 0 {name=g15g lab=VSS}
C {lab_pin.sym} 3120 630 0 1 {name=g15s lab=load15}
C {lab_pin.sym} 3120 600 0 1 {name=g15b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 780 0 0 {name=MD15 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 750 0 1 {name=d15d lab=load15}
C {lab_pin.sym} 3080 780 0 0 {name=d15g lab=VSS}
C {lab_pin.sym} 3120 810 0 1 {name=d15s lab=VSS}
C {lab_pin.sym} 3120 780 0 1 {name=d15b lab=VSS}
C {ipin.sym} 0 -620 0 0 {name=p1 lab=DWL}
C {ipin.sym} 0 -600 0 0 {name=p2 lab=RST}
C {ipin.sym} 0 -580 0 0 {name=p3 lab=RSEL}
C {ipin.sym} 0 -560 0 0 {name=p4 lab=PCHB}
C {ipin.sym} 0 -540 0 0 {name=p5 lab=HOLD}
C {ipin.sym} 200 -620 0 0 {name=p6 lab=HOLDB}
C {opin.sym} 200 -600 0 0 {name=p7 lab=SAE}
C {iopin.sym} 200 -580 0 0 {name=p8 lab=VDD}
C {iopin.sym} 200 -560 0 0 {name=p9 lab=VDDP}
C {iopin.sym} 200 -540 0 0 {name=p10 lab=VSS}
