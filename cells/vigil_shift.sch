v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {calibration switches} -900 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {CAL inverter, drives the two NMOS series gates} -860 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -880 -270 -880 -250 {}
N -880 -250 -880 -230 {}
N -920 -300 -940 -300 {}
N -940 -300 -940 -250 {}
N -940 -250 -940 -200 {}
N -940 -200 -920 -200 {}
N -940 -250 -960 -250 {}
C {lab_pin.sym} -960 -250 0 0 {name=l1 lab=CAL}
N -880 -250 -840 -250 {}
C {lab_pin.sym} -840 -250 0 1 {name=l2 lab=CALN}
C {lab_pin.sym} -880 -330 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -880 -300 0 1 {name=l4 lab=VDDA}
C {lab_pin.sym} -880 -170 0 1 {name=l5 lab=VSSA}
C {lab_pin.sym} -880 -200 0 1 {name=l6 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=M9 l=0.5u w=45u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {18 x M11, 90 uA, wide for a low saturation voltage} -720 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=M7 l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 40/0.2, gm/Id 15 at tt and 17 at ss -40 C, output 0.85 V at ss; n-well on its source} -760 -155 0 0 0.15 0.15 {}
N -280 -330 -280 -420 {}
N -280 -270 -280 -200 {}
N -280 -200 -280 -130 {}
N -280 -200 -220 -200 {}
C {lab_pin.sym} -220 -200 0 1 {name=l7 lab=SHP}
N -280 -100 -240 -100 {}
N -240 -100 -240 -200 {}
C {lab_pin.sym} -320 -300 0 0 {name=l8 lab=IB_SHIFT}
C {lab_pin.sym} -280 -300 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} -280 -70 0 1 {name=l10 lab=VSSA}
N -320 -100 -520 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 0 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series NMOS, under 150 ohm at 0.45 V and ss 1.08 V -40 C} -1040 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 140 0 0 {name=M12 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series PMOS 10u, 7 kohm at 0.6 V and ss 1.08 V -40 C, where the NMOS is cut off; a wider one adds pin capacitance that slows the return from a full-scale input; n-well at VDDA} -1080 85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 60 0 1 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt to VCM, only settles the gate during calibration} -400 5 0 0 0.15 0.15 {}
N -520 -100 -600 -100 {}
N -600 -100 -600 -30 {}
N -600 30 -600 70 {}
N -600 70 -600 110 {}
N -600 170 -540 170 {}
N -540 170 -540 -100 {}
N -600 70 -660 70 {}
C {lab_pin.sym} -660 70 0 0 {name=l11 lab=INP}
N -460 30 -460 -100 {}
C {lab_pin.sym} -460 90 0 1 {name=l12 lab=VCM}
C {lab_pin.sym} -420 60 0 1 {name=l13 lab=CAL}
C {lab_pin.sym} -460 60 0 1 {name=l14 lab=VSSA}
C {lab_pin.sym} -640 0 0 0 {name=l15 lab=CALN}
C {lab_pin.sym} -640 140 0 0 {name=l16 lab=CAL}
C {lab_pin.sym} -600 0 0 1 {name=l17 lab=VSSA}
C {lab_pin.sym} -600 140 0 1 {name=l18 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 1 {name=M10 l=0.5u w=45u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M9} 360 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 1 {name=M8 l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M7, own n-well} 360 -155 0 0 0.15 0.15 {}
N 280 -330 280 -420 {}
N 280 -270 280 -200 {}
N 280 -200 280 -130 {}
N 280 -200 220 -200 {}
C {lab_pin.sym} 220 -200 0 0 {name=l19 lab=SHN}
N 280 -100 240 -100 {}
N 240 -100 240 -200 {}
C {lab_pin.sym} 320 -300 0 1 {name=l20 lab=IB_SHIFT}
C {lab_pin.sym} 280 -300 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 280 -70 0 0 {name=l22 lab=VSSA}
N 320 -100 520 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 1 {name=M4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to M3} 680 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 140 0 1 {name=M13 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M12} 680 85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 60 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to M5} 140 5 0 0 0.15 0.15 {}
N 520 -100 600 -100 {}
N 600 -100 600 -30 {}
N 600 30 600 70 {}
N 600 70 600 110 {}
N 600 170 540 170 {}
N 540 170 540 -100 {}
N 600 70 660 70 {}
C {lab_pin.sym} 660 70 0 1 {name=l23 lab=INN}
N 460 30 460 -100 {}
C {lab_pin.sym} 460 90 0 0 {name=l24 lab=VCM}
C {lab_pin.sym} 420 60 0 0 {name=l25 lab=CAL}
C {lab_pin.sym} 460 60 0 0 {name=l26 lab=VSSA}
C {lab_pin.sym} 640 0 0 1 {name=l27 lab=CALN}
C {lab_pin.sym} 640 140 0 1 {name=l28 lab=CAL}
C {lab_pin.sym} 600 0 0 0 {name=l29 lab=VSSA}
C {lab_pin.sym} 600 140 0 0 {name=l30 lab=VDDA}
N -320 -420 320 -420 {}
C {lab_pin.sym} -320 -420 0 0 {name=l31 lab=VDDA}
T {follower bias} -120 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -300 0 0 {name=M11 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode for IB_SHIFT, 5 uA} 20 -355 0 0 0.15 0.15 {}
N 0 -330 0 -420 {}
N 0 -270 0 -240 {}
N 0 -240 -60 -240 {}
N -60 -240 -60 -300 {}
N -60 -300 -40 -300 {}
N 0 -240 0 -200 {}
C {lab_pin.sym} 0 -200 0 1 {name=l32 lab=IB_SHIFT}
C {lab_pin.sym} 0 -300 0 1 {name=l33 lab=VDDA}
T {wire loads} 900 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 900 -380 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -410 0 0 {name=l34 lab=SHP}
C {lab_pin.sym} 900 -350 0 0 {name=l35 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1000 -380 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -410 0 0 {name=l36 lab=SHN}
C {lab_pin.sym} 1000 -350 0 0 {name=l37 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1100 -380 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -410 0 0 {name=l38 lab=IB_SHIFT}
C {lab_pin.sym} 1100 -350 0 0 {name=l39 lab=VSSA}
T {follower outputs to the preamp, bias gate line} 900 -320 0 0 0.15 0.15 {}
C {iopin.sym} 1400 -200 0 0 {name=q1 lab=INP}
C {iopin.sym} 1400 -180 0 0 {name=q2 lab=INN}
C {iopin.sym} 1400 -160 0 0 {name=q3 lab=VCM}
C {iopin.sym} 1400 -140 0 0 {name=q4 lab=CAL}
C {iopin.sym} 1400 -120 0 0 {name=q5 lab=SHP}
C {iopin.sym} 1400 -100 0 0 {name=q6 lab=SHN}
C {iopin.sym} 1400 -80 0 0 {name=q7 lab=IB_SHIFT}
C {iopin.sym} 1400 -60 0 0 {name=q8 lab=VDDA}
C {iopin.sym} 1400 -40 0 0 {name=q9 lab=VSSA}
