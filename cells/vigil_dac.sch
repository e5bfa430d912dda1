v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference diode, 15 units} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREFA[14:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB_DAC}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=REFA[14:0]}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB_DAC}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {W/L 2/10, two in series per unit like every
unit. 2.5 uA over 15 units sets 167 nA a
unit} 120 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MREFB[14:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=REFA[14:0]}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=VSSA}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=IB_DAC}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSSA}
T {bit 0, 1 unit} 440 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MU0A[0:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=BIT0}
C {lab_pin.sym} 520 30 0 1 {name=l18 lab=U0A[0:0]}
C {lab_pin.sym} 480 0 0 0 {name=l19 lab=IB_DAC}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=VSSA}
T {W/L 2/10, two in series per unit, the gate
area of four 1/10 devices for under 1 % current
mismatch with half the instances (L stays within
the model's 10 um). One instance per device} 620 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MU0B[0:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l21 lab=U0A[0:0]}
C {lab_pin.sym} 520 130 0 1 {name=l22 lab=VSSA}
C {lab_pin.sym} 480 100 0 0 {name=l23 lab=IB_DAC}
C {lab_pin.sym} 520 100 0 1 {name=l24 lab=VSSA}
T {bit 1, 2 units} 890 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 0 0 0 {name=MU1A[1:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -30 0 1 {name=l33 lab=BIT1}
C {lab_pin.sym} 970 30 0 1 {name=l34 lab=U1A[1:0]}
C {lab_pin.sym} 930 0 0 0 {name=l35 lab=IB_DAC}
C {lab_pin.sym} 970 0 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 100 0 0 {name=MU1B[1:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 70 0 1 {name=l37 lab=U1A[1:0]}
C {lab_pin.sym} 970 130 0 1 {name=l38 lab=VSSA}
C {lab_pin.sym} 930 100 0 0 {name=l39 lab=IB_DAC}
C {lab_pin.sym} 970 100 0 1 {name=l40 lab=VSSA}
T {bit 2, 4 units} 1340 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MU2A[3:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l49 lab=BIT2}
C {lab_pin.sym} 1420 30 0 1 {name=l50 lab=U2A[3:0]}
C {lab_pin.sym} 1380 0 0 0 {name=l51 lab=IB_DAC}
C {lab_pin.sym} 1420 0 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MU2B[3:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l53 lab=U2A[3:0]}
C {lab_pin.sym} 1420 130 0 1 {name=l54 lab=VSSA}
C {lab_pin.sym} 1380 100 0 0 {name=l55 lab=IB_DAC}
C {lab_pin.sym} 1420 100 0 1 {name=l56 lab=VSSA}
T {bit 3, 8 units} 1790 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 0 0 0 {name=MU3A[7:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 -30 0 1 {name=l65 lab=BIT3}
C {lab_pin.sym} 1870 30 0 1 {name=l66 lab=U3A[7:0]}
C {lab_pin.sym} 1830 0 0 0 {name=l67 lab=IB_DAC}
C {lab_pin.sym} 1870 0 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 100 0 0 {name=MU3B[7:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 70 0 1 {name=l69 lab=U3A[7:0]}
C {lab_pin.sym} 1870 130 0 1 {name=l70 lab=VSSA}
C {lab_pin.sym} 1830 100 0 0 {name=l71 lab=IB_DAC}
C {lab_pin.sym} 1870 100 0 1 {name=l72 lab=VSSA}
T {bit 4, 16 units} 2240 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MU4A[15:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l81 lab=BIT4}
C {lab_pin.sym} 2320 30 0 1 {name=l82 lab=U4A[15:0]}
C {lab_pin.sym} 2280 0 0 0 {name=l83 lab=IB_DAC}
C {lab_pin.sym} 2320 0 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MU4B[15:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l85 lab=U4A[15:0]}
C {lab_pin.sym} 2320 130 0 1 {name=l86 lab=VSSA}
C {lab_pin.sym} 2280 100 0 0 {name=l87 lab=IB_DAC}
C {lab_pin.sym} 2320 100 0 1 {name=l88 lab=VSSA}
T {bit 5, 32 units} 2690 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 0 0 0 {name=MU5A[31:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 -30 0 1 {name=l97 lab=BIT5}
C {lab_pin.sym} 2770 30 0 1 {name=l98 lab=U5A[31:0]}
C {lab_pin.sym} 2730 0 0 0 {name=l99 lab=IB_DAC}
C {lab_pin.sym} 2770 0 0 1 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 100 0 0 {name=MU5B[31:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 70 0 1 {name=l101 lab=U5A[31:0]}
C {lab_pin.sym} 2770 130 0 1 {name=l102 lab=VSSA}
C {lab_pin.sym} 2730 100 0 0 {name=l103 lab=IB_DAC}
C {lab_pin.sym} 2770 100 0 1 {name=l104 lab=VSSA}
T {bit 6, 64 units} 3140 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MU6A[63:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l113 lab=BIT6}
C {lab_pin.sym} 3220 30 0 1 {name=l114 lab=U6A[63:0]}
C {lab_pin.sym} 3180 0 0 0 {name=l115 lab=IB_DAC}
C {lab_pin.sym} 3220 0 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 100 0 0 {name=MU6B[63:0] l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 70 0 1 {name=l117 lab=U6A[63:0]}
C {lab_pin.sym} 3220 130 0 1 {name=l118 lab=VSSA}
C {lab_pin.sym} 3180 100 0 0 {name=l119 lab=IB_DAC}
C {lab_pin.sym} 3220 100 0 1 {name=l120 lab=VSSA}
T {half unit} 3590 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 0 0 0 {name=MH0 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 -30 0 1 {name=l129 lab=HALF}
C {lab_pin.sym} 3670 30 0 1 {name=l130 lab=H1}
C {lab_pin.sym} 3630 0 0 0 {name=l131 lab=IB_DAC}
C {lab_pin.sym} 3670 0 0 1 {name=l132 lab=VSSA}
T {four 2/10 in series, half the unit current} 3770 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 100 0 0 {name=MH1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 70 0 1 {name=l133 lab=H1}
C {lab_pin.sym} 3670 130 0 1 {name=l134 lab=H2}
C {lab_pin.sym} 3630 100 0 0 {name=l135 lab=IB_DAC}
C {lab_pin.sym} 3670 100 0 1 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 200 0 0 {name=MH2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 170 0 1 {name=l137 lab=H2}
C {lab_pin.sym} 3670 230 0 1 {name=l138 lab=H3}
C {lab_pin.sym} 3630 200 0 0 {name=l139 lab=IB_DAC}
C {lab_pin.sym} 3670 200 0 1 {name=l140 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 300 0 0 {name=MH3 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 270 0 1 {name=l141 lab=H3}
C {lab_pin.sym} 3670 330 0 1 {name=l142 lab=VSSA}
C {lab_pin.sym} 3630 300 0 0 {name=l143 lab=IB_DAC}
C {lab_pin.sym} 3670 300 0 1 {name=l144 lab=VSSA}
T {bit switches} 440 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MON0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l161 lab=BUS}
C {lab_pin.sym} 520 930 0 1 {name=l162 lab=BIT0}
C {lab_pin.sym} 480 900 0 0 {name=l163 lab=ON[0]}
C {lab_pin.sym} 520 900 0 1 {name=l164 lab=VSSA}
T {W/L 0.3/0.13 for one unit current, m=2^k
copies so every bit node sits at the same
voltage} 620 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1050 0 0 {name=MOFF0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1020 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 520 1080 0 1 {name=l166 lab=BIT0}
C {lab_pin.sym} 480 1050 0 0 {name=l167 lab=OFF[0]}
C {lab_pin.sym} 520 1050 0 1 {name=l168 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 900 0 0 {name=MON1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 870 0 1 {name=l169 lab=BUS}
C {lab_pin.sym} 970 930 0 1 {name=l170 lab=BIT1}
C {lab_pin.sym} 930 900 0 0 {name=l171 lab=ON[1]}
C {lab_pin.sym} 970 900 0 1 {name=l172 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 1050 0 0 {name=MOFF1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 1020 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} 970 1080 0 1 {name=l174 lab=BIT1}
C {lab_pin.sym} 930 1050 0 0 {name=l175 lab=OFF[1]}
C {lab_pin.sym} 970 1050 0 1 {name=l176 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MON2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l177 lab=BUS}
C {lab_pin.sym} 1420 930 0 1 {name=l178 lab=BIT2}
C {lab_pin.sym} 1380 900 0 0 {name=l179 lab=ON[2]}
C {lab_pin.sym} 1420 900 0 1 {name=l180 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1050 0 0 {name=MOFF2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1020 0 1 {name=l181 lab=VDDA}
C {lab_pin.sym} 1420 1080 0 1 {name=l182 lab=BIT2}
C {lab_pin.sym} 1380 1050 0 0 {name=l183 lab=OFF[2]}
C {lab_pin.sym} 1420 1050 0 1 {name=l184 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 900 0 0 {name=MON3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 870 0 1 {name=l185 lab=BUS}
C {lab_pin.sym} 1870 930 0 1 {name=l186 lab=BIT3}
C {lab_pin.sym} 1830 900 0 0 {name=l187 lab=ON[3]}
C {lab_pin.sym} 1870 900 0 1 {name=l188 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 1050 0 0 {name=MOFF3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 1020 0 1 {name=l189 lab=VDDA}
C {lab_pin.sym} 1870 1080 0 1 {name=l190 lab=BIT3}
C {lab_pin.sym} 1830 1050 0 0 {name=l191 lab=OFF[3]}
C {lab_pin.sym} 1870 1050 0 1 {name=l192 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 900 0 0 {name=MON4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 1 {name=l193 lab=BUS}
C {lab_pin.sym} 2320 930 0 1 {name=l194 lab=BIT4}
C {lab_pin.sym} 2280 900 0 0 {name=l195 lab=ON[4]}
C {lab_pin.sym} 2320 900 0 1 {name=l196 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1050 0 0 {name=MOFF4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1020 0 1 {name=l197 lab=VDDA}
C {lab_pin.sym} 2320 1080 0 1 {name=l198 lab=BIT4}
C {lab_pin.sym} 2280 1050 0 0 {name=l199 lab=OFF[4]}
C {lab_pin.sym} 2320 1050 0 1 {name=l200 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 900 0 0 {name=MON5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 870 0 1 {name=l201 lab=BUS}
C {lab_pin.sym} 2770 930 0 1 {name=l202 lab=BIT5}
C {lab_pin.sym} 2730 900 0 0 {name=l203 lab=ON[5]}
C {lab_pin.sym} 2770 900 0 1 {name=l204 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 1050 0 0 {name=MOFF5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 1020 0 1 {name=l205 lab=VDDA}
C {lab_pin.sym} 2770 1080 0 1 {name=l206 lab=BIT5}
C {lab_pin.sym} 2730 1050 0 0 {name=l207 lab=OFF[5]}
C {lab_pin.sym} 2770 1050 0 1 {name=l208 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 900 0 0 {name=MON6 l=0.13u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 870 0 1 {name=l209 lab=BUS}
C {lab_pin.sym} 3220 930 0 1 {name=l210 lab=BIT6}
C {lab_pin.sym} 3180 900 0 0 {name=l211 lab=ON[6]}
C {lab_pin.sym} 3220 900 0 1 {name=l212 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1050 0 0 {name=MOFF6 l=0.13u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1020 0 1 {name=l213 lab=VDDA}
C {lab_pin.sym} 3220 1080 0 1 {name=l214 lab=BIT6}
C {lab_pin.sym} 3180 1050 0 0 {name=l215 lab=OFF[6]}
C {lab_pin.sym} 3220 1050 0 1 {name=l216 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 900 0 0 {name=MHON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 870 0 1 {name=l217 lab=BUS}
C {lab_pin.sym} 3670 930 0 1 {name=l218 lab=HALF}
C {lab_pin.sym} 3630 900 0 0 {name=l219 lab=CALN}
C {lab_pin.sym} 3670 900 0 1 {name=l220 lab=VSSA}
T {one unit switch at half current} 3770 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 1050 0 0 {name=MHOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 1020 0 1 {name=l221 lab=VDDA}
C {lab_pin.sym} 3670 1080 0 1 {name=l222 lab=HALF}
C {lab_pin.sym} 3630 1050 0 0 {name=l223 lab=CALP}
C {lab_pin.sym} 3670 1050 0 1 {name=l224 lab=VSSA}
T {sign switches} -60 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l225 lab=BUS}
C {lab_pin.sym} 20 870 0 1 {name=l226 lab=DACP}
C {lab_pin.sym} -20 900 0 0 {name=l227 lab=SIGNN}
C {lab_pin.sym} 20 900 0 1 {name=l228 lab=VDDA}
T {PMOS W/L 4/0.13 in triode with 11 mV drop at
full scale. BUS stays near VDDA, so the bit
switches stay saturated whether on or off} 120 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=MSN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1080 0 1 {name=l229 lab=BUS}
C {lab_pin.sym} 20 1020 0 1 {name=l230 lab=DACN}
C {lab_pin.sym} -20 1050 0 0 {name=l231 lab=SIGNP}
C {lab_pin.sym} 20 1050 0 1 {name=l232 lab=VDDA}
T {switch drivers} -60 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP_OFF[6:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l233 lab=OFF[6:0]}
C {lab_pin.sym} 20 1370 0 1 {name=l234 lab=VDDA}
C {lab_pin.sym} -20 1400 0 0 {name=l235 lab=TRIM_M[6:0]}
C {lab_pin.sym} 20 1400 0 1 {name=l236 lab=VDDA}
T {W/L 1/0.13 and 0.5/0.13 inverters from VDDA,
full-swing switch gates} 120 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1550 0 0 {name=MN_OFF[6:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1520 0 1 {name=l237 lab=OFF[6:0]}
C {lab_pin.sym} 20 1580 0 1 {name=l238 lab=VSSA}
C {lab_pin.sym} -20 1550 0 0 {name=l239 lab=TRIM_M[6:0]}
C {lab_pin.sym} 20 1550 0 1 {name=l240 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MP_ON[6:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1430 0 1 {name=l241 lab=ON[6:0]}
C {lab_pin.sym} 420 1370 0 1 {name=l242 lab=VDDA}
C {lab_pin.sym} 380 1400 0 0 {name=l243 lab=OFF[6:0]}
C {lab_pin.sym} 420 1400 0 1 {name=l244 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1550 0 0 {name=MN_ON[6:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1520 0 1 {name=l245 lab=ON[6:0]}
C {lab_pin.sym} 420 1580 0 1 {name=l246 lab=VSSA}
C {lab_pin.sym} 380 1550 0 0 {name=l247 lab=OFF[6:0]}
C {lab_pin.sym} 420 1550 0 1 {name=l248 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MP_SIGNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1430 0 1 {name=l249 lab=SIGNN}
C {lab_pin.sym} 920 1370 0 1 {name=l250 lab=VDDA}
C {lab_pin.sym} 880 1400 0 0 {name=l251 lab=TRIM_S}
C {lab_pin.sym} 920 1400 0 1 {name=l252 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1550 0 0 {name=MN_SIGNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1520 0 1 {name=l253 lab=SIGNN}
C {lab_pin.sym} 920 1580 0 1 {name=l254 lab=VSSA}
C {lab_pin.sym} 880 1550 0 0 {name=l255 lab=TRIM_S}
C {lab_pin.sym} 920 1550 0 1 {name=l256 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1400 0 0 {name=MP_SIGNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1430 0 1 {name=l257 lab=SIGNP}
C {lab_pin.sym} 1320 1370 0 1 {name=l258 lab=VDDA}
C {lab_pin.sym} 1280 1400 0 0 {name=l259 lab=SIGNN}
C {lab_pin.sym} 1320 1400 0 1 {name=l260 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1550 0 0 {name=MN_SIGNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1520 0 1 {name=l261 lab=SIGNP}
C {lab_pin.sym} 1320 1580 0 1 {name=l262 lab=VSSA}
C {lab_pin.sym} 1280 1550 0 0 {name=l263 lab=SIGNN}
C {lab_pin.sym} 1320 1550 0 1 {name=l264 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MP_CALN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 1 {name=l265 lab=CALN}
C {lab_pin.sym} 1820 1370 0 1 {name=l266 lab=VDDA}
C {lab_pin.sym} 1780 1400 0 0 {name=l267 lab=CAL}
C {lab_pin.sym} 1820 1400 0 1 {name=l268 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1550 0 0 {name=MN_CALN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1520 0 1 {name=l269 lab=CALN}
C {lab_pin.sym} 1820 1580 0 1 {name=l270 lab=VSSA}
C {lab_pin.sym} 1780 1550 0 0 {name=l271 lab=CAL}
C {lab_pin.sym} 1820 1550 0 1 {name=l272 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1400 0 0 {name=MP_CALP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1430 0 1 {name=l273 lab=CALP}
C {lab_pin.sym} 2220 1370 0 1 {name=l274 lab=VDDA}
C {lab_pin.sym} 2180 1400 0 0 {name=l275 lab=CALN}
C {lab_pin.sym} 2220 1400 0 1 {name=l276 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1550 0 0 {name=MN_CALP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1520 0 1 {name=l277 lab=CALP}
C {lab_pin.sym} 2220 1580 0 1 {name=l278 lab=VSSA}
C {lab_pin.sym} 2180 1550 0 0 {name=l279 lab=CALN}
C {lab_pin.sym} 2220 1550 0 1 {name=l280 lab=VSSA}
T {loads and filter} -60 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1900 0 0 {name=RP w=1e-6 l=9.4e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1870 0 1 {name=l281 lab=VDDA}
C {lab_pin.sym} 0 1930 0 1 {name=l282 lab=DACP}
T {rppd W/L 1/9.4, 2.5 kohm, 0.42 mV per unit} 50 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1900 0 0 {name=RN w=1e-6 l=9.4e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1870 0 1 {name=l283 lab=VDDA}
C {lab_pin.sym} 400 1930 0 1 {name=l284 lab=DACN}
C {sg13g2_pr/cap_cmim.sym} 800 1900 0 0 {name=CP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1870 0 1 {name=l285 lab=DACP}
C {lab_pin.sym} 800 1930 0 1 {name=l286 lab=VSSA}
T {MIM 20x20 um, 0.6 pF, tau near 1.6 ns with
the load} 850 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1900 0 0 {name=CN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 1 {name=l287 lab=DACN}
C {lab_pin.sym} 1200 1930 0 1 {name=l288 lab=VSSA}
T {wire load} 1540 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1900 0 0 {name=CW0 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1600 1870 0 1 {name=l289 lab=IB_DAC}
C {lab_pin.sym} 1600 1930 0 1 {name=l290 lab=VSSA}
T {estimated routing} 1650 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1850 1900 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1850 1870 0 1 {name=l291 lab=BUS}
C {lab_pin.sym} 1850 1930 0 1 {name=l292 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2100 1900 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 1870 0 1 {name=l293 lab=DACP}
C {lab_pin.sym} 2100 1930 0 1 {name=l294 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2350 1900 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2350 1870 0 1 {name=l295 lab=DACN}
C {lab_pin.sym} 2350 1930 0 1 {name=l296 lab=VSSA}
C {ipin.sym} -400 -400 0 0 {name=q1 lab=TRIM_S}
C {ipin.sym} -400 -380 0 0 {name=q2 lab=TRIM_M[6:0]}
C {ipin.sym} -400 -360 0 0 {name=q3 lab=CAL}
C {iopin.sym} -400 -340 0 0 {name=q4 lab=DACP}
C {iopin.sym} -400 -320 0 0 {name=q5 lab=DACN}
C {iopin.sym} -400 -300 0 0 {name=q6 lab=IB_DAC}
C {iopin.sym} -400 -280 0 0 {name=q7 lab=VDDA}
C {iopin.sym} -400 -260 0 0 {name=q8 lab=VSSA}
