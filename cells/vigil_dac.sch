v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference diode, 15 units} -80 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -140 0 0 {name=MREFA l=10u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 2/10, two in series per unit like every unit; 2.5 uA over 15 units sets 167 nA a unit} -160 -195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=MREFB l=10u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -170 0 -200 {}
N 0 -200 -60 -200 {}
N -60 -200 -60 -140 {}
N 0 -110 0 -70 {}
N 0 -70 0 -30 {}
C {lab_pin.sym} 0 -70 0 1 {name=l1 lab=REFA}
N -40 -140 -60 -140 {}
N -60 -140 -60 -70 {}
N -60 -70 -60 0 {}
N -60 0 -40 0 {}
C {lab_pin.sym} -60 -70 0 0 {name=l2 lab=IB_DAC}
N 0 -200 0 -240 {}
C {lab_pin.sym} 0 -240 0 1 {name=l3 lab=IB_DAC}
C {lab_pin.sym} 0 30 0 1 {name=l4 lab=VSSA}
C {lab_pin.sym} 0 -140 0 1 {name=l5 lab=VSSA}
C {lab_pin.sym} 0 0 0 1 {name=l6 lab=VSSA}
T {bit 0, 1 unit} 320 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -300 0 1 {name=MON0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -300 0 0 {name=MOFF0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 -330 340 -420 {}
N 460 -330 460 -500 {}
N 340 -270 340 -240 {}
N 340 -240 400 -240 {}
N 400 -240 460 -240 {}
N 460 -240 460 -270 {}
C {lab_pin.sym} 380 -300 0 1 {name=l7 lab=ON[0]}
C {lab_pin.sym} 420 -300 0 0 {name=l8 lab=OFF[0]}
C {lab_pin.sym} 340 -300 0 0 {name=l9 lab=VSSA}
C {lab_pin.sym} 460 -300 0 1 {name=l10 lab=VSSA}
C {lab_pin.sym} 400 -240 0 1 {name=l11 lab=BIT0}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -140 0 0 {name=MU0A l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=MU0B l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 -240 400 -170 {}
N 400 -110 400 -70 {}
N 400 -70 400 -30 {}
C {lab_pin.sym} 400 -70 0 1 {name=l12 lab=U0A}
N 360 -140 340 -140 {}
N 340 -140 340 -70 {}
N 340 -70 340 0 {}
N 340 0 360 0 {}
C {lab_pin.sym} 340 -70 0 0 {name=l13 lab=IB_DAC}
C {lab_pin.sym} 400 30 0 1 {name=l14 lab=VSSA}
C {lab_pin.sym} 400 -140 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 400 0 0 1 {name=l16 lab=VSSA}
T {bit 1, 2 units} 720 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -300 0 1 {name=MON1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=MOFF1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 740 -330 740 -420 {}
N 860 -330 860 -500 {}
N 740 -270 740 -240 {}
N 740 -240 800 -240 {}
N 800 -240 860 -240 {}
N 860 -240 860 -270 {}
C {lab_pin.sym} 780 -300 0 1 {name=l17 lab=ON[1]}
C {lab_pin.sym} 820 -300 0 0 {name=l18 lab=OFF[1]}
C {lab_pin.sym} 740 -300 0 0 {name=l19 lab=VSSA}
C {lab_pin.sym} 860 -300 0 1 {name=l20 lab=VSSA}
C {lab_pin.sym} 800 -240 0 1 {name=l21 lab=BIT1}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -140 0 0 {name=MU1A l=10u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MU1B l=10u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 -240 800 -170 {}
N 800 -110 800 -70 {}
N 800 -70 800 -30 {}
C {lab_pin.sym} 800 -70 0 1 {name=l22 lab=U1A}
N 760 -140 740 -140 {}
N 740 -140 740 -70 {}
N 740 -70 740 0 {}
N 740 0 760 0 {}
C {lab_pin.sym} 740 -70 0 0 {name=l23 lab=IB_DAC}
C {lab_pin.sym} 800 30 0 1 {name=l24 lab=VSSA}
C {lab_pin.sym} 800 -140 0 1 {name=l25 lab=VSSA}
C {lab_pin.sym} 800 0 0 1 {name=l26 lab=VSSA}
T {bit 2, 4 units} 1120 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -300 0 1 {name=MON2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -300 0 0 {name=MOFF2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 1140 -330 1140 -420 {}
N 1260 -330 1260 -500 {}
N 1140 -270 1140 -240 {}
N 1140 -240 1200 -240 {}
N 1200 -240 1260 -240 {}
N 1260 -240 1260 -270 {}
C {lab_pin.sym} 1180 -300 0 1 {name=l27 lab=ON[2]}
C {lab_pin.sym} 1220 -300 0 0 {name=l28 lab=OFF[2]}
C {lab_pin.sym} 1140 -300 0 0 {name=l29 lab=VSSA}
C {lab_pin.sym} 1260 -300 0 1 {name=l30 lab=VSSA}
C {lab_pin.sym} 1200 -240 0 1 {name=l31 lab=BIT2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -140 0 0 {name=MU2A l=10u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=MU2B l=10u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 -240 1200 -170 {}
N 1200 -110 1200 -70 {}
N 1200 -70 1200 -30 {}
C {lab_pin.sym} 1200 -70 0 1 {name=l32 lab=U2A}
N 1160 -140 1140 -140 {}
N 1140 -140 1140 -70 {}
N 1140 -70 1140 0 {}
N 1140 0 1160 0 {}
C {lab_pin.sym} 1140 -70 0 0 {name=l33 lab=IB_DAC}
C {lab_pin.sym} 1200 30 0 1 {name=l34 lab=VSSA}
C {lab_pin.sym} 1200 -140 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 1200 0 0 1 {name=l36 lab=VSSA}
T {bit 3, 8 units} 1520 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -300 0 1 {name=MON3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -300 0 0 {name=MOFF3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 1540 -330 1540 -420 {}
N 1660 -330 1660 -500 {}
N 1540 -270 1540 -240 {}
N 1540 -240 1600 -240 {}
N 1600 -240 1660 -240 {}
N 1660 -240 1660 -270 {}
C {lab_pin.sym} 1580 -300 0 1 {name=l37 lab=ON[3]}
C {lab_pin.sym} 1620 -300 0 0 {name=l38 lab=OFF[3]}
C {lab_pin.sym} 1540 -300 0 0 {name=l39 lab=VSSA}
C {lab_pin.sym} 1660 -300 0 1 {name=l40 lab=VSSA}
C {lab_pin.sym} 1600 -240 0 1 {name=l41 lab=BIT3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -140 0 0 {name=MU3A l=10u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 0 0 0 {name=MU3B l=10u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1600 -240 1600 -170 {}
N 1600 -110 1600 -70 {}
N 1600 -70 1600 -30 {}
C {lab_pin.sym} 1600 -70 0 1 {name=l42 lab=U3A}
N 1560 -140 1540 -140 {}
N 1540 -140 1540 -70 {}
N 1540 -70 1540 0 {}
N 1540 0 1560 0 {}
C {lab_pin.sym} 1540 -70 0 0 {name=l43 lab=IB_DAC}
C {lab_pin.sym} 1600 30 0 1 {name=l44 lab=VSSA}
C {lab_pin.sym} 1600 -140 0 1 {name=l45 lab=VSSA}
C {lab_pin.sym} 1600 0 0 1 {name=l46 lab=VSSA}
T {bit 4, 16 units} 1920 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -300 0 1 {name=MON4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -300 0 0 {name=MOFF4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
N 1940 -330 1940 -420 {}
N 2060 -330 2060 -500 {}
N 1940 -270 1940 -240 {}
N 1940 -240 2000 -240 {}
N 2000 -240 2060 -240 {}
N 2060 -240 2060 -270 {}
C {lab_pin.sym} 1980 -300 0 1 {name=l47 lab=ON[4]}
C {lab_pin.sym} 2020 -300 0 0 {name=l48 lab=OFF[4]}
C {lab_pin.sym} 1940 -300 0 0 {name=l49 lab=VSSA}
C {lab_pin.sym} 2060 -300 0 1 {name=l50 lab=VSSA}
C {lab_pin.sym} 2000 -240 0 1 {name=l51 lab=BIT4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -140 0 0 {name=MU4A l=10u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=MU4B l=10u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 -240 2000 -170 {}
N 2000 -110 2000 -70 {}
N 2000 -70 2000 -30 {}
C {lab_pin.sym} 2000 -70 0 1 {name=l52 lab=U4A}
N 1960 -140 1940 -140 {}
N 1940 -140 1940 -70 {}
N 1940 -70 1940 0 {}
N 1940 0 1960 0 {}
C {lab_pin.sym} 1940 -70 0 0 {name=l53 lab=IB_DAC}
C {lab_pin.sym} 2000 30 0 1 {name=l54 lab=VSSA}
C {lab_pin.sym} 2000 -140 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 2000 0 0 1 {name=l56 lab=VSSA}
T {bit 5, 32 units} 2320 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -300 0 1 {name=MON5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -300 0 0 {name=MOFF5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
N 2340 -330 2340 -420 {}
N 2460 -330 2460 -500 {}
N 2340 -270 2340 -240 {}
N 2340 -240 2400 -240 {}
N 2400 -240 2460 -240 {}
N 2460 -240 2460 -270 {}
C {lab_pin.sym} 2380 -300 0 1 {name=l57 lab=ON[5]}
C {lab_pin.sym} 2420 -300 0 0 {name=l58 lab=OFF[5]}
C {lab_pin.sym} 2340 -300 0 0 {name=l59 lab=VSSA}
C {lab_pin.sym} 2460 -300 0 1 {name=l60 lab=VSSA}
C {lab_pin.sym} 2400 -240 0 1 {name=l61 lab=BIT5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -140 0 0 {name=MU5A l=10u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 0 0 0 {name=MU5B l=10u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2400 -240 2400 -170 {}
N 2400 -110 2400 -70 {}
N 2400 -70 2400 -30 {}
C {lab_pin.sym} 2400 -70 0 1 {name=l62 lab=U5A}
N 2360 -140 2340 -140 {}
N 2340 -140 2340 -70 {}
N 2340 -70 2340 0 {}
N 2340 0 2360 0 {}
C {lab_pin.sym} 2340 -70 0 0 {name=l63 lab=IB_DAC}
C {lab_pin.sym} 2400 30 0 1 {name=l64 lab=VSSA}
C {lab_pin.sym} 2400 -140 0 1 {name=l65 lab=VSSA}
C {lab_pin.sym} 2400 0 0 1 {name=l66 lab=VSSA}
T {bit 6, 64 units} 2720 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -300 0 1 {name=MON6 l=0.13u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -300 0 0 {name=MOFF6 l=0.13u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
N 2740 -330 2740 -420 {}
N 2860 -330 2860 -500 {}
N 2740 -270 2740 -240 {}
N 2740 -240 2800 -240 {}
N 2800 -240 2860 -240 {}
N 2860 -240 2860 -270 {}
C {lab_pin.sym} 2780 -300 0 1 {name=l67 lab=ON[6]}
C {lab_pin.sym} 2820 -300 0 0 {name=l68 lab=OFF[6]}
C {lab_pin.sym} 2740 -300 0 0 {name=l69 lab=VSSA}
C {lab_pin.sym} 2860 -300 0 1 {name=l70 lab=VSSA}
C {lab_pin.sym} 2800 -240 0 1 {name=l71 lab=BIT6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -140 0 0 {name=MU6A l=10u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 0 0 0 {name=MU6B l=10u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2800 -240 2800 -170 {}
N 2800 -110 2800 -70 {}
N 2800 -70 2800 -30 {}
C {lab_pin.sym} 2800 -70 0 1 {name=l72 lab=U6A}
N 2760 -140 2740 -140 {}
N 2740 -140 2740 -70 {}
N 2740 -70 2740 0 {}
N 2740 0 2760 0 {}
C {lab_pin.sym} 2740 -70 0 0 {name=l73 lab=IB_DAC}
C {lab_pin.sym} 2800 30 0 1 {name=l74 lab=VSSA}
C {lab_pin.sym} 2800 -140 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 2800 0 0 1 {name=l76 lab=VSSA}
T {unit sinks W/L 2/10, two in series per unit: the gate area of four 1/10 devices for under 1 % current mismatch (L stays within the model's 10 um). Bit k is one stack of 2^k fingers a level, whose threshold spread the kit's model divides by the root of its whole gate area, as for 2^k separate units, at a tenth of the simulation time} 400 60 0 0 0.15 0.15 {}
T {bit switches W/L 0.3/0.13 per unit current, 2^k copies, so every bit node sits at the same voltage; the bus on the left, the return RET on the right} 400 -600 0 0 0.15 0.15 {}
T {half unit} 3120 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 -300 0 1 {name=MHON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 -300 0 0 {name=MHOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3140 -330 3140 -420 {}
N 3260 -330 3260 -500 {}
N 3140 -270 3140 -240 {}
N 3140 -240 3200 -240 {}
N 3200 -240 3260 -240 {}
N 3260 -240 3260 -270 {}
C {lab_pin.sym} 3180 -300 0 1 {name=l77 lab=CALN}
C {lab_pin.sym} 3220 -300 0 0 {name=l78 lab=CALP}
C {lab_pin.sym} 3140 -300 0 0 {name=l79 lab=VSSA}
C {lab_pin.sym} 3260 -300 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -140 0 0 {name=MH0 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -20 0 0 {name=MH1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 100 0 0 {name=MH2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 220 0 0 {name=MH3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four 2/10 in series, half the unit current; one unit switch each way} 3240 -170 0 0 0.15 0.15 {}
N 3200 -240 3200 -170 {}
C {lab_pin.sym} 3200 -240 0 1 {name=l81 lab=HALF}
N 3200 -110 3200 -50 {}
N 3200 10 3200 70 {}
N 3200 130 3200 190 {}
C {lab_pin.sym} 3160 -140 0 0 {name=l82 lab=IB_DAC}
C {lab_pin.sym} 3200 -140 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 3160 -20 0 0 {name=l84 lab=IB_DAC}
C {lab_pin.sym} 3200 -20 0 1 {name=l85 lab=VSSA}
C {lab_pin.sym} 3160 100 0 0 {name=l86 lab=IB_DAC}
C {lab_pin.sym} 3200 100 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 3160 220 0 0 {name=l88 lab=IB_DAC}
C {lab_pin.sym} 3200 220 0 1 {name=l89 lab=VSSA}
C {lab_pin.sym} 3200 250 0 1 {name=l90 lab=VSSA}
T {sign switches} 3540 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -300 0 0 {name=MSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS W/L 4/0.13 in triode, n-well on RET so it keeps no back bias; the bus stays within 0.1 V of RET at full scale, above every bit node} 3640 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -300 0 0 {name=MSN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3620 -270 3680 -270 {}
N 3680 -270 3680 -420 {}
C {lab_pin.sym} 3620 -330 0 0 {name=l91 lab=DACP}
C {lab_pin.sym} 3620 -300 0 1 {name=l92 lab=RET}
N 3820 -270 3880 -270 {}
N 3880 -270 3880 -420 {}
C {lab_pin.sym} 3820 -330 0 0 {name=l93 lab=DACN}
C {lab_pin.sym} 3820 -300 0 1 {name=l94 lab=RET}
C {lab_pin.sym} 3580 -300 0 0 {name=l95 lab=SIGNN}
C {lab_pin.sym} 3780 -300 0 0 {name=l96 lab=SIGNP}
N 340 -420 740 -420 {}
N 740 -420 1140 -420 {}
N 1140 -420 1540 -420 {}
N 1540 -420 1940 -420 {}
N 1940 -420 2340 -420 {}
N 2340 -420 2740 -420 {}
N 2740 -420 3140 -420 {}
N 3140 -420 3680 -420 {}
N 3680 -420 3880 -420 {}
C {lab_pin.sym} 340 -420 0 0 {name=l97 lab=BUS}
N 460 -500 860 -500 {}
N 860 -500 1260 -500 {}
N 1260 -500 1660 -500 {}
N 1660 -500 2060 -500 {}
N 2060 -500 2460 -500 {}
N 2460 -500 2860 -500 {}
N 2860 -500 3260 -500 {}
C {lab_pin.sym} 3260 -500 0 1 {name=l98 lab=RET}
T {switch drivers} -80 240 0 0 0.3 0.3 {}
T {W/L 1/0.13 and 0.5/0.13 inverters; the switch drivers run from DRIVE, so a switch gate is never above the return by more than half its drop, and the sign drivers from VDDA, so an off sign switch stays off} -80 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP_OFF[6:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN_OFF[6:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 430 20 450 {}
N 20 450 20 470 {}
N -20 400 -40 400 {}
N -40 400 -40 450 {}
N -40 450 -40 500 {}
N -40 500 -20 500 {}
N -40 450 -60 450 {}
C {lab_pin.sym} -60 450 0 0 {name=l99 lab=TRIM_M[6:0]}
N 20 450 60 450 {}
C {lab_pin.sym} 60 450 0 1 {name=l100 lab=OFF[6:0]}
C {lab_pin.sym} 20 370 0 1 {name=l101 lab=DRIVE}
C {lab_pin.sym} 20 400 0 1 {name=l102 lab=VDDA}
C {lab_pin.sym} 20 530 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 20 500 0 1 {name=l104 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MP_ON[6:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MN_ON[6:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 430 320 450 {}
N 320 450 320 470 {}
N 280 400 260 400 {}
N 260 400 260 450 {}
N 260 450 260 500 {}
N 260 500 280 500 {}
N 260 450 240 450 {}
C {lab_pin.sym} 240 450 0 0 {name=l105 lab=OFF[6:0]}
N 320 450 360 450 {}
C {lab_pin.sym} 360 450 0 1 {name=l106 lab=ON[6:0]}
C {lab_pin.sym} 320 370 0 1 {name=l107 lab=DRIVE}
C {lab_pin.sym} 320 400 0 1 {name=l108 lab=VDDA}
C {lab_pin.sym} 320 530 0 1 {name=l109 lab=VSSA}
C {lab_pin.sym} 320 500 0 1 {name=l110 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MP_SIGNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=MN_SIGNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 430 720 450 {}
N 720 450 720 470 {}
N 680 400 660 400 {}
N 660 400 660 450 {}
N 660 450 660 500 {}
N 660 500 680 500 {}
N 660 450 640 450 {}
C {lab_pin.sym} 640 450 0 0 {name=l111 lab=TRIM_S}
N 720 450 760 450 {}
C {lab_pin.sym} 760 450 0 1 {name=l112 lab=SIGNN}
C {lab_pin.sym} 720 370 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 720 400 0 1 {name=l114 lab=VDDA}
C {lab_pin.sym} 720 530 0 1 {name=l115 lab=VSSA}
C {lab_pin.sym} 720 500 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MP_SIGNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MN_SIGNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 430 1020 450 {}
N 1020 450 1020 470 {}
N 980 400 960 400 {}
N 960 400 960 450 {}
N 960 450 960 500 {}
N 960 500 980 500 {}
N 960 450 940 450 {}
C {lab_pin.sym} 940 450 0 0 {name=l117 lab=SIGNN}
N 1020 450 1060 450 {}
C {lab_pin.sym} 1060 450 0 1 {name=l118 lab=SIGNP}
C {lab_pin.sym} 1020 370 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 1020 400 0 1 {name=l120 lab=VDDA}
C {lab_pin.sym} 1020 530 0 1 {name=l121 lab=VSSA}
C {lab_pin.sym} 1020 500 0 1 {name=l122 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MP_CALN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MN_CALN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 430 1420 450 {}
N 1420 450 1420 470 {}
N 1380 400 1360 400 {}
N 1360 400 1360 450 {}
N 1360 450 1360 500 {}
N 1360 500 1380 500 {}
N 1360 450 1340 450 {}
C {lab_pin.sym} 1340 450 0 0 {name=l123 lab=CAL}
N 1420 450 1460 450 {}
C {lab_pin.sym} 1460 450 0 1 {name=l124 lab=CALN}
C {lab_pin.sym} 1420 370 0 1 {name=l125 lab=DRIVE}
C {lab_pin.sym} 1420 400 0 1 {name=l126 lab=VDDA}
C {lab_pin.sym} 1420 530 0 1 {name=l127 lab=VSSA}
C {lab_pin.sym} 1420 500 0 1 {name=l128 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=MP_CALP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=MN_CALP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 430 1720 450 {}
N 1720 450 1720 470 {}
N 1680 400 1660 400 {}
N 1660 400 1660 450 {}
N 1660 450 1660 500 {}
N 1660 500 1680 500 {}
N 1660 450 1640 450 {}
C {lab_pin.sym} 1640 450 0 0 {name=l129 lab=CALN}
N 1720 450 1760 450 {}
C {lab_pin.sym} 1760 450 0 1 {name=l130 lab=CALP}
C {lab_pin.sym} 1720 370 0 1 {name=l131 lab=DRIVE}
C {lab_pin.sym} 1720 400 0 1 {name=l132 lab=VDDA}
C {lab_pin.sym} 1720 530 0 1 {name=l133 lab=VSSA}
C {lab_pin.sym} 1720 500 0 1 {name=l134 lab=VSSA}
T {return, loads and filter} 2200 240 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2300 400 0 0 {name=RTOP w=1e-6 l=24e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2300 560 0 0 {name=RBOTTOM w=1e-6 l=24e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
T {RTOP and RBOTTOM, rppd 1/24 each, carry all 127.5 units whatever the code, so RET sits about 0.27 V under VDDA at tt and tracks the preamp's load drop; DRIVE, halfway down, supplies the switch drivers} 2340 300 0 0 0.15 0.15 {}
C {lab_pin.sym} 2300 370 0 0 {name=l135 lab=VDDA}
N 2300 430 2300 480 {}
N 2300 480 2300 530 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 480 0 0 {name=MDRIVE l=5u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MOS decoupling, 600 um2, takes the drivers' gate charge, whose dip of DRIVE reaches the unit currents through the bit nodes and is the last tail of the full-scale step. At 300 um2 that step took 10.5 ns at tt once the dummy bus had removed the opposite tail of RET, at 900 um2 9.4 ns at slow} 2460 425 0 0 0.15 0.15 {}
N 2300 480 2400 480 {}
C {lab_pin.sym} 2300 480 0 0 {name=l136 lab=DRIVE}
C {lab_pin.sym} 2440 450 0 1 {name=l137 lab=VSSA}
C {lab_pin.sym} 2440 510 0 1 {name=l138 lab=VSSA}
C {lab_pin.sym} 2440 480 0 1 {name=l139 lab=VSSA}
N 2300 590 2300 660 {}
C {sg13g2_pr/cap_cmim.sym} 2300 750 0 0 {name=CRET model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 2300 660 2300 720 {}
C {lab_pin.sym} 2300 780 0 0 {name=l140 lab=VSSA}
T {MIM 40x40 um, 2.4 pF, takes the charge that a closing bit switch draws and slows the recoil of RET after a step} 2340 720 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 750 0 0 {name=RP w=1e-6 l=10.4e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
T {rppd W/L 1/10.4, 2.8 kohm, 0.44 mV per unit at tt; 1/9.4 left 24.5 mV of range at the input with ss devices and bcs rppd} 2720 740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2900 750 0 0 {name=CP model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
N 2700 660 2700 720 {}
C {lab_pin.sym} 2900 780 0 0 {name=l141 lab=RET}
N 2700 780 2700 840 {}
N 2700 840 2800 840 {}
N 2800 840 2800 690 {}
N 2800 690 2900 690 {}
N 2900 690 2900 720 {}
C {lab_pin.sym} 2800 840 0 1 {name=l142 lab=DACP}
C {sg13g2_pr/rppd.sym} 3200 750 0 0 {name=RN w=1e-6 l=10.4e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3400 750 0 0 {name=CN model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
N 3200 660 3200 720 {}
C {lab_pin.sym} 3400 780 0 0 {name=l143 lab=RET}
N 3200 780 3200 840 {}
N 3200 840 3300 840 {}
N 3300 840 3300 690 {}
N 3300 690 3400 690 {}
N 3400 690 3400 720 {}
C {lab_pin.sym} 3300 840 0 1 {name=l144 lab=DACN}
T {MIM 9x9 um, 0.12 pF to RET, tau near 0.8 ns with the load and the auxiliary gates, so the full-scale step settles to 1/4 LSB in 6.2 tau well inside 12 ns; 19x19 um took 19 ns at slow. Returned to RET so a code step draws no current from the return resistor} 2900 900 0 0 0.15 0.15 {}
N 2300 660 2700 660 {}
N 2700 660 3200 660 {}
C {lab_pin.sym} 3200 660 0 1 {name=l145 lab=RET}
T {wire loads} 4000 240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 4000 400 0 0 {name=CW0 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 4000 370 0 0 {name=l146 lab=IB_DAC}
C {lab_pin.sym} 4000 430 0 0 {name=l147 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4100 400 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 4100 370 0 0 {name=l148 lab=BUS}
C {lab_pin.sym} 4100 430 0 0 {name=l149 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4200 400 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4200 370 0 0 {name=l150 lab=DACP}
C {lab_pin.sym} 4200 430 0 0 {name=l151 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4300 400 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4300 370 0 0 {name=l152 lab=DACN}
C {lab_pin.sym} 4300 430 0 0 {name=l153 lab=VSSA}
T {estimated routing: gate line, bus, outputs, dummy bus} 4000 460 0 0 0.15 0.15 {}
T {dummy bus} 3960 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -300 0 0 {name=MSPX l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -300 0 0 {name=MSNX l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4020 -270 4080 -270 {}
N 4080 -270 4080 -420 {}
C {lab_pin.sym} 4020 -330 0 0 {name=l160 lab=DACP}
C {lab_pin.sym} 4020 -300 0 1 {name=l161 lab=RET}
N 4220 -270 4280 -270 {}
N 4280 -270 4280 -420 {}
C {lab_pin.sym} 4220 -330 0 0 {name=l162 lab=DACN}
C {lab_pin.sym} 4220 -300 0 1 {name=l163 lab=RET}
C {lab_pin.sym} 3980 -300 0 0 {name=l164 lab=SIGNP}
C {lab_pin.sym} 4180 -300 0 0 {name=l165 lab=SIGNN}
N 4080 -420 4280 -420 {}
N 4280 -420 4440 -420 {}
C {lab_pin.sym} 4080 -420 0 0 {name=l166 lab=BUSX}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 -300 0 0 {name=MBX l=0.13u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
N 4440 -420 4440 -330 {}
C {lab_pin.sym} 4400 -300 0 0 {name=l167 lab=VSSA}
C {lab_pin.sym} 4440 -270 0 1 {name=l168 lab=BUSX}
C {lab_pin.sym} 4440 -300 0 1 {name=l169 lab=VSSA}
T {A copy of the bus loads on the output that does not carry the bus: sign switches as MSP and MSN, 64 off unit switches with drain and source on it for the 128 bit-switch drains, and the bus wire. With the source on VSSA they leaked 52 nA at fast and took 0.32 LSB off the first step. With the bus on one side only, the common-mode kick of the preamp's reset (about 2.5 mV on DACP and DACN at slow) left 0.26 of itself in DACN - DACP, 0.4 LSB when a cycle near the trip point skips that reset} 3960 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4400 400 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 4400 370 0 0 {name=l170 lab=BUSX}
C {lab_pin.sym} 4400 430 0 0 {name=l171 lab=VSSA}
C {ipin.sym} -400 -400 0 0 {name=q1 lab=TRIM_S}
C {ipin.sym} -400 -380 0 0 {name=q2 lab=TRIM_M[6:0]}
C {ipin.sym} -400 -360 0 0 {name=q3 lab=CAL}
C {iopin.sym} -400 -340 0 0 {name=q4 lab=DACP}
C {iopin.sym} -400 -320 0 0 {name=q5 lab=DACN}
C {iopin.sym} -400 -300 0 0 {name=q6 lab=IB_DAC}
C {iopin.sym} -400 -280 0 0 {name=q7 lab=VDDA}
C {iopin.sym} -400 -260 0 0 {name=q8 lab=VSSA}
