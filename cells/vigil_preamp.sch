v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {loads and bleed sources} -420 -640 0 0 0.3 0.3 {}
T {cascodes} -60 -360 0 0 0.3 0.3 {}
T {main pair} -60 -250 0 0 0.3 0.3 {}
T {auxiliary pair} -660 -260 0 0 0.3 0.3 {}
T {tails} -300 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -180 -460 0 0 {name=R1 w=1e-6 l=10.6e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
T {rppd 1/10.6, about 2.7 kohm, carries the 85 uA a side that the bleed leaves; the outputs settle with tau 0.55 ns at slow, so the decision sees 0.98 of the settled gain; 1/9 cost noise at fast} -160 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 180 -460 0 0 {name=R2 w=1e-6 l=10.6e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
T {matched to R1} 200 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -460 0 0 {name=M11 l=1u w=37.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5 x M10, 40 uA of the 125 uA a side; few fingers put little junction and overlap on the output} -740 -515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -460 0 1 {name=M12 l=1u w=37.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M11} 380 -515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -320 0 1 {name=MC1 l=0.25u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -320 0 0 {name=MC2 l=0.25u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 60/0.25 in 5u fingers like M1, keeps the latch's common-mode kick off the main pairs Cgd; L 0.25u for a Vth high enough to stay saturated at fast, matched to MC1} 200 -375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=M1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 1 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 40/0.5, 81 uA, matched to M1} 260 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -200 0 0 {name=M3 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 20/0.5, half of M1 at about its density (44 against 81 uA), gm ratio near 1/2 over PVT} -900 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 1 {name=M4 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to M3} 660 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -60 0 0 {name=M5 l=1u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 x M7 at equal finger width, 163 uA, L 1u for mirror accuracy} 20 -115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -60 0 1 {name=M7 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode for IB_PRE, 8.1 uA} -360 -115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 120 0 0 {name=M6 l=1u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 x M8, 88 uA} 20 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 120 0 1 {name=M8 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode for IB_AUX, 4.4 uA} -360 65 0 0 0.15 0.15 {}
T {neutralization} 560 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=M13 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M3, gate on the far output and drain and source on DACP, so its overlap cancels the Cgd of M3; turned over so its junction sits on DACP and not on the output} 640 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=M14 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to M13} 640 425 0 0 0.15 0.15 {}
T {bleed bias} -1060 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -460 0 0 {name=M10 l=1u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS diode, 8.1 uA, same finger as M11} -960 -515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -300 0 0 {name=M9 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of M7, 8.1 uA into M10} -960 -355 0 0 0.15 0.15 {}
T {cascode bias} 960 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -460 0 0 {name=M17 l=1u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M10, 8.1 uA into the two diodes} 1020 -515 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -300 0 0 {name=M15 l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 6/0.25, MC1 at a tenth of its current, source near MC1's: VCAS tracks the cascode's Vgs over PVT} 1020 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=MD1 l=5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MOS decoupling, 400 um2, holds VCAS within 0.4 mV when the latch fires; a quarter of it doubles the kickback through the cascodes} 1140 -455 0 0 0.15 0.15 {}
N -980 -490 -980 -540 {}
N -300 -490 -300 -540 {}
N -180 -490 -180 -540 {}
N 180 -490 180 -540 {}
N 300 -490 300 -540 {}
N 1000 -490 1000 -540 {}
N -980 -540 -300 -540 {}
N -300 -540 -180 -540 {}
N -180 -540 180 -540 {}
N 180 -540 300 -540 {}
N 300 -540 1000 -540 {}
C {lab_pin.sym} -980 -540 0 0 {name=l1 lab=VDDA}
N -180 -430 -180 -400 {}
N -180 -400 -180 -350 {}
N -300 -430 -300 -400 {}
N -300 -400 -180 -400 {}
N -580 -230 -580 -400 {}
N -580 -400 -300 -400 {}
N -180 -290 -180 -230 {}
C {lab_pin.sym} -580 -400 0 0 {name=l2 lab=OUTN}
N 180 -430 180 -400 {}
N 180 -400 180 -350 {}
N 300 -430 300 -400 {}
N 300 -400 180 -400 {}
N 580 -230 580 -400 {}
N 580 -400 300 -400 {}
N 180 -290 180 -230 {}
C {lab_pin.sym} 580 -400 0 1 {name=l3 lab=OUTP}
N -140 -320 0 -320 {}
N 0 -320 140 -320 {}
C {lab_pin.sym} 0 -320 0 1 {name=l4 lab=VCAS}
N -180 -170 -180 -120 {}
N -180 -120 0 -120 {}
N 0 -120 180 -120 {}
N 180 -120 180 -170 {}
N 0 -120 0 -90 {}
N -280 -90 -280 -110 {}
N -280 -110 -240 -110 {}
N -240 -110 -240 -60 {}
N -240 -60 -40 -60 {}
N -280 -110 -280 -140 {}
C {lab_pin.sym} -280 -140 0 0 {name=l5 lab=IB_PRE}
N -580 -170 -580 40 {}
N -580 40 0 40 {}
N 0 40 580 40 {}
N 580 40 580 -170 {}
N 0 40 0 90 {}
N -280 90 -280 70 {}
N -280 70 -240 70 {}
N -240 70 -240 120 {}
N -240 120 -40 120 {}
N -280 70 -340 70 {}
C {lab_pin.sym} -340 70 0 0 {name=l6 lab=IB_AUX}
C {lab_pin.sym} -220 -200 0 0 {name=l7 lab=SHP}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=SHN}
C {lab_pin.sym} -620 -200 0 0 {name=l9 lab=DACP}
C {lab_pin.sym} 620 -200 0 1 {name=l10 lab=DACN}
N 620 310 640 310 {}
N 620 370 640 370 {}
N 640 310 640 370 {}
C {lab_pin.sym} 640 340 0 1 {name=l11 lab=DACP}
C {lab_pin.sym} 580 340 0 0 {name=l12 lab=OUTP}
N 620 450 640 450 {}
N 620 510 640 510 {}
N 640 450 640 510 {}
C {lab_pin.sym} 640 480 0 1 {name=l13 lab=DACN}
C {lab_pin.sym} 580 480 0 0 {name=l14 lab=OUTN}
N -980 -430 -980 -420 {}
N -980 -420 -980 -330 {}
N -980 -420 -1040 -420 {}
N -1040 -420 -1040 -460 {}
N -1040 -460 -1020 -460 {}
C {lab_pin.sym} -1040 -420 0 0 {name=l15 lab=BIAS_BLEED}
C {lab_pin.sym} -1020 -300 0 0 {name=l16 lab=IB_PRE}
C {lab_pin.sym} -340 -460 0 0 {name=l17 lab=BIAS_BLEED}
C {lab_pin.sym} 340 -460 0 1 {name=l18 lab=BIAS_BLEED}
N 1000 -430 1000 -400 {}
N 1000 -400 1000 -330 {}
N 1000 -400 1040 -400 {}
N 1040 -400 1080 -400 {}
C {lab_pin.sym} 1040 -400 0 1 {name=l19 lab=VCAS}
C {lab_pin.sym} 960 -300 0 0 {name=l20 lab=VCAS}
C {lab_pin.sym} 1120 -430 0 1 {name=l21 lab=VSSA}
C {lab_pin.sym} 1120 -370 0 1 {name=l22 lab=VSSA}
C {lab_pin.sym} 1120 -400 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 0 -30 0 1 {name=l24 lab=VSSA}
C {lab_pin.sym} 0 150 0 1 {name=l25 lab=VSSA}
C {lab_pin.sym} -280 -30 0 1 {name=l26 lab=VSSA}
C {lab_pin.sym} -280 150 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} -980 -270 0 1 {name=l28 lab=VSSA}
C {lab_pin.sym} 1000 -270 0 1 {name=l29 lab=VR}
C {lab_pin.sym} -180 -200 0 1 {name=l30 lab=VSSA}
C {lab_pin.sym} 180 -200 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} -580 -200 0 1 {name=l32 lab=VSSA}
C {lab_pin.sym} 580 -200 0 1 {name=l33 lab=VSSA}
C {lab_pin.sym} 0 -60 0 1 {name=l34 lab=VSSA}
C {lab_pin.sym} 0 120 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} -280 -60 0 1 {name=l36 lab=VSSA}
C {lab_pin.sym} -280 120 0 1 {name=l37 lab=VSSA}
C {lab_pin.sym} -980 -300 0 1 {name=l38 lab=VSSA}
C {lab_pin.sym} 620 340 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 620 480 0 1 {name=l40 lab=VSSA}
C {lab_pin.sym} 1000 -300 0 1 {name=l41 lab=VSSA}
C {lab_pin.sym} -180 -320 0 1 {name=l42 lab=VSSA}
C {lab_pin.sym} 180 -320 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} -980 -460 0 1 {name=l44 lab=VDDA}
C {lab_pin.sym} -300 -460 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 300 -460 0 1 {name=l46 lab=VDDA}
C {iopin.sym} 1500 -200 0 0 {name=q1 lab=SHP}
C {iopin.sym} 1500 -180 0 0 {name=q2 lab=SHN}
C {iopin.sym} 1500 -160 0 0 {name=q3 lab=DACP}
C {iopin.sym} 1500 -140 0 0 {name=q4 lab=DACN}
C {iopin.sym} 1500 -120 0 0 {name=q5 lab=OUTP}
C {iopin.sym} 1500 -100 0 0 {name=q6 lab=OUTN}
C {iopin.sym} 1500 -80 0 0 {name=q7 lab=IB_PRE}
C {iopin.sym} 1500 -60 0 0 {name=q8 lab=IB_AUX}
C {iopin.sym} 1500 -40 0 0 {name=q9 lab=BIAS_BLEED}
C {iopin.sym} 1500 -20 0 0 {name=q10 lab=VDDA}
C {iopin.sym} 1500 0 0 0 {name=q11 lab=VSSA}
T {bias decoupling} -1460 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -60 0 0 {name=MD2 l=5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MOS decoupling, 200 um2: EQN couples 2 fF into IB_PRE, and the diode rectified the kick into a 2.4 mV rise of the tail bias that a clock pause let decay} -1360 -115 0 0 0.15 0.15 {}
C {lab_pin.sym} -1420 -60 0 0 {name=l50 lab=IB_PRE}
C {lab_pin.sym} -1380 -90 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} -1380 -60 0 1 {name=l52 lab=VSSA}
C {lab_pin.sym} -1380 -30 0 1 {name=l53 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 120 0 0 {name=MD3 l=5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {the same for IB_AUX} -1360 65 0 0 0.15 0.15 {}
C {lab_pin.sym} -1420 120 0 0 {name=l54 lab=IB_AUX}
C {lab_pin.sym} -1380 90 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} -1380 120 0 1 {name=l56 lab=VSSA}
C {lab_pin.sym} -1380 150 0 1 {name=l57 lab=VSSA}
C {lab_pin.sym} 960 -460 0 0 {name=l130 lab=BIAS_BLEED}
C {lab_pin.sym} 1000 -460 0 1 {name=l131 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -180 0 0 {name=M16 l=3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 1/3 at 8.1 uA: Vgs near 0.53 to 0.61 V over PVT, which sets the cascode sources, so M1 keeps its Vdsat at slow and MC1 stays saturated at full scale at tt and fast} 1020 -235 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 -210 0 1 {name=l132 lab=VR}
C {lab_pin.sym} 960 -180 0 0 {name=l133 lab=VR}
C {lab_pin.sym} 1000 -180 0 1 {name=l134 lab=VSSA}
C {lab_pin.sym} 1000 -150 0 1 {name=l135 lab=VSSA}
