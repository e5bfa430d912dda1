* a cut of the extracted core: tied neutralizer fingers, supply dummies and untied references
.subckt vigil_core SHP SHN DACP DACN CLK OUTP OUTN IB_PRE IB_AUX VDDA VSSA
X5 x1_net1 SHP x1_net3 VSSA sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X8 x1_net3 SHP x1_net1 VSSA sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X14 pren DACN pren VSSA sg13_lv_nmos ad=0.95p pd=5.38u as=38.0736p ps=0.26894m w=5u l=0.5u pre_layout=0
X61 pren DACN pren VSSA sg13_lv_nmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=0.5u pre_layout=0
X18 VSSA VSSA VSSA VSSA sg13_lv_nmos ad=0.95p pd=5.38u as=0.11252n ps=0.82272m w=5u l=0.5u pre_layout=0
X20 VSSA VSSA VSSA VSSA sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.13u pre_layout=0
X107 pren DACP x1_net4 VSSA sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X130 prep DACP prep VSSA sg13_lv_nmos ad=1.7p pd=10.68u as=38.0736p ps=0.26894m w=5u l=0.5u pre_layout=0
X171 prep DACP prep VSSA sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.5u pre_layout=0
X200 outp DACP outp VSSA sg13_lv_nmos ad=38.0736p pd=0.26894m as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X42 VDDA pren VSSA rppd l=26u w=1u
Cw0 pren VSSA 5.14386e-14
.ends
