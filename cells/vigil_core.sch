v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {vigil_preamp.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=SHP}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=SHN}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=DACP}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=DACN}
C {lab_pin.sym} -80 80 0 0 {name=l5 lab=PREP}
C {lab_pin.sym} -80 100 0 0 {name=l6 lab=PREN}
C {lab_pin.sym} -80 120 0 0 {name=l7 lab=IB_PRE}
C {lab_pin.sym} -80 140 0 0 {name=l8 lab=IB_AUX}
C {lab_pin.sym} -80 160 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} -80 180 0 0 {name=l10 lab=VSSA}
C {lab_pin.sym} -80 200 0 0 {name=l11 lab=BIAS_BLEED}
C {vigil_latch.sym} 400 0 0 0 {name=X2}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=PREP}
C {lab_pin.sym} 320 20 0 0 {name=l13 lab=PREN}
C {lab_pin.sym} 320 40 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 320 60 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 320 80 0 0 {name=l16 lab=OUTN}
C {lab_pin.sym} 320 100 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 320 120 0 0 {name=l18 lab=VSSA}
C {lab_pin.sym} 320 140 0 0 {name=l19 lab=XP}
C {lab_pin.sym} 320 160 0 0 {name=l20 lab=XN}
C {lab_pin.sym} 320 180 0 0 {name=l21 lab=CLKB}
C {iopin.sym} 700 -200 0 0 {name=q1 lab=SHP}
C {iopin.sym} 700 -180 0 0 {name=q2 lab=SHN}
C {iopin.sym} 700 -160 0 0 {name=q3 lab=DACP}
C {iopin.sym} 700 -140 0 0 {name=q4 lab=DACN}
C {iopin.sym} 700 -120 0 0 {name=q5 lab=CLK}
C {iopin.sym} 700 -100 0 0 {name=q6 lab=OUTP}
C {iopin.sym} 700 -80 0 0 {name=q7 lab=OUTN}
C {iopin.sym} 700 -60 0 0 {name=q8 lab=IB_PRE}
C {iopin.sym} 700 -40 0 0 {name=q9 lab=IB_AUX}
C {iopin.sym} 700 -20 0 0 {name=q10 lab=VDDA}
C {iopin.sym} 700 0 0 0 {name=q11 lab=VSSA}
