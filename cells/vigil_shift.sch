v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {calibration switches} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=p1 lab=VDDA}
C {lab_pin.sym} -20 -100 0 0 {name=p2 lab=CAL}
C {lab_pin.sym} 20 -70 0 0 {name=p3 lab=CALN}
C {lab_pin.sym} 20 -100 0 0 {name=p4 lab=VDDA}
T {CAL inverter, drives two series gates} 60 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=p5 lab=CALN}
C {lab_pin.sym} -20 50 0 0 {name=p6 lab=CAL}
C {lab_pin.sym} 20 80 0 0 {name=p7 lab=VSSA}
C {lab_pin.sym} 20 50 0 0 {name=p8 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=p9 lab=INP}
C {lab_pin.sym} 280 -100 0 0 {name=p10 lab=CALN}
C {lab_pin.sym} 320 -70 0 0 {name=p11 lab=GP}
C {lab_pin.sym} 320 -100 0 0 {name=p12 lab=VSSA}
T {series, under 150 ohm at 0.45 V and ss 1.08 V -40 C} 360 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=M4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 0 {name=p13 lab=INN}
C {lab_pin.sym} 280 50 0 0 {name=p14 lab=CALN}
C {lab_pin.sym} 320 80 0 0 {name=p15 lab=GN}
C {lab_pin.sym} 320 50 0 0 {name=p16 lab=VSSA}
T {matched to M3} 360 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=p17 lab=GP}
C {lab_pin.sym} 280 200 0 0 {name=p18 lab=CAL}
C {lab_pin.sym} 320 230 0 0 {name=p19 lab=VCM}
C {lab_pin.sym} 320 200 0 0 {name=p20 lab=VSSA}
T {shunt to VCM, only settles the gate during calibration} 360 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 320 0 0 {name=p21 lab=GN}
C {lab_pin.sym} 280 350 0 0 {name=p22 lab=CAL}
C {lab_pin.sym} 320 380 0 0 {name=p23 lab=VCM}
C {lab_pin.sym} 320 350 0 0 {name=p24 lab=VSSA}
T {matched to M5} 360 310 0 0 0.15 0.15 {}
T {followers} 800 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M7 l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=p25 lab=SHP}
C {lab_pin.sym} 780 200 0 0 {name=p26 lab=GP}
C {lab_pin.sym} 820 230 0 0 {name=p27 lab=VSSA}
C {lab_pin.sym} 820 200 0 0 {name=p28 lab=SHP}
T {W/L 40/0.2, gm/Id 15 at tt and 17 at ss -40 C, output 0.85 V at ss; n-well on its source} 860 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 350 0 0 {name=M8 l=0.2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 0 {name=p29 lab=SHN}
C {lab_pin.sym} 780 350 0 0 {name=p30 lab=GN}
C {lab_pin.sym} 820 380 0 0 {name=p31 lab=VSSA}
C {lab_pin.sym} 820 350 0 0 {name=p32 lab=SHN}
T {matched to M7, own n-well} 860 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M9 l=0.5u w=45u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=p33 lab=VDDA}
C {lab_pin.sym} 780 -100 0 0 {name=p34 lab=IB_SHIFT}
C {lab_pin.sym} 820 -70 0 0 {name=p35 lab=SHP}
C {lab_pin.sym} 820 -100 0 0 {name=p36 lab=VDDA}
T {18 x M11, 90 uA, wide for a low saturation voltage} 860 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 50 0 0 {name=M10 l=0.5u w=45u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 20 0 0 {name=p37 lab=VDDA}
C {lab_pin.sym} 780 50 0 0 {name=p38 lab=IB_SHIFT}
C {lab_pin.sym} 820 80 0 0 {name=p39 lab=SHN}
C {lab_pin.sym} 820 50 0 0 {name=p40 lab=VDDA}
T {matched to M9} 860 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M11 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=p41 lab=VDDA}
C {lab_pin.sym} 780 500 0 0 {name=p42 lab=IB_SHIFT}
C {lab_pin.sym} 820 530 0 0 {name=p43 lab=IB_SHIFT}
C {lab_pin.sym} 820 500 0 0 {name=p44 lab=VDDA}
T {diode for IB_SHIFT, 5 uA} 860 460 0 0 0.15 0.15 {}
T {wire loads} 1300 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=p45 lab=SHP}
C {lab_pin.sym} 1300 30 0 0 {name=p46 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=p47 lab=SHN}
C {lab_pin.sym} 1400 30 0 0 {name=p48 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=p49 lab=IB_SHIFT}
C {lab_pin.sym} 1500 30 0 0 {name=p50 lab=VSSA}
T {follower outputs to the preamp, bias gate line} 1300 60 0 0 0.15 0.15 {}
C {iopin.sym} 1800 -200 0 0 {name=q1 lab=INP}
C {iopin.sym} 1800 -180 0 0 {name=q2 lab=INN}
C {iopin.sym} 1800 -160 0 0 {name=q3 lab=VCM}
C {iopin.sym} 1800 -140 0 0 {name=q4 lab=CAL}
C {iopin.sym} 1800 -120 0 0 {name=q5 lab=SHP}
C {iopin.sym} 1800 -100 0 0 {name=q6 lab=SHN}
C {iopin.sym} 1800 -80 0 0 {name=q7 lab=IB_SHIFT}
C {iopin.sym} 1800 -60 0 0 {name=q8 lab=VDDA}
C {iopin.sym} 1800 -40 0 0 {name=q9 lab=VSSA}
