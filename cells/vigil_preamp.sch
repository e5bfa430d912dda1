v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {main pair} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p1 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=SHP}
C {lab_pin.sym} 20 30 0 0 {name=p3 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=VSSA}
T {W/L 40/0.5, 100 uA at gm/Id 15, L 0.5u for output resistance} 60 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=p5 lab=OUTP}
C {lab_pin.sym} -20 150 0 0 {name=p6 lab=SHN}
C {lab_pin.sym} 20 180 0 0 {name=p7 lab=TAIL}
C {lab_pin.sym} 20 150 0 0 {name=p8 lab=VSSA}
T {matched to M1} 60 110 0 0 0.15 0.15 {}
T {auxiliary pair} 500 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M3 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=p9 lab=OUTN}
C {lab_pin.sym} 480 0 0 0 {name=p10 lab=DACP}
C {lab_pin.sym} 520 30 0 0 {name=p11 lab=TAILA}
C {lab_pin.sym} 520 0 0 0 {name=p12 lab=VSSA}
T {W/L 20/0.5, half of M1 at its density, gm ratio 1/2 over PVT} 560 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=M4 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=p13 lab=OUTP}
C {lab_pin.sym} 480 150 0 0 {name=p14 lab=DACN}
C {lab_pin.sym} 520 180 0 0 {name=p15 lab=TAILA}
C {lab_pin.sym} 520 150 0 0 {name=p16 lab=VSSA}
T {matched to M3} 560 110 0 0 0.15 0.15 {}
T {tails} 0 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M5 l=1u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=p17 lab=TAIL}
C {lab_pin.sym} -20 450 0 0 {name=p18 lab=IB_PRE}
C {lab_pin.sym} 20 480 0 0 {name=p19 lab=VSSA}
C {lab_pin.sym} 20 450 0 0 {name=p20 lab=VSSA}
T {20 x M7 at equal finger width, 200 uA, L 1u for mirror accuracy} 60 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=M6 l=1u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 0 {name=p21 lab=TAILA}
C {lab_pin.sym} 480 450 0 0 {name=p22 lab=IB_AUX}
C {lab_pin.sym} 520 480 0 0 {name=p23 lab=VSSA}
C {lab_pin.sym} 520 450 0 0 {name=p24 lab=VSSA}
T {20 x M8, 100 uA} 560 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M7 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=p25 lab=IB_PRE}
C {lab_pin.sym} -20 600 0 0 {name=p26 lab=IB_PRE}
C {lab_pin.sym} 20 630 0 0 {name=p27 lab=VSSA}
C {lab_pin.sym} 20 600 0 0 {name=p28 lab=VSSA}
T {diode for IB_PRE, 10 uA} 60 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M8 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=p30 lab=IB_AUX}
C {lab_pin.sym} 480 600 0 0 {name=p31 lab=IB_AUX}
C {lab_pin.sym} 520 630 0 0 {name=p32 lab=VSSA}
C {lab_pin.sym} 520 600 0 0 {name=p33 lab=VSSA}
T {diode for IB_AUX, 5 uA} 560 560 0 0 0.15 0.15 {}
T {bleed sources} 1000 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M9 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=p35 lab=BIAS_BLEED}
C {lab_pin.sym} 980 600 0 0 {name=p36 lab=IB_PRE}
C {lab_pin.sym} 1020 630 0 0 {name=p37 lab=VSSA}
C {lab_pin.sym} 1020 600 0 0 {name=p38 lab=VSSA}
T {copy of M7, 10 uA into M10} 1060 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M10 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=p39 lab=VDDA}
C {lab_pin.sym} 980 300 0 0 {name=p40 lab=BIAS_BLEED}
C {lab_pin.sym} 1020 330 0 0 {name=p41 lab=BIAS_BLEED}
C {lab_pin.sym} 1020 300 0 0 {name=p42 lab=VDDA}
T {PMOS diode, 10 uA} 1060 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M11 l=1u w=27.5u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=p43 lab=VDDA}
C {lab_pin.sym} 980 0 0 0 {name=p44 lab=BIAS_BLEED}
C {lab_pin.sym} 1020 30 0 0 {name=p45 lab=OUTN}
C {lab_pin.sym} 1020 0 0 0 {name=p46 lab=VDDA}
T {11 x M10, 110 uA of the 150 uA per side, so the load drops about 0.25 V} 1060 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=M12 l=1u w=27.5u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=p47 lab=VDDA}
C {lab_pin.sym} 980 150 0 0 {name=p48 lab=BIAS_BLEED}
C {lab_pin.sym} 1020 180 0 0 {name=p49 lab=OUTP}
C {lab_pin.sym} 1020 150 0 0 {name=p50 lab=VDDA}
T {matched to M11} 1060 110 0 0 0.15 0.15 {}
T {neutralization} 500 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 850 0 0 {name=M13 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 820 0 0 {name=p61 lab=OUTP}
C {lab_pin.sym} 480 850 0 0 {name=p62 lab=DACP}
C {lab_pin.sym} 520 880 0 0 {name=p63 lab=OUTP}
C {lab_pin.sym} 520 850 0 0 {name=p64 lab=VSSA}
T {half of M3 with drain and source on the far output, so its overlap cancels the Cgd of M3; without it a full-scale input kicks DACP by 6 mV and the next decision fails} 560 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=M14 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=p65 lab=OUTN}
C {lab_pin.sym} 480 1000 0 0 {name=p66 lab=DACN}
C {lab_pin.sym} 520 1030 0 0 {name=p67 lab=OUTN}
C {lab_pin.sym} 520 1000 0 0 {name=p68 lab=VSSA}
T {matched to M13} 560 960 0 0 0.15 0.15 {}
T {loads} 1500 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R1 w=1e-6 l=19e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=p51 lab=VDDA}
C {lab_pin.sym} 1500 30 0 0 {name=p52 lab=OUTN}
T {about 5 kohm with 40 to 50 uA, gain near 4 within the drop budget} 1520 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 150 0 0 {name=R2 w=1e-6 l=19e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 120 0 0 {name=p53 lab=VDDA}
C {lab_pin.sym} 1500 180 0 0 {name=p54 lab=OUTP}
T {matched to R1} 1520 140 0 0 0.15 0.15 {}
T {wire loads} 1500 340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1500 450 0 0 {name=C1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1500 420 0 0 {name=p55 lab=OUTP}
C {lab_pin.sym} 1500 480 0 0 {name=p56 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1600 450 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1600 420 0 0 {name=p57 lab=OUTN}
C {lab_pin.sym} 1600 480 0 0 {name=p58 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1700 450 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 420 0 0 {name=p59 lab=BIAS_BLEED}
C {lab_pin.sym} 1700 480 0 0 {name=p60 lab=VSSA}
T {output nets to the latch, bleed gate line across both sides} 1500 520 0 0 0.15 0.15 {}
C {iopin.sym} 2000 -200 0 0 {name=q1 lab=SHP}
C {iopin.sym} 2000 -180 0 0 {name=q2 lab=SHN}
C {iopin.sym} 2000 -160 0 0 {name=q3 lab=DACP}
C {iopin.sym} 2000 -140 0 0 {name=q4 lab=DACN}
C {iopin.sym} 2000 -120 0 0 {name=q5 lab=OUTP}
C {iopin.sym} 2000 -100 0 0 {name=q6 lab=OUTN}
C {iopin.sym} 2000 -80 0 0 {name=q7 lab=IB_PRE}
C {iopin.sym} 2000 -60 0 0 {name=q8 lab=IB_AUX}
C {iopin.sym} 2000 -40 0 0 {name=q9 lab=VDDA}
C {iopin.sym} 2000 -20 0 0 {name=q10 lab=VSSA}
