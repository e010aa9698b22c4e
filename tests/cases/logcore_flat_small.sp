* flat logcore in the extracted form, reduced to the cut loops and their neighbours
.subckt logcore vdd vss in ey vg vbc vbn vbp v1c g1d v2c g2d v1 v2
X0 vss mfg vu vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=10u l=2u pre_layout=0
X1 vu mfg vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=10u l=2u pre_layout=0
X2 vss mfg vu vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=10u l=2u pre_layout=0
X3 vu mfg vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=10u l=2u pre_layout=0
X4 mfg vbn vss vss sg13_lv_nmos ad=0.6p pd=6.4u as=0.6p ps=6.4u w=3u l=10u pre_layout=0
X5 d1r g1 v1 vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=9u l=6u pre_layout=0
X6 v1 g1 d1r vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=9u l=6u pre_layout=0
X7 d1o g1 v2 vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=9u l=6u pre_layout=0
X8 v2 g1 d1o vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=9u l=6u pre_layout=0
X9 d2r g2 v2 vss sg13_lv_nmos w=10u l=2u
X10 v2 g2 d2r vss sg13_lv_nmos w=10u l=2u
X11 d2r g2 v2 vss sg13_lv_nmos w=10u l=2u
X12 v2 g2 d2r vss sg13_lv_nmos w=10u l=2u
X13 d2r g2 v2 vss sg13_lv_nmos w=10u l=2u
X14 v2 g2 d2r vss sg13_lv_nmos
+ w=10u l=2u
X15 d2o g2 vu vss sg13_lv_nmos w=10u l=2u
X16 v1 xf1_ob vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=10u l=2u pre_layout=0
X17 xf1_ob xf1_na vss vss sg13_lv_nmos w=4u l=8u
X18 vss xf2_ob v2 vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=10u l=2u pre_layout=0
X19 xf2_ob vss cap_cmim l=10u w=10u
X20 in vss cap_cmim l=57.7u w=57.7u
X21 vdd g1d g1 vss sg13_lv_nmos w=0.6u l=10u
X22 g2 g2d vdd vss sg13_lv_nmos w=1.75u l=10u
X23 vdd g2d g2 vss sg13_lv_nmos w=1.75u l=10u
X24 v2c g2d d2o vss sg13_lv_nmos w=30u l=10u
Cw0 mfg vu 1.2e-15
Cw1 xf1_ob vss 2.5e-15
.ends logcore
