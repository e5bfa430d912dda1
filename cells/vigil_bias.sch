v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {NMOS mirror, 5 uA per unit} -60 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNC_REF l=2u w=40u ng=8 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 20 180 0 1 {name=l2 lab=NX_REF}
C {lab_pin.sym} -20 150 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 20 150 0 1 {name=l4 lab=VSSA}
T {W/L 40/2 cascode in 8 fingers on the
mirror's gate, wide for a low Vgs. 10 uA
reference, 2 units} 120 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNM_REF l=8u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=NX_REF}
C {lab_pin.sym} 20 330 0 1 {name=l6 lab=VSSA}
C {lab_pin.sym} -20 300 0 0 {name=l7 lab=IREF}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=VSSA}
T {W/L 4/8 mirror, long L puts its Vgs above
the cascode's, so its Vds stays 0.16 V or
more at every corner} 120 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MNC_PREF l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l9 lab=PREF}
C {lab_pin.sym} 620 180 0 1 {name=l10 lab=NX_PREF}
C {lab_pin.sym} 580 150 0 0 {name=l11 lab=IREF}
C {lab_pin.sym} 620 150 0 1 {name=l12 lab=VSSA}
T {one unit, 5 uA into the PMOS reference} 720 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNM_PREF l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l13 lab=NX_PREF}
C {lab_pin.sym} 620 330 0 1 {name=l14 lab=VSSA}
C {lab_pin.sym} 580 300 0 0 {name=l15 lab=IREF}
C {lab_pin.sym} 620 300 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MNC_SHIFT l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l17 lab=IB_SHIFT}
C {lab_pin.sym} 1020 180 0 1 {name=l18 lab=NX_SHIFT}
C {lab_pin.sym} 980 150 0 0 {name=l19 lab=IREF}
C {lab_pin.sym} 1020 150 0 1 {name=l20 lab=VSSA}
T {one unit, 5 uA sink} 1120 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNM_SHIFT l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l21 lab=NX_SHIFT}
C {lab_pin.sym} 1020 330 0 1 {name=l22 lab=VSSA}
C {lab_pin.sym} 980 300 0 0 {name=l23 lab=IREF}
C {lab_pin.sym} 1020 300 0 1 {name=l24 lab=VSSA}
T {PMOS mirror, 0.625 uA per unit} -60 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPM_REF l=8u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l25 lab=PX_REF}
C {lab_pin.sym} 20 -330 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l27 lab=PREF}
C {lab_pin.sym} 20 -300 0 1 {name=l28 lab=VDDA}
T {W/L 4/8 mirror, long L keeps its Vsd 0.24 V
or more at every corner} 120 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPC_REF l=1u w=20u ng=4 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l29 lab=PREF}
C {lab_pin.sym} 20 -180 0 1 {name=l30 lab=PX_REF}
C {lab_pin.sym} -20 -150 0 0 {name=l31 lab=PREF}
C {lab_pin.sym} 20 -150 0 1 {name=l32 lab=VDDA}
T {W/L 20/1 cascode in 4 fingers on the
mirror's gate. 5 uA reference, 8 units} 120 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPM_PRE l=8u w=4u ng=1 m=13 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l33 lab=PX_PRE}
C {lab_pin.sym} 620 -330 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 580 -300 0 0 {name=l35 lab=PREF}
C {lab_pin.sym} 620 -300 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MPC_PRE l=1u w=20u ng=4 m=13 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -120 0 1 {name=l37 lab=IB_PRE}
C {lab_pin.sym} 620 -180 0 1 {name=l38 lab=PX_PRE}
C {lab_pin.sym} 580 -150 0 0 {name=l39 lab=PREF}
C {lab_pin.sym} 620 -150 0 1 {name=l40 lab=VDDA}
T {13 units, 8.1 uA: main tail 163 uA,
from 200 uA for the power bound} 720 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MPM_AUX l=8u w=4u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l41 lab=PX_AUX}
C {lab_pin.sym} 1020 -330 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 980 -300 0 0 {name=l43 lab=PREF}
C {lab_pin.sym} 1020 -300 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=MPC_AUX l=1u w=20u ng=4 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -120 0 1 {name=l45 lab=IB_AUX}
C {lab_pin.sym} 1020 -180 0 1 {name=l46 lab=PX_AUX}
C {lab_pin.sym} 980 -150 0 0 {name=l47 lab=PREF}
C {lab_pin.sym} 1020 -150 0 1 {name=l48 lab=VDDA}
T {7 units, 4.4 uA: auxiliary tail 88 uA,
so the loads keep 36 uA a side and the
bleed stays saturated at fast} 1120 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MPM_DAC l=8u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l49 lab=PX_DAC}
C {lab_pin.sym} 1420 -330 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 1380 -300 0 0 {name=l51 lab=PREF}
C {lab_pin.sym} 1420 -300 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MPC_DAC l=1u w=20u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -120 0 1 {name=l53 lab=IB_DAC}
C {lab_pin.sym} 1420 -180 0 1 {name=l54 lab=PX_DAC}
C {lab_pin.sym} 1380 -150 0 0 {name=l55 lab=PREF}
C {lab_pin.sym} 1420 -150 0 1 {name=l56 lab=VDDA}
T {four units, 2.5 uA} 1520 -170 0 0 0.15 0.15 {}
C {iopin.sym} -400 -700 0 0 {name=q1 lab=IREF}
C {iopin.sym} -400 -680 0 0 {name=q2 lab=IB_SHIFT}
C {iopin.sym} -400 -660 0 0 {name=q3 lab=IB_PRE}
C {iopin.sym} -400 -640 0 0 {name=q4 lab=IB_AUX}
C {iopin.sym} -400 -620 0 0 {name=q5 lab=IB_DAC}
C {iopin.sym} -400 -600 0 0 {name=q6 lab=VDDA}
C {iopin.sym} -400 -580 0 0 {name=q7 lab=VSSA}
