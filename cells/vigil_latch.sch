v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clock buffer} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=p1 lab=VDDA}
C {lab_pin.sym} -20 -100 0 0 {name=p2 lab=CLK}
C {lab_pin.sym} 20 -70 0 0 {name=p3 lab=CLKN}
C {lab_pin.sym} 20 -100 0 0 {name=p4 lab=VDDA}
T {first stage, PMOS 2u over NMOS 1u for equal edges, small load on the clock input} 60 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=p5 lab=CLKN}
C {lab_pin.sym} -20 50 0 0 {name=p6 lab=CLK}
C {lab_pin.sym} 20 80 0 0 {name=p7 lab=VSSA}
C {lab_pin.sym} 20 50 0 0 {name=p8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=p9 lab=VDDA}
C {lab_pin.sym} -20 200 0 0 {name=p10 lab=CLKN}
C {lab_pin.sym} 20 230 0 0 {name=p11 lab=CLKB}
C {lab_pin.sym} 20 200 0 0 {name=p12 lab=VDDA}
T {6u over 3u, drives the tail and four precharge gates with a sharp edge} 60 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=p13 lab=CLKB}
C {lab_pin.sym} -20 350 0 0 {name=p14 lab=CLKN}
C {lab_pin.sym} 20 380 0 0 {name=p15 lab=VSSA}
C {lab_pin.sym} 20 350 0 0 {name=p16 lab=VSSA}
T {StrongARM} 500 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=p17 lab=TAIL}
C {lab_pin.sym} 480 500 0 0 {name=p18 lab=CLKB}
C {lab_pin.sym} 520 530 0 0 {name=p19 lab=VSSA}
C {lab_pin.sym} 520 500 0 0 {name=p20 lab=VSSA}
T {tail, sets the regeneration current and so the decision time} 560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 350 0 0 {name=M6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 320 0 0 {name=p21 lab=DIP}
C {lab_pin.sym} 480 350 0 0 {name=p22 lab=INP}
C {lab_pin.sym} 520 380 0 0 {name=p23 lab=TAIL}
C {lab_pin.sym} 520 350 0 0 {name=p24 lab=VSSA}
T {input pair, wide for gain at 0.95 V common mode; its offset is trimmed} 560 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 0 {name=p25 lab=DIN}
C {lab_pin.sym} 780 350 0 0 {name=p26 lab=INN}
C {lab_pin.sym} 820 380 0 0 {name=p27 lab=TAIL}
C {lab_pin.sym} 820 350 0 0 {name=p28 lab=VSSA}
T {matched to M6} 860 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=p29 lab=XP}
C {lab_pin.sym} 480 200 0 0 {name=p30 lab=XN}
C {lab_pin.sym} 520 230 0 0 {name=p31 lab=DIP}
C {lab_pin.sym} 520 200 0 0 {name=p32 lab=VSSA}
T {cross-coupled NMOS, W 2u, a quarter of the input pair so the input sets the start of regeneration} 560 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=p33 lab=XN}
C {lab_pin.sym} 780 200 0 0 {name=p34 lab=XP}
C {lab_pin.sym} 820 230 0 0 {name=p35 lab=DIN}
C {lab_pin.sym} 820 200 0 0 {name=p36 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 50 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 20 0 0 {name=p37 lab=VDDA}
C {lab_pin.sym} 480 50 0 0 {name=p38 lab=XN}
C {lab_pin.sym} 520 80 0 0 {name=p39 lab=XP}
C {lab_pin.sym} 520 50 0 0 {name=p40 lab=VDDA}
T {cross-coupled PMOS, W 2u like the NMOS, restores the high side within the half period} 560 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 50 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 20 0 0 {name=p41 lab=VDDA}
C {lab_pin.sym} 780 50 0 0 {name=p42 lab=XP}
C {lab_pin.sym} 820 80 0 0 {name=p43 lab=XN}
C {lab_pin.sym} 820 50 0 0 {name=p44 lab=VDDA}
T {precharge} 1100 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=p45 lab=VDDA}
C {lab_pin.sym} 1080 -100 0 0 {name=p46 lab=CLKB}
C {lab_pin.sym} 1120 -70 0 0 {name=p47 lab=XP}
C {lab_pin.sym} 1120 -100 0 0 {name=p48 lab=VDDA}
T {W 1u each, resets XP, XN, DIP and DIN within the low half period} 1160 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 50 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 20 0 0 {name=p49 lab=VDDA}
C {lab_pin.sym} 1080 50 0 0 {name=p50 lab=CLKB}
C {lab_pin.sym} 1120 80 0 0 {name=p51 lab=XN}
C {lab_pin.sym} 1120 50 0 0 {name=p52 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=p53 lab=VDDA}
C {lab_pin.sym} 1080 200 0 0 {name=p54 lab=CLKB}
C {lab_pin.sym} 1120 230 0 0 {name=p55 lab=DIP}
C {lab_pin.sym} 1120 200 0 0 {name=p56 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 350 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 320 0 0 {name=p57 lab=VDDA}
C {lab_pin.sym} 1080 350 0 0 {name=p58 lab=CLKB}
C {lab_pin.sym} 1120 380 0 0 {name=p59 lab=DIN}
C {lab_pin.sym} 1120 350 0 0 {name=p60 lab=VDDA}
T {SR stage} 1500 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=lM16s lab=VDDA}
C {lab_pin.sym} 1480 -100 0 0 {name=lM16g lab=XP}
C {lab_pin.sym} 1520 -70 0 0 {name=lM16d lab=SP}
C {lab_pin.sym} 1520 -100 0 0 {name=lM16b lab=VDDA}
T {inverter 1u over 0.5u, a buffer so XP and XN see a load that does not depend on the held state} 1560 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 50 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 20 0 0 {name=lM17d lab=SP}
C {lab_pin.sym} 1480 50 0 0 {name=lM17g lab=XP}
C {lab_pin.sym} 1520 80 0 0 {name=lM17s lab=VSSA}
C {lab_pin.sym} 1520 50 0 0 {name=lM17b lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=lM18s lab=VDDA}
C {lab_pin.sym} 1780 -100 0 0 {name=lM18g lab=XN}
C {lab_pin.sym} 1820 -70 0 0 {name=lM18d lab=SN}
C {lab_pin.sym} 1820 -100 0 0 {name=lM18b lab=VDDA}
T {matched to M16} 1860 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 50 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 20 0 0 {name=lM19d lab=SN}
C {lab_pin.sym} 1780 50 0 0 {name=lM19g lab=XN}
C {lab_pin.sym} 1820 80 0 0 {name=lM19s lab=VSSA}
C {lab_pin.sym} 1820 50 0 0 {name=lM19b lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=lM20s lab=VDDA}
C {lab_pin.sym} 1480 250 0 0 {name=lM20g lab=SP}
C {lab_pin.sym} 1520 280 0 0 {name=lM20d lab=NORP}
C {lab_pin.sym} 1520 250 0 0 {name=lM20b lab=VDDA}
T {NOR of SP and OUTP drives OUTN, series PMOS 2u against NMOS 0.5u for balanced edges into the flop} 1560 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=lM21s lab=NORP}
C {lab_pin.sym} 1480 400 0 0 {name=lM21g lab=OUTP}
C {lab_pin.sym} 1520 430 0 0 {name=lM21d lab=OUTN}
C {lab_pin.sym} 1520 400 0 0 {name=lM21b lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 550 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 520 0 0 {name=lM22d lab=OUTN}
C {lab_pin.sym} 1480 550 0 0 {name=lM22g lab=SP}
C {lab_pin.sym} 1520 580 0 0 {name=lM22s lab=VSSA}
C {lab_pin.sym} 1520 550 0 0 {name=lM22b lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=lM23d lab=OUTN}
C {lab_pin.sym} 1480 700 0 0 {name=lM23g lab=OUTP}
C {lab_pin.sym} 1520 730 0 0 {name=lM23s lab=VSSA}
C {lab_pin.sym} 1520 700 0 0 {name=lM23b lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=lM24s lab=VDDA}
C {lab_pin.sym} 1780 250 0 0 {name=lM24g lab=SN}
C {lab_pin.sym} 1820 280 0 0 {name=lM24d lab=NORN}
C {lab_pin.sym} 1820 250 0 0 {name=lM24b lab=VDDA}
T {NOR of SN and OUTN drives OUTP} 1860 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=lM25s lab=NORN}
C {lab_pin.sym} 1780 400 0 0 {name=lM25g lab=OUTN}
C {lab_pin.sym} 1820 430 0 0 {name=lM25d lab=OUTP}
C {lab_pin.sym} 1820 400 0 0 {name=lM25b lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 550 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 520 0 0 {name=lM26d lab=OUTP}
C {lab_pin.sym} 1780 550 0 0 {name=lM26g lab=SN}
C {lab_pin.sym} 1820 580 0 0 {name=lM26s lab=VSSA}
C {lab_pin.sym} 1820 550 0 0 {name=lM26b lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=lM27d lab=OUTP}
C {lab_pin.sym} 1780 700 0 0 {name=lM27g lab=OUTN}
C {lab_pin.sym} 1820 730 0 0 {name=lM27s lab=VSSA}
C {lab_pin.sym} 1820 700 0 0 {name=lM27b lab=VSSA}
T {preamp output equalizer} 0 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=M28 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=lM28t lab=VDDA}
C {lab_pin.sym} -20 1050 0 0 {name=lM28g lab=CLK}
C {lab_pin.sym} 20 1080 0 0 {name=lM28u lab=DLY1}
C {lab_pin.sym} 20 1050 0 0 {name=lM28b lab=VDDA}
T {two slow stages, L 1u, set the equalizing pulse near 1 ns at tt} 60 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M29 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=lM29t lab=DLY1}
C {lab_pin.sym} -20 1200 0 0 {name=lM29g lab=CLK}
C {lab_pin.sym} 20 1230 0 0 {name=lM29u lab=VSSA}
C {lab_pin.sym} 20 1200 0 0 {name=lM29b lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1050 0 0 {name=M30 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 0 {name=lM30t lab=VDDA}
C {lab_pin.sym} 280 1050 0 0 {name=lM30g lab=DLY1}
C {lab_pin.sym} 320 1080 0 0 {name=lM30u lab=CLKD}
C {lab_pin.sym} 320 1050 0 0 {name=lM30b lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M31 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=lM31t lab=CLKD}
C {lab_pin.sym} 280 1200 0 0 {name=lM31g lab=DLY1}
C {lab_pin.sym} 320 1230 0 0 {name=lM31u lab=VSSA}
C {lab_pin.sym} 320 1200 0 0 {name=lM31b lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1050 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1020 0 0 {name=lM36t lab=VDDA}
C {lab_pin.sym} 1280 1050 0 0 {name=lM36g lab=CLKN}
C {lab_pin.sym} 1320 1080 0 0 {name=lM36u lab=EQN}
C {lab_pin.sym} 1320 1050 0 0 {name=lM36b lab=VDDA}
T {NAND of CLKN and CLKD, 1u devices, low from the falling CLK edge until CLKD follows} 1360 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1050 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1020 0 0 {name=lM37t lab=VDDA}
C {lab_pin.sym} 1580 1050 0 0 {name=lM37g lab=CLKD}
C {lab_pin.sym} 1620 1080 0 0 {name=lM37u lab=EQN}
C {lab_pin.sym} 1620 1050 0 0 {name=lM37b lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=lM38t lab=EQN}
C {lab_pin.sym} 1280 1200 0 0 {name=lM38g lab=CLKN}
C {lab_pin.sym} 1320 1230 0 0 {name=lM38u lab=EQS}
C {lab_pin.sym} 1320 1200 0 0 {name=lM38b lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1350 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1320 0 0 {name=lM39t lab=EQS}
C {lab_pin.sym} 1280 1350 0 0 {name=lM39g lab=CLKD}
C {lab_pin.sym} 1320 1380 0 0 {name=lM39u lab=VSSA}
C {lab_pin.sym} 1320 1350 0 0 {name=lM39b lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1050 0 0 {name=M40 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1020 0 0 {name=lM40t lab=INP}
C {lab_pin.sym} 1880 1050 0 0 {name=lM40g lab=EQN}
C {lab_pin.sym} 1920 1080 0 0 {name=lM40u lab=INN}
C {lab_pin.sym} 1920 1050 0 0 {name=lM40b lab=VDDA}
T {PMOS 4u, under 300 ohm at 0.95 V, shorts the preamp outputs after each decision, so a full-scale input leaves no memory for the next one} 1960 1010 0 0 0.15 0.15 {}
T {wire loads} 1100 500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1100 600 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=p93 lab=XP}
C {lab_pin.sym} 1100 630 0 0 {name=p94 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=p95 lab=XN}
C {lab_pin.sym} 1200 630 0 0 {name=p96 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=p97 lab=CLKB}
C {lab_pin.sym} 1300 630 0 0 {name=p98 lab=VSSA}
T {cross-coupled nets across the pair, clock line to the tail and precharge} 1100 660 0 0 0.15 0.15 {}
C {iopin.sym} 2200 -200 0 0 {name=q1 lab=INP}
C {iopin.sym} 2200 -180 0 0 {name=q2 lab=INN}
C {iopin.sym} 2200 -160 0 0 {name=q3 lab=CLK}
C {iopin.sym} 2200 -140 0 0 {name=q4 lab=OUTP}
C {iopin.sym} 2200 -120 0 0 {name=q5 lab=OUTN}
C {iopin.sym} 2200 -100 0 0 {name=q6 lab=VDDA}
C {iopin.sym} 2200 -80 0 0 {name=q7 lab=VSSA}
