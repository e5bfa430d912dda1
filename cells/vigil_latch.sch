v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clock buffer} -1000 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -160 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS 2u over NMOS 1u for equal edges, small load on CLK} -860 -215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -880 -130 -880 -110 {}
N -880 -110 -880 -90 {}
N -920 -160 -940 -160 {}
N -940 -160 -940 -110 {}
N -940 -110 -940 -60 {}
N -940 -60 -920 -60 {}
N -940 -110 -960 -110 {}
C {lab_pin.sym} -960 -110 0 0 {name=l1 lab=CLK}
N -880 -110 -840 -110 {}
C {lab_pin.sym} -840 -110 0 1 {name=l2 lab=CLKN}
C {lab_pin.sym} -880 -190 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -880 -160 0 1 {name=l4 lab=VDDA}
C {lab_pin.sym} -880 -30 0 1 {name=l5 lab=VSSA}
C {lab_pin.sym} -880 -60 0 1 {name=l6 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 60 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6u over 3u, drives the tail and four precharge gates with a sharp edge} -860 5 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 160 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -880 90 -880 110 {}
N -880 110 -880 130 {}
N -920 60 -940 60 {}
N -940 60 -940 110 {}
N -940 110 -940 160 {}
N -940 160 -920 160 {}
N -940 110 -960 110 {}
C {lab_pin.sym} -960 110 0 0 {name=l7 lab=CLKN}
N -880 110 -840 110 {}
C {lab_pin.sym} -840 110 0 1 {name=l8 lab=CLKB}
C {lab_pin.sym} -880 30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} -880 60 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} -880 190 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} -880 160 0 1 {name=l12 lab=VSSA}
T {StrongARM} -120 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -160 0 1 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -160 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled PMOS, W 2u like the NMOS, restores the high side within the half period} 200 -215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -20 0 1 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -20 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cross-coupled NMOS, W 2u, half the input pair so the input sets the start of regeneration} 200 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair W 4u: its Cgs carries the tail's fall onto the preamp outputs, and 8u doubled that kick; its offset is trimmed} -620 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 1 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to M6} 260 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 230 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, sets the regeneration current and so the decision time} 20 175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -160 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge, W 1u each, resets XP, XN, DIP and DIN within the low half period} -780 -215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -160 0 1 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 10 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 10 0 1 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -300 -190 -300 -240 {}
N -180 -190 -180 -240 {}
N 180 -190 180 -240 {}
N 300 -190 300 -240 {}
N -300 -240 -180 -240 {}
N -180 -240 180 -240 {}
N 180 -240 300 -240 {}
C {lab_pin.sym} -300 -240 0 0 {name=l13 lab=VDDA}
N -180 -130 -180 -110 {}
N -180 -110 -180 -50 {}
N 180 -130 180 -100 {}
N 180 -100 180 -50 {}
N -300 -130 -300 -130 {}
N -300 -130 -180 -130 {}
N 300 -130 300 -130 {}
N 300 -130 180 -130 {}
N -140 -20 -40 -20 {}
N -40 -20 -40 -100 {}
N -40 -100 -40 -160 {}
N -40 -160 -140 -160 {}
N -40 -100 180 -100 {}
N 140 -20 40 -20 {}
N 40 -20 40 -110 {}
N 40 -110 40 -160 {}
N 40 -160 140 -160 {}
N 40 -110 -180 -110 {}
C {lab_pin.sym} -300 -130 0 0 {name=l14 lab=XP}
C {lab_pin.sym} 300 -130 0 1 {name=l15 lab=XN}
N -180 10 -180 40 {}
N -180 40 -180 70 {}
N 180 10 180 40 {}
N 180 40 180 70 {}
N -300 40 -180 40 {}
N 300 40 180 40 {}
C {lab_pin.sym} -300 -20 0 1 {name=l16 lab=VDDA}
C {lab_pin.sym} 300 -20 0 0 {name=l17 lab=VDDA}
N -180 130 -180 170 {}
N -180 170 0 170 {}
N 0 170 180 170 {}
N 180 170 180 130 {}
N 0 170 0 200 {}
C {lab_pin.sym} 0 260 0 1 {name=l18 lab=VSSA}
C {lab_pin.sym} -220 100 0 0 {name=l19 lab=INP}
C {lab_pin.sym} 220 100 0 1 {name=l20 lab=INN}
C {lab_pin.sym} -40 230 0 0 {name=l21 lab=CLKB}
C {lab_pin.sym} -340 -160 0 0 {name=l22 lab=CLKB}
C {lab_pin.sym} -340 10 0 0 {name=l23 lab=CLKB}
C {lab_pin.sym} 340 -160 0 1 {name=l24 lab=CLKB}
C {lab_pin.sym} 340 10 0 1 {name=l25 lab=CLKB}
C {lab_pin.sym} 0 230 0 1 {name=l26 lab=VSSA}
C {lab_pin.sym} -180 100 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 180 100 0 1 {name=l28 lab=VSSA}
C {lab_pin.sym} -180 -20 0 1 {name=l29 lab=VSSA}
C {lab_pin.sym} 180 -20 0 1 {name=l30 lab=VSSA}
C {lab_pin.sym} -180 -160 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 180 -160 0 1 {name=l32 lab=VDDA}
C {lab_pin.sym} -300 -160 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 300 -160 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} -300 10 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 300 10 0 1 {name=l36 lab=VDDA}
T {SR stage} 600 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u over 0.5u, so XP and XN see a load that does not depend on the held state} 740 -215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -130 720 -110 {}
N 720 -110 720 -90 {}
N 680 -160 660 -160 {}
N 660 -160 660 -110 {}
N 660 -110 660 -60 {}
N 660 -60 680 -60 {}
N 660 -110 640 -110 {}
C {lab_pin.sym} 640 -110 0 0 {name=l37 lab=XP}
N 720 -110 760 -110 {}
C {lab_pin.sym} 760 -110 0 1 {name=l38 lab=SP}
C {lab_pin.sym} 720 -190 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 720 -160 0 1 {name=l40 lab=VDDA}
C {lab_pin.sym} 720 -30 0 1 {name=l41 lab=VSSA}
C {lab_pin.sym} 720 -60 0 1 {name=l42 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 90 720 110 {}
N 720 110 720 130 {}
N 680 60 660 60 {}
N 660 60 660 110 {}
N 660 110 660 160 {}
N 660 160 680 160 {}
N 660 110 640 110 {}
C {lab_pin.sym} 640 110 0 0 {name=l43 lab=XN}
N 720 110 760 110 {}
C {lab_pin.sym} 760 110 0 1 {name=l44 lab=SN}
C {lab_pin.sym} 720 30 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 720 60 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 720 190 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 720 160 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR, series PMOS 2u against NMOS 0.5u for balanced edges into the flop} 1040 -215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 60 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -130 1020 -90 {}
N 1020 -30 1020 0 {}
N 1020 0 1020 30 {}
N 1020 0 1140 0 {}
N 1140 0 1140 30 {}
N 1140 0 1200 0 {}
C {lab_pin.sym} 1200 0 0 1 {name=l49 lab=OUTN}
C {lab_pin.sym} 1020 -190 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 980 -160 0 0 {name=l51 lab=SP}
C {lab_pin.sym} 980 -60 0 0 {name=l52 lab=OUTP}
C {lab_pin.sym} 980 60 0 0 {name=l53 lab=SP}
C {lab_pin.sym} 1100 60 0 0 {name=l54 lab=OUTP}
C {lab_pin.sym} 1020 90 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 1020 60 0 1 {name=l56 lab=VSSA}
C {lab_pin.sym} 1140 90 0 1 {name=l57 lab=VSSA}
C {lab_pin.sym} 1140 60 0 1 {name=l58 lab=VSSA}
C {lab_pin.sym} 1020 -160 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 1020 -60 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -160 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 60 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -130 1420 -90 {}
N 1420 -30 1420 0 {}
N 1420 0 1420 30 {}
N 1420 0 1540 0 {}
N 1540 0 1540 30 {}
N 1540 0 1600 0 {}
C {lab_pin.sym} 1600 0 0 1 {name=l61 lab=OUTP}
C {lab_pin.sym} 1420 -190 0 1 {name=l62 lab=VDDA}
C {lab_pin.sym} 1380 -160 0 0 {name=l63 lab=SN}
C {lab_pin.sym} 1380 -60 0 0 {name=l64 lab=OUTN}
C {lab_pin.sym} 1380 60 0 0 {name=l65 lab=SN}
C {lab_pin.sym} 1500 60 0 0 {name=l66 lab=OUTN}
C {lab_pin.sym} 1420 90 0 1 {name=l67 lab=VSSA}
C {lab_pin.sym} 1420 60 0 1 {name=l68 lab=VSSA}
C {lab_pin.sym} 1540 90 0 1 {name=l69 lab=VSSA}
C {lab_pin.sym} 1540 60 0 1 {name=l70 lab=VSSA}
C {lab_pin.sym} 1420 -160 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 1420 -60 0 1 {name=l72 lab=VDDA}
T {preamp output equalizer} -1000 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 600 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR of SP and SN as two stacks with the inputs in opposite order, so SP and SN see the same load; 2u PMOS, M41 sets the opening delay} -260 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 690 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 600 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 690 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 600 0 0 {name=M41 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 0.5/0.3, always on: slows the rise of EQN (about 40 fF with its wiring in the drawn core), so the equalizer opens about 1.1 ns after the falling edge at slow and 0.6 ns at fast, once the front end is back from a full-scale input. Closing goes through M38 and M39 over REQ1 and REQ2} -760 470 0 0 0.15 0.15 {}
C {lab_pin.sym} -580 600 0 0 {name=l118 lab=VSSA}
C {lab_pin.sym} -540 570 0 1 {name=l119 lab=EQR}
C {lab_pin.sym} -540 600 0 1 {name=l120 lab=VDDA}
C {lab_pin.sym} -540 630 0 1 {name=l121 lab=EQN}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 810 0 0 {name=M38 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 0.5/0.3 each, the smallest that keeps its Metal1 pads; REQ1 and REQ2 below them set the fall} -260 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 810 0 0 {name=M39 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 630 -280 660 {}
N -80 630 -80 660 {}
N -280 750 -80 750 {}
N -80 750 0 750 {}
N -280 750 -280 780 {}
N -80 750 -80 780 {}
C {lab_pin.sym} 0 750 0 1 {name=l101 lab=EQN}
C {lab_pin.sym} -280 570 0 1 {name=l102 lab=VDDA}
C {lab_pin.sym} -280 600 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} -280 690 0 1 {name=l104 lab=VDDA}
C {lab_pin.sym} -80 570 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} -80 600 0 1 {name=l106 lab=VDDA}
C {lab_pin.sym} -80 690 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} -320 600 0 0 {name=l108 lab=SP}
C {lab_pin.sym} -320 690 0 0 {name=l109 lab=SN}
C {lab_pin.sym} -120 600 0 0 {name=l110 lab=SN}
C {lab_pin.sym} -120 690 0 0 {name=l111 lab=SP}
C {lab_pin.sym} -320 810 0 0 {name=l112 lab=SP}
C {lab_pin.sym} -120 810 0 0 {name=l113 lab=SN}
C {lab_pin.sym} -280 720 0 1 {name=l122 lab=EQR}
C {lab_pin.sym} -80 720 0 1 {name=l123 lab=EQR}
C {lab_pin.sym} -280 810 0 1 {name=l114 lab=VSSA}
C {lab_pin.sym} -280 840 0 1 {name=l115 lab=EQS}
C {lab_pin.sym} -80 810 0 1 {name=l116 lab=VSSA}
C {lab_pin.sym} -80 840 0 1 {name=l117 lab=EQS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=M40 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS 8u in one finger, so both outputs see the same diffusion; shorts the preamp outputs from the decision until shortly after the next precharge, so the preamp amplifies for most of the low phase from zero} 240 645 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 670 0 1 {name=l97 lab=INP}
C {lab_pin.sym} 220 730 0 1 {name=l98 lab=INN}
C {lab_pin.sym} 180 700 0 0 {name=l99 lab=EQN}
C {lab_pin.sym} 220 700 0 1 {name=l100 lab=VDDA}
C {iopin.sym} 1900 -200 0 0 {name=q1 lab=INP}
C {iopin.sym} 1900 -180 0 0 {name=q2 lab=INN}
C {iopin.sym} 1900 -160 0 0 {name=q3 lab=CLK}
C {iopin.sym} 1900 -140 0 0 {name=q4 lab=OUTP}
C {iopin.sym} 1900 -120 0 0 {name=q5 lab=OUTN}
C {iopin.sym} 1900 -100 0 0 {name=q6 lab=VDDA}
C {iopin.sym} 1900 -80 0 0 {name=q7 lab=VSSA}
C {iopin.sym} 1900 -60 0 0 {name=q8 lab=XP}
C {iopin.sym} 1900 -40 0 0 {name=q9 lab=XN}
C {iopin.sym} 1900 -20 0 0 {name=q10 lab=CLKB}
C {sg13g2_pr/rppd.sym} -180 1000 0 0 {name=REQ1 w=0.5e-6 l=13.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
T {REQ1 and REQ2, rppd 0.5/13.25 each, about 13.8 kohm in all, drawn beside R1 and R2: EQN falls with a time constant that neither the supply nor the temperature sets (rppd moves 10 % over the process and 170 ppm/K), so EQN falls from 80 to 20 % of the supply in 1.3 to 1.7 ns at every corner and M40 closes slowly on the 0.4 V that a full-scale input leaves between the preamp outputs, and the step stays off the pins; in series, so SP and SN keep their load; 0.5/10 each kicked 0.61 mV at fast, 0.5/14.5 each 0.53 mV at ss 1.08 V 85 C, where M40 closes latest} -160 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -180 1090 0 0 {name=REQ2 w=0.5e-6 l=13.25e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 970 0 1 {name=l124 lab=EQS}
C {lab_pin.sym} -180 1030 0 1 {name=l127 lab=EQM}
C {lab_pin.sym} -180 1060 0 1 {name=l125 lab=EQM}
C {lab_pin.sym} -180 1120 0 1 {name=l126 lab=VSSA}
