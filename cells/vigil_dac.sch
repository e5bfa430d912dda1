v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference diode, 15 units} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREFA[14:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB_DAC}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=REFA[14:0]}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB_DAC}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {W/L 1/10, four in series per unit, as every unit; 2.5 uA over 15 units sets 167 nA} 70 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MREFB[14:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=REFA[14:0]}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=REFB[14:0]}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=IB_DAC}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MREFC[14:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=REFB[14:0]}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=REFC[14:0]}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=IB_DAC}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MREFD[14:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=REFC[14:0]}
C {lab_pin.sym} 20 330 0 1 {name=l14 lab=VSSA}
C {lab_pin.sym} -20 300 0 0 {name=l15 lab=IB_DAC}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VSSA}
T {bit 0, 1 unit} 440 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MU0A[0:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=BIT0}
C {lab_pin.sym} 520 30 0 1 {name=l18 lab=U0A[0:0]}
C {lab_pin.sym} 480 0 0 0 {name=l19 lab=IB_DAC}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=VSSA}
T {unit W/L 1/10 x4 in series, sigma(I) 0.65 %, one instance per device} 570 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MU0B[0:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l21 lab=U0A[0:0]}
C {lab_pin.sym} 520 130 0 1 {name=l22 lab=U0B[0:0]}
C {lab_pin.sym} 480 100 0 0 {name=l23 lab=IB_DAC}
C {lab_pin.sym} 520 100 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MU0C[0:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l25 lab=U0B[0:0]}
C {lab_pin.sym} 520 230 0 1 {name=l26 lab=U0C[0:0]}
C {lab_pin.sym} 480 200 0 0 {name=l27 lab=IB_DAC}
C {lab_pin.sym} 520 200 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MU0D[0:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l29 lab=U0C[0:0]}
C {lab_pin.sym} 520 330 0 1 {name=l30 lab=VSSA}
C {lab_pin.sym} 480 300 0 0 {name=l31 lab=IB_DAC}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=VSSA}
T {bit 1, 2 units} 890 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 0 0 0 {name=MU1A[1:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -30 0 1 {name=l33 lab=BIT1}
C {lab_pin.sym} 970 30 0 1 {name=l34 lab=U1A[1:0]}
C {lab_pin.sym} 930 0 0 0 {name=l35 lab=IB_DAC}
C {lab_pin.sym} 970 0 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 100 0 0 {name=MU1B[1:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 70 0 1 {name=l37 lab=U1A[1:0]}
C {lab_pin.sym} 970 130 0 1 {name=l38 lab=U1B[1:0]}
C {lab_pin.sym} 930 100 0 0 {name=l39 lab=IB_DAC}
C {lab_pin.sym} 970 100 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 200 0 0 {name=MU1C[1:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 170 0 1 {name=l41 lab=U1B[1:0]}
C {lab_pin.sym} 970 230 0 1 {name=l42 lab=U1C[1:0]}
C {lab_pin.sym} 930 200 0 0 {name=l43 lab=IB_DAC}
C {lab_pin.sym} 970 200 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 300 0 0 {name=MU1D[1:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 270 0 1 {name=l45 lab=U1C[1:0]}
C {lab_pin.sym} 970 330 0 1 {name=l46 lab=VSSA}
C {lab_pin.sym} 930 300 0 0 {name=l47 lab=IB_DAC}
C {lab_pin.sym} 970 300 0 1 {name=l48 lab=VSSA}
T {bit 2, 4 units} 1340 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MU2A[3:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l49 lab=BIT2}
C {lab_pin.sym} 1420 30 0 1 {name=l50 lab=U2A[3:0]}
C {lab_pin.sym} 1380 0 0 0 {name=l51 lab=IB_DAC}
C {lab_pin.sym} 1420 0 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MU2B[3:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l53 lab=U2A[3:0]}
C {lab_pin.sym} 1420 130 0 1 {name=l54 lab=U2B[3:0]}
C {lab_pin.sym} 1380 100 0 0 {name=l55 lab=IB_DAC}
C {lab_pin.sym} 1420 100 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MU2C[3:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l57 lab=U2B[3:0]}
C {lab_pin.sym} 1420 230 0 1 {name=l58 lab=U2C[3:0]}
C {lab_pin.sym} 1380 200 0 0 {name=l59 lab=IB_DAC}
C {lab_pin.sym} 1420 200 0 1 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MU2D[3:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l61 lab=U2C[3:0]}
C {lab_pin.sym} 1420 330 0 1 {name=l62 lab=VSSA}
C {lab_pin.sym} 1380 300 0 0 {name=l63 lab=IB_DAC}
C {lab_pin.sym} 1420 300 0 1 {name=l64 lab=VSSA}
T {bit 3, 8 units} 1790 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 0 0 0 {name=MU3A[7:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 -30 0 1 {name=l65 lab=BIT3}
C {lab_pin.sym} 1870 30 0 1 {name=l66 lab=U3A[7:0]}
C {lab_pin.sym} 1830 0 0 0 {name=l67 lab=IB_DAC}
C {lab_pin.sym} 1870 0 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 100 0 0 {name=MU3B[7:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 70 0 1 {name=l69 lab=U3A[7:0]}
C {lab_pin.sym} 1870 130 0 1 {name=l70 lab=U3B[7:0]}
C {lab_pin.sym} 1830 100 0 0 {name=l71 lab=IB_DAC}
C {lab_pin.sym} 1870 100 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 200 0 0 {name=MU3C[7:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 170 0 1 {name=l73 lab=U3B[7:0]}
C {lab_pin.sym} 1870 230 0 1 {name=l74 lab=U3C[7:0]}
C {lab_pin.sym} 1830 200 0 0 {name=l75 lab=IB_DAC}
C {lab_pin.sym} 1870 200 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 300 0 0 {name=MU3D[7:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 270 0 1 {name=l77 lab=U3C[7:0]}
C {lab_pin.sym} 1870 330 0 1 {name=l78 lab=VSSA}
C {lab_pin.sym} 1830 300 0 0 {name=l79 lab=IB_DAC}
C {lab_pin.sym} 1870 300 0 1 {name=l80 lab=VSSA}
T {bit 4, 16 units} 2240 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MU4A[15:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l81 lab=BIT4}
C {lab_pin.sym} 2320 30 0 1 {name=l82 lab=U4A[15:0]}
C {lab_pin.sym} 2280 0 0 0 {name=l83 lab=IB_DAC}
C {lab_pin.sym} 2320 0 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MU4B[15:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l85 lab=U4A[15:0]}
C {lab_pin.sym} 2320 130 0 1 {name=l86 lab=U4B[15:0]}
C {lab_pin.sym} 2280 100 0 0 {name=l87 lab=IB_DAC}
C {lab_pin.sym} 2320 100 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=MU4C[15:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l89 lab=U4B[15:0]}
C {lab_pin.sym} 2320 230 0 1 {name=l90 lab=U4C[15:0]}
C {lab_pin.sym} 2280 200 0 0 {name=l91 lab=IB_DAC}
C {lab_pin.sym} 2320 200 0 1 {name=l92 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MU4D[15:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l93 lab=U4C[15:0]}
C {lab_pin.sym} 2320 330 0 1 {name=l94 lab=VSSA}
C {lab_pin.sym} 2280 300 0 0 {name=l95 lab=IB_DAC}
C {lab_pin.sym} 2320 300 0 1 {name=l96 lab=VSSA}
T {bit 5, 32 units} 2690 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 0 0 0 {name=MU5A[31:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 -30 0 1 {name=l97 lab=BIT5}
C {lab_pin.sym} 2770 30 0 1 {name=l98 lab=U5A[31:0]}
C {lab_pin.sym} 2730 0 0 0 {name=l99 lab=IB_DAC}
C {lab_pin.sym} 2770 0 0 1 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 100 0 0 {name=MU5B[31:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 70 0 1 {name=l101 lab=U5A[31:0]}
C {lab_pin.sym} 2770 130 0 1 {name=l102 lab=U5B[31:0]}
C {lab_pin.sym} 2730 100 0 0 {name=l103 lab=IB_DAC}
C {lab_pin.sym} 2770 100 0 1 {name=l104 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 200 0 0 {name=MU5C[31:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 170 0 1 {name=l105 lab=U5B[31:0]}
C {lab_pin.sym} 2770 230 0 1 {name=l106 lab=U5C[31:0]}
C {lab_pin.sym} 2730 200 0 0 {name=l107 lab=IB_DAC}
C {lab_pin.sym} 2770 200 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 300 0 0 {name=MU5D[31:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 270 0 1 {name=l109 lab=U5C[31:0]}
C {lab_pin.sym} 2770 330 0 1 {name=l110 lab=VSSA}
C {lab_pin.sym} 2730 300 0 0 {name=l111 lab=IB_DAC}
C {lab_pin.sym} 2770 300 0 1 {name=l112 lab=VSSA}
T {bit 6, 64 units} 3140 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MU6A[63:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l113 lab=BIT6}
C {lab_pin.sym} 3220 30 0 1 {name=l114 lab=U6A[63:0]}
C {lab_pin.sym} 3180 0 0 0 {name=l115 lab=IB_DAC}
C {lab_pin.sym} 3220 0 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 100 0 0 {name=MU6B[63:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 70 0 1 {name=l117 lab=U6A[63:0]}
C {lab_pin.sym} 3220 130 0 1 {name=l118 lab=U6B[63:0]}
C {lab_pin.sym} 3180 100 0 0 {name=l119 lab=IB_DAC}
C {lab_pin.sym} 3220 100 0 1 {name=l120 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MU6C[63:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l121 lab=U6B[63:0]}
C {lab_pin.sym} 3220 230 0 1 {name=l122 lab=U6C[63:0]}
C {lab_pin.sym} 3180 200 0 0 {name=l123 lab=IB_DAC}
C {lab_pin.sym} 3220 200 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=MU6D[63:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l125 lab=U6C[63:0]}
C {lab_pin.sym} 3220 330 0 1 {name=l126 lab=VSSA}
C {lab_pin.sym} 3180 300 0 0 {name=l127 lab=IB_DAC}
C {lab_pin.sym} 3220 300 0 1 {name=l128 lab=VSSA}
T {half unit} 3590 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 0 0 0 {name=MH0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 -30 0 1 {name=l129 lab=HALF}
C {lab_pin.sym} 3670 30 0 1 {name=l130 lab=H1}
C {lab_pin.sym} 3630 0 0 0 {name=l131 lab=IB_DAC}
C {lab_pin.sym} 3670 0 0 1 {name=l132 lab=VSSA}
T {two units in series, 83 nA} 3720 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 100 0 0 {name=MH1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 70 0 1 {name=l133 lab=H1}
C {lab_pin.sym} 3670 130 0 1 {name=l134 lab=H2}
C {lab_pin.sym} 3630 100 0 0 {name=l135 lab=IB_DAC}
C {lab_pin.sym} 3670 100 0 1 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 200 0 0 {name=MH2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 170 0 1 {name=l137 lab=H2}
C {lab_pin.sym} 3670 230 0 1 {name=l138 lab=H3}
C {lab_pin.sym} 3630 200 0 0 {name=l139 lab=IB_DAC}
C {lab_pin.sym} 3670 200 0 1 {name=l140 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 300 0 0 {name=MH3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 270 0 1 {name=l141 lab=H3}
C {lab_pin.sym} 3670 330 0 1 {name=l142 lab=H4}
C {lab_pin.sym} 3630 300 0 0 {name=l143 lab=IB_DAC}
C {lab_pin.sym} 3670 300 0 1 {name=l144 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 400 0 0 {name=MH4 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 370 0 1 {name=l145 lab=H4}
C {lab_pin.sym} 3670 430 0 1 {name=l146 lab=H5}
C {lab_pin.sym} 3630 400 0 0 {name=l147 lab=IB_DAC}
C {lab_pin.sym} 3670 400 0 1 {name=l148 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 500 0 0 {name=MH5 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 470 0 1 {name=l149 lab=H5}
C {lab_pin.sym} 3670 530 0 1 {name=l150 lab=H6}
C {lab_pin.sym} 3630 500 0 0 {name=l151 lab=IB_DAC}
C {lab_pin.sym} 3670 500 0 1 {name=l152 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 600 0 0 {name=MH6 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 570 0 1 {name=l153 lab=H6}
C {lab_pin.sym} 3670 630 0 1 {name=l154 lab=H7}
C {lab_pin.sym} 3630 600 0 0 {name=l155 lab=IB_DAC}
C {lab_pin.sym} 3670 600 0 1 {name=l156 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 700 0 0 {name=MH7 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 670 0 1 {name=l157 lab=H7}
C {lab_pin.sym} 3670 730 0 1 {name=l158 lab=VSSA}
C {lab_pin.sym} 3630 700 0 0 {name=l159 lab=IB_DAC}
C {lab_pin.sym} 3670 700 0 1 {name=l160 lab=VSSA}
T {bit switches} -60 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MON0 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l161 lab=BUS}
C {lab_pin.sym} 520 930 0 1 {name=l162 lab=BIT0}
C {lab_pin.sym} 480 900 0 0 {name=l163 lab=ON[0]}
C {lab_pin.sym} 520 900 0 1 {name=l164 lab=VSSA}
T {W/L 0.15/0.5, width scales with bit current so every bit node sits at the same voltage} 570 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1050 0 0 {name=MOFF0 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1020 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 520 1080 0 1 {name=l166 lab=BIT0}
C {lab_pin.sym} 480 1050 0 0 {name=l167 lab=OFF[0]}
C {lab_pin.sym} 520 1050 0 1 {name=l168 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 900 0 0 {name=MON1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 870 0 1 {name=l169 lab=BUS}
C {lab_pin.sym} 970 930 0 1 {name=l170 lab=BIT1}
C {lab_pin.sym} 930 900 0 0 {name=l171 lab=ON[1]}
C {lab_pin.sym} 970 900 0 1 {name=l172 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 1050 0 0 {name=MOFF1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 1020 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} 970 1080 0 1 {name=l174 lab=BIT1}
C {lab_pin.sym} 930 1050 0 0 {name=l175 lab=OFF[1]}
C {lab_pin.sym} 970 1050 0 1 {name=l176 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MON2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l177 lab=BUS}
C {lab_pin.sym} 1420 930 0 1 {name=l178 lab=BIT2}
C {lab_pin.sym} 1380 900 0 0 {name=l179 lab=ON[2]}
C {lab_pin.sym} 1420 900 0 1 {name=l180 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1050 0 0 {name=MOFF2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1020 0 1 {name=l181 lab=VDDA}
C {lab_pin.sym} 1420 1080 0 1 {name=l182 lab=BIT2}
C {lab_pin.sym} 1380 1050 0 0 {name=l183 lab=OFF[2]}
C {lab_pin.sym} 1420 1050 0 1 {name=l184 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 900 0 0 {name=MON3 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 870 0 1 {name=l185 lab=BUS}
C {lab_pin.sym} 1870 930 0 1 {name=l186 lab=BIT3}
C {lab_pin.sym} 1830 900 0 0 {name=l187 lab=ON[3]}
C {lab_pin.sym} 1870 900 0 1 {name=l188 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 1050 0 0 {name=MOFF3 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 1020 0 1 {name=l189 lab=VDDA}
C {lab_pin.sym} 1870 1080 0 1 {name=l190 lab=BIT3}
C {lab_pin.sym} 1830 1050 0 0 {name=l191 lab=OFF[3]}
C {lab_pin.sym} 1870 1050 0 1 {name=l192 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 900 0 0 {name=MON4 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 1 {name=l193 lab=BUS}
C {lab_pin.sym} 2320 930 0 1 {name=l194 lab=BIT4}
C {lab_pin.sym} 2280 900 0 0 {name=l195 lab=ON[4]}
C {lab_pin.sym} 2320 900 0 1 {name=l196 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1050 0 0 {name=MOFF4 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1020 0 1 {name=l197 lab=VDDA}
C {lab_pin.sym} 2320 1080 0 1 {name=l198 lab=BIT4}
C {lab_pin.sym} 2280 1050 0 0 {name=l199 lab=OFF[4]}
C {lab_pin.sym} 2320 1050 0 1 {name=l200 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 900 0 0 {name=MON5 l=0.5u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 870 0 1 {name=l201 lab=BUS}
C {lab_pin.sym} 2770 930 0 1 {name=l202 lab=BIT5}
C {lab_pin.sym} 2730 900 0 0 {name=l203 lab=ON[5]}
C {lab_pin.sym} 2770 900 0 1 {name=l204 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 1050 0 0 {name=MOFF5 l=0.5u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 1020 0 1 {name=l205 lab=VDDA}
C {lab_pin.sym} 2770 1080 0 1 {name=l206 lab=BIT5}
C {lab_pin.sym} 2730 1050 0 0 {name=l207 lab=OFF[5]}
C {lab_pin.sym} 2770 1050 0 1 {name=l208 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 900 0 0 {name=MON6 l=0.5u w=9.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 870 0 1 {name=l209 lab=BUS}
C {lab_pin.sym} 3220 930 0 1 {name=l210 lab=BIT6}
C {lab_pin.sym} 3180 900 0 0 {name=l211 lab=ON[6]}
C {lab_pin.sym} 3220 900 0 1 {name=l212 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1050 0 0 {name=MOFF6 l=0.5u w=9.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1020 0 1 {name=l213 lab=VDDA}
C {lab_pin.sym} 3220 1080 0 1 {name=l214 lab=BIT6}
C {lab_pin.sym} 3180 1050 0 0 {name=l215 lab=OFF[6]}
C {lab_pin.sym} 3220 1050 0 1 {name=l216 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 900 0 0 {name=MHON l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 870 0 1 {name=l217 lab=BUS}
C {lab_pin.sym} 3670 930 0 1 {name=l218 lab=HALF}
C {lab_pin.sym} 3630 900 0 0 {name=l219 lab=CALN}
C {lab_pin.sym} 3670 900 0 1 {name=l220 lab=VSSA}
T {minimum width} 3720 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 1050 0 0 {name=MHOFF l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 1020 0 1 {name=l221 lab=VDDA}
C {lab_pin.sym} 3670 1080 0 1 {name=l222 lab=HALF}
C {lab_pin.sym} 3630 1050 0 0 {name=l223 lab=CALP}
C {lab_pin.sym} 3670 1050 0 1 {name=l224 lab=VSSA}
T {sign switches} -60 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MSP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l225 lab=DACP}
C {lab_pin.sym} 20 930 0 1 {name=l226 lab=BUS}
C {lab_pin.sym} -20 900 0 0 {name=l227 lab=SIGNP}
C {lab_pin.sym} 20 900 0 1 {name=l228 lab=VSSA}
T {W/L 20/0.13, weak inversion at full scale keeps BUS above the bit nodes} 70 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MSN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l229 lab=DACN}
C {lab_pin.sym} 20 1080 0 1 {name=l230 lab=BUS}
C {lab_pin.sym} -20 1050 0 0 {name=l231 lab=SIGNN}
C {lab_pin.sym} 20 1050 0 1 {name=l232 lab=VSSA}
T {switch drivers} -60 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MDP0[6:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l233 lab=OFF[6:0]}
C {lab_pin.sym} 20 1370 0 1 {name=l234 lab=VDDA}
C {lab_pin.sym} -20 1400 0 0 {name=l235 lab=TRIM_M[6:0]}
C {lab_pin.sym} 20 1400 0 1 {name=l236 lab=VDDA}
T {inverters from VDDA, full-swing switch gates} 70 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1550 0 0 {name=MDN0[6:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1520 0 1 {name=l237 lab=OFF[6:0]}
C {lab_pin.sym} 20 1580 0 1 {name=l238 lab=VSSA}
C {lab_pin.sym} -20 1550 0 0 {name=l239 lab=TRIM_M[6:0]}
C {lab_pin.sym} 20 1550 0 1 {name=l240 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1400 0 0 {name=MEP0[6:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1430 0 1 {name=l241 lab=ON[6:0]}
C {lab_pin.sym} 270 1370 0 1 {name=l242 lab=VDDA}
C {lab_pin.sym} 230 1400 0 0 {name=l243 lab=OFF[6:0]}
C {lab_pin.sym} 270 1400 0 1 {name=l244 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1550 0 0 {name=MEN0[6:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1520 0 1 {name=l245 lab=ON[6:0]}
C {lab_pin.sym} 270 1580 0 1 {name=l246 lab=VSSA}
C {lab_pin.sym} 230 1550 0 0 {name=l247 lab=OFF[6:0]}
C {lab_pin.sym} 270 1550 0 1 {name=l248 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=MDP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1430 0 1 {name=l249 lab=SIGNN}
C {lab_pin.sym} 720 1370 0 1 {name=l250 lab=VDDA}
C {lab_pin.sym} 680 1400 0 0 {name=l251 lab=TRIM_S}
C {lab_pin.sym} 720 1400 0 1 {name=l252 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1550 0 0 {name=MDN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1520 0 1 {name=l253 lab=SIGNN}
C {lab_pin.sym} 720 1580 0 1 {name=l254 lab=VSSA}
C {lab_pin.sym} 680 1550 0 0 {name=l255 lab=TRIM_S}
C {lab_pin.sym} 720 1550 0 1 {name=l256 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 1400 0 0 {name=MEP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 1430 0 1 {name=l257 lab=SIGNP}
C {lab_pin.sym} 970 1370 0 1 {name=l258 lab=VDDA}
C {lab_pin.sym} 930 1400 0 0 {name=l259 lab=SIGNN}
C {lab_pin.sym} 970 1400 0 1 {name=l260 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 1550 0 0 {name=MEN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 1520 0 1 {name=l261 lab=SIGNP}
C {lab_pin.sym} 970 1580 0 1 {name=l262 lab=VSSA}
C {lab_pin.sym} 930 1550 0 0 {name=l263 lab=SIGNN}
C {lab_pin.sym} 970 1550 0 1 {name=l264 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MDP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1430 0 1 {name=l265 lab=CALN}
C {lab_pin.sym} 1420 1370 0 1 {name=l266 lab=VDDA}
C {lab_pin.sym} 1380 1400 0 0 {name=l267 lab=CAL}
C {lab_pin.sym} 1420 1400 0 1 {name=l268 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1550 0 0 {name=MDN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1520 0 1 {name=l269 lab=CALN}
C {lab_pin.sym} 1420 1580 0 1 {name=l270 lab=VSSA}
C {lab_pin.sym} 1380 1550 0 0 {name=l271 lab=CAL}
C {lab_pin.sym} 1420 1550 0 1 {name=l272 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 1400 0 0 {name=MEP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 1430 0 1 {name=l273 lab=CALP}
C {lab_pin.sym} 1670 1370 0 1 {name=l274 lab=VDDA}
C {lab_pin.sym} 1630 1400 0 0 {name=l275 lab=CALN}
C {lab_pin.sym} 1670 1400 0 1 {name=l276 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1550 0 0 {name=MEN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 1520 0 1 {name=l277 lab=CALP}
C {lab_pin.sym} 1670 1580 0 1 {name=l278 lab=VSSA}
C {lab_pin.sym} 1630 1550 0 0 {name=l279 lab=CALN}
C {lab_pin.sym} 1670 1550 0 1 {name=l280 lab=VSSA}
T {loads} -60 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1900 0 0 {name=RP w=1e-6 l=9.4e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1870 0 1 {name=l281 lab=VDDA}
C {lab_pin.sym} 0 1930 0 1 {name=l282 lab=DACP}
T {rppd 1/9.4, 2.5 kohm, 0.42 mV per unit} 50 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1900 0 0 {name=RN w=1e-6 l=9.4e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1870 0 1 {name=l283 lab=VDDA}
C {lab_pin.sym} 300 1930 0 1 {name=l284 lab=DACN}
C {sg13g2_pr/cap_cmim.sym} 600 1900 0 0 {name=CP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1870 0 1 {name=l285 lab=DACP}
C {lab_pin.sym} 600 1930 0 1 {name=l286 lab=VSSA}
T {MIM 20x20, 0.6 pF, tau 1.6 ns} 650 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1900 0 0 {name=CN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1870 0 1 {name=l287 lab=DACN}
C {lab_pin.sym} 900 1930 0 1 {name=l288 lab=VSSA}
T {wire load} 1140 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1900 0 0 {name=CW0 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 1 {name=l289 lab=IB_DAC}
C {lab_pin.sym} 1200 1930 0 1 {name=l290 lab=VSSA}
T {gate line across the array} 1250 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1450 1900 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1450 1870 0 1 {name=l291 lab=BUS}
C {lab_pin.sym} 1450 1930 0 1 {name=l292 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1700 1900 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 1870 0 1 {name=l293 lab=DACP}
C {lab_pin.sym} 1700 1930 0 1 {name=l294 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1950 1900 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1950 1870 0 1 {name=l295 lab=DACN}
C {lab_pin.sym} 1950 1930 0 1 {name=l296 lab=VSSA}
C {ipin.sym} -400 -400 0 0 {name=q1 lab=TRIM_S}
C {ipin.sym} -400 -380 0 0 {name=q2 lab=TRIM_M[6:0]}
C {ipin.sym} -400 -360 0 0 {name=q3 lab=CAL}
C {iopin.sym} -400 -340 0 0 {name=q4 lab=DACP}
C {iopin.sym} -400 -320 0 0 {name=q5 lab=DACN}
C {iopin.sym} -400 -300 0 0 {name=q6 lab=IB_DAC}
C {iopin.sym} -400 -280 0 0 {name=q7 lab=VDDA}
C {iopin.sym} -400 -260 0 0 {name=q8 lab=VSSA}
