v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {vigil_preamp.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} -80 0 0 0 {name=p1 lab=SHP}
C {lab_pin.sym} -80 20 0 0 {name=p2 lab=SHN}
C {lab_pin.sym} -80 40 0 0 {name=p3 lab=DACP}
C {lab_pin.sym} -80 60 0 0 {name=p4 lab=DACN}
C {lab_pin.sym} -80 80 0 0 {name=p5 lab=PREP}
C {lab_pin.sym} -80 100 0 0 {name=p6 lab=PREN}
C {lab_pin.sym} -80 120 0 0 {name=p7 lab=IB_PRE}
C {lab_pin.sym} -80 140 0 0 {name=p8 lab=IB_AUX}
C {lab_pin.sym} -80 160 0 0 {name=p9 lab=VDDA}
C {lab_pin.sym} -80 180 0 0 {name=p10 lab=VSSA}
C {vigil_latch.sym} 400 0 0 0 {name=X2}
C {lab_pin.sym} 320 0 0 0 {name=p11 lab=PREP}
C {lab_pin.sym} 320 20 0 0 {name=p12 lab=PREN}
C {lab_pin.sym} 320 40 0 0 {name=p13 lab=CLK}
C {lab_pin.sym} 320 60 0 0 {name=p14 lab=OUTP}
C {lab_pin.sym} 320 80 0 0 {name=p15 lab=OUTN}
C {lab_pin.sym} 320 100 0 0 {name=p16 lab=VDDA}
C {lab_pin.sym} 320 120 0 0 {name=p17 lab=VSSA}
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
